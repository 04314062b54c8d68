Sirdo datasheet
===============

Sirdo is a D-PHY-style dual-mode transmitter slice in SKY130 at 1.8 V. A data lane sends 1.0 Gb/s beside a forwarded 500 MHz DDR clock lane. Each lane's two pins carry LP states from the 1.2 V rail and a 200 mV differential HS burst from the 0.4 V rail. The HS driver is a segmented NMOS-over-NMOS source-series-terminated driver with res_generic_po legs, an always-on base of 64% of the nominal conductance and a 5-bit binary trim.

Every figure below names the run that made it. No block is drawn yet, so transistor figures come from the schematic (kit models, junction areas and estimated wire loads). Model figures come from the Python channel model.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - vdd / vddlp / vddhs
     - temperature
     - resistors and capacitors
   * - tt
     - tt
     - 1.80 / 1.20 / 0.40 V
     - 25 C
     - typical
   * - ss
     - ss
     - 1.71 / 1.14 / 0.38 V
     - 85 C
     - high
   * - ff
     - ff
     - 1.89 / 1.26 / 0.42 V
     - -40 C
     - low

Lane
----

The lane run carries LP-11, LP-01, LP-00, HS-zero, the sync byte, 18 bytes of PRBS7, 16 ones and 16 zeros, the trail and LP-11 through the package, the 20 cm flex channel and the receiver model. Both lanes and every block of the data path are transistors. The sequencers, PRBS7 and serializer_8to4 are the RTL, co-simulated in ngspice. The driver codes come from a DC sweep of sst_driver at its working point at each corner, because the calibration loop is not built yet. The clock lane's clock_delay is at code 4. The eye is measured over the 144 PRBS7 bits only, so no error rate is claimed from it. ngspice's devices are silent in transient, so these runs hold no random noise or jitter.

LANE_TABLE

The eye at tt is in ``eye_tt.png``.

Pin intervals
-------------

Measured at the transmitter pins in the same runs, with LP edges taken at their 450 mV crossings.

INTERVAL_TABLE

Retiming
--------

The ``retime`` bench runs serializer_8to4 in d_cosim into the transistor ser4to2, mux2to1 and clock buffers, with 0xB8 and a walking one. Slack is the distance from the data's last change to the capturing or closing clock edge at vdd/2. The latches' own setup and hold times are not subtracted.

RETIME_TABLE

Channel
-------

The channel is four coupled conductors (cp, cn, dp, dn, with cn beside dp) of 20 cm, from ``model/channel.py``. The figures are from the model. The ngspice ladder of 40 sections matches the model's SDD21 within 0.15 dB and its crosstalk within 0.37 dB to 2 GHz (``tests/test_channel.py``).

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - SDD21 at 500 MHz
     - -6.0 dB
   * - far-end crosstalk, clock pair into data pair, 500 MHz
     - -30.0 dB
   * - differential impedance (lossless)
     - 99.9 ohm
   * - delay (lossless)
     - 1.20 ns

The loss and crosstalk are plotted in ``channel_loss.png``.
