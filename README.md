# Sirdo

Sirdo is a D-PHY-style dual-mode transmitter slice in SKY130 (1.8 V), delivered as IP for a chip team. One data lane carries 1.0 Gb/s beside a forwarded 500 MHz DDR clock lane. The same two pins of each lane carry full-swing single-ended LP states from a 1.2 V rail and a 200 mV differential HS burst from a 0.4 V rail. Every block of the data path is a hand-written transistor-level SPICE subcircuit, the sequencers, calibration loop and PRBS7 are synthesisable SystemVerilog (`sirdo_logic`, routed with the kit's stock OpenROAD flow), the link model is Python, and the HS driver is drawn in Magic. The lane calibrates its own driver impedance against two external 600 ohm resistors (zq_pd to vddhs, zq_pu to vss) and trains its clock delay from the model. The datasheet is `doc/datasheet.rst`.

```
 tx bytes @125 MHz -> sirdo_logic (SystemVerilog): registers, sequencers, drive steppers, calibration, PRBS7, serializer_8to4
                        | nibble d[3:0] @250 MHz                          | lp_*, hs_en_*, group_en_*, load_en_*, codes
                        v                                                 v
 ck250  -> clock_delay(1) -> clock_buffer -> ser4to2 -> mux2to1 -> predriver -> sst_driver x2 -> tx_pad x2 -> dp dn --+
 ck500i -> clock_delay(1) -> clock_buffer -----------------^                    lp_driver  x2 -/                     | flex line
 ck500q -> clock_delay(code) -> clock_buffer -> mux2to1(run,0) -> predriver -> sst_driver x2 -> tx_pad x2 -> cp cn -+ 20 cm, pairs
                                                                              lp_driver  x2 -/                     | adjacent
 iref -> lp_bias -> LP slew bias        vddhs: handover_load x2                                                    v
 zq_pd, zq_pu (600 ohm) -> cal_replica -> cal_comparator -> logic rails: rail_decap and rail_clamp on          receiver model
                                                                  vdd, vddlp, vddhs; package 1 nH + 0.3 ohm
```

The technique that sets the design apart is the stepped handover on the 0.4 V rail. During LP-00 a handover load built from the driver's own unit legs takes up the HS driver's rail current on a ramp of at least 20 ns. At HS-0 the driver's segments turn on in three groups over 24 ns while the load lets go of matching groups, and the reverse at exit. The clock lane does the same. In the handover bench, with the technique and without it, the largest change of the vddhs package current within 2 ns falls to 24 to 29% of a plain driver's at HS entry and to 15 to 20% at exit over the three corners (extracted driver).

## Results

Every figure names the run that made it. The figures below are from `make release` on a clean clone of commit 70f3a73, with the rail clamps and the pads' ESD cells in and the data lane's clock_delay at code 1, except the LP edges (`signoff sim` on commit 5694d09, after the fix to their measurement), the comparator (commit 3deeb23) and the channel model. One block is drawn, the segmented driver with its last pre-driver stage (sst_driver), and every bench that includes it simulates its extraction ("extracted driver"). Every other block is its schematic with junction areas and estimated wire loads ("schematic").

| figure | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| PRBS7 burst, bit errors / bits checked | 0 / at least 127 | 0 / 176 | 0 / 176 | 0 / 176 | lane, extracted driver |
| far-end amplitude, slow pattern (mV) | 140 to 270 | 170 to 172 | 161 to 164 | 179 to 181 | lane, extracted driver |
| HS common mode (mV) | 170 to 230 | 202 | 193 | 212 | lane, extracted driver |
| far-end eye height at the clock's crossings (mV) | at least 70 | 151.5 | 145.6 | 159.0 | lane, extracted driver |
| far-end eye width against the clock (UI) | at least 0.6 | 0.850 | 0.844 | 0.857 | lane, extracted driver |
| clock edge from eye centre (ps) | -100 to 100 | 17 to 28 | 28 to 38 | 10 to 22 | lane, extracted driver |
| clock duty error at the receiver pins, least and most over the periods (ps) | -15 to 15 | -0.7 to 7.4 | -4.8 to 5.0 | 1.1 to 9.2 | lane, extracted driver |
| vddhs ripple, whole burst (mV) | at most 40 | 9.8 | 10.7 | 10.0 | lane, extracted driver |
| vdd ripple below 700 MHz, whole burst (mV) | at most 15 (own) | 10.7 | 11.0 | 10.9 | lane, extracted driver |
| energy over the PRBS bits, both lanes (pJ/bit) | at most 20 at tt (stretch 10) | 9.90 | 10.56 | 9.50 | lane, extracted driver |
| the same, data lane / clock lane (pJ/bit) |  | 3.57 / 6.27 | 3.75 / 6.75 | 3.48 / 5.96 | lane, extracted driver |
| T_HS-PREPARE at the pins (ns) | 44 to 91 | 72.3 | 67.9 | 76.4 | lane, extracted driver |
| T_HS-PREPARE + T_HS-ZERO at the pins (ns) | at least 155 | 167.0 | 162.9 | 170.9 | lane, extracted driver |
| T_HS-TRAIL at the pins, 9 trail clocks (ns) | at least 64 | 73.3 | 66.6 | 73.5 | lane, extracted driver |
| model eye over the lane's PRBS bits against the transistors (%) | -20 to 20 | 1.0 | 0.7 | 1.2 | lane, model and extracted driver |
| LP rise / fall, 15 to 85% into 30 pF (ns) | 10 to 25 | 16.8 / 17.7 | 21.5 / 22.2 | 13.0 / 14.3 | lp_edges, schematic |
| T_HS-EXIT at the pins, data / clock lane (ns) | at least 100 | 116.5 / 116.4 | 116.3 / 116.3 | 115.9 / 115.8 | lp_edges, schematic |
| driver impedance after calibration, each half (ohm), 10 samples | 43 to 57 | 49.0 to 50.5 | 48.8 to 51.5 | 48.5 to 52.0 | driver, extracted driver |
| retiming setup / hold slack (ps) | at least 150 | 661 / 263 | 544 / 367 | 739 / 192 | retime, schematic |
| vddhs current step with the stepped handover, % of a plain driver's, entry / exit | at most 50 | 27 / 14 | 24 / 20 | 29 / 15 | handover, extracted driver |
| handover load current against the driver's (%) | -20 to 20 | -2.5 | -11.8 | +1.9 | handover, extracted driver |
| handover load ramp, 10 to 90%, on / off (ns) | at least 20 | 33 / 36 | 40 / 47 | 22 / 26 | handover, extracted driver |
| model eye height, worst pattern (mV) | at least 70 | 102.7 | 98.6 | 107.4 | model bench, extracted driver |
| model timing margin at 1e-12, 15 ps rms jitter (UI) | at least 0.4 (stretch) | 0.564 | 0.546 | 0.568 | model bench, extracted driver |
| calibration comparator offset, mean +- 3 sigma (mV), 10 samples | -3 to 3 | -1.39 to 2.31 | -1.24 to 2.64 | -1.20 to 2.16 | comparator, schematic, commit 3deeb23 |
| pad capacitance at 0.2 V (fF) | at most 200 | 172 | 191 | 152 | clamp, schematic |
| largest junction / gate voltage in a 2 kV HBM zap (V) | 9.0 / 1.95 | 3.78 / 3.78 | 3.73 / 3.73 | 3.79 / 3.79 | clamp, schematic |
| channel SDD21 at 500 MHz (dB) | -6.0 | -6.0 | | | channel model |

The lane runs 144 PRBS7 bits with no random noise or jitter, so no error rate is claimed from it. The model's timing margin at 1e-12 is an estimate with 15 ps rms random jitter. The clock lane's clock_delay is at the model's pick, code 4 at every corner, with three codes above it and four below. The energy row of 20 pJ/bit is met and its stretch goal of 10 pJ/bit is met at tt, where it is judged. Every locked row of the specification is met at tt, ss and ff. The rows that are not met, all of them the project's own, are listed with their best figures and what was tried in `signoff/pending`, which CI prints: the gate oxide voltage in a 2 kV HBM zap (3.73 to 3.79 V against the 1.95 V that the kit states for its 1.8 V devices), the driver's code step at ff, the lane's own run-time target, the drift of a continuous clock lane's codes, the driver straps that the chip's floorplan must join at both ends, two simulation gaps and five rows at crossed corners outside CI. The datasheet is `doc/datasheet.rst`, the design review `doc/design_review.rst`, and each design failure has a note in `doc/notes/`.

## Set-up

Two commands do all the set-up on a fresh clone:

```
make lane     # runs the lane at tt on transistors and writes doc/eye_tt.png
make check    # runs the tests and signs off each configuration in signoff/
```

## Tools

The project needs ngspice 45 with XSPICE and its Icarus co-simulation, Icarus Verilog, Tcl, Python 3.11 with the packages of `requirements.txt` (installed into `build/venv` by make), Magic with the kit's technology files, KLayout's Python module (`$PYTHON_EXE`) for the layout plots, the OpenROAD flow scripts under `$FLOW_HOME` with their Yosys, OpenROAD and OpenSTA, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's tested sign-off command, which also runs Magic, Netgen and KLayout for the drawn block's DRC and LVS. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## CI

CI (`.ci/run`) installs the packages that it uses and calls `make check`, which draws the driver, runs the Python and Icarus tests and the planted slips, runs `signoff run` whole on each configuration in `signoff/`, and prints, whatever the verdicts, the CPU minutes of each bench at each corner, of each planted fault and of all of them together, then `signoff/pending`. CI on a clean clone of commit fbeaa87 on this 8-core machine with an empty HOME, with nothing else running, passed in 20 minutes (1,205 s) with 84.7 CPU minutes for all benches and faults. The slice ended SIGNOFF OPEN, with every row met but the gate oxide row of the rail clamps, which is on the pending list, and every planted fault caught, and the drawn driver ended SIGNOFF PASS. The lanes took 14.4, 14.1 and 14.0 CPU minutes at tt, ss and ff, the flow bench 13.4 on one core and the clamp bench 1.4 at each corner. CI's run of commit 174ecd5, before the pads' ESD cells cut the lane deck's Newton iterations by about a third, took 32.9 minutes and 123.1 CPU minutes, with the lanes at 24.0 to 26.8 while other runs shared the machine. On 2 cores the CPU sum alone is about 45 minutes, and a machine twice as slow would take about 90, within CI's 120 minutes.

## Other targets

| command | what it does |
|---|---|
| `make lane` | runs the lane at tt on transistors and writes `doc/eye_tt.png` |
| `make calibration` | runs the driver bench at tt (two mismatch samples) and plots the first one's calibration trace as `doc/calibration_tt.png` |
| `make driver-drift` | calibrates at -40 and 85 C and measures the drivers at both temperatures, 10 samples (outside CI) |
| `make crossed` | runs each block's shortest bench, the LP edge bench among them, at four crossings of the specification's ranges beyond the locked corners, with two mismatch samples (outside CI) |
| `make crossed-supplies` | runs the driver bench (10 mismatch samples) and the handover bench at the four corners that move vdd and vddhs to opposite ends of their ranges (outside CI) |
| `make model` | runs the peak-distortion model at tt and writes `doc/bathtub_tt.png` |
| `make layout` | draws the sst_driver in Magic and writes its GDS and extracted netlist to `build/layout/`; every target that simulates sst_driver makes it first |
| `make layout-png` | plots that GDS as `doc/sst_driver_layout.png` with KLayout's Python module (`$PYTHON_EXE`) |
| `make logic-timing` | synthesises the logic's top (sirdo_logic) with Yosys as the kit's OpenROAD flow does and times it with OpenSTA, ideal clocks and a 5% derate, at ss_n40C_1v60, ss_100C_1v60 and ff_n40C_1v95 (outside CI; a quick check before placement) |
| `make flow` | the flow bench on every core: sirdo_logic through the stock OpenROAD flow, routed timing at the three libraries, route violations and the routed netlist in Icarus (CI runs it on one core as the `flow` bench) |
| `make logic-png` | the plot of the routed logic, `doc/logic_routed.png`, from the GDS of `make flow` |
| `make slips` | applies each planted slip in `tests/slips/` to a copy of the tree and fails unless the test named in it fails (part of `make check`) |
| `make release` | runs `signoff run --release` on each configuration in `signoff/`, prints each verdict and fails unless both end SIGNOFF PASS |
| `make plots` | copies the eyes at tt, ss and ff and the handover plot at tt from the last whole `signoff run` into `doc/` |
| `make check` | runs the Python and Icarus tests, then `signoff run` whole on each configuration in `signoff/` with `-j` set by `JOBS` (the number of cores unless given), prints the CPU minutes and `signoff/pending` |

`make release` on commit 70f3a73 ended SIGNOFF PASS for sst_driver and SIGNOFF FAIL for the slice, on the LP edge bench at ss (since fixed) and on the gate oxide row of the rail clamps, which has no three recorded attempts. No release is cut (datasheet, section Release).

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one leaf block a file (rail clamps and pads among them), plus the hierarchy `data_lane`, `clock_lane` and `sirdo_tx` |
| `layout/` | the Magic script of the drawn sst_driver, the sort that fixes its extraction's order, and the plot script |
| `rtl/` | sequencers, PRBS7, serializer_8to4, the impedance calibration and the logic's synthesisable top sirdo_logic |
| `flow/` | the logic's SDC, the stock flow's configuration and run script, the routed timing script and the figure reader of the flow bench, and the scripts of `make logic-timing` |
| `benches/` | the lane bench `lane.tcl`, the retiming bench, the driver and comparator benches, the driver code pick and edge benches, the rail clamp bench, co-simulation wrappers, the channel, package and receiver parts, and behavioural stand-ins used only while closing the lane bench |
| `model/` | channel model and ladder generator, lane and driver-edge measurements, the A/B comparison of two lane runs, PRBS7 reference, eye plot |
| `tests/` | pytest tests of the model and measurements, Icarus benches in `tests/rtl/`, planted slips in `tests/slips/` |
| `signoff/` | the sign-off configurations (`sirdo.toml` for the slice, `sst_driver.toml` for the drawn block), the locked limits and the pending list |
| `doc/` | datasheet, design review table, design notes and plots |
