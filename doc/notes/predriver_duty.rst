Duty error of the forwarded clock
=================================

What failed
-----------

The first transistor lanes put every falling clock edge about 50 ps earlier against the data eye centre than the rising ones (tt: -55 to -50 ps falling, -6 to 0 ps rising). At the receiver the clock pair is high for 951 ps and low for 1049 ps, a duty error of -97 ps against a budget of 15 ps for duty-cycle distortion in the clock edge budget. The clock offset row is still met at every corner, with its worst edge at -67 ps (ss).

Cause
-----

The predriver's phase splitter. Its true branch passes through a transmission gate whose rising edge fights the nfet of the cross-coupled keeper, so that branch rises in 107 ps and falls in 57 ps. Every output of the pre-driver then rises late and falls early, whatever the data. In the data lane this spreads the crossings (rising data crossings sit 56 to 76 ps later than falling ones at the receiver) and narrows the eye. In the clock lane the output always rises on one clock phase and falls on the other, so it becomes duty error.

Block runs at tt of the clock lane path (clock_delay, clock_buffer, mux2to1, predriver, two sst_driver into 100 ohm and 200 fF per pin) gave -75 ps of duty error at the pins with the cell as built. With the keepers removed and the splitter's pfet widened from 1 to 2 um it gave -19 ps. These were plain decks at tt only, not kept.

Fix
---

Not applied yet. The splitter's true branch is to be made symmetric (wider transmission-gate pfet, keepers removed or made weak and balanced), and the pre-driver's up and down overlap and the ss and ff corners rechecked. It stands in the pending list as predriver_duty.
