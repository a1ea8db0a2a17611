Design failures
===============

Each note gives what failed, why, and what was changed. Figures are from schematic runs at the named corner.

Noise figure over 5 dB with the planned inverter current
--------------------------------------------------------

With 0.55 mA in the inverter (M2 200 um, M3 300 um) and the sink at L = 1 um, the noise figure was 5.1 dB at tt and 6.3 dB at ff_hot. The inverter's share of the noise factor was 0.9, against 0.5 in the plan's budget, because the kit's 0.15 um devices show a channel noise factor near 1.4 at 403 MHz and because Gm was only 16 mS. The sink added 0.2. The inverter was raised to 0.9 mA (90 source units) with M2 at 360 um and M3 at 480 um, the sink units were lengthened to L = 2 um, and RFIN was moved up to about 0.46 V to give the longer sink its headroom. The noise figure became 3.7 dB at tt and 4.7 dB at ff_hot, at a cost of about 0.6 mW.

IIP3 limited by the follower
----------------------------

With 0.23 mA in the follower and R_L of 6 squares, IIP3 was -19.1 dBm at tt. The drain of M1 alone reached -15 dBm, so the follower and the mixer load set the figure. The follower sink was raised to 35 units (0.35 mA) and R_L cut to 4.5 squares, which gave -17.2 dBm at tt for 0.7 dB of gain.

Inverter starved at ss_cold
---------------------------

At ss, 1.62 V and -20 C the inverter needs V_GS of M2 plus V_SG of M3 of about 1.65 V at 0.9 mA, more than the supply, so M4 is left with about 40 mV and the inverter current falls to about 0.4 mA against 0.8 to 1.0 mA. The gain, match and noise rows still hold there. Three ways of lowering the stack voltage were tried on trial copies of the core with the sizes of the present design (schematic, ``signoff sim`` of ``ac`` and ``noise``):

1. M2 and M3 twice as wide (720 and 960 um), deeper in weak inversion: 0.58 mA at ss_cold, and the noise figure at ff_hot_1v62 rose by 0.08 dB to 4.62 dB from the added capacitance at XIN and XOUT.
2. Forward body bias of M3, with its n-well held 0.3 V below TOP by a 30 kohm res_high_po and a 10 uA sink: 0.61 mA at ss_cold, and 0.07 dB more noise at ff_hot_1v62.
3. Both together, with 0.4 V of forward bias: 0.81 mA at ss_cold, 0.83 and 0.87 mA at sf and fs at 1.62 V and -20 C, but 4.74 dB of noise figure at ff_hot_1v62. That is 0.24 dB above the 4.5 dB design target and leaves too little of the 5 dB row for the layout.

None of them holds the inverter current at ss_cold without giving up the noise margin at the hot end, where it is scarcer. After lna_core was drawn, the low-threshold devices were tried on copies of the present core's schematic, without the layout (``signoff sim`` of ``ac`` at ss_cold, tt and ff_hot, ``noise`` at ff_hot_1v62 and ``twotone`` at ss_hot and ss_cold). The same copy with the present devices gives 0.39 mA at ss_cold and 4.49 dB at ff_hot_1v62.

4. M2 as an nfet_01v8_lvt of the same size: 0.58 mA at ss_cold, and 4.50 dB at ff_hot_1v62.
5. M2 and M3 both low-threshold, M3 as a pfet_01v8_lvt of 480 um at its shortest length of 0.35 um: 0.88 mA at ss_cold and 0.93 to 0.97 mA at tt and ff_hot, but 4.66 dB at ff_hot_1v62, because the longer pfet gives less gm for more gate capacitance. M3 at 240 and 320 um gave 4.73 and 4.69 dB. The gain at ss_cold rises to 29.8 dB, S11 there to -11.1 dB, and the IM3 products at ss_cold grow by 3.4 dB/dB between -40 and -35 dBm, so the two-tone testbench gives no IIP3 there. IIP3 at ss_hot is -18.46 dBm.

So the design keeps M2 and M3 as nfet_01v8 and pfet_01v8 of 360 and 480 um with M3's well on TOP. The best figure is 0.395 mA at ss_cold on the schematic (0.381 mA extracted), and the row ``inverter_current`` stays open in ``signoff/pending``. Each of the five attempts has its own record in ``doc/attempts/``, which the row lists as ``out_of_reach``. The low-threshold pair is the only change found that meets the row, and it costs 0.17 dB of noise figure at the hot end, where the extracted core already gives 4.74 dB against the 5 dB row.

