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
     - The wake runs end 4 us after EN and the startup runs 6 us after the ramp, the final gain is the mean of the last 1 us, and nothing is printed when it drifts by more than 0.1 dB or the crossing lies in the last 2 us. IIP3 needs an IM3 slope of 3 +/- 0.3.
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

Review of the drawn core
------------------------

The drawn core was run again on a clean clone and at more crossings, with its supply testbench in 30 mismatch samples, and its netlists, extraction and wake-up waveforms were read. Every binding row held, but the power row failed under mismatch, the planned model testbench could not fail, and the wake-up figure rested on a start state that ngspice's gmin set. The findings DR21 to DR24 continue the numbering. Every figure in the last column is from the extracted lna_core unless the column says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 14 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure
   * - DR21
     - With 94 units in M4 and 36 in M7, ``supply`` at tt in 30 mismatch samples gave 2.775 to 3.106 mW around 2.928 mW with a sigma of 0.083 mW, and 7 samples exceeded the 3 mW row. The VBP diode MPD (two units) is common to every branch and carried about two thirds of the variance.
     - blocks power
     - MPD is a stack of eight M4 units, four over four, and the mirror outputs MPBN, MPF and MPB1 are stacks of two over two. M4 is 84 units and M7 is 34. The layout follows the unit counts. A project row ``power_mismatch`` holds every sample to 3 mW. Five attempts are in ``doc/failures.rst``.
     - ``power_mismatch`` and ``power`` at tt, ``noise`` at ff_hot_1v62 and ``twotone`` at ss_hot
     - 2.755 to 2.944 mW in the 30 samples, mean 2.834 mW, sigma 0.050 mW, mean plus 3 sigma 2.98 mW (``signoff sim signoff/pumice_boost.toml supply --corner tt``). The noise figure at ff_hot_1v62 went from 4.74 to 4.82 dB and IIP3 at ss_hot from -18.61 to -18.65 dBm, with the R_F switch of DR23 in place (``model`` and ``twotone`` testbenches of ``make model-fit``).
   * - DR22
     - A model testbench that fits the model's parameters at the corner and then compares would agree with any circuit, faulty or not, so ``model_gain`` could never fail.
     - hides a fault
     - The parameters are fitted once by ``make model-fit`` as functions of the process corner, the supply and the temperature, and committed with their generator. The ``model`` testbench only simulates the extracted transistors and the model side by side. The fault ``load_two_squares`` draws R_L with two squares and leaves the parameters alone.
     - ``model_gain``, ``model_s11`` and ``model_nf`` at every corner, and the fault, which must fail ``model_gain``
     - A gain error of 0.03 to 0.08 dB at the five corners with the committed cards, and 1.03 to 1.41 dB with R_L of two squares (``signoff sim signoff/pumice_boost.toml model`` on the clean core and on a patched copy)
   * - DR23
     - The wake testbench started from the operating point with EN low, which gmin sets at the cold end. From discharged nodes the gain reached its final value on a slow tail (1.19 us at ss_cold) and overshot it by 0.86 dB. Every change of RFIN after PRE recharged C_IN through R_F, which offset XOUT and reached M1's gate through C_C.
     - degrades wake
     - ``wake`` runs from two held states (every floating net of lna_core discharged, VDDI at VSS and at VDD) side by side and takes the slower. An nfet MFN (4/0.15 um) shorts R_F while PRE is high, so XOUT is at its final level when PRE ends. The recorded runs add EN-low intervals of 10 us and 1 ms. Every precharge copy in lna_bias is a scaled replica of the branch it precharges, fed from that branch's gate node, so each line is precharged to its settled level at every corner.
     - ``wake`` at every corner from both states, and ``make recorded``
     - 0.27 to 0.37 us at the five corners from both states, which agree (``wake`` in ``make model-fit``), against 1.19 us at ss_cold from the discharged state before the switch. After a 5 ns EN pulse the gain rises at most 0.05, 0.39, 0.22 and 0.67 dB above its final value at tt, ss_cold, ss_hot and ff_hot, against 1.05 dB before. After EN intervals of 10 us and 1 ms the gain is back within 1 dB in 0.30 us at tt and ss_cold (``doc/recorded_runs.rst``). The step of 0.67 dB at ff_hot when PRE ends came from the precharge copies, which left VBN 28 mV high, so M1 carried 11 % more current (``doc/failures.rst``). With replica copies the 5 ns pulse leaves at most 0.08 dB above the final gain at ff_hot and 0.004 dB at tt, with the same 0.30 us recovery, and ``wake`` gives 0.30 us at tt and 0.32 us at ff_hot, where the window that holds the end of PRE no longer rides on the step (``signoff sim`` of ``wake_pulse`` with ``pulse_ns=5`` and of ``wake``).
   * - DR24
     - The gate-resistance term took the poly sheet alone and left out the poly contacts at each finger end, so every printed noise figure of the budget was 0.02 to 0.04 dB optimistic.
     - degrades nf
     - Each finger end adds half the resistance of one licon on poly and one mcon, in series with the distributed gate. The figures are the typical values of the extraction section of the PDK's Magic technology file (152 ohm per licon on poly and 9.3 ohm per mcon).
     - ``make budget`` at tt and ff_hot
     - 0.037 dB at tt and 0.038 dB at ff_hot, against 0.021 and 0.022 dB without the contacts, with R_g of 5.1, 2.1, 1.6 and 6.3 ohm for M1, M2, M3 and M6 (``signoff sim signoff/pumice_boost.toml budget`` read by ``python -m pumice.budget``)

