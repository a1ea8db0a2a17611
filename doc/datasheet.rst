pumice-boost datasheet
======================

pumice-boost is a low-noise amplifier for the 401 to 406 MHz MedRadio band on the 1.8 V devices of the sky130A PDK. It is an inductorless common-gate stage whose input transconductance is boosted by a current-reuse CMOS inverter, followed by a source follower that drives a passive mixer. It is the front end of the wake-up radio of an implant sensor chip. It switches off to about a nanoampere when EN is low, and it is back at full gain within 0.4 us of EN rising. A low-power mode, selected by the LP pin, runs it on 1.58 mW at tt in place of 2.85 mW, at 5.2 dB of noise figure and 19.6 dB of gain.

The figures on this page are simulations. Every one comes from the extracted lna_core (Magic's extraction of ``layout/lna_core.tcl`` with its capacitances) with the xschem netlists of lna_bias, lna_ctrl and lna_power, unless the source column names the model. The design review and the design failures behind the figures are in ``doc/design_review.rst`` and ``doc/failures.rst``.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Function
   * - VDD
     - supply
     - 1.62 to 1.98 V
     - supply of every block
   * - VSS
     - ground
     - 0 V
     - substrate and RF ground
   * - RFIN
     - input
     - DC block off chip, about 0.46 V inside
     - source of the common-gate device M1, matched to 50 ohm through a 100 pF DC block
   * - RFOUT
     - output
     - about 0.5 V DC
     - follower output, to be AC-coupled (2 pF in the mixer of the testbenches)
   * - EN
     - input
     - 0 V or VDD, CMOS
     - high enables, low powers down
   * - IREF
     - input
     - 10 uA, pin at 0.68 to 0.76 V
     - bias current pushed in from VDD by the chip's reference, which may be off in power-down. The reference must deliver its 10 uA by the time EN rises. The wake-up figures are for a reference switched on with EN, and one that comes up 600 ns after EN fails the 2 us wake-up at ss_cold.
   * - LP
     - input
     - 0 V or VDD, CMOS
     - high selects the low-power mode while EN is high. While EN is high, a weak pull-down of a few microamperes holds a floating pin in the full mode. With EN low the pin draws no current at any level.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - Reference current
     -
     - 10
     -
     - uA
   * - Source impedance
     -
     - 50
     -
     - ohm
   * - Load
     - 
     - 2 pF, then two nfet_01v8 switches (10/0.15 um, gates at VDD) in parallel into 1 kohm to ground
     -
     -

The process corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, resistors and MIM high), ff_hot (ff, 1.98 V, 85 C, resistors and MIM low), ss_hot (ss, 1.62 V, 85 C, resistors and MIM high) and ff_hot_1v62 (ff, 1.62 V, 85 C, resistors and MIM low). In the table below, min and max are the extremes over these five corners and typ is tt. The mismatch figures take 30 fixed-seed samples at tt.

Parameters
----------

The source column names the testbench and the run. *signoff run* is one ``signoff run signoff/pumice_boost.toml`` on the final circuit, which runs each testbench at the five corners, with the mismatch samples where a row asks for them. *make datasheet*, *make touchstone* and *make model-fit* are the runs of those targets on the same circuit. Every figure is from the extraction, and the model rows compare the model with it.

Full mode
~~~~~~~~~

LP low.

