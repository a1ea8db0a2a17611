Behavioural model
=================

``model/pumice_boost.va`` is a Verilog-A model of the whole IP with the IP's own ports. It stands in for the transistors where a run would be too long for them, and it is compared with the extracted core at every corner by the ``model`` testbench. It is compiled by OpenVAF:

.. code-block:: sh

   make model

which writes ``build/model/pumice_boost.osdi``. The fitted parameters are in ``model/pumice_boost_parameters.spice``, one ``.model`` card for each process corner, which carries the parameters of both the full mode and the low-power mode.

Equations
---------

The module works on five internal quantities: the input voltage v_in = V(RFIN, VSS), the wake-up state w, the band node, the share of low power l and the supply and temperature offsets from 1.8 V and 27 C.

.. list-table::
   :header-rows: 1

   * - Part
     - Equation
   * - Mode
     - l = (1 + tanh((V(LP) - 0.5 V(VDD))/50 mV))/2, and every quantity X = X_full + l (X_lp - X_full)
   * - Input admittance
     - I(RFIN) = G_in v_in + C_in dv_in/dt
   * - Gain with its band shape
     - v_band (1 + jf/f_p) = w A_v (V_3/sqrt(3)) tanh(sqrt(3) v_in / V_3)
   * - Output
     - I(RFOUT) = (V(RFOUT) - w V_out - v_band) / R_out + C_out dV(RFOUT)/dt
   * - Input noise
     - white v_n in series with v_in, white i_n from RFIN to VSS
   * - Wake-up target
     - e = (1 + tanh((V(EN) - 0.5 V(VDD))/50 mV))/2 (1 + tanh((V(VDD) - 1.35 V)/50 mV))/2
   * - Wake-up
     - dw/dt = (e - w)/tau while e > w, and (e - w)/tau_fall while e < w
   * - Supply
     - I(VDD to VSS) = I_on w + I_off tanh(V(VDD)/0.1 V)
   * - Reference pin
     - I(IREF to VSS) = w V(IREF) / R_iref

Three parts are built differently from how they read, and you should know them before you change the module:

* A negative C_in, which the fit gives at 25 of the 27 grid points because the boost lags at 403 MHz, would make RFIN unstable in a transient. The susceptance is then drawn by a resistor and inductor in series, with the same admittance at ``f_match`` (403 MHz).
* v_n is added at the band node after the gain, as w A_v v_n, so that no voltage contribution carries noise.
* The wake-up state is the voltage of an internal node of 1 nF charged through ``ddt``. Its rate blends 1/tau and 1/tau_fall by (1 + tanh((e - w)/0.01))/2, so the state rises with tau and falls within nanoseconds, and the model has no events.

The tanh has the first- and third-order terms of v_in - v_in^3/V_3^2, so V_3 sets IIP3 as the cubic did, and the output saturates at A_v V_3/sqrt(3) instead of folding over above V_3/sqrt(3) at RFIN. EN trips at half of V(VDD), so that its threshold follows the supply as a CMOS input's does, and below about 1.35 V the model is off whatever EN does. With VDD at 0 V the model draws no current from any pin but RFIN and RFOUT, whose admittances stay.

Supply and temperature
----------------------

The module reads V(VDD, VSS) and ``$temperature`` itself. Each quantity X has nine coefficients ``x_0``, ``x_v``, ``x_t``, ``x_v2``, ``x_t2``, ``x_vt``, ``x_v2t``, ``x_vt2`` and ``x_v2t2``, and is evaluated as a polynomial in dV = V(VDD, VSS) - 1.8 V and dT = T - 27 C. The fit starts with a line in both and adds the squares, the product and then the rest of the biquadratic only while a point misses by more than 1% (5% for I_off). dV and dT are held to the fitted range of 1.62 to 1.98 V and -20 to 85 C, so outside it the model keeps its values at the edge. I_off is fitted as its natural logarithm, ``lnioff``. Each coefficient has a low-power twin, named with ``_lp_`` before the coefficient (``gin_lp_0``, ``gin_lp_v`` and so on), which defaults to its full-mode coefficient.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Parameter
     - Unit
     - Source
   * - G_in, C_in
     - ``gin``, ``cin``
     - S, F
     - port sweep, 401 to 406 MHz
   * - A_v, f_p
     - ``av``, ``fp``
     - V/V, Hz
     - Thevenin voltage at RFOUT over RFIN, 300 to 500 MHz
   * - R_out, C_out
     - ``rout``, ``cout``
     - ohm, F
     - 1 A driven into RFOUT, 300 to 500 MHz
   * - V_out
     - ``vout``
     - V
     - operating point of RFOUT
   * - V_3
     - ``v3``
     - V
     - ``twotone.iip3_dbm``
   * - v_n, i_n
     - ``vn``, ``in``
     - V/rtHz, A/rtHz
     - ``.noise`` at 403 MHz with 50 and 200 ohm ports
   * - tau
     - ``tau``
     - s
     - ``wake.wake_us`` divided by 2.22, the time constants of a 1 dB settling
   * - I_on, R_iref
     - ``ion``, ``riref``
     - A, ohm
     - operating point, with an ammeter in the IREF pin
   * - I_off
     - ``lnioff``
     - ln A
     - ``model_supply.ipd_na``

