Recorded runs
=============

pumice-boost clamps its bias lines while EN is low and precharges them with the PRE one-shot of lna_ctrl when EN rises, while PRE also closes the switch MFN across R_F. The ``startup`` row holds the supply current to 2 us after a 10 us supply ramp, and the ``wake`` row holds the gain to 2 us after EN rises from power-down. The runs below cover the cases around those rows: faster and slower supply ramps, and EN pulled low for a few nanoseconds up to 1 ms once the LNA is awake. No row of the specification judges them, and CI does not run them.

Every figure here comes from the extracted lna_core (Magic's extraction of ``layout/lna_core.tcl`` with its capacitances) and the xschem netlists of lna_bias, lna_ctrl and lna_power. Three designs appear, and each table says which one it comes from:

- The present design, whose precharge copies in lna_bias are scaled replicas of the branches they precharge (*Design failures*, section *Gain step when PRE ends*). Only the 5 ns pulses at tt and ff_hot were run on it, and each table says so.
- The design with the R_F switch, with 84 units in M4, 34 in M7, the VBP diode and its pfet mirror outputs as two-high stacks of M4 units, the switch MFN across R_F and the earlier precharge copies. The other 5 ns pulses and the 10 us and 1 ms intervals were run on it, each with ``signoff sim`` into the run folder named beside its figures.
- The earlier design, with 94 units in M4, a VBP diode of two units and no switch across R_F. The supply ramps and every other pulse figure come from it, from one ``make recorded RECORDED_JOBS=5`` on a clean clone of the commit that added the job count (df78069). They were not rerun on the present design.

Making the runs
---------------

You make every run with one command from the project's root:

.. code-block:: sh

   make recorded

The target runs ``signoff sim`` at tt, ss_cold, ff_hot, ss_hot and ff_hot_1v62. Every run uses ``runs/recorded.toml``, which includes ``signoff/pumice_boost.toml``, adds the ``wake_pulse`` and ``wake_hold`` testbenches, so that CI never sees them, and multiplies every time-out by four. The startup runs use ``--at ramp_us=1,100`` and the pulse runs ``--at pulse_ns=5,20,100``, with ``RECORDED_JOBS`` simulations at a time (two unless set). The interval runs use ``--at hold_us=10,1000``. They start in the background when the target starts, with ``RECORDED_HOLD_JOBS`` simulations at a time (one unless set), and their output is kept in ``build/recorded/wake_hold.log`` and printed at the end. Each run keeps its decks, its logs and the log of its measurement under ``build/recorded``. The target also runs the model in the ramp and pulse testbenches at the same corners (``startup_model`` and ``wake_pulse_model``, a few seconds each), whose comparison with the core is in ``doc/model.rst``. The target fails if any run fails.

On the earlier design, with five at a time on 8 cores, the ten startup runs took a few minutes and the fifteen pulse runs about 110 minutes, 35 to 50 minutes each. An interval run costs about one wake-length transient (see `EN low intervals`_), so the ten interval runs add about two thirds of the pulse runs' work. On 8 cores you give them the three cores that the pulse runs leave free:

.. code-block:: sh

   make recorded RECORDED_JOBS=5 RECORDED_HOLD_JOBS=3

The target as a whole has not been run since the interval runs were added.

Supply ramps
------------

The ``startup`` testbench ramps VDD and EN together from 0 V to the corner's supply in ``ramp_us`` and runs for 6 us after the ramp. The settling time is the time from the end of the ramp until the supply current stays within 2 % of its mean over the last 1 us. It reads 0 when the current is already inside that band as the ramp ends. ``pumice.startup`` prints nothing if the means of the two halves of the last 1 us differ by more than 0.5 %. It also prints nothing if the final current differs by more than 2 % from the settled current of a normal wake-up (VDD steady, EN rising at 0.1 us) in the same deck at the same corner, because a bias that stays clamped draws a steady current too.

.. list-table:: Settling time after the supply ramp (us) and the current after a normal wake-up (mA), extracted core of the earlier design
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

On the design before the low-power mode, the 1 us and 10 us ramps were run again at tt alone (``signoff sim runs/recorded.toml startup --corner tt --at ramp_us=1,10 -j 1``). The 1 us ramp settled in 0.57 us, against 0.33 us on the earlier design, and the 10 us ramp read 0. On the final circuit the same command gives 0.56 us and 0, a wake-up current of 1.5818 mA, and half the final current at 1.53 V on the 1 us ramp and at 1.40 V on the 10 us ramp. The other corners were not run again on either design.

EN low pulses
-------------

The ``wake_pulse`` testbench drives a -50 dBm tone at 403 MHz, raises EN at 0.1 us, pulls it low at 2.1 us for 5, 20 or 100 ns (``pulse_ns``, measured at the 50 % points) and runs for 6 us after EN returns high. ``pumice.wake_pulse`` takes the gain from 10-cycle windows, as the ``wake`` testbench does, with the same 0.1 dB drift check on the final gain. The recovery time is the end of the last window outside 1 dB of the final gain, counted from EN returning high. The run fails if PRE is high for less than 150 ns after the pulse while VBN, VBP or VB1 moves by more than 20 mV from its level before the pulse.

.. list-table:: Gain recovery after the pulse (us) and the time PRE is high after it (ns), extracted core of the earlier design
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

On the earlier design PRE fires after every pulse, at every corner. The 5 ns pulse clamps the lines part of the way, and they move by 0.48 to 0.53 V; the 20 and 100 ns pulses move them by 1.02 to 1.23 V. The final gain is 25.22 dB at tt, 23.32 dB at ss_cold, 22.07 dB at ff_hot, 24.53 dB at ss_hot and 20.97 dB at ff_hot_1v62, the gain of ``ac`` at each corner within 0.04 dB. Just before the pulse, 2 us after EN rose, the gain was still 0.05 to 0.41 dB above that final value, so the wake-up leaves a slow tail well inside the 1 dB of the ``wake`` row. The slowest recovery is 0.60 us, after the 100 ns pulse at ss_cold.

On the earlier design the 5 ns pulse recovers more slowly than the 20 ns pulse at ff_hot and ss_hot. Read window by window (``pumice.wake.window_gains`` on the runs' records), the gain after the 5 ns pulse is within 1 dB of its final value 0.15 us (ff_hot) and 0.18 us (ss_hot) after EN returns high. When PRE ends, 0.3 to 0.4 us after the pulse, the gain steps up and then sinks slowly. After the 20 ns pulse the step peaks 0.93 and 0.96 dB above the final gain; after the 5 ns pulse, which moved the lines only part of the way, it peaks 1.07 and 1.05 dB above it for three windows (75 ns), and the recovery time is taken at the end of those windows. Why the step ends higher after a shorter pulse was not examined further. The recovery stays below a quarter of the 2 us of the ``wake`` row. On the schematic the 5 ns pulse recovered in 0.10 us at ff_hot and 0.15 us at ss_hot.

``pumice.wake_pulse`` now also prints ``overshoot_db``, the largest window gain above the final gain among the windows that begin after EN returns high. The 5 ns pulse was run again on the design with the R_F switch at tt, ss_cold, ss_hot and ff_hot:

.. code-block:: sh

   signoff sim runs/recorded.toml wake_pulse --corner tt,ss_cold --at pulse_ns=5 -j 1 --out /work/runs/recorded/pulse5
   signoff sim runs/recorded.toml wake_pulse --corner ss_hot --at pulse_ns=5 --out /work/runs/recorded/pulse5_ss_hot
   signoff sim runs/recorded.toml wake_pulse --corner ff_hot --at pulse_ns=5 --out /work/runs/recorded/pulse5_ff_hot

.. list-table:: 5 ns EN low pulse, extracted core of the design with the R_F switch
   :header-rows: 1

   * - Corner
     - Recovery (us)
     - Overshoot (dB)
     - Final gain (dB)
     - Gain before the pulse (dB)
     - PRE high (ns)
     - Largest line move (mV)
     - Run folder
   * - tt
     - 0.30
     - 0.05
     - 25.03
     - 25.04
     - 294
     - 479
     - ``/work/runs/recorded/pulse5``
   * - ss_cold
     - 0.23
     - 0.39
     - 23.15
     - 23.27
     - 287
     - 475
     - ``/work/runs/recorded/pulse5``
   * - ss_hot
     - 0.38
     - 0.22
     - 24.27
     - 24.27
     - 375
     - 564
     - ``/work/runs/recorded/pulse5_ss_hot``
   * - ff_hot
     - 0.30
     - 0.67
     - 21.85
     - 21.82
     - 305
     - 445
     - ``/work/runs/recorded/pulse5_ff_hot``

The overshoot after the 5 ns pulse has shrunk. At ss_hot, where the earlier design stayed 1.05 dB above its final gain for 75 ns, the largest window now lies 0.22 dB above it. At ff_hot, where it was 1.07 dB, the gain now peaks 0.67 dB above its final value as PRE ends, stays above 0.5 dB for three windows (75 ns) and then sinks slowly. At tt and ss_cold the largest window lies 0.05 and 0.39 dB above the final gain. Read window by window, the gain at tt, ss_hot and ff_hot stays 0.4 to 2.9 dB below its final value while PRE holds MFN closed across R_F, and stays within 1 dB of it only once PRE ends. The recovery after the pulse is therefore set by PRE: 0.30 us at tt and ff_hot against 0.15 and 0.38 us on the earlier design, and 0.38 us at ss_hot against 0.45 us. At ss_cold the gain is back within 1 dB 0.23 us after EN returns high, before PRE ends, and its largest window comes as PRE ends.

The step at ff_hot came from the precharge levels, which missed VBN by 28 mV there, so M1 carried 11 % more current when PRE ended (*Design failures*, section *Gain step when PRE ends*). With the precharge copies replaced by replicas of their branches, the 5 ns pulse was run at ff_hot and tt:

.. code-block:: sh

   signoff sim runs/recorded.toml wake_pulse --corner ff_hot --at pulse_ns=5 --out build/h-trace/pulse5_mended_ff_hot
   signoff sim runs/recorded.toml wake_pulse --corner tt --at pulse_ns=5 --out build/h-trace/pulse5_mended_tt

.. list-table:: 5 ns EN low pulse, extracted core of the present design
   :header-rows: 1

   * - Corner
     - Recovery (us)
     - Overshoot (dB)
     - Lowest window after PRE (dB)
     - Final gain (dB)
     - Gain before the pulse (dB)
     - PRE high (ns)
     - Largest line move (mV)
   * - tt
     - 0.30
     - 0.004
     - -0.04
     - 25.03
     - 25.03
     - 294
     - 537
   * - ff_hot
     - 0.30
     - 0.08
     - -0.03
     - 21.85
     - 21.83
     - 305
     - 565

The lowest window is the lowest 10-cycle window gain below the final gain among the windows that begin after PRE ends, read with ``pumice.wake.window_gains`` on the runs' records. The recovery is still set by PRE.

The windows are 24.8 ns long, so a recovery time is good to about one window.

The model with the ``pumice_boost_tt`` card recovers from the same 5 ns pulse at tt in 0.30 us, as the core does, because its wake-up state falls within nanoseconds and rises again with its time constant (``signoff sim runs/recorded.toml wake_pulse_model --corner tt --at pulse_ns=5 --out build/h-model/pulse_model``, ``doc/model.rst``).

EN low intervals
----------------

An EN low interval of 10 us or 1 ms cannot run at the 40 ps step of the pulse runs, and ngspice keeps one maximum step for the whole transient. The ``wake_hold`` testbench therefore runs two transients in one run folder, from the command ``pumice.wake_hold_deck``:

1. ``benches/wake_hold.sp`` raises EN at 0.1 us, pulls it low at 2.1 us and stops 0.1 us before the end of the interval (``hold_us``). The tone is off and the maximum step is 20 ns. Its last act is ``wrnodev``, which writes every node voltage as an ``.ic`` line to ``wake_hold.ic``.
2. ``benches/wake_return.sp`` includes that file, starts with EN low and the tone on, raises EN at 0.1 us and runs for 6 us after it at the 40 ps step of the ``wake`` testbench. Without ``uic`` the ``.ic`` nodes are held through the operating point and released at time 0, so the run starts from the state at the end of the interval.

``pumice.wake_hold`` joins the two bias records on one time axis and measures the recovery with the window gains, the 1 dB band, the drift check and the PRE rule of ``pumice.wake_pulse``. It fails if any recorded line (EN, PRE, VBN, VBP, VB1, XIN, TOP and VDDI) moves by more than 5 mV in the first 2 ns of the recovery run from its value at the end of the interval (``carry_mv``). The tone moves XIN by about 2 mV there. ``hold_us`` is the EN low time between the 50 % points of the two runs. It must be longer than 0.101 us, because the interval run stops 0.1 us before the end of the interval and EN takes 1 ns to fall.

The pair of transients was checked against one direct transient at tt with a 500 ns interval, which is short enough to run at 40 ps throughout:

.. code-block:: sh

   signoff sim runs/recorded.toml wake_hold --corner tt --at hold_us=0.5 --out /work/runs/recorded/hold_tt_500ns
   signoff sim runs/recorded.toml wake_pulse --corner tt --at pulse_ns=500 --out /work/runs/recorded/pulse500_tt

Both give a recovery of 0.30 us (0.297 and 0.304 us, on window grids that lie 6 ns apart), an overshoot of 0.05 dB, a final gain of 25.03 dB and 294.7 ns of PRE. Just before EN rises, VBN, VBP and VB1 agree within 0.1 mV, and from the end of PRE on the window gains of the two runs agree within 0.005 dB.

The 10 us interval uses the same pair of transients as the 1 ms interval. A direct 10 us transient at 40 ps would cover 18 us, three times a wake-length run, while the pair costs one wake-length run and a few seconds for the interval. On a machine shared with other simulations, the 10 us interval took about 6 s, the 1 ms interval about 3 minutes (50,000 time points) and each recovery run 8.5 to 9 minutes. The runs below were made with:

.. code-block:: sh

   signoff sim runs/recorded.toml wake_hold --corner tt --at hold_us=10 --out /work/runs/recorded/hold10_try
   signoff sim runs/recorded.toml wake_hold --corner tt --at hold_us=1000 --out /work/runs/recorded/hold_tt_1ms
   signoff sim runs/recorded.toml wake_hold --corner ss_cold --at hold_us=10,1000 -j 1 --out /work/runs/recorded/hold_ss_cold

.. list-table:: Recovery after an EN low interval, extracted core of the design with the R_F switch
   :header-rows: 1

   * - Corner
     - Interval
     - Recovery (us)
     - Overshoot (dB)
     - Final gain (dB)
     - PRE high (ns)
     - Largest line move (mV)
     - Carry step (mV)
     - Run folder
   * - tt
     - 10 us
     - 0.30
     - 0.05
     - 25.03
     - 295
     - 1246
     - 1.88
     - ``/work/runs/recorded/hold10_try``
   * - tt
     - 1 ms
     - 0.30
     - 0.05
     - 25.03
     - 295
     - 1250
     - 1.88
     - ``/work/runs/recorded/hold_tt_1ms``
   * - ss_cold
     - 10 us
     - 0.30
     - 0.33
     - 23.16
     - 290
     - 1334
     - 1.89
     - ``/work/runs/recorded/hold_ss_cold``
   * - ss_cold
     - 1 ms
     - 0.30
     - 0.31
     - 23.16
     - 290
     - 1334
     - 1.89
     - ``/work/runs/recorded/hold_ss_cold``

After every interval the bias lines had been clamped all the way (VBN and VB1 at 0 V, VBP at the supply), PRE fired for 290 to 295 ns, and the gain came within 1 dB of its final value 0.30 us after EN rose, as PRE ended. That is the wake-up time that the ``wake`` testbench gives from its held power-down states at tt and ss_cold. The largest window above the final gain is 0.05 dB at tt and 0.31 to 0.33 dB at ss_cold. The final gain is that of the 5 ns pulse runs within 0.01 dB.

The core's floating nodes keep sinking through the interval, and the recovery is the same to the window after 10 us and after 1 ms. Their levels at the end of the interval are:

.. list-table:: Core nodes at the end of the EN low interval (V), extracted core of the design with the R_F switch
   :header-rows: 1

   * - Corner
     - Interval
     - VDDI
     - TOP
     - XIN
   * - tt
     - 10 us
     - 1.588
     - 0.598
     - 0.351
   * - tt
     - 1 ms
     - 1.554
     - 0.246
     - 0.182
   * - ss_cold
     - 10 us
     - 1.386
     - 0.917
     - 0.454
   * - ss_cold
     - 1 ms
     - 1.357
     - 0.589
     - 0.312

Note that ngspice's gmin takes part in setting these levels, as it did in the power-down state that the ``wake`` testbench now replaces with held states. In every run the recorded lines start the recovery run within 5 uV of their values at the end of the interval (``wrnodev`` writes six digits), and only XIN, which carries the tone, moves by more than 0.05 mV in its first 2 ns.

LP at half the supply
---------------------

The ``power_down_lp`` row holds the power-down current with LP high, and the ``supply`` rows hold it with LP low. A pin left floating can sit anywhere in between, where a CMOS input conducts most. ``make recorded`` therefore also runs the ``supply`` testbench with LP at half the supply (``--at lp=0.5``, run folder ``build/recorded/supply_lp_half``). The figures are from ``signoff sim runs/recorded.toml supply --corner tt,ss_cold,ff_hot,ss_hot,ff_hot_1v62 --samples 0 --at lp=0.5 -j 1 --out build/recorded/supply_lp_half`` on the final circuit, the step of ``make recorded`` run alone:

.. list-table:: LP at half the supply
   :header-rows: 1

   * - Corner
     - Power-down current (nA)
     - Same with LP low (nA)
     - Active power (mW)
   * - tt
     - 0.51
     - 0.51
     - 1.61
   * - ss_cold
     - 0.27
     - 0.27
     - 1.15
   * - ff_hot
     - 2.07
     - 2.05
     - 1.89
   * - ss_hot
     - 1.06
     - 1.06
     - 1.42
   * - ff_hot_1v62
     - 1.66
     - 1.65
     - 2.60

With EN low the current at half the supply is that of LP low within 0.02 nA, against 200 nA, because LP enters lna_ctrl only through the nfet stack of a NAND with EN, which is open while EN is low (design review DR32). With EN high a level at half the supply is no valid CMOS input, and the mode that it selects differs by corner: the low-power mode at four corners and the full mode at ff_hot_1v62, where half of 1.62 V lies below the NAND's threshold. The column "Same with LP low" is from ``signoff run signoff/pumice_boost.toml``.