.. list-table::
   :header-rows: 1
   :widths: 20 22 7 7 7 10 6 14 7

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Source
     - Status
   * - Voltage gain
     - lowest over 401 to 406 MHz, RFIN to the baseband load
     - 20.69
     - 24.95
     - 24.95
     - at least 15
     - dB
     - signoff run, ac
     - met
   * - S11
     - highest over 401 to 406 MHz
     - -27.8
     - -21.3
     - -19.1
     - at most -8
     - dB
     - signoff run, ac
     - met
   * - Noise figure
     - 403 MHz, .noise, source at 290 K
     - 3.73
     - 3.73
     - 4.84
     - at most 5
     - dB
     - signoff run, noise
     - met
   * - Noise figure, stretch
     - 403 MHz, tt
     -
     - 3.73
     -
     - at most 4
     - dB
     - signoff run, noise
     - stretch, met
   * - IIP3
     - tones at 402 and 404 MHz, -40 and -35 dBm
     - -18.80
     - -18.22
     - -16.72
     - at least -20
     - dBm
     - signoff run, twotone
     - met
   * - Input 1 dB compression point
     - single tone at 403 MHz, tt, available power
     -
     - -27.67
     -
     -
     - dBm
     - compression, make datasheet
     - information
   * - Input 1 dB compression point, model
     - the same sweep on the ``pumice_boost_tt`` card
     -
     - -27.16
     -
     -
     - dBm
     - compression_model, make datasheet
     - information
   * - Wake-up time
     - EN rising until the gain stays within 1 dB, slower of two start states, reference switched on with EN
     - 0.25
     - 0.30
     - 0.37
     - at most 2
     - us
     - signoff run, wake
     - met
   * - Gain after wake-up
     - -50 dBm tone at 403 MHz, settled
     - 20.69
     - 24.96
     - 24.96
     - at least 15
     - dB
     - signoff run, wake
     - met
   * - Power-down current
     - EN low, reference off
     - 0.27
     - 0.51
     - 2.05
     - at most 200
     - nA
     - signoff run, supply
     - met
   * - Active power
     - tt, 1.8 V, reference on
     -
     - 2.847
     -
     - at most 3
     - mW
     - signoff run, supply
     - met
   * - Active power, mismatch
     - tt, 30 samples
     - 2.762
     - 2.854
     - 2.951
     - at most 3, every sample
     - mW
     - signoff run, supply
     - met
   * - Active power, mean plus 3 sigma
     - tt, 30 samples
     -
     - 2.969
     -
     - at most 3, design target
     - mW
     - supply, make datasheet
     - met
   * - Gain, mismatch
     - tt, 30 samples
     - 24.54
     -
     - 25.26
     - at least 15
     - dB
     - signoff run, ac
     - met
   * - S11, mismatch
     - tt, 30 samples
     - -24.0
     -
     - -19.5
     - at most -8
     - dB
     - signoff run, ac
     - met
   * - Noise figure, mismatch
     - tt, 30 samples
     - 3.67
     -
     - 3.80
     - at most 5
     - dB
     - signoff run, noise
     - met
   * - Loop gain margin
     - gm-boost loop, injection at M1's gate
     - 31.3
     - 55.1
     - 56.5
     - at least 10
     - dB
     - signoff run, loop
     - met
   * - Loop phase margin
     - gm-boost loop, injection at M1's gate
     - 61.3
     - 62.9
     - 69.0
     - at least 45
     - deg
     - signoff run, loop
     - met
   * - Start-up time
     - 10 us supply ramp with EN, supply current within 2 %
     - 0.00
     - 0.00
     - 1.19
     - at most 2
     - us
     - signoff run, startup
     - met
   * - Inverter current
     - M2 and M3
     - 0.374
     - 0.880
     - 0.914
     - 0.8 to 1.0, project row
     - mA
     - signoff run, ac
     - out of reach at ss_cold
   * - Inverter current spread
     - sigma/mean, tt, 30 samples
     -
     - 0.013
     -
     - at most 0.035
     -
     - signoff run, ac
     - met
   * - Common-gate current spread
     - sigma/mean, tt, 30 samples
     -
     - 0.021
     -
     - at most 0.05
     -
     - signoff run, ac
     - met
   * - Follower current spread
     - sigma/mean, tt, 30 samples
     -
     - 0.023
     -
     - at most 0.05
     -
     - signoff run, ac
     - met
   * - Gain into 50 ohm (S21)
     - 403 MHz, ports referred to 50 ohm
     - 11.23
     - 14.65
     - 14.65
     -
     - dB
     - sparameters, make touchstone
     - information
   * - Output match (S22)
     - 403 MHz
     - -7.32
     - -6.67
     - -5.57
     -
     - dB
     - sparameters, make touchstone
     - information
   * - Noise figure, two-port file
     - 403 MHz, 50 ohm source at 290 K, 50 ohm at port 2
     - 3.53
     - 3.53
     - 4.62
     -
     - dB
     - sparameters, make touchstone
     - information
   * - IREF pin voltage
     - 10 uA pushed in
     - 0.68
     - 0.71
     - 0.75
     -
     - V
     - signoff run, ac
     - information
   * - Model gain error
     - 403 MHz, model against the extraction
     - 0.036
     - 0.070
     - 0.088
     - at most 1
     - dB
     - signoff run, model
     - met
   * - Model reflection error
     - 403 MHz, distance of the reflection coefficients
     - 0.0003
     - 0.0004
     - 0.0016
     - at most 0.03
     -
     - signoff run, model
     - met
   * - Model noise-figure error
     - 403 MHz
     - 0.001
     - 0.001
     - 0.014
     - at most 0.3
     - dB
     - signoff run, model
     - met