Review of the model and the datasheet
-------------------------------------

The Verilog-A model with its committed cards, the model testbench, the Touchstone files and the datasheet were run again and read. Every binding row and model row held, but the model went wrong outside small signal and steady enable, the Touchstone noise block was referred to the wrong temperature, and the model rows were held only at points that the fit passes through. The findings DR25 to DR29 continue the numbering. Every figure in the last column compares the model with the extracted lna_core at tt unless the column says otherwise, and the model runs use the committed cards.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 14 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure
   * - DR25
     - The gain term A_v (v_in - v_in^3/V_3^2) had no bound. Its gain fell to zero and changed sign above V_3/sqrt(3) at RFIN, inside the datasheet's two-tone range, so a compression or blocking case on the model gave a wrong answer without a warning.
     - degrades the model at large signal
     - The gain term is A_v (V_3/sqrt(3)) tanh(sqrt(3) v_in/V_3), with the same first- and third-order terms, so IIP3 is unchanged and the output saturates. A single-tone sweep (``benches/datasheet/compression.sp``, ``pumice.compression``) gives the input 1 dB compression point, and ``pumice.model_deck`` runs the plain testbenches on the model.
     - ``compression``, ``compression_model``, ``twotone_levels`` and ``twotone_levels_model`` in ``runs/datasheet.toml``, the datasheet's compression rows, and ``tests/test_model.py`` and ``tests/test_compression.py``
     - Input 1 dB compression point -27.50 dBm on the core and -26.97 dBm on the model, against -27.67 dBm with the cubic, whose gain fell to -27.8 dB at -18 dBm; on the final circuit -27.67 dBm on the core and -27.16 dBm on the model (``make datasheet``). At -25 dBm per tone the weaker fundamental is -19.18 dBm on the core, -17.26 dBm on the model and -21.79 dBm with the cubic (``signoff sim runs/datasheet.toml`` of the four testbenches, ``doc/model.rst``)
   * - DR26
     - The wake-up state fell as slowly as it rose (tau of 134 ns at tt), so a 5 ns EN low pulse moved the model's gain by 0.3 dB, while the core re-arms its precharge and takes 0.30 us to come back within 1 dB.
     - degrades the model at a mode change
     - The state's rate blends 1/tau and 1/tau_fall (1 ns) by a smooth step of the sign of e - w, with no event. ``pumice.wake_pulse --model`` measures the recovery without the PRE and bias-line checks that the model cannot serve.
     - ``wake_pulse_model`` in ``runs/recorded.toml``, ``make recorded``, and ``tests/test_model.py``
     - Recovery after a 5 ns pulse 0.30 us on the model (``signoff sim runs/recorded.toml wake_pulse_model --corner tt --at pulse_ns=5``), against 0.30 us on the core (``doc/recorded_runs.rst``) and 0 us before the change
   * - DR27
     - The trends were held at 1.62 V below the supply range and EN tripped at a fixed 0.9 V, so the model was fully on at a supply near 0.9 V and drew 1.5 mA with VDD at 0 V and EN high.
     - degrades the model at power-up
     - The wake-up target is the EN step at half of V(VDD) times a supply step at 1.35 V (50 mV wide), taken from the core's 10 us ramp, and the off current falls to zero with the supply. ``make test`` compiles the model first.
     - ``startup_model`` in ``runs/recorded.toml``, ``make recorded``, and ``tests/test_model.py``, which runs the compiled model with VDD at 0 V and 1 V
     - Settling after a 1 us ramp 0.24 us on the model and 0.57 us on the core, half the final current at 1.53 and 1.47 V, against 0.02 us and 1.09 V before the change (``signoff sim runs/recorded.toml startup`` and ``startup_model --corner tt --at ramp_us=1,10``). On the final circuit with the refitted cards: 0.24 and 0.56 us, 1.53 V for both. No current from VDD or IREF at 0 V
   * - DR28
     - ngspice's ``sp`` takes its source at the circuit's temperature, and NFmin and Rn went into the Touchstone files unchanged, so every noise figure read from a file was optimistic above 17 C and pessimistic below it. The attenuator test held NF = loss, which is true only with the source at the circuit's temperature.
     - degrades the Touchstone files
     - ``pumice.touchstone.read_sp`` multiplies Fmin - 1 and Rn by T/290 K, with T from the corner header's ``.temp``, keeps Gamma_opt, and refuses noise without a temperature. Each file's header says so. The attenuator is tested at 27 C and 85 C against 1 + (L - 1) T/290.
     - ``tests/test_touchstone.py``, and ``make touchstone``
     - The 3 dB pad reads 3.08 dB at 27 C and 3.48 dB at 85 C. From the files, 3.53 dB at tt (3.44 dB before) and 4.60 dB at ff_hot_1v62, against 3.72 and 4.82 dB from ``.noise`` (``make touchstone``)
   * - DR29
     - The five corners of the model rows lie on the fit's grid, where each trend passes through its points, so a fit that swings between the grid lines would pass every row.
     - hides a fault
     - Nine project rows hold the three model figures at one point between the grid lines for each card: tt at 1.9 V and 60 C, ss_cold's process and passives at 1.7 V and 0 C, and ff_hot's at 1.7 V and 10 C. Each names one corner and moves its supply and temperature with ``at``.
     - ``model_gain_between_*``, ``model_s11_between_*`` and ``model_nf_between_*`` in ``signoff/pumice_boost.toml``
     - Gain errors of 0.060, 0.389 and 0.111 dB, reflection errors of 0.0010, 0.0185 and 0.0014 and noise-figure errors of 0.002, 0.194 and 0.010 dB for the tt, ss and ff cards, 9 to 12 s of CPU time a point (``signoff sim signoff/pumice_boost.toml model`` at tt, ss_cold and ff_hot)

