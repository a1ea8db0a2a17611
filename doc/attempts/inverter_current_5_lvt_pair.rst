Inverter current at ss_cold, attempt 5: M2 and M3 as low-threshold devices
==========================================================================

Change
  M2 as an nfet_01v8_lvt and M3 as a pfet_01v8_lvt of 480 um at its shortest length of 0.35 um, on a copy of the drawn core's schematic, without the layout. M3 at 240 and 320 um was tried too.

Run
  ``signoff sim signoff/pumice_boost.toml ac`` at ss_cold, tt and ff_hot, ``noise`` at ff_hot_1v62 and ``twotone`` at ss_hot and ss_cold, schematic.

Figure
  0.88 mA at ss_cold and 0.93 to 0.97 mA at tt and ff_hot, but 4.66 dB at ff_hot_1v62 (4.73 and 4.69 dB with M3 at 240 and 320 um). S11 at ss_cold rose to -11.1 dB, and the IM3 products at ss_cold grew by 3.4 dB/dB, so the two-tone testbench gave no IIP3 there. IIP3 at ss_hot was -18.46 dBm.

Verdict
  The row is met, at 0.17 dB more noise figure at the hot end, where the extracted core now gives 4.82 dB against the 5 dB row, and with no valid IIP3 at ss_cold.
