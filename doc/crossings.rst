Crossings
=========

The five locked corners hold the cases where the rows are tightest. The crossings below fill in the rest of the specification's ranges: the device corners against the other resistor and MIM corner, the cold corners at the low supply with skewed devices, and tt at the low supply and 85 C. CI does not run them.

Every figure on this page is from the extracted lna_core (Magic's extraction of ``layout/lna_core.tcl`` with its capacitances) and the xschem netlists of the other three cells, on the present design with the low-power mode's switched units and the precharge copies shaped like their branches. The run was made once with ``make crossings CROSSING_JOBS=3`` on that circuit, beside the model fit.

Making the runs
---------------

You make every run with one command from the project's root:

.. code-block:: sh

   make crossings

The target runs ``signoff sim runs/crossings.toml BENCH --samples 0`` for ``ac``, ``noise``, ``twotone``, ``wake``, ``supply``, ``loop`` and ``startup``, each at all eight crossings with ``CROSSING_JOBS`` simulations at a time (two unless set), and keeps the runs under ``build/crossings/BENCH``. ``runs/crossings.toml`` includes ``signoff/pumice_boost.toml`` and adds the crossings as corners. With three at a time it took 79 minutes and 258 CPU-minutes on 8 cores beside the model fit, most of it in the ``wake`` testbench, which runs two transients for each crossing. The testbenches run the rows of the low-power mode too, in that mode, because those rows carry ``at = {lp = 1}``. The target fails when any row misses at any crossing, as it does here for ``inverter_current``. The figures below are copied from its output.

.. list-table:: Crossings
   :header-rows: 1

   * - Name
     - Devices
     - Supply (V)
     - Temperature (C)
     - Resistors and MIM
   * - ss_hot_res_low
     - ss
     - 1.62
     - 85
     - low
   * - ff_hot_1v62_res_high
     - ff
     - 1.62
     - 85
     - high
   * - ff_hot_res_high
     - ff
     - 1.98
     - 85
     - high
   * - ss_cold_res_low
     - ss
     - 1.62
     - -20
     - low
   * - ff_cold
     - ff
     - 1.98
     - -20
     - typical
   * - sf_cold
     - sf
     - 1.62
     - -20
     - typical
   * - fs_cold
     - fs
     - 1.62
     - -20
     - typical
   * - tt_hot_1v62
     - tt
     - 1.62
     - 85
     - typical

Results
-------

.. list-table:: Figures at the crossings, full mode
   :header-rows: 1

   * - Crossing
     - Gain (dB)
     - S11 (dB)
     - NF (dB)
     - IIP3 (dBm)
     - Inverter (mA)
     - Wake (us)
     - Power-down (nA)
     - Gain margin (dB)
     - Phase margin (deg)
     - Start-up (us)
   * - ss_hot_res_low
     - 21.98
     - -32.2
     - 4.87
     - -17.93
     - 0.845
     - 0.37
     - 1.06
     - 31.1
     - 65.7
     - 0
   * - ff_hot_1v62_res_high
     - 22.17
     - -17.4
     - 4.60
     - -17.04
     - 0.873
     - 0.47
     - 1.65
     - 56.6
     - 66.1
     - 0
   * - ff_hot_res_high
     - 23.56
     - -22.5
     - 4.45
     - -17.25
     - 0.912
     - 0.52
     - 2.05
     - 55.6
     - 64.8
     - 0
   * - ss_cold_res_low
     - 21.19
     - -21.2
     - 4.37
     - -17.14
     - 0.374
     - 0.82
     - 0.27
     - 31.4
     - 64.8
     - 0.21
   * - ff_cold
     - 26.61
     - -15.8
     - 2.99
     - -18.24
     - 0.909
     - 0.32
     - 0.55
     - 54.0
     - 61.8
     - 0
   * - sf_cold
     - 24.16
     - -28.1
     - 3.60
     - -17.82
     - 0.559
     - 0.27
     - 0.28
     - 54.9
     - 63.7
     - 0.42
   * - fs_cold
     - 24.99
     - -19.3
     - 3.30
     - -18.49
     - 0.725
     - 0.30
     - 0.34
     - 55.3
     - 62.5
     - 0.75
   * - tt_hot_1v62
     - 22.63
     - -28.5
     - 4.66
     - -17.65
     - 0.865
     - 0.32
     - 1.19
     - 31.8
     - 64.7
     - 0

Every binding row of the specification holds at every crossing in the full mode. The gain after wake-up lies within 0.02 dB of the gain of ``ac`` everywhere. The IREF pin sits at 0.68 to 0.76 V (``iref_v`` of ``ac``). The wake-up time is the slower of the two start states of the ``wake`` testbench, and the slowest is 0.82 us at ss_cold_res_low.

The inverter current misses its project row of 0.8 to 1.0 mA at the three cold crossings at 1.62 V: 0.374 mA at ss_cold_res_low, as at ss_cold, 0.559 mA at sf_cold and 0.725 mA at fs_cold. That is the headroom limit of design review DR14, and the row stays open in ``signoff/pending`` with its five recorded attempts in ``doc/failures.rst``. The gain, match and noise rows hold there.

The noise figure at ss_hot_res_low is 4.87 dB, the lowest margin to the 5 dB row anywhere (0.13 dB). The design target of 4.5 dB was set for the schematic, and it is listed in ``signoff/pending`` beside the IIP3 target at ss_hot. The lowest gain margin is at ss_hot_res_low and the lowest phase margin at ff_cold, where the loop gain at 403 MHz is highest (-1.3 dB with the 50 ohm source).

The run also judges the rows that the specification holds at tt alone, because the crossings are corners of their own to signoff. The active power is 3.25 mW at ff_hot_res_high and 3.22 mW at ff_cold, at 1.98 V, and the noise figure exceeds the 4 dB of ``nf_typical`` at five crossings. Neither is a miss, because both rows apply at tt only.

In the low-power mode the gain is 15.94 to 22.04 dB and S11 -9.9 dB or lower at every crossing, so ``gain_lp`` and ``s11_lp`` hold there too. The noise figure is 4.06 to 6.88 dB (ss_hot_res_low), the power 1.15 to 1.79 mW, IIP3 -22.05 to -19.59 dBm (fs_cold lowest) and the wake-up 0.22 to 0.79 us. The power, noise-figure and IIP3 rows of the mode apply at tt only, where ``doc/datasheet.rst`` gives them.

Before lna_core was drawn, the same crossings on the schematic gave 4.51 dB of noise figure at ss_hot_res_low, 0.94 us of wake-up there from the power-down state that gmin set, and the same misses of the inverter current.