The mismatch rows of the specification apply at tt. The two compression rows are from the ``compression`` and ``compression_model`` testbenches that ``make datasheet`` runs at tt. The active power row applies at tt. At the other corners the same ``supply`` runs give 1.69 mW (ss_cold), 3.25 mW (ff_hot), 2.48 mW (ss_hot) and 2.54 mW (ff_hot_1v62).

Low-power mode
~~~~~~~~~~~~~~

LP high while EN is high. The mode turns off 44 of the 84 units of M4, 6 of the 31 units of M5 and 19 of the 34 units of M7 at their gates. Its limits are the project's: gain and S11 as in the specification at every corner, 5 dB of noise figure, -22 dBm of IIP3 and 1.6 mW at tt, 1.7 mW in every mismatch sample, and the power-down current, the wake-up and the mode switch as in the full mode.

.. list-table::
   :header-rows: 1
   :widths: 20 22 7 7 7 10 6 14 7

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Source
     - Status
   * - Voltage gain
     - lowest over 401 to 406 MHz
     - 15.53
     - 19.61
     - 19.61
     - at least 15
     - dB
     - signoff run, ac
     - met
   * - S11
     - highest over 401 to 406 MHz
     - -15.0
     - -15.0
     - -9.8
     - at most -8
     - dB
     - signoff run, ac
     - met
   * - Noise figure
     - 403 MHz, tt
     -
     - 5.18
     -
     - at most 5
     - dB
     - signoff run, noise
     - unmet, out of reach
   * - Noise figure, every corner
     - 403 MHz, printed
     - 5.05
     - 5.18
     - 6.82
     -
     - dB
     - signoff run, noise
     - information
   * - IIP3
     - tones at 402 and 404 MHz, tt
     -
     - -21.14
     -
     - at least -22
     - dBm
     - signoff run, twotone
     - met
   * - IIP3, every corner
     - tones at 402 and 404 MHz
     - -21.57
     - -21.14
     - -18.82
     -
     - dBm
     - twotone, make model-fit
     - information
   * - Wake-up time
     - EN rising, LP high, tt and ss_hot, reference switched on with EN
     -
     - 0.30
     - 0.40
     - at most 2
     - us
     - signoff run, wake
     - met
   * - Wake-up time, every corner
     - EN rising, LP high
     - 0.27
     - 0.30
     - 0.40
     -
     - us
     - wake, make model-fit
     - information
   * - Gain after wake-up
     - -50 dBm tone at 403 MHz, settled, every corner
     - 15.54
     - 19.63
     - 19.63
     -
     - dB
     - wake, make model-fit
     - information
   * - Supply current after wake-up
     - settled, tt and ss_hot
     - 0.859
     - 0.878
     - 0.878
     - at most 1
     - mA
     - signoff run, wake
     - met
   * - Power-down current
     - EN low, LP high, reference off
     - 0.27
     - 0.51
     - 2.09
     - at most 200
     - nA
     - signoff run, supply
     - met
   * - Active power
     - tt, 1.8 V
     -
     - 1.581
     -
     - at most 1.6
     - mW
     - signoff run, supply
     - met
   * - Active power, every corner
     - reference on
     - 1.151
     - 1.581
     - 1.787
     -
     - mW
     - signoff run, supply
     - information
   * - Active power, mismatch
     - tt, 30 samples
     - 1.525
     - 1.585
     - 1.637
     - at most 1.7, every sample
     - mW
     - signoff run, supply
     - met
   * - Mode switch
     - LP edge while EN is high until the gain stays within 1 dB of the new mode's, slower edge, tt, ss_hot and ss_cold
     - 0.30
     - 0.30
     - 0.45
     - at most 2
     - us
     - signoff run, mode_switch
     - met
   * - Model gain error
     - 403 MHz, the model's LP high
     - 0.099
     - 0.099
     - 0.195
     - at most 1
     - dB
     - signoff run, model
     - met

