Layout of lna_core
==================

The core of pumice-boost is drawn by ``layout/lna_core.tcl``, a Magic script that places the kit's own device generators (``sky130::*_draw``) and wires them. Every size comes from ``xschem/lna_core.sch``, and the schematic is the LVS reference. No layout file is committed: you build it under ``build/layout``.

.. image:: lna_core_layout.png
   :width: 60%

Devices
-------

Each transistor row has its own guard ring. Drains are strapped on an M3 bar over the upper half of the fingers and sources on an M3 bar over the lower half, each fed from every diffusion strip through M2. The gate has an M1 bar on both ends of the fingers, joined by an M2 frame. Dummies at the ends of the unit rows have their gate and both diffusions on the source net, so LVS drops them. A row with an even number of units has a source strip at both ends, which its dummies share. A row with an odd number of units ends on a drain, so its two dummies are drawn on their own diffusion, 0.3 um clear of the row. Only the units' own drains then touch the drain net. This matters because Magic books the junction of a whole net on one device whose diffusions are both on that net (see ``doc/failures.rst``).

M4, M5 and M7 each have units on their main bias line, which are on in both modes, and units on a switched line, which are off in low power. Their ratio sets the low-power current, so the two groups are interleaved:

.. list-table::
   :header-rows: 1

   * - Device
     - Drawn as
     - Guard ring
   * - M1
     - nfet_01v8, one row of 37 fingers of 4/0.15 um
     - VSS
   * - M2
     - nfet_01v8, one row of 90 fingers of 4/0.15 um
     - VSS
   * - M3
     - pfet_01v8, one row of 120 fingers of 4/0.15 um in its own n-well
     - TOP
   * - M6
     - nfet_01v8_lvt, one row of 30 fingers of 4/0.15 um
     - VSS
   * - M4, M4S
     - pfet_01v8 units of 8/0.75 um in four rows of 20, 22, 22 and 20 units (VBP, VBPS, VBPS, VBP), each with a dummy at both ends
     - VDD
   * - M7, M7S
     - nfet_01v8 units of 4/1 um in four rows of 7, 9, 10 and 8 units (VBF, VBFS, VBFS, VBF), each with a dummy at both ends, which stands on its own diffusion in the rows of 7 and 9
     - VSS
   * - M5, M5S
     - nfet_01v8, a column of 31 units of 1/2 um with a dummy at each end, and two gate straps. Units 4, 9, 14, 18, 23 and 28 from the bottom dummy are on VBNS, the rest on VBN
     - VSS
   * - MPN, MPP
     - single fingers of 2/0.15 and 4/0.15 um
     - VSS, VDD
   * - MFN
     - single finger of 4/0.15 um
     - VSS
   * - R_L, R_F, R_G, R_OUT
     - res_high_po of 1.41, 0.35, 0.35 and 5.73 um, upright
     - VSS
   * - C_IN, C_OUT, C_TOP, C_C, C_DEC
     - 15, 8, 11, 3 and 6 cap_mim_m3_1 units of 30 x 30 um
     -

The rows of M4 are an exact common centroid. M7's groups have odd sizes, so the centroid of its VBFS units lies 1.8 um from that of its VBF units, and its four rows span 93 um. The six VBNS units of M5 are placed symmetrically about the middle of its column.

Fingers at L = 0.15 um are drawn at a 0.54 um pitch, which leaves room for a poly contact at both ends of every finger (see ``doc/failures.rst``). Only VSS taps the substrate. VSSI reaches only the sources of M5 and M7.

Floorplan
---------

The core is 255.7 x 329.6 um (84,285 um2). From the bottom, it contains:

1. MIM block L: C_OUT, C_TOP and C_DEC in seven columns of three or four units, with the plates brought out at the top.
2. Channel B: eleven M4 trunks.
3. Band 2, facing down: the four rows of M4 and the four rows of M7, in the order of the table above.
4. Band 1, facing up: M3, M2, M1, MPN, MPP and M6, and MFN at its right end, where its XIN wire passes between the wires that come down from R_OUT.
5. Channel A: eighteen M4 trunks.
6. MIM block U: C_IN in five columns of three units and C_C in one, with the plates brought out at the bottom. Its seventh column holds M5 and the four resistors.

