Inverter current at ss_cold, attempt 4: M2 as a low-threshold device
====================================================================

Change
  M2 was made an nfet_01v8_lvt of the same size, on a copy of the drawn core's schematic, without the layout. The same copy with the present devices gave 0.39 mA at ss_cold and 4.49 dB at ff_hot_1v62.

Run
  ``signoff sim signoff/pumice_boost.toml ac`` at ss_cold, tt and ff_hot, and ``noise`` at ff_hot_1v62, schematic.

Figure
  0.58 mA at ss_cold, and 4.50 dB at ff_hot_1v62.

Verdict
  The row is still missed.
