pumice-boost datasheet
======================

pumice-boost is a low-noise amplifier for the 401 to 406 MHz MedRadio band on the 1.8 V devices of the sky130A PDK. It is an inductorless common-gate stage whose input transconductance is boosted by a current-reuse CMOS inverter, followed by a source follower that drives a passive mixer. It is the front end of the wake-up radio of an implant sensor chip. It switches off to about a nanoampere when EN is low, and it is back at full gain within a microsecond of EN rising.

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
     - bias current pushed in from VDD by the chip's reference, which may be off in power-down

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
     - 2 pF into two nfet_01v8 switches (10/0.15 um) and 1 kohm
     -
     -

The process corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, resistors and MIM high), ff_hot (ff, 1.98 V, 85 C, resistors and MIM low), ss_hot (ss, 1.62 V, 85 C, resistors and MIM high) and ff_hot_1v62 (ff, 1.62 V, 85 C, resistors and MIM low). In the table below, min and max are the extremes over these five corners and typ is tt. The mismatch figures take 30 fixed-seed samples at tt.

Parameters
----------

The source column names the testbench and the run. *signoff sim* is one ``signoff sim signoff/pumice_boost.toml TESTBENCH`` at the five corners on the present design, with the mismatch samples where the row asks for them. *make datasheet* and *make model-fit* are the runs of those targets on the same design. Every figure is from the extraction, and the model rows compare the model with it.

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
     - 20.77
     - 25.01
     - 25.01
     - at least 15
     - dB
     - signoff sim, ac
     - met
   * - S11
     - highest over 401 to 406 MHz
     - -27.5
     - -21.2
     - -19.2
     - at most -8
     - dB
     - signoff sim, ac
     - met
   * - Noise figure
     - 403 MHz, .noise, source at 290 K
     - 3.72
     - 3.72
     - 4.82
     - at most 5
     - dB
     - signoff sim, noise
     - met
   * - Noise figure, stretch
     - 403 MHz, tt
     - 
     - 3.72
     - 
     - at most 4
     - dB
     - signoff sim, noise
     - stretch, met
   * - IIP3
     - tones at 402 and 404 MHz, -40 and -35 dBm
     - -18.64
     - -18.02
     - -16.59
     - at least -20
     - dBm
     - twotone, make model-fit
     - met
   * - Input 1 dB compression point
     - single tone at 403 MHz, tt, available power
     - 
     - -27.50
     - 
     - 
     - dBm
     - compression, runs/datasheet.toml
     - information
   * - Input 1 dB compression point, model
     - the same sweep on the ``pumice_boost_tt`` card
     - 
     - -26.97
     - 
     - 
     - dBm
     - compression_model, runs/datasheet.toml
     - information
   * - Wake-up time
     - EN rising until the gain stays within 1 dB, slower of two start states
     - 0.25
     - 0.30
     - 0.37
     - at most 2
     - us
     - wake, signoff sim
     - met
   * - Gain after wake-up
     - -50 dBm tone at 403 MHz, settled
     - 20.79
     - 25.03
     - 25.03
     - at least 15
     - dB
     - wake, make datasheet
     - met
   * - Power-down current
     - EN low, reference off
     - 0.25
     - 0.48
     - 1.63
     - at most 200
     - nA
     - signoff sim, supply
     - met
   * - Active power
     - tt, 1.8 V, reference on
     - 
     - 2.847
     - 
     - at most 3
     - mW
     - signoff sim, supply
     - met
   * - Active power, mismatch
     - tt, 30 samples
     - 2.748
     - 2.839
     - 2.953
     - at most 3, every sample
     - mW
     - supply, make datasheet
     - met
   * - Active power, mean plus 3 sigma
     - tt, 30 samples
     - 
     - 2.968
     - 
     - at most 3, design target
     - mW
     - supply, make datasheet
     - met
   * - Gain, mismatch
     - tt, 30 samples
     - 24.61
     - 
     - 25.23
     - at least 15
     - dB
     - signoff sim, ac
     - met
   * - S11, mismatch
     - tt, 30 samples
     - -23.4
     - 
     - -20.2
     - at most -8
     - dB
     - signoff sim, ac
     - met
   * - Noise figure, mismatch
     - tt, 30 samples
     - 3.68
     - 
     - 3.79
     - at most 5
     - dB
     - signoff sim, noise
     - met
   * - Loop gain margin
     - gm-boost loop, injection at M1's gate
     - 31.3
     - 55.2
     - 56.6
     - at least 10
     - dB
     - signoff sim, loop
     - met
   * - Loop phase margin
     - gm-boost loop, injection at M1's gate
     - 61.3
     - 62.9
     - 69.0
     - at least 45
     - deg
     - signoff sim, loop
     - met
   * - Start-up time
     - 10 us supply ramp with EN, supply current within 2 %
     - 0.00
     - 0.00
     - 1.11
     - at most 2
     - us
     - signoff sim, startup
     - met
   * - Inverter current
     - M2 and M3
     - 0.374
     - 0.880
     - 0.918
     - 0.8 to 1.0, project row
     - mA
     - signoff sim, ac
     - out of reach at ss_cold
   * - Inverter current spread
     - sigma/mean, tt, 30 samples
     - 
     - 0.015
     - 
     - at most 0.035
     - 
     - signoff sim, ac
     - met
   * - Common-gate current spread
     - sigma/mean, tt, 30 samples
     - 
     - 0.018
     - 
     - at most 0.05
     - 
     - signoff sim, ac
     - met
   * - Follower current spread
     - sigma/mean, tt, 30 samples
     - 
     - 0.031
     - 
     - at most 0.05
     - 
     - signoff sim, ac
     - met
   * - Gain into 50 ohm (S21)
     - 403 MHz, ports referred to 50 ohm
     - 11.26
     - 14.67
     - 14.67
     - 
     - dB
     - sparameters, make touchstone
     - information
   * - Output match (S22)
     - 403 MHz
     - -7.27
     - -6.64
     - -5.53
     - 
     - dB
     - sparameters, make touchstone
     - information
   * - Noise figure, two-port file
     - 403 MHz, 50 ohm source at 290 K, 50 ohm at port 2
     - 3.53
     - 3.53
     - 4.60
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
     - signoff sim, ac
     - information
   * - Model gain error
     - 403 MHz, model against the extraction
     - 0.031
     - 0.063
     - 0.081
     - at most 1
     - dB
     - signoff sim, model
     - met
   * - Model reflection error
     - 403 MHz, distance of the reflection coefficients
     - 0.0003
     - 0.0004
     - 0.0016
     - at most 0.03
     - 
     - signoff sim, model
     - met
   * - Model noise-figure error
     - 403 MHz
     - 0.001
     - 0.001
     - 0.014
     - at most 0.3
     - dB
     - signoff sim, model
     - met