Each pin is joined to the trunk of its net in the nearer channel by a vertical M3 wire (M2 for gates and rings), and seven vertical links at the right edge join the nets that appear in both channels (VSS, VDDI, XR, TOP, VSSI, RFOUT, VDD). The trunks of RFIN, XIN, XOUT, G1, D1, TOP and VSS are 3 um wide. The script stops if two vertical wires of different nets come within 0.5 um of each other on one layer. For that reason the drain and source wires of M5 leave from the outer part of their pads, clear of the via pads of its two gate wires.

Every port is labelled on its M4 trunk in the schematic's order:

.. list-table::
   :header-rows: 1

   * - Ports
     - Channel
   * - VDD, VDDI, VSS, VSSI, RFOUT
     - both, joined by the links
   * - RFIN, VBN, VB1, PRE, PRC, PRCB, VBNS
     - A
   * - VBP, VBF, VBPS, VBFS
     - B

PRE drives only the R_F switch MFN, and PRC and PRCB drive the R_G switch MPN and MPP.

The MIM units alone take 44,900 um2 at their 33.06 x 31.6 um pitch. The two channels, the bands and the links bring the core to about twice the 0.04 mm2 of the plan, and the ``[[goal]]`` of ``signoff/lna_core.toml`` holds it under 90,000 um2. The split units and the five new trunks added 6.4 um of height (1,636 um2).

Building
--------

You draw the layout and its GDS with:

.. code-block:: sh

   make layout

This runs ``magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lna_core.tcl`` and writes ``build/layout/lna_core.mag``, its subcells and ``build/layout/lna_core.gds``. The picture above is made by ``make picture`` with ``doc/layout_picture.py``.

Checks
------

``signoff run signoff/lna_core.toml`` checks the core alone:

.. list-table::
   :header-rows: 1

   * - Check
     - What is judged
   * - drc
     - the kit's KLayout deck and Magic's full rules, zero errors
   * - lvs
     - Magic's extraction of the flattened layout against ``build/xschem/lna_core.spice`` in netgen
   * - pex
     - the netlist with wiring capacitance (``parasitics = "c"``) that the other checks simulate
   * - spec
     - the inverter gain row on ``benches/core.sp``
   * - goals
     - the drawn area
   * - faults
     - ``tests/faults/cc_plates_swapped.patch`` swaps the plates of C_C, and LVS must fail

``benches/core.sp`` biases the extracted core from one unit of each bias array (the VBP, VBN and VBF diodes and a finger of M1 for VB1), drives RFIN from a 50 ohm port, and prints the gain from XIN to XOUT at 403 MHz. It runs the full-power mode, with VBPS, VBNS and VBFS on VBP, VBN and VBF, PRE and PRC low and PRCB high. The row requires at least 3.

``signoff/pumice_boost.toml`` gives lna_core its layout, so every row of the specification simulates the extraction of the core with the schematics of the other three blocks. ``signoff extract signoff/lna_core.toml lna_core`` writes the same netlist to ``build/extracted/lna_core.spice`` in a few seconds.

The noise budget of ``make budget`` finds the core's devices by the nets they connect, so it reads the extraction too.

Results
-------

The inverter gain of ``benches/core.sp`` comes from ``signoff run signoff/lna_core.toml`` (extracted) and ``signoff sim signoff/lna_core.toml core --schematic --corner CORNER`` on the present core.

.. list-table:: Inverter gain at 403 MHz (V/V)
   :header-rows: 1

   * - Corner
     - Schematic
     - Extracted layout
   * - tt
     - 5.23
     - 4.50
   * - ss_cold
     - 4.23
     - 3.24
   * - ff_hot
     - 3.96
     - 3.53

The wiring capacitance of the RF nets is the sum of every capacitor that Magic extracts on the net, read from ``build/extracted/lna_core.spice`` of ``signoff extract signoff/lna_core.toml lna_core``. It leaves out the devices' own capacitance.

.. list-table:: Extracted wiring capacitance (fF)
   :header-rows: 1

   * - Net
     - Capacitance
   * - XIN
     - 1509
   * - XOUT
     - 612
   * - G1
     - 339
   * - D1
     - 92
   * - RFIN
     - 1633
   * - RFOUT
     - 138
   * - TOP
     - 1478

