Design review
=============

The plan of pumice-boost was reviewed before design work began, from the specification and the plan alone. Each finding below was worked as a concrete failing case, and the plan was fixed before the circuits were drawn. No limit of the specification was eased. A second reading of the plan added the cases R1 and R2.

Severity is *blocks* where a binding row fails as planned, *degrades* where a margin or a check suffers, and *aim* where only the power aim is touched. The last column names the run that covers the finding. Runs marked *pending* are listed in ``signoff/pending`` until they exist.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - An unloaded inverter (A0 about 20) with its output pole placed for Re{A} = 3 gives Yin of 20 - j36 mS, so S11 is about -4 dB at tt.
     - blocks s11
     - R_OUT (one square of res_high_po, about 400 ohm) on the inverter output, returned to VSS through the 15 pF C_OUT, holds A near 4 with about 25 degrees of phase at tt. A run with C_OUT returned to XOUT, which leaves R_OUT with no AC ground, gave S11 of -17.9, -11.8 and -41.8 dB at tt, ss_cold and ff_hot and a noise figure 0.2 dB lower at ff_hot. The inverter's own output resistance (about 460 ohm at L = 0.15 um in weak inversion) already loads it, so the failing case does not arise with these devices. R_OUT stays until the loop testbench shows whether the stability rows need it.
     - ``ac`` and ``loop`` at every corner.
   * - DR2
     - With Gm of 15 mS the noise figure reaches 4.7 to 5.0 dB at ff_hot.
     - blocks nf
     - The inverter runs at 0.9 mA (Gm about 25 mS at tt), and the budget is evaluated at tt and ff_hot.
     - ``noise`` at every corner, and ``make budget`` at tt and ff_hot.
   * - DR3
     - The match ignores R_L seen through ro1, so Rin is 93 to 102 ohm at ff_hot.
     - degrades s11, nf
     - The match is set with R_L, ro1 and the body effect of M1 included. Re{Zin} is printed by the budget beside the R_L term.
     - ``ac`` at every corner. The crossings are not run yet.
   * - DR4
     - At ss_cold the stack M4, M3, M2 has no headroom, so M4 leaves saturation.
     - blocks s11, nf at ss_cold
     - M4's source is on VDD, L of M4 is 0.5 um, M3's well is on TOP, and M2 and M3 run in weak inversion at L = 0.15 um. The inverter current is still set by headroom at ss_cold (about 0.4 mA against 0.9 mA), and the rows hold there.
     - ``ac`` prints ``inverter_ma`` at every corner and in 30 mismatch samples, held by the project's rows ``inverter_current`` and ``inverter_current_mismatch``.
   * - DR5
     - The follower limits IIP3 once the load carries the two-tone peak.
     - blocks iip3
     - I_SF of 0.35 mA, R_L cut to 4.5 squares, tone levels fixed at -40 and -35 dBm, and an IM3 slope of 3 +/- 0.3 dB/dB required.
     - ``twotone`` at every corner.
   * - DR6
     - The bench reference's 10 Mohm reaches the clamped bias lines in power-down and adds about 200 nA.
     - blocks power_down
     - A series switch, open while ENI is low, isolates the IREF pin, the clamps sit inside it, and the bench returns its 10 Mohm to VDD.
     - ``supply`` at every corner. The ff, 85 C, 1.62 V crossing is not run yet.
   * - DR7
     - Recharging a 1 nF DC block and the gate network of M1 takes 1.5 to 2.2 us at ss_cold.
     - blocks wake
     - A 100 pF DC block in the testbenches, M1's gate held at VB1 through PRE, and each wake-up step budgeted as slewing plus settling.
     - ``wake`` at every corner.
   * - DR8
     - A slow supply ramp never fires PRE, a short EN glitch can clamp the lines without a following PRE, and PRE adds no current.
     - blocks startup
     - Filter time constants of 0.3 us or less, a precharge level for each line during PRE, and clamps that close only after the one-shot has re-armed (ENI is EN or DEL).
     - ``ctrl_glitch`` and ``startup`` at every corner, and the recorded runs with 1 us and 100 us ramps and with 5, 20 and 100 ns EN low pulses in *Recorded runs*.
   * - DR9
     - The wake, startup and two-tone figures read short or wrong on a run that has not settled.
     - blocks wake, function, startup
     - Runs end 6 us after EN, the final gain is the mean of the last 1 us, and nothing is printed when it drifts by more than 0.1 dB or the crossing lies in the last 2 us. IIP3 needs an IM3 slope of 3 +/- 0.3.
     - ``tests/test_wake.py``, ``tests/test_twotone.py`` and ``tests/test_startup.py``, with a still-settling envelope, an off-slope pair and a drifting supply current that must fail.
   * - DR10
     - A broken loop measurement prints a phase margin of 180 and passes.
     - degrades
     - Smallest margins over every crossing, and 180 only when the loop gain at 403 MHz lies within +/-20 dB.
     - ``loop`` at every corner, with the 50 ohm port and 16.7 and 150 ohm sources. ``tests/test_loop.py`` holds synthetic loops of known margins and an open loop that must fail.
   * - DR11
     - A header wide enough for 0.94 mA leaks 150 to 230 nA alone at ff, 85 C.
     - degrades power_down
     - The header carries only the common-gate, follower and bias currents (about 0.63 mA). It is 52 um wide, not 30 to 35 um, to hold its drop to about 50 mV at ss_cold, and its leakage is limited by the off stack below VDDI.
     - ``supply`` at every corner, and ``power_switch`` for the header alone.
   * - DR12
     - The power aim of about 1.5 mW is missed.
     - aim
     - The README states the active power. The 3 mW row holds.
     - ``supply`` at tt.
   * - R1
     - With the VBP diode on VDDI while M4's source is on VDD, the header drop adds to M4's V_SG. A run with the diode moved to VDDI gave 1.28 mA in the inverter at tt instead of 0.90 mA, while gain and S11 still passed.
     - hides a fault
     - The VBP diode's source and well are on VDD, as is every pfet gated by VBP.
     - ``inverter_current`` (0.8 to 1.0 mA) at every corner, which the 1.28 mA case fails.
   * - R2
     - A bias that never leaves its clamped state draws a constant leakage current, so a start-up figure taken on current alone reads about 0 us and passes.
     - blocks startup
     - The startup testbench must print ``settle_us`` only when its final supply current is within 2 % of the settled current after a normal EN wake-up at the same corner.
     - ``startup`` at every corner, and ``tests/test_startup.py``, in which a clamped bias and a final current 3 % from the wake-up current must fail.
