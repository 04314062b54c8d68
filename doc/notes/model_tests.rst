Model figure tests
==================

The peak-distortion model turns the waves of its block decks into a budget, and lane_report compares its eye with the transistor lane's. We test each step of that chain on synthetic inputs whose answer is known in closed form, tight enough that a factor of 2 or a turned sign in the figure fails. Where a worst case is picked, the unequal values are fed in both orders. Every reader is also given missing and garbled inputs, which must raise.

The tests are in ``tests/test_model_figures.py``, ``tests/test_lane_report.py``, ``tests/test_clock_compare.py`` and ``tests/test_model_step_polarity.py``. They write their inputs into pytest's temporary folder and run no simulation. The clock at the receiver, the eye width and opening and the launch times are used by these tests but not tested by them.

Synthetic inputs
----------------

Most budget tests use a model whose step rises linearly over its first 100 ps and is sampled 500 ps after launch, so every sampled bit has settled and the eye is the whole swing. The synthetic run holds the settings file and the five wave files of the model bench, with the settings of ``benches/model_decks.tcl``:

- The step decks step one lane's mux through vdd/2 at 26.5 ns and back at 50.5 ns. That lane's pair rises from -190 mV by 380 mV over 200 ps, 1.5 ns after launch. Its falling edge comes 30 ps later on the data lane and 20 ps earlier on the clock lane. The other pair carries a 12 mV crosstalk bump at each edge.
- The path deck sends 1100 0110 with the even and odd, rising and falling launches at 300, 330, 260 and 280 ps, a clock at 350 and 1370 ps and each clock_delay code 15 ps after the one below it. The data lane draws 1 mA of clocking current at 125 MHz. The run at 50 mV below vdd swings to 1.75 V and is 20 ps later on the data path and 25 ps later on the clock path.
- The rails deck gives each rail a fixed drop per ampere (0.5 ohm on vdd, 1 ohm on vddhs, 0.2 ohm from vdd into vddhs and 0.05 ohm back), with 0.3 mV of vss bounce at each load step.

Known answers
-------------

.. list-table::
   :header-rows: 1

   * - part
     - input
     - known answer
   * - ripple closure
     - 8 mV of vddhs ripple on 0.4 V, also on 0.2 V and 2 mV on 0.4 V
     - 1% of the height (2% and 0.25%), in the closure, the budget height and the burst eye (380 to 376.2 mV, 198 to 196.02 mV)
   * - ripple closure with crosstalk
     - 10 mV of crosstalk of either sign, opposite at the two clock edges
     - 380 less 20 less 3.8 mV, so the closure is taken on the height without crosstalk
   * - supply timing
     - 0.39 ps/mV on both paths and 7.2 mV of vdd ripple, and 0.2 with 0.6 ps/mV and -0.3 with 0.5 ps/mV in both orders on 10 mV
     - 5.616 ps and 8 ps, half of it off each side of the width, the height unchanged
   * - payload ripple, clocking current
     - 1 mA amplitude on either lane, the coupling 0.2 ohm one way and 0.05 ohm the other, in both orders
     - 1.0 mV on vdd and 0.4 or 0.1 mV on vddhs
   * - payload ripple, both lanes
     - 1 mA at 125 MHz and 1 mA at 250 MHz in phase
     - 2 x 1.7602 x 0.5 mV on vdd
   * - payload ripple, data edges
     - 1 mA for 1.5 ns from every data edge on vddhs
     - 2 mV peak to peak, the rail between 0 and -2 mV
   * - payload ripple, clock edges
     - 1 mA for 0.5 ns from each clock rise and fall on vddhs
     - the rail 0.5 mV low on average, 1 mV peak to peak
   * - edge current
     - a current that never settles
     - kept whole to 2 ns, half at 2.5 ns, none from 3 ns
   * - step_responses
     - either lane's step deck
     - launches at 26.5 and 50.5 ns, low levels of -190 mV, the step, crosstalk and falling waves sample by sample, the rail currents as positive pulses of 2 and 1 mA
   * - fall_delay
     - either lane's step deck
     - +30 ps on data and -20 ps on clock, within the 1 ps grid of the rising middle
   * - read_path
     - the path deck, with 0.5 mA at 250 MHz on the clock lane
     - every launch phase and code delay within 0.1 fs, both clocking currents as positive sines
   * - read_path at low vdd
     - the run at 1.75 V with 100 ps edges
     - phases 20 and 25 ps later, where a threshold of 0.9 V would move them by 1.4 ps
   * - read_rails
     - rails that ring (1 ohm peak to 0.5 ohm on vdd, 2 ohm to 1 ohm on vddhs)
     - each of the four responses sample by sample, without the vss bounce or the first step's settled drop
   * - build and the budget's printout
     - the whole synthetic run
     - step 380 mV, fall delays +30 and -20 ps, 0.4 and 0.5 ps/mV, 1.0 mV on vdd and 0.4 mV on vddhs, 0.9 ps of supply timing, the same after save and load
   * - build with edge currents
     - 1 mA for 500 ps on vddhs at every data and clock edge, no clocking current
     - 2 mV on vddhs
   * - lane_report with a model
     - the synthetic lane of ``tests/test_measure.py`` (180 mV) against a model of 198 and 162 mV
     - ``model_eye_error_pct`` of +10.0 and -10.0, positive when the model's eye is larger, and +8.9 with 8 mV of ripple in the model
   * - received data of a burst
     - even and odd, rising and falling launches at 0, 20, 5 and 30 ps, a step that rises linearly over 100 ps
     - every crossing 50 ps after its own boundary's launch
   * - model clock from its centred eye
     - the same step with the clock 12 ps after and 7 ps before the data's centre, in both orders, the data 15 ps later, and code 6 at 30 and 42 ps from code 4
     - the offsets as set, -15 ps on both edges, and +30 and +42 ps
   * - lane_report, model clock against the lane's
     - the synthetic lane's clock 10 ps after the model's and the model's 10 ps after the lane's, the falling crossings 12 ps after the rising ones in both, and errors of 4 and -9 ps and of 9 and -4 ps in both orders
     - ``model_clock_offset_error_ps`` of -10.0 and +10.0, 0 edge by edge, and -9.0 and +9.0

