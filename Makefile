# Sirdo transmitter slice

PYTHON ?= python3
export OPENBLAS_NUM_THREADS = 1
export OMP_NUM_THREADS = 1
SIGNOFF ?= signoff
CORES ?= $(shell nproc)
LANE_RUN = build/signoff/sirdo.sim.lane/spec/lane/tt

.PHONY: all lane check test pytest rtl-test channel signoff pending clean

all: check

# LANE AT TT
lane:
	$(SIGNOFF) sim signoff/sirdo.toml lane --corner tt | tee build/lane_tt.txt
	test -f $(LANE_RUN)/eye.png
	cp $(LANE_RUN)/eye.png doc/eye_tt.png
	@echo "eye: doc/eye_tt.png"

# TESTS
test: pytest rtl-test

pytest:
	$(PYTHON) -m pytest -q tests

rtl-test:
	bash tests/rtl/run.sh

# CHANNEL LADDER
channel:
	$(PYTHON) -m model.ladder benches/parts/flex20cm.sp
	$(PYTHON) -m model.channel --plot doc/channel_loss.png

# SIGN-OFF
signoff:
	@mkdir -p build
	$(SIGNOFF) run signoff/sirdo.toml -j $(CORES) 2>&1 | tee build/signoff_sirdo.txt
	@tail -n 1 build/signoff_sirdo.txt | grep -Eq '^SIGNOFF (PASS|OPEN)'

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

check: test signoff pending

clean:
	rm -rf build
