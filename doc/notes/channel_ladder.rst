Flex ladder cost and accuracy
=============================

What failed
-----------

The first ladder had loss in every section: 40 sections, five skin branches
and three dielectric branches on every capacitor, 4049 elements. Alone in a
600 ns transient (tran 10p, PRBS7 on the data pair and a 500 MHz clock on the
clock pair, 50 ohm sources, 100 ohm and 200 fF at the far end) it took 104 s
of CPU, about a sixth of the whole transistor lane. Its .ac also fell
0.37 dB below the RLGC model at 2 GHz.

Cause
-----

Most of the cost was in the loss branches, not in the coupled L and C. The
same ladder with only R_dc took 11 s. Every skin branch adds a node and an
inductor current to the matrix.

The 0.37 dB came from the lumped ladder itself. A ladder with a series loss
lump every T of delay attenuates about 1 + (w T)^2 / 8 times more than the
line, which is 1.8% or 0.25 dB at 2 GHz for 30 ps sections.

Fix
---

- The skin branches and R_dc of two sections are lumped in one of them, and
  the dielectric branches of four sections on one node. The coupled L and C
  stay in all 40 sections.
- The skin fit ends at 3 GHz instead of 5 GHz.
- The skin and dielectric targets are divided by the ladder's excess
  attenuation for their lump spacing before fitting.

The ladder now has 1867 elements, takes 34 s of CPU in the same run, and
stays within 0.15 dB of the model's SDD21 to 2 GHz. Both runs are the
scratch transient and .ac decks built around benches/parts/flex20cm.sp,
compared with the scikit-rf model.

Open point
----------

The fitted skin branches saturate above the fit band, so the first lump shows
about 40 ohm of series resistance to a 50 ps edge. A TDR through 50 ohm reads
124 ohm differential 100 to 300 ps after the edge, where the RLGC model reads
110 to 120 ohm. The far-end pulse and the return loss to 2 GHz match the
model (tests/test_channel.py).