Inverter current following the resistor corner
----------------------------------------------

The VBP reference pfet had its V_SD set by 10 uA through an 84 kohm level shift, V_SD = V_SG - I R. With low thresholds and high resistors that left 0.10 V, so the reference sat in triode while M4 saturated, and the inverter drew 1.74 mA at ff, 1.98 V, 85 C with resistors high. The reference is now a plain diode of one M4 unit, and M4 is 96 units of 8/0.75 um, long enough that the difference between the diode's V_SD (about 1.15 V) and M4's (0.23 to 0.80 V) moves the current by only a few percent. The inverter current is 0.895 to 0.971 mA at the four corners where the stack fits.

Follower sink in triode at 1.62 V
---------------------------------

IIP3 was -21.3 dBm at ss_hot. The follower's sink units (1/2 um at 10 uA, V_DSAT about 0.42 V) saw 0.2 to 0.3 V at RFOUT and sat in triode, and an ideal 0.35 mA sink in their place gave -18.3 dBm. The sink M7 now has its own bias line VBF with units of 4/1 um (V_DSAT about 0.15 V), and the follower M6 is a 120 um nfet_01v8_lvt, which lifts RFOUT to about 0.5 V at ss_hot. An nfet_01v8 follower of the same size left RFOUT at 0.23 V.

Noise figure against IIP3 at the hot end
----------------------------------------

The noise figure is worst at ff_hot_1v62, where the gain is lowest (22.5 dB), and IIP3 is worst at ss_hot, where the gain is highest (27 dB). Everything that lowers the noise at the first corner raises the gain at the second, and the follower's linearity needs current. With C_IN of 15 units, R_OUT of 8 um, C_C of 3 units, M1 at 0.3 mA and R_L of 3 squares, three follower currents were tried (schematic, ``noise`` at ff_hot_1v62 and ``twotone`` at ss_hot):

1. 40 sink units: 4.50 dB and -18.44 dBm, at 2.97 mW.
2. 36 units with M1 at 0.28 mA: 4.57 dB and -19.04 dBm, at 2.85 mW.
3. 36 units with M1 at 0.3 mA: 4.50 dB and -18.49 dBm, at 2.93 mW.

The third is the design. With the 16/4 um reference units of the mismatch note below, its IIP3 at ss_hot is -18.52 dBm, 0.02 dB short of the -18.5 dBm design target, and its noise figure at the ss, 1.62 V, 85 C, resistors-low crossing is 4.51 dB, 0.01 dB above the 4.5 dB target (``signoff sim`` of ``twotone`` at ss_hot and ``make crossings``). Both rows hold, by 1.48 dB and 0.49 dB. The 3 mW power row leaves no room for more follower current, and the two targets stay listed in ``signoff/pending``.

IREF switch at the pin's level
------------------------------

With the reference diode brought down to about 0.8 V, a pfet switch from IREF (gate on ENB) had only about 0.2 V of overdrive and dropped 0.38 V at ss_cold, which put the pin at 1.17 V and left the chip's reference 0.45 V. The switch is now a single nfet_01v8_lvt (10/0.5 um) gated by ENI, which drops 11 mV there, and the pin sits at 0.80 V.

Mismatch of the low-overdrive reference
---------------------------------------

With the reference diode and the VBP branch's sink as 4/1 um units, which run at a gm/Id near 12, the inverter current had a spread of 4.1 % in 30 samples at tt, and two samples exceeded 1.0 mA. The reference diode and the sink are now 16/4 um units, the follower's VBF line has its own 4/1 um diode fed from VBP, and the spread is 2.9 % (0.857 to 0.970 mA).

Port resistor temperature in the noise testbench
------------------------------------------------

The first noise testbench set ``temp=16.85`` on the 50 ohm port resistor to hold it at 290 K. ngspice then gave it the noise of about 317 K, and the noise figure read 0.2 dB low. The testbench now takes the port resistor at the circuit temperature and adds the noise of a 290 K source from the transfer function, which gives the definition of the noise figure directly.

Noise budget below .noise
-------------------------

