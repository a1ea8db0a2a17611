Recorded runs
=============

pumice-boost clamps its bias lines while EN is low and precharges them with the PRE one-shot of lna_ctrl when EN rises. The ``startup`` row holds the supply current to 2 us after a 10 us supply ramp. The runs below cover the cases around that row: faster and slower supply ramps, and a short low pulse on EN once the LNA is awake. No row of the specification judges them, and CI does not run them.

Every figure here is a schematic figure. The runs were made with ``make recorded`` on the design as it stood before lna_core was drawn: the xschem netlists of the four cells with the estimated wire loads of the core and of the level above, 96 units in M4 and a VBP diode of one unit. They are still to be repeated on the extracted core, which is listed in ``signoff/pending``.

Making the runs
---------------

You make every run with one command from the project's root:

.. code-block:: sh

   make recorded

The target runs ``signoff sim`` at tt, ss_cold, ff_hot, ss_hot and ff_hot_1v62 with two simulations at a time, and it takes about an hour on 8 cores. The startup runs use ``signoff/pumice_boost.toml`` with ``--at ramp_us=1,100``. The pulse runs use ``runs/recorded.toml``, which includes the locked limits and adds the ``wake_pulse`` testbench, so that CI never sees it. Each run keeps its deck, its log and the log of its measurement under ``build/recorded``. The target fails if any run fails, and the figures below are copied from its output.

Supply ramps
------------

The ``startup`` testbench ramps VDD and EN together from 0 V to the corner's supply in ``ramp_us`` and runs for 6 us after the ramp. The settling time is the time from the end of the ramp until the supply current stays within 2 % of its mean over the last 1 us. It reads 0 when the current is already inside that band as the ramp ends. ``pumice.startup`` prints nothing if the means of the two halves of the last 1 us differ by more than 0.5 %. It also prints nothing if the final current differs by more than 2 % from the settled current of a normal wake-up (VDD steady, EN rising at 0.1 us) in the same deck at the same corner, because a bias that stays clamped draws a steady current too.

.. list-table:: Settling time after the supply ramp (us) and the current after a normal wake-up (mA)
   :header-rows: 1

   * - Corner
     - Wake-up current
     - 1 us ramp
     - 100 us ramp
   * - tt
     - 1.6301
     - 0.33
     - 0
   * - ss_cold
     - 1.0676
     - 1.08
     - 0
   * - ff_hot
     - 1.7059
     - 0.62
     - 0
   * - ss_hot
     - 1.5823
     - 0.31
     - 0
   * - ff_hot_1v62
     - 1.6268
     - 0.69
     - 0

In every run the final current equals the wake-up current to within 0.05 %. The 10 us ramp is the ``startup`` row itself, whose figures are in the README. The slowest case is the 1 us ramp at ss_cold, with 0.92 us of margin against 2 us.

EN low pulses
-------------

The ``wake_pulse`` testbench drives a -50 dBm tone at 403 MHz, raises EN at 0.1 us, pulls it low at 2.1 us for 5, 20 or 100 ns (``pulse_ns``, measured at the 50 % points) and runs for 6 us after EN returns high. ``pumice.wake_pulse`` takes the gain from 10-cycle windows, as the ``wake`` testbench does, with the same 0.1 dB drift check on the final gain. The recovery time is the end of the last window outside 1 dB of the final gain, counted from EN returning high. The run fails if PRE is high for less than 150 ns after the pulse while VBN, VBP or VB1 moves by more than 20 mV from its level before the pulse.

.. list-table:: Gain recovery after the pulse (us) and the time PRE is high after it (ns)
   :header-rows: 1

   * - Corner
     - 5 ns
     - 20 ns
     - 100 ns
     - PRE high
   * - tt
     - 0.15
     - 0.24
     - 0.33
     - 294 to 295
   * - ss_cold
     - 0.28
     - 0.31
     - 0.60
     - 288 to 290
   * - ff_hot
     - 0.10
     - 0.16
     - 0.26
     - 305
   * - ss_hot
     - 0.15
     - 0.19
     - 0.33
     - 375 to 385
   * - ff_hot_1v62
     - 0.13
     - 0.16
     - 0.26
     - 283 to 284

PRE fires after every pulse, at every corner. The 5 ns pulse clamps the lines, which move by 0.52 to 0.57 V, and the 20 and 100 ns pulses move them by 1.04 to 1.25 V. The final gain is 27.10 dB at tt, 26.09 dB at ss_cold, 23.61 dB at ff_hot, 27.00 dB at ss_hot and 22.48 dB at ff_hot_1v62, the gain of ``ac`` at each corner. Just before the pulse, 2 us after EN rose, the gain was still 0.10 to 0.39 dB above that final value (27.38 dB at tt and 26.48 dB at ss_cold), so the wake-up leaves a slow tail well inside the 1 dB of the ``wake`` row. The slowest recovery is 0.60 us, after the 100 ns pulse at ss_cold.

The windows are 24.8 ns long, so a recovery time is good to about one window.
