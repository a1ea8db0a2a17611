Low-power noise figure at tt, attempt 3: every mirror at half current
=====================================================================

Change
  In place of switched units, one of the two reference sinks MSNK that feed the VBP diode was turned off, so every mirror of the IP runs at half its current with all units on: the inverter, M1's sink, the follower and the bias branches. It was tried on a copy of the lna_bias schematic with the extracted core.

Run
  ``signoff sim signoff/pumice_boost.toml ac``, ``noise``, ``supply`` and ``twotone`` at tt.

Figure
  1.419 mW, a noise figure of 5.72 dB, 17.0 dB of gain, S11 of -9.8 dB and -21.3 dBm of IIP3.

Verdict
  The row is missed by more. M1 at 0.14 mA no longer matches the port, so the boost buys less than the switched units of attempt 1 do for the same current.