The first budget took a channel noise factor of 1 for every device and gave 0.48 for the inverter against 0.78 from ``.noise`` at tt, and 3.00 dB in total against 3.73 dB. The budget now takes each device's drain current noise from a copy of the device alone at its operating point, which gives 1.39 for M2 and 2.1 for the sink units. Its first run with those factors still read 0.65 of ``.noise`` for M1 and 0.58 for the inverter (schematic, ``make budget`` at tt), because it assumed a matched input and left out gds of M1. The drain of M1 swings about 30 times its source, so gds1 takes about a quarter of gm1 (1 + A) back. M1 and the nodes RFIN and D1 are now solved as a small network with gds, and every main term lies within 10% of ``.noise`` at tt and ff_hot. The copies had also been biased at the voltages that ``show`` reports, which lie inside the series resistances, so M3's copy carried 1.6% less current than M3. Their sources are now stepped until the copies' own ``show`` matches.

Two-tone check on the fundamental slope
---------------------------------------

A first version of the IIP3 measurement also required the fundamentals to grow by 1 +/- 0.1 dB/dB. A pure cubic with an IIP3 of -20 dBm grows its fundamentals by only 0.88 dB/dB between -40 and -35 dBm, so the check refused every design near the limit. Only the IM3 slope of 3 +/- 0.3 dB/dB is now required, and a test with compressed fundamentals shows that the figure is still taken at -40 dBm.

Header drop
-----------

A 32 um header dropped about 75 mV at ss_cold with 0.5 mA, against 50 mV in the plan. The header is 52 um wide. Its leakage alone is about 2 uA at ff_hot, but in power-down the off footer and the clamped sinks below VDDI hold the supply current of the IP near 1 nA.

Gate contacts on one end of short fingers
-----------------------------------------

The kit's transistor generator puts the poly contact of a multi-finger device at the top and bottom of alternate fingers when L is under 0.26 um, because two 0.33 um contact pads with their 0.21 um spacing do not fit on the 0.475 um pitch it uses at L = 0.15 um. Each finger of M1, M2, M3 and M6 would then have been fed from one end only, which doubles its gate resistance. ``layout/lna_core.tcl`` passes the generator a diffusion contact 0.175 um from the gate and a minimum effective length of 0.19 um, which gives a 0.54 um pitch with room for a pad on both ends of every finger, and turns the alternation off. Each source and drain strip is 0.065 um wider, about 0.26 um2 more diffusion at W = 4 um.

Finger pitch off the grid
-------------------------

With the generator's own minimum effective length of 0.185 um, half of it (0.0925 um) is off the 5 nm grid, and each finger was drawn 10 nm wider than the pitch computed in the script. Over the 37 fingers of M1 the straps then missed the last contacts by 0.18 um, and Magic's DRC reported 112 metal1 spacing errors. The effective length of 0.19 um puts the pitch on the grid for every finger count.

Two gate wires of M5 too close to its diffusion wires
-----------------------------------------------------

With a second gate strap in the column of M5 (VBN and VBNS side by side, each 0.5 um wide), the wire check of ``layout/lna_core.tcl`` stopped on two clashes in channel A. The M3 via pads where the gate wires land on the VBN and VBNS trunks came within 0.16 um of the drain (RFIN) and source (VSSI) wires, which pass those trunks on their way down to RFIN and VSSI. The drain and source wires now leave from the outer 0.6 um of their pads, which keeps 0.55 um from the gate wires.

Top plates of the MIM columns left open
---------------------------------------

The first extraction found 13 cap_mim_m3_1 groups against 5 in the schematic, and the nets of M2, M3 and M1's gate were not joined to any MIM. The script had taken the generator's row pitch of a MIM array as 32.8 um, while it is 31.6 um (the 30.4 um unit and 1.2 um of spacing), so the M4 bar that joins a column's top plates started 1.6 um above the generator's last plate connection. The column height is now computed from the 31.6 um pitch, and ``signoff extract signoff/lna_core.toml lna_core`` matches.

Whole RFOUT junction on one dummy of M7
---------------------------------------

