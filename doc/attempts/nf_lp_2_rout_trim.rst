Low-power noise figure at tt, attempt 2: a longer R_OUT in the mode
===================================================================

Change
  R_OUT was lengthened from 8 to 11, 14 and 18 um (1.4 to 3.1 squares) in the low-power mode, which would need a switch across part of it, to raise the inverter's gain A at the lower current. It was tried on copies of the schematic and of the extracted netlist, with 40 to 44 units of M4 and 14 of M7 on.

Run
  ``signoff sim signoff/pumice_boost.toml ac`` and ``noise`` at tt with the trial netlists in place of the core.

Figure
  On the schematic, with 44, 14 and 20 units, 14 um lowered the noise figure from 4.75 to 4.66 dB. On the extraction, with 40, 14 and 31 units, it lowered it from 5.062 to 5.041 dB and raised the gain by 0.66 dB, which costs IIP3. The pole at XOUT of the drawn core, not R_OUT, limits A there.

Verdict
  The row is missed. 0.02 dB does not pay for a switch in the inverter's output path.
