Inverter current at ss_cold, attempt 1: wider M2 and M3
=======================================================

Change
  M2 and M3 were made twice as wide (720 and 960 um), deeper in weak inversion, on a trial copy of the core's schematic with the sizes of the design at the time.

Run
  ``signoff sim signoff/pumice_boost.toml ac`` at ss_cold and ``noise`` at ff_hot_1v62, schematic.

Figure
  0.58 mA at ss_cold against 0.8 to 1.0 mA. The noise figure at ff_hot_1v62 rose by 0.08 dB to 4.62 dB from the added capacitance at XIN and XOUT.

Verdict
  The row is still missed, and noise figure is lost at the hot end.
