Inverter current at ss_cold, attempt 2: forward body bias of M3
===============================================================

Change
  The n-well of M3 was held 0.3 V below TOP by a 30 kohm res_high_po and a 10 uA sink, on a trial copy of the core's schematic.

Run
  ``signoff sim signoff/pumice_boost.toml ac`` at ss_cold and ``noise`` at ff_hot_1v62, schematic.

Figure
  0.61 mA at ss_cold, and 0.07 dB more noise figure at ff_hot_1v62.

Verdict
  The row is still missed.