With the load's two switches in series with the 1 kohm, one on each side of it, the low-power gain at ff_hot_1v62 fails 15 dB. The noise figure at tt misses 5 dB by 0.18 dB. The 5 dB point lies about 0.04 mW above the 1.6 mW row on the extraction, and three recorded attempts in ``doc/attempts/`` (the share of the switched units, a trim of R_OUT, and half the reference) did not close it, so the row stays unmet in ``signoff/pending``. The mode is not meant for the hot corners, where its noise figure is 6.5 to 6.8 dB. The rows marked *information* are printed, and no row holds them. Where the source is *make model-fit*, the figure comes from the low-power runs of that target's ``twotone`` and ``wake`` testbenches at the five corners.

In the mode switch, the gain is back within 1 dB of the low-power gain 0.099, 0.124 and 0.273 us after LP rises and of the full gain 0.298, 0.397 and 0.447 us after it falls, at tt, ss_hot and ss_cold. Each LP edge fires PRC, which precharges VBP, VBN, VBF and VB1 for 151 to 206 ns and shorts R_G, and the switched gate lines break before they make.

With EN low, LP at any level draws no current: with LP at half the supply the power-down current is 0.27 to 2.07 nA over the five corners (``doc/recorded_runs.rst``). With EN high, a level between the rails is no valid input.

Typical curves
--------------

.. figure:: datasheet_gain_s11.png

   Gain from RFIN to the baseband load and S11 from 300 to 500 MHz at the five corners. The band is shaded. Gain from ``make datasheet`` (``sweep``), S11 from the Touchstone files of ``make touchstone``.

.. figure:: datasheet_noise.png

   Noise figure from ``.noise`` with the source at 290 K, 300 to 500 MHz, at the five corners (``make datasheet``, ``sweep``).

.. figure:: datasheet_twotone.png

   Output power of the weaker fundamental and the stronger IM3 tone into the 1 kohm load against the available input power per tone, tones at 402 and 404 MHz, at tt. The lines have slopes of 1 and 3 through the -40 dBm points, and the star marks the intercept (``make datasheet``, ``twotone`` and ``twotone_levels``).

.. figure:: datasheet_wake.png

   Gain of a -50 dBm tone in 10-cycle windows after EN rises, less its final value, at the five corners from both power-down start states (``make datasheet``, ``wake``). The shaded band is the 1 dB of the wake-up row.

.. figure:: datasheet_power.png

   Active power at 1.8 V in 30 mismatch samples at tt, in the full mode and in the low-power mode, with the limit of every sample (``make datasheet``, ``supply``).

.. figure:: datasheet_low_power.png

   Gain from RFIN to the baseband load and noise figure from ``.noise`` with the source at 290 K, 300 to 500 MHz, at the five corners in the low-power mode (``make datasheet``, ``sweep`` with ``--at lp=1``). The band is shaded.

.. figure:: datasheet_smith.png

   S11 on the Smith chart from 300 to 500 MHz at the five corners, with 403 MHz marked (``make touchstone``).

.. figure:: lna_core_layout.png

   Layout of lna_core (``make picture``).

S-parameters
------------

