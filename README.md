# Sirdo

Sirdo is a D-PHY-style dual-mode transmitter slice in SKY130 (1.8 V). One data lane carries 1.0 Gb/s beside a forwarded 500 MHz DDR clock lane. The same two pins of each lane carry full-swing single-ended LP states from a 1.2 V rail and a 200 mV differential HS burst from a 0.4 V rail. Every block of the data path is a hand-written transistor-level SPICE subcircuit, the sequencers and PRBS7 are SystemVerilog co-simulated in ngspice, and the channel, package and receiver are the project's own bench models.

```
 tx bytes @125 MHz -> lane logic (SystemVerilog, d_cosim): sequencers, PRBS7, serializer_8to4
                        | nibble d[3:0] @250 MHz                          | lp_*, hs_en_*, handover_en
                        v                                                 v
 ck250  -> clock_delay(4) -> clock_buffer -> ser4to2 -> mux2to1 -> predriver -> sst_driver x2 -> tx_pad x2 -> dp dn --+
 ck500i -> clock_delay(4) -> clock_buffer -----------------^                    lp_driver  x2 -/                     | flex line
 ck500q -> clock_delay(code) -> clock_buffer -> mux2to1(1,0) -> predriver -> sst_driver x2 -> tx_pad x2 -> cp cn ---+ 20 cm, pairs
                                                                              lp_driver  x2 -/                     | adjacent
 iref -> lp_bias -> LP slew bias        vddhs: handover_load      rails and vss: package 1 nH + 0.3 ohm       v
                                                                  onto rail_decap                       receiver model
```

The technique that sets the design apart is the handover load. During LP-00 it takes up the HS driver's rail current from the 0.4 V rail on a slow ramp, and it turns off as the driver turns on at HS-0, so the package inductance sees no current step at the handover.

## Results

Every figure names the run that made it. Nothing has been extracted from layout yet, so every transistor figure is from the schematic (kit models, junction areas, estimated wire loads).

RESULTS_TABLE

The full list of rows that are not met and parts not built yet is `signoff/pending`, which CI prints.

## Set-up and use

Two commands do all the set-up on a fresh clone:

| command | what it does |
|---|---|
| `make lane` | runs the lane at tt on transistors and writes `doc/eye_tt.png` |
| `make check` | runs the Python and Icarus tests, then `signoff run` whole on each configuration in `signoff/`, and prints `signoff/pending` |

CI (`.ci/run`) installs the packages it uses and calls `make check`.

Tools the project needs, all on the machine image except the Python packages of `requirements.txt`: ngspice 45 with XSPICE and the Icarus co-simulation library, Icarus Verilog, Tcl, Python 3.11, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's tested sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one leaf block a file, plus the hierarchy `data_lane`, `clock_lane` and `sirdo_tx` |
| `rtl/` | sequencers, PRBS7 and serializer_8to4 |
| `benches/` | the lane bench `lane.tcl`, the retiming bench, the driver code pick, co-simulation wrappers, the channel, package and receiver parts, and behavioural stand-ins used only while closing the lane bench |
| `model/` | channel model and ladder generator, lane measurements, PRBS7 reference, eye plot |
| `tests/` | pytest tests of the model and measurements, Icarus benches in `tests/rtl/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review table, design notes and plots |