After M7 was split into rows of 7, 9, 10 and 8 units, IIP3 on the extracted core fell from -18.02 to -18.65 dBm at tt and from -18.64 to -19.38 dBm at ss_hot, while the schematic moved only from -17.59 to -17.67 dBm. The rows of 7 and 9 units end on a drain, and their end dummies shared that strip, so each had its gate and both diffusions on RFOUT. Magic gives the first device whose source and drain are on one net the diffusion of that whole net as its source junction, so one dummy carried as = 46.6 um2 and ps = 303 um on RFOUT. That is the net's own junction a second time, and the sum over the device terminals on RFOUT rose from 43.1 to 90.9 um2 (278 to 589 um). The dummies of those two rows now stand on their own diffusion 0.3 um from the row, with gate and both sides on VSSI, and every row end that is not a drain is a source on VSSI.

.. list-table::
   :header-rows: 1

   * - Extracted core
     - Before
     - After
   * - RFOUT junction (um2, um)
     - 90.9, 589
     - 44.3, 286
   * - IIP3 at tt (dBm)
     - -18.65
     - -18.22
   * - IIP3 at ss_hot (dBm)
     - -19.38
     - -18.80
   * - IIP3 in low power at tt (dBm)
     - -21.84
     - -21.14

The junctions are read from ``build/extracted/lna_core.spice`` of ``signoff extract signoff/lna_core.toml lna_core``, and IIP3 from ``signoff sim signoff/pumice_boost.toml twotone --corner tt,ss_hot --samples 0``, with ``--at lp=1`` for low power. RFIN and TOP keep 38.4 and 191.0 um2. The same rule still books the whole VSSI diffusion (47.3 um2) on one VSSI dummy, which sits across the footer switch and was there before the split too.

Noise budget on the extracted core
----------------------------------

The first noise testbench asked ``show`` for M1 to M7 by the schematic's instance names. The extracted netlist numbers its devices (X0, X1, ...), so ``show`` wrote an empty ``budget_devices.txt`` and the budget stopped with "no device table". The testbench now shows every device, and ``pumice.budget`` finds the core's groups by the nets they connect, so ``make budget`` reads the extraction. On the extracted core the main terms lie within 13 % of ``.noise`` at tt and ff_hot, and the total is 0.26 and 0.27 dB low (``signoff sim signoff/pumice_boost.toml budget`` at tt and ff_hot).

Inverter current above 1 mA in a mismatch sample of the extracted core
----------------------------------------------------------------------

The first whole run on the extracted core gave 1.016 mA in one of the 30 mismatch samples at tt, against at most 1.0 mA, with a spread of 3.4 % and 0.927 mA without mismatch. The schematic had given 0.970 mA at most with the same seeds, because the extracted devices draw their mismatch under other names. The spread is set by the single VBP diode MPD, a unit of 8/0.75 um, against the 96 units of M4, so the inverter sat only 2.8 sigma below the limit. MPD and its sink MSNK were made two units each, at 10 uA per unit as before, and M4 94 units instead of 96 (the note on the active power below gives the present sizes). The extracted core then gives 0.908 mA at tt and 0.866 to 0.957 mA over the 30 samples, with a spread of 2.7 % (``signoff sim signoff/pumice_boost.toml ac --corner tt``). The 10 uA of the second sink adds 18 uW, and the two fewer units of M4 save about 35 uW. The noise figure at ff_hot_1v62 on the schematic stays at 4.49 dB.

Follower term of the budget on the extracted core
-------------------------------------------------

On the extracted core the follower, mixer and load term grew to 10.2 % of F - 1 at ff_hot, so it became a main term, and the budget read 0.131 against 0.191 from ``.noise`` (0.68). The budget had referred R_BB's noise to RFOUT through the mixer's gain alone, as if the follower were an ideal source, and had left out the two mixer switches. The follower's output impedance Z_F (about 126 ohm at ff_hot) sits in series with the loop, and v(RFOUT) is only gm6 Z_F of the follower's source, which raises R_BB's share by a factor of 2.3; the switches add 0.014. The budget now finds Z_F from the loaded follower gain and the loop's impedance, and takes the switches' 4kT/gds from the operating point. The term reads 0.92 of ``.noise`` at tt and 0.93 at ff_hot (``signoff sim signoff/pumice_boost.toml budget`` at tt and ff_hot, read by ``python -m pumice.budget``).

Active power above 3 mW in mismatch samples
-------------------------------------------

With 94 units in M4 and 36 in M7, the supply testbench gave 2.775 to 3.106 mW in 30 mismatch samples at tt on the extracted core, with a sigma of 0.083 mW around 2.93 mW, so 7 samples exceeded the 3 mW row. Every branch mirrors IREF through the VBP diode MPD, so a mismatch there moves all branches together. The drain currents of the bias devices in 30 samples of ``signoff sim signoff/pumice_boost.toml ac --corner tt`` split the spread of the core current (2.84 %) as follows:

