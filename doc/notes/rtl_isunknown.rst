Unknown-output check in Icarus
==============================

The first full tb_sequencer run reported unknown outputs in every sample after reset, while a printout of the same signals showed only 0 and 1.

Icarus 13 returns 1 from `$isunknown` on a concatenation of signals of different widths. A three-line test with constants gave the same answer.

The check now uses a reduction XOR over the concatenation compared with `1'bx`. A copy of lane_sequencer without the reset of hs_en makes it fail on the sample before the first clock edge, so the check still catches an unreset output.