The same ``signoff sim`` of ``ac`` and ``noise`` also drew 30 mismatch samples at each of the other four corners. The worst noise figure of those 150 samples is 4.92 dB, at ff_hot_1v62, and the gain and S11 rows hold in every sample. The mismatch rows of the specification apply at tt.

The two compression rows are from one ``signoff sim runs/datasheet.toml compression --corner tt`` on the extracted core and one of ``compression_model``, the testbenches that ``make datasheet`` runs at tt.

The active power row applies at tt. At 1.98 V the active power is 3.25 mW at ff_hot and 3.21 mW at tt (``make model-fit``, supply testbench on its grid).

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

   Active power at 1.8 V in 30 mismatch samples at tt (``make datasheet``, ``supply``).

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

The model contains an input admittance, a gain with one pole and a bounded third-order term (a tanh with the cubic's intercept) behind the follower's output impedance, white input noise, a wake-up from EN built on an internal node, which rises with its time constant and falls within nanoseconds, and the supply current on and off. It turns off below a supply of about 1.35 V, and its EN threshold is half of VDD. Its input 1 dB compression point at tt is 0.53 dB above the core's, and above that point it compresses less than the core (``doc/model.rst``). ``doc/model.rst`` gives its equations and parameters. The cards are generated by ``make model-fit`` from runs of the extracted core on a grid of 1.62, 1.8 and 1.98 V and -20, 27 and 85 C at each process corner, with IIP3 and wake-up at the five corners. The fit's residuals, model minus transistors, were at most 0.049 dB of gain, 0.0019 in the reflection coefficient and 0.021 dB of noise figure over the grid, and zero for IIP3 and wake-up at their five corners, through which the trends pass. Note that the model's input noise current is zero, so its noise figure holds for a 50 ohm source only.

Out of reach
------------

The inverter current misses the project's own row of 0.8 to 1.0 mA at ss_cold (0.374 mA), where M2 and M3 need about 1.57 V at their trip point at 1.62 V and -20 C, so the current source M4 leaves saturation. Five recorded attempts (wider devices, forward body bias, both, and low-threshold devices) either missed the row or broke the noise target at the hot end, the best being 0.88 mA with M2 and M3 as low-threshold devices at 4.66 dB of noise figure at ff_hot_1v62 on the schematic. The gain, match and noise rows hold at ss_cold. The row lists the five records in ``doc/attempts/`` as out of reach, is printed as unmet and stays in ``signoff/pending``.

The schematic design targets of at most 4.5 dB of noise figure and at least -18.5 dBm of IIP3 are missed by 0.07 dB since M4 and M7 were cut for the active power under mismatch, and stay listed in ``signoff/pending``. The rows of the specification (5 dB and -20 dBm) hold at every corner and crossing.