.. list-table::
   :header-rows: 1

   * - Ratio
     - Devices
     - sigma/mean (%)
   * - IREF
     - the testbench's reference pfets
     - 0.97
   * - MSNK over IREF
     - MREF and MSNK
     - 0.65
   * - inverter over MSNK
     - MPD (two units) against M4
     - 2.40
   * - MPBN over MSNK
     - MPBN (one unit) against MPD
     - 3.19
   * - MPF over MSNK
     - MPF (one unit) against MPD
     - 3.87
   * - common gate over MPBN
     - MNB against M5
     - 1.48
   * - follower over MPF
     - MFD against M7
     - 2.37

MPD alone carried about two thirds of the variance. Five changes were tried before the present design (schematic, ``noise`` at ff_hot_1v62 and ``twotone`` at ss_hot, against 4.49 dB and -18.51 dBm):

1. M7 cut to 30 and 24 units: -19.07 and -20.00 dBm of IIP3 at ss_hot, for 0.11 and 0.22 mW. The follower's linearity cannot give up current.
2. M4 cut to 90 units alone: 4.55 dB for 0.07 mW. The spread stays, so about 0.25 mW would have to come out of the inverter, at about 0.2 dB of noise figure.
3. MPD as a stack of eight units, four in parallel over four, with the single-unit mirror outputs kept: the stack needs the V_SG of one unit at about 10.8 uA, so every pfet mirror output rose by 8 % (0.98, 0.32 and 0.39 mA in the three branches at tt). A stack of three rows of six gave 11 %.
4. The same stack with the sinks MSNK narrowed to 14.8 um to restore 10 uA per unit, and 90 units in M4: 4.57 dB. The stack's excess current falls by about 1 % at the hot corners, so the common-gate and follower currents dropped there with the inverter current.
5. The present stacks with 82 units in M4 and 35 in M7: 4.58 dB and -18.45 dBm. The noise figure at ff_hot_1v62 rises by 0.09 dB there, against 0.06 dB with 84 and 34 units (4.55 dB and -18.57 dBm).

MPD is now that stack, and MPBN, MPF and MPB1 are stacks of two units over two from the same gate, which carry half the diode's 20 uA, so only M4 sees the stack's excess. M4 is 84 units (about 10.4 uA each) and M7 is 34. On the extracted core the 30 samples give 2.755 to 2.944 mW with a sigma of 0.050 mW around a mean of 2.834 mW, so the mean plus 3 sigma is 2.98 mW (``signoff sim signoff/pumice_boost.toml supply --corner tt``). The noise figure at ff_hot_1v62 rose from 4.74 to 4.81 dB and IIP3 at ss_hot fell from -18.61 to -18.65 dBm. What remains of the spread is the testbench's reference (0.97 %), MREF against MSNK (0.68 %) and MFD against M7 (2.64 %), and the diode against M4 is down to 0.79 %.

Slow tail and overshoot of the wake-up gain
-------------------------------------------

The gain reached its final value on a slow tail after PRE ended, and then overshot it. On the schematic, from the power-down state that gmin set, the gain was 0.83 dB below its final value 0.5 us after EN rose at ss_cold and 0.45 dB above it at 1.44 us. At ss_hot it was still 0.65 dB low at 0.8 us and 0.33 dB high at 1.96 us. The inner nodes show the cause. When PRE ended, XIN was within 12 mV of its final level at both corners, but XOUT sat 0.17 V (ss_cold) and 0.45 V (ss_hot) away from it, and RFIN was still moving. The self-bias loop holds XIN at the trip point, so every change of RFIN must recharge C_IN (27 pF) through R_F (20 kohm), and the charging current C_IN dV(RFIN)/dt offsets XOUT by R_F times that current. At ss_cold RFIN rose at about 0.14 V/us near 1.6 us, which is 3.8 uA and 76 mV across R_F, and XOUT was 108 mV below XIN. XOUT reaches the gate of M1 through C_C and moves RFIN again through M1. The gate is held only by R_G and the VB1 replica diode, so this path rings with a period of a few microseconds and sets both the tail and the overshoot.