Missing and garbled inputs
--------------------------

Each reader is given a missing file, a missing column and a garbled line (non-numeric in a step deck, non-finite in the path deck, a field short in the rails deck), and must raise. On top of that:

- read_step fails on a header without data lines, on a mux that crosses vdd/2 twice or never falls, on one that falls 4 ns after it rises, and on waves that start less than 0.5 ns before the launch (no low level) or less than 1 ns before it (after the response's own start).
- read_path fails on a data mux sending another pattern and on a clock or code that never switches.
- read_rails fails on a run that ends before the second load step and on one that starts after the first.
- build fails on each of its six files missing, and lane_report on a missing, incomplete, text or truncated model file, on a model without its falling clock crossing or with a rising one of NaN, and on a model whose data never crosses 0 V.
- build fails on a step deck whose stepping pair is swapped. Before fall_delay checked for it, the falling step was past its middle from the first sample, fall_delay interpolated between that sample and the window's last one and returned 2000 ps, and the budget went on to a closed eye and exited 0. Both cases of ``tests/test_model_step_polarity.py`` failed for that reason at commit 4ae5056. fall_delay now raises when the first sample already lies past the middle, and the slip ``fall_delay_swapped_pair`` takes that check out again.

Planted slips
-------------

Each slip is a patch in ``tests/slips``. We applied each to a copy of the tree at commit 4ae5056 and ran its command, which failed every time. The same commands pass on the unpatched copy. None of the slips is caught by ``tests/test_model_budget.py`` and ``tests/test_measure.py`` (123 tests passed with each).

.. list-table::
   :header-rows: 1

   * - slip
     - what it breaks
     - caught by
   * - ripple_closure_doubled
     - the whole vddhs ripple over vddhs comes off the height
     - ``tests/test_model_figures.py``
   * - supply_timing_doubled
     - twice the supply timing
     - ``tests/test_model_figures.py``
   * - model_eye_error_half
     - ``model_eye_error_pct`` is 50 (transistors - model) / model
     - ``tests/test_lane_report.py``
   * - build_step_final_halved
     - the data step ends at its low level, half the swing
     - ``tests/test_model_figures.py``
   * - build_sensitivity_sign
     - both delay sensitivities turned over
     - ``tests/test_model_figures.py``
   * - fall_delay_sign
     - the extra fall delay turned over
     - ``tests/test_model_figures.py``
   * - step_responses_current_sign
     - the die's edge current reads negative
     - ``tests/test_model_figures.py``
   * - read_path_current_sign
     - the clocking currents read negative
     - ``tests/test_model_figures.py``
   * - read_path_low_level
     - the low-vdd run is read at half the nominal vdd
     - ``tests/test_model_figures.py``
   * - read_rails_drop_sign
     - every rail response turned over
     - ``tests/test_model_figures.py``
   * - payload_ripple_coupling_transposed
     - the rails' coupling transposed
     - ``tests/test_model_figures.py``
   * - payload_ripple_rising_edges_only
     - no current at falling data edges
     - ``tests/test_model_figures.py``
   * - payload_ripple_clock_rises_only
     - no current at falling clock edges
     - ``tests/test_model_figures.py``

The slips ``clock_compare_swapped_edges`` (the model's rising offset against the lane's falling ones and the other way round) and ``clock_compare_error_sign`` (the lane's middle less the model's offset) were applied to the tree at commit dbcc1d7, and ``tests/test_clock_compare.py`` failed with each.

Each command is ``build/venv/bin/python -m pytest -q`` on the file named, run from the repository root, as the patch's own header gives it.

The slip ``fall_delay_swapped_pair`` (fall_delay without its check on a step already past its middle) is caught by ``tests/test_model_step_polarity.py``. ``make slips`` runs every patch in ``tests/slips`` this way and fails on a patch that does not apply or is not caught.

With a clock that never crosses 0 V both ways, as with the N pin of the pre-driver floating, the model's sampling instant is unknown. The model then takes the eye as the worst over every instant of the bit, with no width, where it used to stop with an error that left the model bench without a figure. ``test_eye_without_a_clock_is_the_worst_instant`` checks this on a single pole of 380 mV, whose worst instant, at the launch, opens -380 mV, and the slip ``clock_missing_best_instant`` (the best instant taken instead) fails it.
