Model bench on a dead driver
============================

The planted pre-driver fault wires the N pin's pull-up chain to the wrong net. The data step then has no swing (a few nanovolts), and the clock step runs from 0 to +99 mV, so it never goes below 0 V. The model bench must print a failing eye height for it.

It did not in two CI runs, because the model stopped with an error and signoff read no figure:

- In CI's run of commit c5e5a7d, the clock at the receiver is sliced at 0 V since the clock fix of design review RV-5. The model raised "never crosses zero both ways" at every corner. The recentred clock of earlier commits always crossed, so the fault had been caught.
- In CI's run of commit b00e795, the clock case was handled, but at tt the dead data step's noise already lay past its own middle at its first sample. fall_delay raised "past its middle before it starts", the check added for a step deck whose pair is swapped.

The fixes are these:

- A clock that never crosses 0 V leaves the sampling instant unknown. The eye is then the worst over every instant of the bit, with no width, and no clock figure, burst eye or clock comparison is given (commits fa09fec and f54851f).
- fall_delay returns 0 for a step whose final value is below 1 mV, because such a step has no edge to time and no delay changes its closed eye. A step with a real swing that starts past its middle still fails (commit 067fb26).

The fault's model runs under ``signoff run signoff/sirdo.toml --only faults`` on a clean clone of commit 067fb26 printed -316, -297 and -338 mV at tt, ss and ff against at least 70 mV. That run was stopped before its reference run of the slice ended, so it gave no verdict. CI's run of commit e597899 on a clean clone caught all three planted faults; its model runs of this fault printed -315.4, -296.8 and -337.5 mV. ``tests/test_model_budget.py`` covers both cases, with the slip ``clock_missing_best_instant``.