An nfet switch MFN (4/0.15 um) now shorts R_F while PRE is high. The inverter is then diode-connected at its trip point, C_IN follows RFIN through the switch, and XOUT is at its final level when PRE ends. An nfet alone is enough because XIN sits near 0.7 V. On the schematic at ss_cold, the ``wake`` testbench gives 0.30 us from both start states, and the largest overshoot falls to 0.15 dB at 1.4 us (``signoff sim signoff/pumice_boost.toml wake --corner ss_cold --schematic``). The overshoot that is left comes from VB1, which PRE leaves about 75 mV below its final level at ss_cold.

The ``wake`` testbench on the extracted core (``signoff sim signoff/pumice_boost.toml wake --corner C``) gives the figures below without and with the switch. Both start states gave the same wake-up time and final gain at every corner. Without the switch the discharged XIN slews up through R_F, and at ss_cold the gain is still 2.7 dB low 1 us after EN rises. With the switch the slow tail is gone, but a smaller step remains when PRE ends, when the gain rises 0.3 to 0.5 dB above its final value at tt and ss_hot and sinks back within about 1 us. It is not the R_F path. The next note traces it. The overshoot is the largest 10-cycle window gain above the final gain once the gain has first come within 1 dB of it.

.. list-table:: Wake-up on the extracted core from both start states
   :header-rows: 1

   * - Corner
     - Wake-up without (us)
     - Wake-up with (us)
     - Largest overshoot without (dB)
     - Largest overshoot with (dB)
   * - tt
     - 0.42
     - 0.30
     - 0.35 at 1.66 us
     - 0.30 at 0.45 us
   * - ss_cold
     - 1.19
     - 0.30
     - 0.86 at 1.96 us
     - 0.16 at 1.59 us
   * - ss_hot
     - 0.37
     - 0.30
     - 0.23 at 1.96 us
     - 0.49 at 0.55 us

A first placement of the switch, as an nfet and pfet pair to the right of the link column, extended the XIN and XOUT trunks across the links and cost 0.022 dB of noise figure at ff_hot_1v62 on the extracted core (0.002 dB on the schematic). The nfet now sits at the right end of the transistor band under R_OUT, and the cost is 0.009 dB at tt and 0.012 dB at ff_hot_1v62 (extracted, ``signoff sim`` of ``noise``). The table compares the extracted core without and with the switch.

.. list-table:: Extracted core without and with the R_F switch
   :header-rows: 1

   * - Figure
     - tt without
     - tt with
     - ff_hot_1v62 without
     - ff_hot_1v62 with
   * - Noise figure (dB)
     - 3.669
     - 3.679
     - 4.744
     - 4.756
   * - Lowest gain (dB)
     - 25.20
     - 25.15
     - 20.96
     - 20.92
   * - Highest S11 (dB)
     - -20.34
     - -20.65
     - -19.66
     - -19.50

Gain step when PRE ends
-----------------------

At ff_hot the gain stood 0.67 dB above its final value for 75 ns as PRE ended and took about 0.4 us to sink back, after a 5 ns EN low pulse and after a normal wake-up alike. At tt the same step was 0.05 dB. Every figure in this note is from the extracted lna_core.

The cause was the precharge levels of lna_bias. Each level was made by copies whose shape differed from the branch they stand in for. In the check of lna_bias alone described below, the ten MNC copies (7/1 um) of the 16/4 um R unit carried 10.79 uA at ff_hot and 9.12 uA at ss_cold where the R unit carried 10.11 and 9.81 uA. The VBP precharge diode and the copies for VBN, VBF and VB1 were single P units, while the VBP diode MPD and the mirror outputs MPBN, MPF and MPB1 are stacks. A trace of the 5 ns pulse at ff_hot and tt, started from the enabled operating point and run outside the project with the bias lines, the core nodes and one device of each branch saved, shows the result 20 ns after PRE ends:

.. list-table:: Lines and branch currents 20 ns after PRE ends, against their settled values
   :header-rows: 1

   * - Corner
     - VBN (mV)
     - VBP (mV)
     - VBF (mV)
     - VB1 (mV)
     - M5 and M1
     - M4
     - M7
     - Gain (dB)
   * - ff_hot
     - +33
     - -1
     - +21
     - +41
     - +11 %
     - +1 %
     - +17 %
     - +0.65
   * - tt
     - +11
     - +5
     - +10
     - -5
     - +4 %
     - -5 %
     - +9 %
     - +0.04