``make touchstone`` writes ``build/touchstone/pumice_boost_CORNER.s2p`` at each corner from ngspice's ``sp`` analysis through scikit-rf, 300 to 500 MHz in 1 MHz steps, with a noise block. Port 1 is on the 50 ohm side of the 100 pF input DC block and port 2 behind a 100 pF block at RFOUT, both referred to 50 ohm, with the mixer load removed. S21 is therefore the gain into 50 ohm, not into the mixer. ngspice's ``sp`` takes its source at the circuit's temperature, so the noise parameters are referred to a 290 K source before they are written: Fmin - 1 and Rn are multiplied by T/290 K, Gamma_opt is kept, and each file's header says so. The noise figure with a 50 ohm source then reads 3.53 dB at tt and 4.60 dB at ff_hot_1v62 from the files, against 3.72 and 4.82 dB from ``.noise`` in the table, because port 2 loads RFOUT with 50 ohm in place of the mixer and its 1 kohm load. Use the table for the noise figure.

The rows from the Touchstone files come from one ``make touchstone`` on the present design. S21 and S22 are the same as before the noise block was referred to 290 K, and the noise figure from the files at tt rose from 3.44 to 3.53 dB.

Model
-----

``model/pumice_boost.va`` is a Verilog-A model of the whole IP with the same pins and the LP pin, whose two modes share one card. Build it with ``make model`` (OpenVAF), which writes ``build/model/pumice_boost.osdi``. Its parameters are in ``model/pumice_boost_parameters.spice``, one card for each process corner: ``pumice_boost_tt`` (typical passives), ``pumice_boost_ss`` (resistors and MIM high) and ``pumice_boost_ff`` (low). The module reads the supply and the temperature itself, so one card serves from 1.62 to 1.98 V and from -20 to 85 C. In a plain ngspice deck you load and place it like this::

   .include "model/pumice_boost_parameters.spice"
   ndut vdd 0 rfin rfout en iref lp pumice_boost_tt
   .control
   pre_osdi build/model/pumice_boost.osdi
   .endc

The model contains an input admittance, a gain with one pole and a bounded third-order term (a tanh with the cubic's intercept) behind the follower's output impedance, white input noise, a wake-up from EN built on an internal node, which rises with its time constant and falls within nanoseconds, and the supply current on and off. It turns off below a supply of about 1.35 V, and its EN threshold is half of VDD. Its input 1 dB compression point at tt is 0.51 dB above the core's, and above that point it compresses less than the core (``doc/model.rst``). ``doc/model.rst`` gives its equations and parameters. The cards are generated by ``make model-fit`` from runs of the extracted core on a grid of 1.62, 1.8 and 1.98 V and -20, 27 and 85 C at each process corner, with IIP3 and wake-up at the five corners. The fit's residuals, model minus transistors, were at most 0.046 dB of gain, 0.0019 in the reflection coefficient and 0.021 dB of noise figure over the grid in the full mode and 0.092 dB, 0.0014 and 0.041 dB in the low-power mode, and zero for IIP3 and wake-up at their five corners, through which the trends pass. Note that the model's input noise current is zero, so its noise figure holds for a 50 ohm source only.

Out of reach
------------

The inverter current misses the project's own row of 0.8 to 1.0 mA at ss_cold (0.374 mA), where M2 and M3 need about 1.57 V at their trip point at 1.62 V and -20 C, so the current source M4 leaves saturation. Five recorded attempts (wider devices, forward body bias, both, and low-threshold devices) either missed the row or broke the noise target at the hot end, the best being 0.88 mA with M2 and M3 as low-threshold devices at 4.66 dB of noise figure at ff_hot_1v62 on the schematic. The gain, match and noise rows hold at ss_cold. The row lists the five records in ``doc/attempts/`` as out of reach, is printed as unmet and stays in ``signoff/pending``.

The schematic design targets of at most 4.5 dB of noise figure and at least -18.5 dBm of IIP3 are missed by 0.07 dB since M4 and M7 were cut for the active power under mismatch, and stay listed in ``signoff/pending``. The rows of the specification (5 dB and -20 dBm) hold at every corner and crossing.

The noise figure of the low-power mode at tt misses 5 dB: 5.18 dB at 1.581 mW, against the mode's 1.6 mW row. Three recorded attempts in ``doc/attempts/`` (the share of the switched units, a longer R_OUT in the mode, and half the reference) either missed 5 dB or broke the power row. The row is printed as unmet and stays in ``signoff/pending``.
