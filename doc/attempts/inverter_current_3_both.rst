Inverter current at ss_cold, attempt 3: wider devices with 0.4 V of forward body bias
=====================================================================================

Change
  Attempts 1 and 2 together, with 0.4 V of forward body bias on M3, on a trial copy of the core's schematic.

Run
  ``signoff sim signoff/pumice_boost.toml ac`` at ss_cold, sf and fs at 1.62 V and -20 C, and ``noise`` at ff_hot_1v62, schematic.

Figure
  0.81 mA at ss_cold, 0.83 and 0.87 mA at sf and fs at 1.62 V and -20 C, and 4.74 dB of noise figure at ff_hot_1v62.

Verdict
  The row is met, but the noise figure at ff_hot_1v62 is 0.24 dB above the 4.5 dB design target and leaves too little of the 5 dB row for the layout.