The parameters below are fixed in the module. The fit does not write them, so every card takes these values.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Meaning
   * - ``lp_fraction``, ``lp_width``
     - 0.5, 50 mV
     - LP threshold as a share of V(VDD), and the width of its step
   * - ``en_fraction``, ``en_width``
     - 0.5, 50 mV
     - EN threshold as a share of V(VDD), and the width of its step
   * - ``supply_on``, ``supply_width``
     - 1.35 V, 50 mV
     - supply at which the model turns on, and the width of that step
   * - ``leak_width``
     - 0.1 V
     - supply below which the off current falls away
   * - ``tau_fall``
     - 1 ns
     - time constant of the falling wake-up state
   * - ``wake_width``
     - 0.01
     - width of the blend between the rising and the falling time constant
   * - ``f_match``
     - 403 MHz
     - frequency at which a negative C_in is drawn by a series inductor

``supply_on`` comes from the ``startup`` testbench on the extracted core at tt with a 10 us ramp, in which the supply current passes 10 % of its final value at 1.23 V, half of it at 1.40 V and 90 % at 1.62 V. ``tau_fall`` is short against the 5 ns of the shortest EN pulse in the recorded runs, because the core re-arms its precharge after such a pulse and wakes up again in full.

The noise of the extracted core is correlated at its input, because the channel noise of M1 reaches both RFIN and the drain. The uncorrelated pair of the model cannot follow it at both port resistances. With a 200 ohm port the noise at RFIN asks for a negative current noise at every grid point, so the fit keeps the 50 ohm figure by v_n alone and i_n is zero in every card. A noise figure from the model at another source impedance is therefore not to be trusted.

Using the model
---------------

Choose the card from the process corner and its resistor and MIM corner:

.. list-table::
   :header-rows: 1

   * - Card
     - Process
     - Resistors and MIM
   * - ``pumice_boost_tt``
     - tt
     - typical
   * - ``pumice_boost_ss``
     - ss
     - high
   * - ``pumice_boost_ff``
     - ff
     - low

In a plain ngspice deck, you load the compiled model inside ``.control``, include the cards and place an instance with the ``N`` prefix, its ports in the order VDD, VSS, RFIN, RFOUT, EN, IREF, LP::

   .include "model/pumice_boost_parameters.spice"
   ndut vdd 0 rfin rfout en iref lp pumice_boost_tt
   .control
   pre_osdi build/model/pumice_boost.osdi
   .endc

In signoff, ``[spice] osdi = ["build/model/pumice_boost.osdi"]`` in the configuration loads it for every simulation, and you include the cards from the deck.

You select the mode with the LP pin, as on the IP: LP at VDD selects the low-power mode and LP at VSS the full mode. The model switches at half of V(VDD), over about 0.2 V, and a level in between blends the two parameter sets. The card is the same in both modes, so you never choose a card by mode. The testbenches drive LP from the parameter ``lp`` (0 or 1) through ``vlp lp_source 0 {lp*vdd}``, and ``signoff sim ... --at lp=1`` runs one in the low-power mode.

The committed cards carry both sets: every ``_lp_`` twin of the fourteen fitted quantities was written by ``make model-fit`` on the final circuit, so the LP pin moves the model as it moves the IP. The fixed parameters above are the same in both modes.

Fit
---

The fit is run outside CI on the extracted core by one command:

.. code-block:: sh

   make model-fit

It runs ``signoff sim runs/model_fit.toml`` for four testbenches, each once in the full mode and once with ``--at lp=1``, ``MODEL_FIT_JOBS`` simulations at a time (two unless set), and keeps the runs under ``build/model_fit``, the low-power runs in folders of their own (``model_data_lp`` beside ``model_data``, and so on):

