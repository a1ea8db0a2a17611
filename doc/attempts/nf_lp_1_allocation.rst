Low-power noise figure at tt, attempt 1: the share of the switched units
========================================================================

Change
  The number of units left on in the low-power mode was varied over 26 sets of M4 (36 to 60 of 84), M7 (8 to 17 of 34) and M5 (16 to 31 of 31), on copies of the extracted netlist of the drawn core with the other units' gates tied to their rails, which is what the mode does. The active power follows the counts as 0.132 + 0.0188 M4 + 0.0182 M7 + 0.0170 M5 mW within 1 uW.

Run
  ``signoff sim signoff/pumice_boost.toml ac``, ``noise`` and ``supply`` at tt with the trial netlist in place of the core, ``twotone`` at tt for five sets, and ``ac`` at ff_hot_1v62 for six.

Figure
  At 1.58 to 1.59 mW the lowest noise figure with an IIP3 of -22 dBm or more is 5.13 dB (44, 15 and 21 units, 1.588 mW, -21.4 dBm), and that set leaves 15.08 dB of gain at ff_hot_1v62. 5.00 dB needs about 1.64 mW (48, 15 and 20 units gave 5.006 dB at 1.646 mW). The chosen set of 40, 15 and 25 units gives 5.17 dB at 1.581 mW, -21.0 dBm and 15.62 dB of gain at ff_hot_1v62. Twelve to fourteen units of M7 cost 0.6 to 1.2 dB of IIP3 below the row.

Verdict
  The row is missed. Every unit that lowers the noise figure by 0.02 to 0.04 dB costs 17 to 19 uW, and the 5 dB point lies about 0.04 mW above the 1.6 mW row.
