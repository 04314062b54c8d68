LP-11 count in the sequencers
=============================

What failed
-----------

The first tb_sequencer run showed LP-11 held for 8 byte clocks after reset where 7 were set, and T_HS-EXIT of 16 clocks where 15 were set. The clock burst case showed the same extra clock on the clock lane.

A later case with a request after 600 clocks of LP-11 never left LP-11, and the run hung on a wait for the burst.

Cause
-----

Every other state ends when its count plus one reaches the setting, but IDLE compared the bare count, so it lasted one clock longer. The count saturates at 511, and in 9 bits the count plus one wraps to 0 there, so after 511 clocks of LP-11 no request was taken.

Fix
---

IDLE uses the same end test as the other states. The count plus one is formed in 10 bits in both sequencers. The testbench waits for a burst for at most 200 clocks, and a late-request case stays in it.

Both runs were Icarus runs of tests/rtl/run.sh. After the fix it reports 144 passed, 0 failed.