VSSI still stood 6 mV high at that time, and CBN and M5 sit on VSSI, so VBN stood 28 mV above its settled V_GS at ff_hot. M5 and therefore M1 carried 11 % more current, and the gain stayed high until RBN and CBN let VBN relax. At tt the VBN error raised M1 by 4 % while the VBP error lowered M4 by 5 %, and the two nearly cancelled in the gain. Checked alone (an operating point of lna_bias with its lines settled beside one with PRE held high and VSSI 35 mV higher, as the trace shows during PRE), the precharge missed VBN by -9 to +24 mV and VBP by +0.5 to +13 mV over the five corners.

Each precharge copy is now a scaled replica of the branch it precharges, fed from that branch's own gate node:

- the VBN and VBF copies are five and three stacks of two over two P units on pgate, like MPBN and MPF, into five N unit and three F unit diodes, and a wide pfet in each drain stops them after PRE;
- the VBP precharge diode is 20 over 20 P units, five copies of MPD, and its ten N copies (MNC) are F units that mirror two F unit diodes;
- those diodes are fed by a precharge reference, in which an R unit copy of MREF, switched by PRE like the old MNC, drives a two over two P diode whose copies carry 20 uA into the F units;
- the VB1 copies are 16 stacks of two over two P units on vbppre, like MPB1 on VBP, into 16 replica units whose resistors equal RR.

lna_bias goes from 231 to 259 devices, and the precharge draws about half of its former current. Checked alone in the same way, with VSSI 15 mV higher during PRE as the new traces show, the levels now miss VBN by +1.7 to +3.4 mV, VBP by -1.8 to +5.0 mV and VB1 by -32 to +11 mV over the five corners. What remains of the VBP error comes from the V_DS of MNC, which follows vbppre while its F diodes sit at their own V_GS. The 5 ns pulse of ``benches/wake_pulse.sp`` gives:

.. list-table:: 5 ns EN low pulse before and after the mend, extracted core
   :header-rows: 1

   * - Corner
     - Largest window above the final gain, before (dB)
     - After (dB)
     - Lowest window after PRE, after (dB)
     - Recovery before and after (us)
   * - ff_hot
     - 0.67
     - 0.08
     - -0.03
     - 0.30 and 0.30
   * - tt
     - 0.05
     - 0.004
     - -0.04
     - 0.30 and 0.30

After a normal wake-up from the held state with VDDI at VSS, traced the same way, the largest window after PRE lies 0.08 dB above the final gain at ff_hot (0.67 dB before) and the lowest 0.13 dB below it at tt (0.04 dB before).

The ``wake`` testbench gives 0.30 us at tt as before and 0.32 us at ff_hot, one window later than the 0.30 us of the earlier precharge (``signoff sim signoff/pumice_boost.toml wake --corner C``). The window that holds the end of PRE (0.398 to 0.423 us) read -0.65 dB at ff_hot only because the gain after PRE stood 0.67 dB high, and reads -1.04 dB now. At ss_cold the wake-up time fell from 0.30 to 0.25 us, and at ss_hot and ff_hot_1v62 it stayed at 0.37 and 0.27 us. The VBN and VBF copies add 32 P unit gates to pgate, and the ``startup`` row at ss_cold went from 1.11 to 1.17 us after the 10 us ramp. ``ac``, ``noise`` and ``supply`` at tt and ff_hot, mismatch samples included, gave the same figures as before to the digits of the README, except the power-down current (0.45 and 1.57 nA against 0.48 and 1.63 nA) and the highest S11 of the mismatch samples (-20.21 against -20.16 dB).

Negative input capacitance of the model
---------------------------------------

The first model drew its input as G_in in parallel with C_in. The extracted core's admittance at 403 MHz has a negative susceptance at 25 of the 27 grid points (C_in of -2.8 to +0.3 pF), because the boost lags. With the 0.2 pF pad and the 100 pF DC block, a negative capacitor at RFIN gives the node a pole in the right half-plane, so every transient with the model would diverge even though the ac analysis was right. A negative C_in is now drawn as a resistor and inductor in series from RFIN to VSS with the same admittance at 403 MHz, which is passive.

Model trends across the inverter's starved corner
-------------------------------------------------

