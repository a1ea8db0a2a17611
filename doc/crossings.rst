Crossings
=========

The five locked corners hold the cases where the rows are tightest. The crossings below fill in the rest of the specification's ranges: the device corners against the other resistor and MIM corner, the cold corners at the low supply with skewed devices, and tt at the low supply and 85 C. CI does not run them.

Every figure on this page is a schematic figure. The runs use the xschem netlists of the four cells with the estimated wire loads of lna_core and of the level above, as they stood before lna_core was drawn. Since then ``runs/crossings.toml`` takes the extracted lna_core through ``signoff/pumice_boost.toml``, so ``make crossings`` would now give extracted figures; it has not been run on the extracted core, whose wake-up transient alone takes about 30 minutes a crossing.

Making the runs
---------------

You make every run with one command from the project's root:

.. code-block:: sh

   make crossings

The target runs ``signoff sim runs/crossings.toml BENCH --samples 0`` for ``ac``, ``noise``, ``twotone``, ``wake``, ``supply``, ``loop`` and ``startup``, each at all eight crossings with two simulations at a time, and keeps the runs under ``build/crossings/BENCH``. ``runs/crossings.toml`` includes ``signoff/pumice_boost.toml`` and adds the crossings as corners. It takes about 75 minutes on 8 cores beside other work. The target fails when any row misses at any crossing, as it does here for ``inverter_current``. The figures below are copied from its output.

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

.. list-table:: Figures at the crossings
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
     - 24.31
     - -21.0
     - 4.51
     - -17.62
     - 0.895
     - 0.94
     - 1.08
     - 31.9
     - 65.0
     - 0
   * - ff_hot_1v62_res_high
     - 24.23
     - -18.6
     - 4.26
     - -16.73
     - 0.930
     - 0.32
     - 1.39
     - 30.3
     - 65.1
     - 0
   * - ff_hot_res_high
     - 25.69
     - -21.7
     - 4.13
     - -16.70
     - 0.971
     - 0.27
     - 1.66
     - 30.1
     - 64.0
     - 0
   * - ss_cold_res_low
     - 23.66
     - -25.5
     - 4.05
     - -17.00
     - 0.395
     - 0.69
     - 0.25
     - 32.4
     - 64.0
     - 0.23
   * - ff_cold
     - 28.39
     - -13.1
     - 2.84
     - -17.46
     - 0.943
     - 0.17
     - 0.43
     - 27.6
     - 61.1
     - 0
   * - sf_cold
     - 26.35
     - -18.5
     - 3.38
     - -17.32
     - 0.578
     - 0.37
     - 0.26
     - 30.2
     - 62.8
     - 0.37
   * - fs_cold
     - 27.10
     - -14.9
     - 3.11
     - -17.95
     - 0.749
     - 0.45
     - 0.28
     - 30.0
     - 61.7
     - 0.75
   * - tt_hot_1v62
     - 24.92
     - -23.6
     - 4.32
     - -17.24
     - 0.917
     - 0.40
     - 1.16
     - 31.3
     - 63.9
     - 0

Every row of the specification holds at every crossing. The gain after wake-up equals the gain of ``ac`` within 0.02 dB everywhere. The IREF pin sits at 0.68 to 0.76 V (``iref_v`` of ``ac``), and the supply current after a normal wake-up is 1.07 to 1.71 mA.

The inverter current misses its project row of 0.8 to 1.0 mA at the three cold crossings at 1.62 V: 0.395 mA at ss_cold_res_low, as at ss_cold, 0.578 mA at sf_cold and 0.749 mA at fs_cold. That is the headroom limit of design review DR14, and the row stays open in ``signoff/pending`` with its five recorded attempts in ``doc/failures.rst``. The gain, match and noise rows hold there.

The noise figure at ss_hot_res_low is 4.51 dB, 0.49 dB inside the row and 0.01 dB above the design target of 4.5 dB. It is listed in ``signoff/pending`` beside the IIP3 target at ss_hot. The lowest phase margin and gain margin are both at ff_cold, where the loop gain at 403 MHz is highest (5.4 dB with the 150 ohm source).

The run also judges the rows that the specification holds at tt alone, because the crossings are corners of their own to signoff. The active power is 3.38 mW at ff_hot_res_high and 3.30 mW at ff_cold, at 1.98 V, and the noise figure exceeds the 4 dB of ``nf_typical`` at five crossings. Neither is a miss, because both rows apply at tt only.
