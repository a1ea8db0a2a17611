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

At ss, 1.62 V and -20 C the inverter needs V_GS of M2 plus V_SG of M3 of about 1.57 V, so M4 is left with about 50 mV and the inverter current falls to about 0.4 mA against 0.9 mA. Widening M2 and M3 recovers little, because both already run in weak inversion, and a stack of nfet_01v8 and pfet_01v8 at its trip point has no other way to lower the sum. The gain, match and noise rows still hold at ss_cold. The case stays open as the project's row ``inverter_current``.

Port resistor temperature in the noise testbench
------------------------------------------------

The first noise testbench set ``temp=16.85`` on the 50 ohm port resistor to hold it at 290 K. ngspice then gave it the noise of about 317 K, and the noise figure read 0.2 dB low. The testbench now takes the port resistor at the circuit temperature and adds the noise of a 290 K source from the transfer function, which gives the definition of the noise figure directly.

Two-tone check on the fundamental slope
---------------------------------------

A first version of the IIP3 measurement also required the fundamentals to grow by 1 +/- 0.1 dB/dB. A pure cubic with an IIP3 of -20 dBm grows its fundamentals by only 0.88 dB/dB between -40 and -35 dBm, so the check refused every design near the limit. Only the IM3 slope of 3 +/- 0.3 dB/dB is now required, and a test with compressed fundamentals shows that the figure is still taken at -40 dBm.

Header drop
-----------

A 32 um header dropped about 75 mV at ss_cold with 0.5 mA, against 50 mV in the plan. The header is 52 um wide. Its leakage alone is about 2 uA at ff_hot, but in power-down the off footer and the clamped sinks below VDDI hold the supply current of the IP near 1 nA.