The first fit gave each quantity a line in supply and temperature, with squares added where the line missed by more than 1 %. At ss, 1.62 V and -20 C the inverter current falls away (DR14), and the gain A_v drops from about 78 to 61 at that corner alone. The trends then missed the gain by up to 1.7 dB and the reflection coefficient by 0.11 on the grid, with 0.63 dB and 0.041 still left after a product term was added. The fit now goes on to the full biquadratic where a quantity needs it, which passes through the nine points of each process. Between the grid lines near that corner the model bench still reads 0.40 dB of gain error at ss, 1.7 V and 0 C.

Correlated input noise
----------------------

The fit splits the input noise into v_n and i_n from ``.noise`` with 50 and 200 ohm ports. The extracted core's noise referred to RFIN is lower with the 200 ohm port at every grid point, which an uncorrelated pair can only give with a negative current noise, because the channel noise of M1 reaches both RFIN and the drain. The fit keeps the noise figure with the 50 ohm port exact by v_n alone, and i_n is zero in every card.

Model compression beyond its 1 dB point
---------------------------------------

The model's cubic gain term folded over above V_3/sqrt(3) at RFIN, and the gain of a single tone at tt fell to -27.8 dB at -18 dBm (design review DR25). A tanh with the cubic's first- and third-order terms replaced it. Its input 1 dB compression point lies 0.53 dB above the extracted core's (-26.97 against -27.50 dBm), but beyond that point the core compresses harder: 3 dB more at -18 dBm and 4 dB more at -10 dBm, and its IM3 tone at -25 dBm per tone is 3.6 dB above the model's. One bounded term whose scale IIP3 fixes cannot follow both, and the fit has no large-signal figure beyond IIP3 to set a second one. ``doc/model.rst`` states the model's range of use as up to about the 1 dB point.

Leakage of the LP logic at ff_hot
---------------------------------

The first cut of the LP input, its one-shots and the break-before-make gates in lna_ctrl used minimum-length devices throughout. With EN low, ``supply`` on the schematic gave 385 nA of power-down current at ff_hot and 189 nA at ff_hot_1v62, against 1.6 nA before, while tt read 2.1 nA. A ``show`` of the drain currents at the operating point found about 97 nA in each of four 2/0.15 um pfets that sit off with the full supply across them. Every device that is off in power-down with the supply across it is now a pfet of L = 0.5 um or a stack of two, as the rest of lna_ctrl already was, and ff_hot reads 2.1 nA.

LP pull-down outside its model bin
----------------------------------

The weak pull-down on LP was first one nfet of 0.42/20 um. At the ss corners ngspice stopped on a BSIM4 parameter check of that bin (Pclm negative), so every testbench failed its operating point at ss_cold and ss_hot while tt and ff ran. It is now two nfets of 0.42/10 um in series, which draw a few microamperes with LP held high.

Pulse width of the LP one-shots
-------------------------------

The falling-edge one-shot first sensed its delay node with a 4/0.5 um pfet, because that node sat at VDD in power-down, and its pulse was 127 ns at tt against 174 ns for the rising edge. The width then spread from 146 ns at ff_hot_1v62 to 228 ns at ss_hot. The falling one-shot is now driven from full_n, the NAND of not-LP and EN, whose delay node is low in power-down, so both one-shots use the 2/0.15 um sense pfet of the EN one-shot and give the same width. That pfet's threshold follows the process in the direction that offsets the resistor, and the width is 151 to 206 ns over the five corners (``ctrl_mode``). Its resistor and MIM corners alone move the RC product by about 30 %, which is why ss_hot lies 6 ns above 200 ns.

Noise figure of the low-power mode on the extraction
----------------------------------------------------

The plan's trial on the schematic put the extraction's cost at 0.22 dB, as in the full mode. On copies of the extracted core with units turned off, the cost was 0.33 to 0.45 dB, because the boost A falls from 3.4 to 2.7 with the drawn core's XOUT capacitance at half the inverter current, which raises M1's term from 0.23 to 0.35 of F - 1 and the follower's from 0.16 to 0.23. Trimming M1's sink to 25 of 31 units gave more noise figure for its power than M4 or M7 did, and the low-power mode now turns off 44 units of M4, 6 of M5 and 19 of M7. The row is missed by 0.18 dB at 1.58 mW (three records in ``doc/attempts``).
