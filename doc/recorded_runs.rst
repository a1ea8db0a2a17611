Recorded runs
=============

pumice-boost clamps its bias lines while EN is low and precharges them with the PRE one-shot of lna_ctrl when EN rises. The ``startup`` row holds the supply current to 2 us after a 10 us supply ramp. The runs below cover the cases around that row: faster and slower supply ramps, and a short low pulse on EN once the LNA is awake. No row of the specification judges them, and CI does not run them.

Every figure here comes from the extracted lna_core (Magic's extraction of ``layout/lna_core.tcl`` with its capacitances) and the xschem netlists of lna_bias, lna_ctrl and lna_power, with 94 units in M4 and a VBP diode of two units. The runs were made once with ``make recorded RECORDED_JOBS=5`` on a clean clone of the commit that added the job count (df78069), whose circuit is the present one. The figures of the same runs on the schematic, before lna_core was drawn, are given for comparison where they differ.

Making the runs
---------------

You make every run with one command from the project's root:

.. code-block:: sh

   make recorded

The target runs ``signoff sim`` at tt, ss_cold, ff_hot, ss_hot and ff_hot_1v62 with ``RECORDED_JOBS`` simulations at a time (two unless set). Both sets of runs use ``runs/recorded.toml``, which includes ``signoff/pumice_boost.toml``, adds the ``wake_pulse`` testbench, so that CI never sees it, and multiplies every time-out by four. The startup runs use ``--at ramp_us=1,100`` and the pulse runs ``--at pulse_ns=5,20,100``. With five at a time on 8 cores the ten startup runs took a few minutes and the fifteen pulse runs about 110 minutes, 35 to 50 minutes each. Each run keeps its deck, its log and the log of its measurement under ``build/recorded``. The target fails if any run fails, and the figures below are copied from its output.

Supply ramps
------------

The ``startup`` testbench ramps VDD and EN together from 0 V to the corner's supply in ``ramp_us`` and runs for 6 us after the ramp. The settling time is the time from the end of the ramp until the supply current stays within 2 % of its mean over the last 1 us. It reads 0 when the current is already inside that band as the ramp ends. ``pumice.startup`` prints nothing if the means of the two halves of the last 1 us differ by more than 0.5 %. It also prints nothing if the final current differs by more than 2 % from the settled current of a normal wake-up (VDD steady, EN rising at 0.1 us) in the same deck at the same corner, because a bias that stays clamped draws a steady current too.

.. list-table:: Settling time after the supply ramp (us) and the current after a normal wake-up (mA), extracted core
   :header-rows: 1

   * - Corner
     - Wake-up current
     - 1 us ramp
     - 100 us ramp
   * - tt
     - 1.6268
     - 0.33
     - 0
   * - ss_cold
     - 1.0646
     - 1.11
     - 0
   * - ff_hot
     - 1.7021
     - 0.65
     - 0
   * - ss_hot
     - 1.5770
     - 0.29
     - 0
   * - ff_hot_1v62
     - 1.6235
     - 0.68
     - 0

In every run the final current equals the wake-up current to within 0.05 %. The 10 us ramp is the ``startup`` row itself, whose figures are in the README. The slowest case is the 1 us ramp at ss_cold, with 0.89 us of margin against 2 us. The schematic gave the same settling times within 0.03 us.

EN low pulses
-------------

The ``wake_pulse`` testbench drives a -50 dBm tone at 403 MHz, raises EN at 0.1 us, pulls it low at 2.1 us for 5, 20 or 100 ns (``pulse_ns``, measured at the 50 % points) and runs for 6 us after EN returns high. ``pumice.wake_pulse`` takes the gain from 10-cycle windows, as the ``wake`` testbench does, with the same 0.1 dB drift check on the final gain. The recovery time is the end of the last window outside 1 dB of the final gain, counted from EN returning high. The run fails if PRE is high for less than 150 ns after the pulse while VBN, VBP or VB1 moves by more than 20 mV from its level before the pulse.

.. list-table:: Gain recovery after the pulse (us) and the time PRE is high after it (ns), extracted core
   :header-rows: 1

   * - Corner
     - 5 ns
     - 20 ns
     - 100 ns
     - PRE high
   * - tt
     - 0.15
     - 0.21
     - 0.31
     - 294 to 295
   * - ss_cold
     - 0.28
     - 0.31
     - 0.60
     - 288 to 290
   * - ff_hot
     - 0.38
     - 0.16
     - 0.26
     - 305
   * - ss_hot
     - 0.45
     - 0.16
     - 0.28
     - 375 to 385
   * - ff_hot_1v62
     - 0.13
     - 0.16
     - 0.26
     - 283 to 284

PRE fires after every pulse, at every corner. The 5 ns pulse clamps the lines part of the way, and they move by 0.48 to 0.53 V; the 20 and 100 ns pulses move them by 1.02 to 1.23 V. The final gain is 25.22 dB at tt, 23.32 dB at ss_cold, 22.07 dB at ff_hot, 24.53 dB at ss_hot and 20.97 dB at ff_hot_1v62, the gain of ``ac`` at each corner within 0.04 dB. Just before the pulse, 2 us after EN rose, the gain was still 0.05 to 0.41 dB above that final value, so the wake-up leaves a slow tail well inside the 1 dB of the ``wake`` row. The slowest recovery is 0.60 us, after the 100 ns pulse at ss_cold.

The 5 ns pulse recovers more slowly than the 20 ns pulse at ff_hot and ss_hot. Read window by window (``pumice.wake.window_gains`` on the runs' records), the gain after the 5 ns pulse is within 1 dB of its final value 0.15 us (ff_hot) and 0.18 us (ss_hot) after EN returns high. When PRE ends, 0.3 to 0.4 us after the pulse, the gain steps up and then sinks slowly. After the 20 ns pulse the step peaks 0.93 and 0.96 dB above the final gain; after the 5 ns pulse, which moved the lines only part of the way, it peaks 1.07 and 1.05 dB above it for three windows (75 ns), and the recovery time is taken at the end of those windows. Why the step ends higher after a shorter pulse was not examined further. The recovery stays below a quarter of the 2 us of the ``wake`` row. On the schematic the 5 ns pulse recovered in 0.10 us at ff_hot and 0.15 us at ss_hot.

The windows are 24.8 ns long, so a recovery time is good to about one window.