Review of the low-power plan
----------------------------

The low-power mode was planned as a seventh port LP that turns off part of the units of M4 and of the follower's sink at their gates. The plan was reviewed before design work by reading the schematics, the testbenches and how signoff places an ``at`` parameter, and by hand from a trial on a copy of the schematic. The findings DR30 to DR34 set the mode's limits and its traps, and no row of the specification was touched. Every figure below is from the extracted lna_core of the final design, with the LP pin driven high (``--at lp=1``), unless the column says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 14 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure
   * - DR30
     - M1, its sink and the bias cost 0.65 mW that no unit switch touches, and the extraction adds noise figure, so 5 dB at tt with M4 and M7 cut alone needs about 1.66 mW, over a 1.6 mW row.
     - blocks the low-power rows
     - The mode keeps the specification's 5 dB at tt, holds the power at 1.6 mW nominal and 1.7 mW in every mismatch sample, and trades IIP3 down to -22 dBm at tt. It turns off 44 of the 84 units of M4, 19 of the 34 units of M7 and 6 of the 31 units of M5, chosen from 26 sets tried on copies of the extraction. The extraction cost 0.33 to 0.45 dB in this mode, not 0.22 dB, so the noise figure row is out of reach with three records.
     - ``gain_lp``, ``s11_lp``, ``nf_lp``, ``nf_lp_corners`` (printed), ``iip3_lp``, ``power_lp`` and ``power_lp_mismatch``
     - At tt, 1.581 mW, 5.18 dB of noise figure (unmet, in ``signoff/pending`` with three records) and -21.14 dBm of IIP3. Mismatch: 1.525 to 1.637 mW, mean 1.585 mW, sigma 0.022 mW. Gain 15.53 to 19.61 dB and S11 -15.01 to -9.83 dB over the five corners, noise figure 5.05 (ss_cold) to 6.82 dB (ff_hot_1v62), all from ``signoff run signoff/pumice_boost.toml``.
   * - DR31
     - signoff puts an ``at`` value of a command testbench into ``$SIGNOFF_HEADER``, which comes before ``benches/environment.spice``, so a default ``lp`` in the environment would run every low-power row of a command testbench in the full mode. A model whose mode its card chose would pass with a dead pin.
     - hides a fault
     - The environment has no ``lp``. Each plain testbench sets ``.param lp=0`` and drives LP from ``vlp lp_source 0 {lp*vdd}`` through 500 ohm. Each command testbench sets ``lp`` from ``SIGNOFF_LP`` after the environment (``pumice.command_bench.low_power``). The wake-up testbench prints its settled supply current, and a row holds it under 1.0 mA. The model reads its LP pin, and one card per process carries both modes.
     - ``tests/test_low_power_decks.py`` on the decks of every command testbench, ``wake_supply_lp`` and ``model_gain_lp``
     - Settled supply current of the low-power wake-up run 0.878 mA at tt and 0.859 mA at ss_hot, against 1.0 mA and 1.580 mA in the full mode (``mode_switch`` at tt). Model gain error with LP high 0.099 to 0.195 dB. The planted fault ``tests/faults/lp_ignored.patch``, with the LP input of lna_ctrl tied to VSS, is caught. All from ``signoff run signoff/pumice_boost.toml``.
   * - DR32
     - An LP pin held high or floating while EN is low was not checked. A 1 Mohm pull-down on LP held high would draw 1.98 uA, and an ungated inverter on a mid-rail LP tens of uA, which cancel the mode's saving of about 170 nA.
     - blocks power_down
     - LP enters lna_ctrl through a NAND with EN whose nfet stack is open while EN is low (M30 to M33). The default pull-down, two nfets of 0.42/10 um gated by EN, draws a few microamperes only while EN is high. Every device that is off in power-down with the supply across it is a pfet of L = 0.5 um or a stack of two (``doc/failures.rst``).
     - ``power_down_lp`` at every corner, ``ctrl_mode``, and LP at VDD/2 in ``make recorded``
     - Power-down with LP high 0.27 to 2.09 nA over the five corners (``signoff run signoff/pumice_boost.toml``), and with LP at half the supply 0.27 to 2.07 nA (``doc/recorded_runs.rst``), against 200 nA. lna_ctrl alone in sleep: 0.16 to 0.85 nA with LP high, 0.06 to 0.80 nA with LP at half the supply (``ctrl_mode`` at the five corners).
   * - DR33
     - The switched gates of M4, held at VDD, rejoin VBP and kick it toward VDD by about 0.3 V, with no precharge, because PRE fires only on EN edges.
     - degrades the mode switch
     - lna_ctrl fires PRC on each LP edge while EN is high, from two re-armable RC one-shots, one for each edge, built like the EN one-shot. PRC drives the precharge of VBP, VBN, VBF and VB1 and shorts R_G. PRE alone still drives the R_F switch and the clamps. VBN is precharged too, because the mode also switches units of M5. The switched gate lines VBPS, VBNS and VBFS are joined to their lines or pulled to their rails by a pair of cross-coupled NOR gates, so that JOIN falls before PULL rises and the reverse.
     - ``mode_switch`` at tt, ss_hot and ss_cold, and ``ctrl_mode``
     - Back within 1 dB of the new mode's gain after 0.099, 0.124 and 0.273 us when LP rises and 0.298, 0.397 and 0.447 us when it falls, at tt, ss_hot and ss_cold (``signoff run signoff/pumice_boost.toml``), against 2 us. PRC 151 to 206 ns and 0.7 to 1.8 ns between JOIN and PULL (``ctrl_mode`` at the five corners).
   * - DR34
     - The wake-up testbench took about 90 of 157 CPU-minutes, and the low-power rows and the mode switch would take CI to about 230 CPU-minutes, over the 2-core budget.
     - degrades CI
     - The wake-up runs end 4 us after EN, with the final window of 1 us and the guard of 2 us kept, and step at 80 ps, which still gives 31 points a period of the tone. The mode switch starts from the enabled operating point and takes both edges in one run of 8.2 us at 80 ps. The low-power wake-up rows run at tt and ss_hot only. The supply testbench takes its currents from the operating point, since every source is DC, in place of two 2 us transients.
     - CI's time, bench by bench, in the closing note of the change
     - ``signoff run signoff/pumice_boost.toml`` took 31 min 13 s on 8 cores and 189 CPU-minutes. One wake-up corner at tt took 14.8 CPU-minutes against 21.0 with the runs to 6 us, and one mode-switch run about 10 CPU-minutes. The supply testbench's 62 runs at tt take 4.2 CPU-minutes from the operating point, against an estimated 25 to 30 with the transients (from the file times of the earlier run's folders), with the same figures within 0.03 % at tt and ff_hot (``signoff sim signoff/pumice_boost.toml supply --corner tt --samples 30`` and ``--corner ff_hot``).
   * - R3
     - Switch wiring and reference timing were unstated, and the LP pull-down's range was wrong.
     - degrades the datasheet
     - The README and datasheet name the parallel switches, require the reference by EN's rise and withdraw the range.
     - the documents
     - no run
