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
     - R_OUT (one square of res_high_po, about 400 ohm) on the inverter output, returned to VSS through the 15 pF C_OUT, holds A near 4 with about 25 degrees of phase at tt. A run with C_OUT returned to XOUT, which leaves R_OUT with no AC ground, gave S11 of -17.9, -11.8 and -41.8 dB at tt, ss_cold and ff_hot and a noise figure 0.2 dB lower at ff_hot. The inverter's own output resistance (about 460 ohm at L = 0.15 um in weak inversion) already loads it, so the failing case does not arise with these devices. R_OUT stays, because it holds A near 4 over the corners. The ``loop`` testbench gives at least 31.1 dB of gain margin and 60.9 deg of phase margin at the five corners on the extracted core, with R_OUT in place.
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
     - ``ac`` at every corner and at the crossings of ``make crossings``.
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
     - ``supply`` at every corner, ff_hot_1v62 among them, and at the crossings of ``make crossings``.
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

Review of the first cut
-----------------------

The first cut was run at ten more corners of the specification's ranges, and its gm-boost loop was measured by injection at M1's gate. The findings DR13 to DR20 below continue the numbering, and two of the crossings (``ss_hot`` and ``ff_hot_1v62``) became locked corners. The design targets of the repairs are a noise figure of at most 4.5 dB, IIP3 of at least -18.5 dBm, S11 of at most -10 dB and an inverter current of 0.8 to 1.0 mA at every corner and crossing on the schematic, a gate-resistance term of at most 0.05 dB, and budget terms within 25 % of their ``.noise`` contributions at tt and ff_hot.

The figures in the last column are schematic figures from ``signoff sim signoff/pumice_boost.toml BENCH --samples 0`` at the five locked corners and from ``make crossings`` at the eight crossings (``doc/crossings.rst``), unless the column says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 14 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure
   * - DR13
     - The VBP reference pfet sat in triode behind an 84 kohm level shift, so the inverter drew 1.74 mA at ff, 1.98 V, 85 C with resistors high.
     - blocks inverter_current, power
     - The reference is a plain diode of two M4 units (8/0.75 um), and M4 is 94 such units, long enough that the diode's V_SD and M4's differ by little in current.
     - ``ac`` at every corner, and the crossing ``ff_hot_res_high``
     - 0.895 to 0.971 mA at the four corners where the stack fits and 0.971 mA at ``ff_hot_res_high``, with 96 units of M4 and one diode unit. On the extracted core with 94 units and two diode units, 0.908 mA at tt and 0.866 to 0.957 mA in 30 mismatch samples (``signoff sim signoff/pumice_boost.toml ac --corner tt``).
   * - DR14
     - At ss, 1.62 V, -20 C the inverter's stack needs about 1.57 V, so M4 leaves saturation and the inverter draws 0.39 mA.
     - degrades inverter_current
     - Five recorded attempts (wider M2 and M3, forward body bias of M3, both, then M2 and M3 as low-threshold devices) in ``doc/failures.rst``. None holds the current without breaking the noise target at the hot end (the low-threshold pair gives 0.88 mA at 4.66 dB at ff_hot_1v62 on the schematic), so the row stays open with its best figure.
     - ``ac`` at ss_cold, and the crossings ``ss_cold_res_low``, ``sf_cold`` and ``fs_cold``
     - 0.395 mA at ss_cold and ``ss_cold_res_low``, 0.578 mA at ``sf_cold``, 0.749 mA at ``fs_cold``, listed in ``signoff/pending``
   * - DR15
     - The follower's 1/2 um sink units sat in triode at 1.62 V, and IIP3 was -21.3 dBm at ss_hot.
     - blocks iip3
     - The sink M7 has its own line VBF with 36 units of 4/1 um, the follower M6 is a 120 um nfet_01v8_lvt that lifts RFOUT, and the gain is held near 27 dB at ss_hot.
     - ``twotone`` at every corner and crossing
     - -18.51 dBm at ss_hot on the schematic, 0.01 dB short of the target, and -18.61 dBm on the extracted core, 1.39 dB above the row
   * - DR16
     - The noise figure was 4.87 dB at ff_hot_1v62 on the schematic, with no margin for the layout.
     - blocks nf once extracted
     - C_IN of 15 MIM units, R_L of 3 squares with M1 at 0.3 mA, R_OUT of 8 um and C_C of 3 units.
     - ``noise`` at every corner and crossing
     - 4.49 dB at ff_hot_1v62 and 4.51 dB at ``ss_hot_res_low`` on the schematic, 4.74 dB at ff_hot_1v62 on the extracted core
   * - DR17
     - The models carry no gate resistance, and 10 um fingers contacted at one end would cost up to 0.5 dB.
     - hides a fault that blocks nf
     - M1, M2 and M3 in 4 um fingers (37, 90 and 120) contacted at both ends, the same finger counts in the schematic and the layout, and a gate-resistance term in the budget from the drawn geometry.
     - ``make budget`` at tt and ff_hot, and LVS of lna_core
     - 2.9, 1.2, 0.9 and 3.6 ohm for M1, M2, M3 and M6, which add 0.021 dB at tt and 0.022 dB at ff_hot on the extracted core (``signoff sim signoff/pumice_boost.toml budget``)
   * - DR18
     - The budget took a channel-noise factor of 1 for every device, so its inverter term read 0.48 against 0.78 from ``.noise``.
     - degrades the model
     - Each device's drain current noise is taken from a copy of it alone at its operating point in one ``.noise`` run of the ``budget`` testbench, M1 is solved with its gds at RFIN and D1, and the devices are found by their nets, so the extraction is read too.
     - ``make budget`` at tt and ff_hot, with ``tests/test_budget.py``
     - M1 and the inverter at 1.01 and 0.99 of ``.noise`` at tt and 1.02 and 0.96 at ff_hot on the schematic, and at 0.87 and 0.89, and 0.94 and 0.90, on the extracted core, where the follower, mixer and load term, which takes in the mixer switches, reads 0.92 and 0.93
   * - DR19
     - The bench's ideal reference hid the IREF pin's compliance, and the pin sat at 1.18 to 1.21 V at the cold corners.
     - hides a fault at the interface
     - The reference diode and the sinks are 16/4 um units, the IREF switch is a single nfet_01v8_lvt gated by ENI, and the bench's reference is a pfet current source on VDD.
     - every bench, through ``benches/environment.spice``, and ``ac`` at every corner, which prints ``iref_v``
     - 0.68 to 0.76 V at the pin at the five corners and the eight crossings
   * - DR20
     - C_TOP, C_OUT, C_IN, C_DEC and C_C exceeded the generator's largest MIM of 30 x 30 um, and the core's wire loads were ideal capacitors.
     - blocks LVS
     - Every MIM is built from 30 x 30 um units (43 in all), the same in the schematic and the layout, and the core's wire loads left its schematic when it was drawn.
     - LVS of lna_core in ``signoff/lna_core.toml``
     - LVS matched, DRC at zero and SIGNOFF PASS in ``signoff run signoff/lna_core.toml``, with 43 units of 30 x 30 um