* ``model_data`` (``pumice.model_data``) on the grid of 27 corners in ``runs/model_fit.toml``, which is tt with typical passives, ss with high and ff with low, each at 1.62, 1.8 and 1.98 V and at -20, 27 and 85 C. It writes the operating point, the port and output sweeps and the two noise runs of the transistors.
* ``model_supply`` on the same grid, for the off current. It is the ``supply`` testbench under another name, so that the power row is not judged at the grid's corners.
* ``twotone`` and ``wake`` at the five corners of the specification, because the extracted wake-up transient takes 8 to 10 minutes a corner. tau and V_3 are therefore linear in the one axis along which the two ss corners or the two ff corners differ, and constant for tt.

``pumice.model_fit`` then reads every run, fits the trends of each mode apart and writes both sets into each card. It takes a run's mode from the name that signoff gives it (``fit_tt_1v8_27_lp_1.0`` for ``--at lp=1``). It prints the residuals, model minus transistors, at every point in both modes, and refuses a missing, garbled or incomplete run, a testbench with no runs in one of the modes, and a corner that was run in one mode only, so it never writes a card with one mode. Note that ``make model-fit`` doubles the testbench time of the fit, most of it in ``wake``. The small-signal residuals are computed from the fitted quantities in the measured environment, and the ``model`` testbench checks them in simulation. The IIP3 and wake-up residuals are zero by construction at these five corners, since each trend passes through its one or two points.

The committed cards come from one ``make model-fit`` on the final circuit, with the low-power mode. Its testbenches took 55 minutes and 274 CPU-minutes on 8 cores, with two simulations at a time, at a time when the Makefile ran the low-power ``twotone`` and ``wake`` twice, once by ``--at lp=0,1`` and once on their own. The fit step then refused the doubled runs, as it should, and after the second copy of each was removed it was run again alone on the same runs (``python -m pumice.model_fit build/model_fit``); the Makefile now runs each testbench once with ``--at lp=0,1``. On an earlier design the testbenches took 1.5 minutes for ``model_data``, 6.6 minutes for the supply testbench and 11 minutes for ``twotone``, one simulation at a time, and 8 to 10 minutes a corner for ``wake``. The worst residuals over the grid are, in the full mode, 0.046 dB of gain (ff, 1.62 V, -20 C), 0.0019 in the reflection coefficient (ff, 1.62 V, 27 C) and 0.021 dB of noise figure (ff, 1.98 V, -20 C), and in the low-power mode 0.092 dB of gain (tt, 1.62 V, -20 C), 0.0014 in the reflection coefficient (ff, 1.62 V, 27 C) and 0.041 dB of noise figure (tt, 1.8 V, -20 C).

Comparison with the transistors
-------------------------------

The ``model`` testbench (``pumice.model_bench``) writes two decks from ``benches/environment.spice`` at each corner, one with the extracted core and one with the model in place of ``xdut``, and runs both at once. It never fits. Both decks drive LP through the environment from ``vlp lp_source 0 {lp*vdd}``. signoff places an ``at`` value of ``lp`` in the corner's header, which comes before the environment, and sets ``SIGNOFF_LP``, so each deck sets ``.param lp`` from ``SIGNOFF_LP`` (0 when unset) after the environment. With an IP that has no LP pin yet, the model's LP is tied to VSS. Each deck prints the gain from RFIN to the baseband load, the reflection coefficient at the port and the noise figure at 403 MHz, and the testbench prints their differences:

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
     - Row
     - Limit
   * - ``gain_error_db``
     - abs(gain of the model - gain of the transistors)
     - ``model_gain``
     - 1 dB
   * - ``s11_error``
     - abs(Gamma of the model - Gamma of the transistors)
     - ``model_s11``
     - 0.03
   * - ``nf_error_db``
     - abs(NF of the model - NF of the transistors)
     - ``model_nf``
     - 0.3 dB

The fit passes each trend through its grid points, so a fit that swings between the grid lines would pass at the five corners. Each card is therefore also held at one point between the grid lines, by nine rows of ``signoff/pumice_boost.toml`` with the same limits. Each row names one corner of the card's process and moves its supply and temperature with ``at``:

.. list-table::
   :header-rows: 1

   * - Card
     - Corner
     - Supply and temperature
     - Rows
   * - ``pumice_boost_tt``
     - tt
     - 1.9 V, 60 C
     - ``model_gain_between_tt``, ``model_s11_between_tt``, ``model_nf_between_tt``
   * - ``pumice_boost_ss``
     - ss_cold (resistors and MIM high)
     - 1.7 V, 0 C
     - ``model_gain_between_ss``, ``model_s11_between_ss``, ``model_nf_between_ss``
   * - ``pumice_boost_ff``
     - ff_hot (resistors and MIM low)
     - 1.7 V, 10 C
     - ``model_gain_between_ff``, ``model_s11_between_ff``, ``model_nf_between_ff``