XIN and RFIN carry the bottom-plate capacitance of C_IN, and TOP that of C_TOP. Splitting M4 and M7 into four rows each added 16 fF on RFOUT and 14 fF on TOP and changed the other nets by less than 1 %, and the inverter gain by less than 0.1 %. The core has 5,709 fF of wiring in all.

The junction of a net is the sum of ``ad`` and ``as`` (area) and of ``pd`` and ``ps`` (perimeter) over every device terminal on that net in the same netlist. The nets of the three split devices carry:

.. list-table:: Extracted junctions
   :header-rows: 1

   * - Net
     - Devices
     - Area (um2)
     - Perimeter (um)
   * - RFOUT
     - M7 drains, M6 sources
     - 44.3
     - 286
   * - RFIN
     - M5 drains, M1 sources
     - 38.4
     - 247
   * - TOP
     - M4 drains, M3 sources
     - 191.0
     - 1223

Before the split, RFOUT carried 43.1 um2 and 278 um. The two odd rows of M7 each end on a drain, so together they have one drain strip (1.16 um2) more than a single row of 34 units. RFIN and TOP are unchanged by the split.

The figures of the whole circuit below were taken on earlier versions of the core, before M4, M5 and M7 were split for the low-power mode, and have not been repeated on the present one. The extracted figures come from ``signoff sim signoff/pumice_boost.toml BENCH --corner tt --samples 0`` and the schematic ones from the same command with ``--schematic``. The schematic has no estimated wire loads in the core.

.. list-table:: Figures at tt
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted layout
   * - Gain over 401 to 406 MHz (dB)
     - 27.25
     - 25.28
   * - S11 over 401 to 406 MHz (dB)
     - -15.10
     - -19.92
   * - Noise figure at 403 MHz (dB)
     - 3.47
     - 3.65
   * - Inverter current (mA)
     - 0.923
     - 0.927
   * - Common-gate current (mA)
     - 0.296
     - 0.298
   * - Follower current (mA)
     - 0.360
     - 0.361
   * - Loop gain margin (dB)
     - 27.5
     - 55.2
   * - Loop phase margin (deg)
     - 62.2
     - 62.6

The extracted core has about 2 dB less gain at tt than the schematic, and its S11 is 4.8 dB lower. The loop of the schematic has no phase crossing up to 20 GHz, so ``pumice.loop`` takes its gain margin at 20 GHz. The extracted loop crosses -180 deg at 5.1 kHz, where its gain is -55 dB, and the margin is taken there.

.. list-table:: Extracted core at every corner (``signoff run -j 2 signoff/pumice_boost.toml``)
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
     - ff_hot_1v62
   * - Gain (dB)
     - 25.28
     - 23.31
     - 22.12
     - 24.59
     - 21.03
   * - S11 (dB)
     - -19.92
     - -21.42
     - -24.94
     - -25.61
     - -19.87
   * - Noise figure (dB)
     - 3.65
     - 4.17
     - 4.56
     - 4.52
     - 4.71
   * - IIP3 (dBm)
     - -17.96
     - -17.68
     - -16.58
     - -18.65
     - -16.61
   * - Inverter current (mA)
     - 0.927
     - 0.384
     - 0.975
     - 0.896
     - 0.933
   * - Loop gain margin (dB)
     - 55.2
     - 56.7
     - 31.9
     - 31.1
     - 31.8
   * - Loop phase margin (deg)
     - 62.6
     - 61.0
     - 67.4
     - 60.9
     - 68.7

In that run the ``wake`` testbench did not finish within its 20 minutes at any corner, because the extracted core has one transistor per finger (450 in all) against 169 instances in the schematic. Alone at tt, ``signoff sim signoff/pumice_boost.toml wake --corner tt --samples 0`` took 30 minutes and gave a wake-up of 0.32 us and a settled gain of 25.3 dB. The testbench is now allowed 60 minutes. These figures were taken with 96 units in M4 and a VBP diode of one unit. With 84 units in M4 in two rows of 42 and 34 in M7 in one row, before the split, the extraction gave 0.880 mA in the inverter, 25.06 dB of gain and -20.87 dB of S11 at tt (``signoff sim signoff/pumice_boost.toml ac --corner tt``).
