Data lane trail with the stepped driver
=======================================

What failed
-----------

CI's lane at ss on commit dca91b4 measured T_HS-TRAIL at 60.6 ns against its minimum of 64 ns, with the sequencer's reset of 8 trail clocks. tt and ff gave 67.3 and 67.5 ns, as before the stepped handover.

Cause
-----

drive_stepper takes group 2 off on the last HS clock, so the last trail clock goes out at 21 of the units. The handover bench puts the far-end level of that clock at 129 mV at tt and 103 mV at ss, and the lane reads the end of HS where the pins cross 100 mV. At ss the last clock sits at the threshold, so the trail ends one clock early.

Fix
---

The data lane sequencer resets to 9 trail clocks and the register block's floor for DATA_TRAIL is 9, which adds 8 ns at every corner (about 68.6 ns at ss). The lane runs to 625 ns so that its rail windows still end after LP-11 returns at ss. The lane at ss on commit 96f85ad (``signoff sim signoff/sirdo.toml lane --corner ss``, schematic) measured T_HS-TRAIL at 68.6 ns with 0 errors in 176 bits. The clock lane's trail is read by the clock entry bench at 62.1 to 62.3 ns with 8 clocks against 60 ns and is unchanged.