Each point costs one run of the ``model`` testbench, 9 to 12 s of CPU time, both sides together. The figures below are from one ``signoff run signoff/pumice_boost.toml`` on the final circuit with the committed cards, which runs the ``model`` testbench at the five corners in both modes and at the three points. The rows with LP high are those of ``model_gain_lp``, whose reflection and noise-figure errors are printed by the same runs and held by no row. Each point's ``header.spice`` sets its ``.temp`` and ``vdd``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain, transistors (dB)
     - Gain error (dB)
     - S11 error
     - NF error (dB)
   * - tt
     - 24.98
     - 0.070
     - 0.0004
     - 0.001
   * - ss_cold
     - 23.09
     - 0.056
     - 0.0004
     - 0.001
   * - ff_hot
     - 21.79
     - 0.078
     - 0.0016
     - 0.014
   * - ss_hot
     - 24.20
     - 0.036
     - 0.0003
     - 0.001
   * - ff_hot_1v62
     - 20.71
     - 0.088
     - 0.0003
     - 0.014
   * - tt, LP high
     - 19.66
     - 0.099
     - 0.0004
     - 0.014
   * - ss_cold, LP high
     - 19.55
     - 0.108
     - 0.0004
     - 0.000
   * - ff_hot, LP high
     - 16.54
     - 0.131
     - 0.0011
     - 0.026
   * - ss_hot, LP high
     - 18.08
     - 0.178
     - 0.0004
     - 0.003
   * - ff_hot_1v62, LP high
     - 15.56
     - 0.195
     - 0.0002
     - 0.016
   * - tt card, 1.9 V, 60 C
     - 24.26
     - 0.070
     - 0.0010
     - 0.002
   * - ss card, 1.7 V, 0 C
     - 26.09
     - 0.396
     - 0.0186
     - 0.194
   * - ff card, 1.7 V, 10 C
     - 23.58
     - 0.116
     - 0.0013
     - 0.009

The point of the ss card lies next to ss_cold, where the inverter current falls away (design review DR14), and the biquadratic between the grid lines follows that fall only roughly there. It is the closest of the nine rows to its limit, with 0.11 dB of noise figure to spare.

Large signal, pulses and ramps
------------------------------

The model also runs in the project's plain transient testbenches, through the command ``pumice.model_deck``. It writes the testbench with the model in place of ``xdut`` and the card of the corner's process, leaves out the probes of the transistors' inner nets (``v(xdut.pre)`` and the like), and places the corner's parameters after the deck, as signoff does for a plain deck, so that an ``--at`` value wins over the deck's default. The testbench's own measurement then reads the records as usual. Four such testbenches are configured, and each run takes a few seconds:

.. list-table::
   :header-rows: 1

   * - Testbench
     - Configuration
     - Runs on the model
     - Measurement
   * - ``twotone_levels_model``
     - ``runs/datasheet.toml``
     - ``benches/datasheet/twotone_levels.sp``
     - ``pumice.datasheet --levels``
   * - ``compression_model``
     - ``runs/datasheet.toml``
     - ``benches/datasheet/compression.sp``
     - ``pumice.compression``
   * - ``wake_pulse_model``
     - ``runs/recorded.toml``
     - ``benches/wake_pulse.sp``
     - ``pumice.wake_pulse --model``, without the PRE and bias-line checks
   * - ``startup_model``
     - ``runs/recorded.toml``
     - ``benches/startup.sp``
     - ``pumice.startup``

The figures below compare the ``pumice_boost_tt`` card with the extracted core of the final circuit at tt, each from the run of the testbench named in ``make datasheet`` (run folders ``build/datasheet/twotone_levels``, ``twotone_levels_model``, ``compression`` and ``compression_model``), with the committed cards. The column "model before" is from an earlier run, on the design before the low-power mode: the model's deck with the module of commit a3bcc3a, before the tanh, the fast fall and the supply factor, compiled apart and run by hand with that design's cards. It shows what the change mended, and its small-signal figures differ from the present ones by the refit.

The output powers of the two-tone levels are those of the weaker fundamental and the stronger IM3 tone into the 1 kohm load:

.. list-table:: Two-tone output powers at tt (dBm)
   :header-rows: 1

   * - Per tone
     - Fundamental, core
     - Fundamental, model
     - Fundamental, model before
     - IM3, core
     - IM3, model
     - IM3, model before
   * - -45 dBm
     - -33.83
     - -33.92
     - -33.85
     - -87.76
     - -87.49
     - -87.70
   * - -30 dBm
     - -20.72
     - -20.33
     - -20.63
     - -41.46
     - -45.64
     - -42.71
   * - -25 dBm
     - -19.42
     - -17.43
     - -21.79
     - -32.13
     - -35.64
     - -27.68

The single-tone sweep ``benches/datasheet/compression.sp`` drives a 403 MHz tone at 13 levels from -40 to -10 dBm of available power, each in its own 0.6 us transient, and prints the gain from the source EMF to the baseband load over the last 100 periods. ``pumice.compression`` extrapolates the small-signal gain from the two lowest levels, whose drop it takes as proportional to the input power, and interpolates the level at which the gain has fallen 1 dB below it. On an earlier design ``compression`` took 15.7 minutes on the extracted core.

.. list-table:: Single-tone gain at tt, source EMF to the baseband load (dB)
   :header-rows: 1

   * - Available power
     - Core
     - Model
     - Model before
   * - small signal
     - 18.22
     - 18.15
     - 18.21
   * - -30 dBm
     - 17.68
     - 17.60
     - 17.64
   * - -26 dBm
     - 16.65
     - 16.87
     - 16.70
   * - -22 dBm
     - 13.93
     - 15.39
     - 13.79
   * - -18 dBm
     - 9.88
     - 12.93
     - -27.77
   * - -14 dBm
     - 5.71
     - 9.60
     - 16.74
   * - -10 dBm
     - 1.67
     - 5.84
     - 14.36
   * - input 1 dB compression point
     - -27.67 dBm
     - -27.16 dBm
     - -27.67 dBm

The model's input 1 dB compression point lies 0.51 dB above the core's, 8.9 and 9.5 dB below the IIP3 of -18.22 dBm that both have at tt. Above the compression point the core compresses harder than the tanh, by 3.0 dB at -18 dBm and 4.2 dB at -10 dBm, and at the two-tone level of -25 dBm its IM3 tone is 3.5 dB above the model's. The model is therefore good for blocking and compression cases up to about the 1 dB point, and it is optimistic beyond it. Before the tanh, the gain fell to -27.8 dB at -18 dBm, where the cubic folds over, and rose again above it.

The 5 ns EN pulse is from ``signoff sim runs/recorded.toml wake_pulse_model --corner tt --at pulse_ns=5`` with the committed cards. The model is back within 1 dB of its final gain 0.30 us after EN returns high, as is the extracted core of the final circuit at tt (0.30 us, ``doc/recorded_runs.rst``), which re-arms its precharge after the pulse. Before the fast fall, the model's gain never left the 1 dB band. The model's largest window lies 0.003 dB above its final gain, against 0.05 dB for the core.

The supply ramps are from ``signoff sim runs/recorded.toml startup`` and ``startup_model`` at tt with ``--at ramp_us=1,10``, on the final circuit with the committed cards. The supply at half the final current is read from each run's ``startup_ramp`` record, at the first point where the current reaches half its mean over the last 200 points. The column "model before" is from the earlier run on the design before the low-power mode:

.. list-table:: Supply ramps at tt
   :header-rows: 1

   * - Figure
     - Core
     - Model
     - Model before
   * - Settling after a 1 us ramp (us)
     - 0.56
     - 0.24
     - 0.02
   * - Supply at half the final current, 1 us ramp (V)
     - 1.53
     - 1.53
     - 1.09
   * - Supply at half the final current, 10 us ramp (V)
     - 1.40
     - 1.37
     - 0.93
   * - Final current (mA)
     - 1.5818
     - 1.5813
     - 1.5814

The model now turns on where the core does, within 0.03 V, but it settles sooner after a 1 us ramp. It rises with its one time constant once the supply passes 1.35 V, while the core's bias starts up in several steps. The settling after a 10 us ramp reads 0 for both.

With VDD at 0 V and EN high, the model draws no current from VDD or IREF (``tests/test_model.py``, which runs the compiled model in ngspice at 0 V and 1 V).

The fault ``tests/faults/load_two_squares.patch`` draws R_L with two squares instead of three, in the schematic and in the layout. On the extracted core it lowers the gain by 1.28 dB at tt, and ``gain_error_db`` reads 1.04 to 1.42 dB at the five corners, so ``model_gain`` fails at each of them.
