Behavioural model
=================

``model/pumice_boost.va`` is a Verilog-A model of the whole IP with the IP's own ports. It stands in for the transistors where a run would be too long for them, and it is compared with the extracted core at every corner by the ``model`` testbench. It is compiled by OpenVAF:

.. code-block:: sh

   make model

which writes ``build/model/pumice_boost.osdi``. The fitted parameters are in ``model/pumice_boost_parameters.spice``, one ``.model`` card for each process corner.

Equations
---------

The module works on four internal quantities: the input voltage v_in = V(RFIN, VSS), the wake-up state w, the band node and the supply and temperature offsets from 1.8 V and 27 C.

.. list-table::
   :header-rows: 1

   * - Part
     - Equation
   * - Input admittance
     - I(RFIN) = G_in v_in + C_in dv_in/dt
   * - Gain with its band shape
     - v_band (1 + jf/f_p) = w A_v (v_in - v_in^3 / V_3^2)
   * - Output
     - I(RFOUT) = (V(RFOUT) - w V_out - v_band) / R_out + C_out dV(RFOUT)/dt
   * - Input noise
     - white v_n in series with v_in, white i_n from RFIN to VSS
   * - Wake-up
     - tau dw/dt = e(EN) - w, with e = (1 + tanh((V(EN) - 0.9 V)/50 mV))/2
   * - Supply
     - I(VDD to VSS) = I_on w + I_off
   * - Reference pin
     - I(IREF to VSS) = w V(IREF) / R_iref

Three parts are built differently from how they read, and you should know them before you change the module:

* A negative C_in, which the fit gives at 25 of the 27 grid points because the boost lags at 403 MHz, would make RFIN unstable in a transient. The susceptance is then drawn by a resistor and inductor in series, with the same admittance at ``f_match`` (403 MHz).
* v_n is added at the band node after the gain, as w A_v v_n, so that no voltage contribution carries noise.
* The wake-up state is the voltage of an internal node charged through ``ddt``. The model has no events.

The cubic folds over above V_3/sqrt(3) at RFIN, which is 18 to 25 mV in the committed cards. The two-tone levels of the testbenches stay far below that.

Supply and temperature
----------------------

The module reads V(VDD, VSS) and ``$temperature`` itself. Each quantity X has nine coefficients ``x_0``, ``x_v``, ``x_t``, ``x_v2``, ``x_t2``, ``x_vt``, ``x_v2t``, ``x_vt2`` and ``x_v2t2``, and is evaluated as a polynomial in dV = V(VDD, VSS) - 1.8 V and dT = T - 27 C. The fit starts with a line in both and adds the squares, the product and then the rest of the biquadratic only while a point misses by more than 1% (5% for I_off). dV and dT are held to the fitted range of 1.62 to 1.98 V and -20 to 85 C, so outside it the model keeps its values at the edge. I_off is fitted as its natural logarithm, ``lnioff``.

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

``en_threshold`` (0.9 V), ``en_width`` (50 mV) and ``f_match`` (403 MHz) are fixed.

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

In a plain ngspice deck, you load the compiled model inside ``.control``, include the cards and place an instance with the ``N`` prefix, its ports in the order VDD, VSS, RFIN, RFOUT, EN, IREF::

   .include "model/pumice_boost_parameters.spice"
   ndut vdd 0 rfin rfout en iref pumice_boost_tt
   .control
   pre_osdi build/model/pumice_boost.osdi
   .endc

In signoff, ``[spice] osdi = ["build/model/pumice_boost.osdi"]`` in the configuration loads it for every simulation, and you include the cards from the deck.

Fit
---

The fit is run outside CI on the extracted core by one command:

.. code-block:: sh

   make model-fit

It runs ``signoff sim runs/model_fit.toml`` for four testbenches, ``MODEL_FIT_JOBS`` simulations at a time (two unless set), and keeps the runs under ``build/model_fit``:

* ``model_data`` (``pumice.model_data``) on the grid of 27 corners in ``runs/model_fit.toml``, which is tt with typical passives, ss with high and ff with low, each at 1.62, 1.8 and 1.98 V and at -20, 27 and 85 C. It writes the operating point, the port and output sweeps and the two noise runs of the transistors.
* ``model_supply`` on the same grid, for the off current. It is the ``supply`` testbench under another name, so that the power row is not judged at the grid's corners.
* ``twotone`` and ``wake`` at the five corners of the specification, because the extracted wake-up transient takes 8 to 10 minutes a corner. tau and V_3 are therefore linear in the one axis along which the two ss corners or the two ff corners differ, and constant for tt.

``pumice.model_fit`` then reads every run, fits the trends and writes the parameter file. It prints the residuals, model minus transistors, at every point and refuses a missing, garbled or incomplete run. The small-signal residuals are computed from the fitted quantities in the measured environment, and the ``model`` testbench checks them in simulation. The IIP3 and wake-up residuals are zero by construction at these five corners, since each trend passes through its one or two points.

The committed cards come from ``make model-fit MODEL_FIT_JOBS=3`` on the present design (84 units in M4, 34 in M7, the R_F precharge switch), run beside other work. The testbenches took 44 minutes. The fit step then stopped, because it looked for the wake-up figure in a deck's log while ``wake`` had become a command testbench, and after that was mended it was run again alone on the same runs (``python -m pumice.model_fit build/model_fit``). On an earlier design the testbenches took 1.5 minutes for ``model_data``, 6.6 minutes for the supply testbench and 11 minutes for ``twotone``, one simulation at a time, and 8 to 10 minutes a corner for ``wake``. The worst residuals over the grid are 0.049 dB of gain (ff, 1.62 V, -20 C), 0.0019 in the reflection coefficient (ff, 1.62 V, 27 C) and 0.021 dB of noise figure (ff, 1.98 V, -20 C).

Comparison with the transistors
-------------------------------

The ``model`` testbench (``pumice.model_bench``) writes two decks from ``benches/environment.spice`` at each corner, one with the extracted core and one with the model in place of ``xdut``, and runs both at once. It never fits. Each deck prints the gain from RFIN to the baseband load, the reflection coefficient at the port and the noise figure at 403 MHz, and the testbench prints their differences:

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

The figures at the five corners are from ``signoff sim signoff/pumice_boost.toml model`` on the present design with the committed cards. The three points between the grid lines are from ``signoff sim runs/model_fit.toml model`` on an earlier design (94 units in M4, 36 in M7, no R_F switch) with the cards fitted to it, and were not run again.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain, transistors (dB)
     - Gain error (dB)
     - S11 error
     - NF error (dB)
   * - tt
     - 25.04
     - 0.063
     - 0.0004
     - 0.001
   * - ss_cold
     - 23.16
     - 0.052
     - 0.0004
     - 0.001
   * - ff_hot
     - 21.86
     - 0.063
     - 0.0016
     - 0.013
   * - ss_hot
     - 24.28
     - 0.031
     - 0.0003
     - 0.001
   * - ff_hot_1v62
     - 20.79
     - 0.081
     - 0.0003
     - 0.014
   * - ss, 1.7 V, 0 C, high
     - 26.36
     - 0.396
     - 0.019
     - 0.198
   * - tt, 1.9 V, 60 C
     - 24.55
     - 0.063
     - 0.001
     - 0.002
   * - ff, 1.7 V, 10 C, low
     - 23.77
     - 0.118
     - 0.001
     - 0.012

The model also runs in the project's own transient testbenches. On the earlier design, with the ``twotone`` and ``wake`` decks of tt and the ``pumice_boost_tt`` card in place of the core, ``pumice.twotone`` gives an IIP3 of -18.03 dBm against -17.94 dBm from the extracted core, and ``pumice.wake`` gives a wake-up of 0.323 us against 0.323 us and a settled gain of 25.15 dB against 25.22 dB. Each transient took a few seconds.

The point at ss, 1.7 V and 0 C lies next to ss_cold, where the inverter current falls away (design review DR14), and the biquadratic between the grid lines follows that fall only roughly there.

The fault ``tests/faults/load_two_squares.patch`` draws R_L with two squares instead of three, in the schematic and in the layout. On the extracted core it lowers the gain by 1.28 dB at tt, and ``gain_error_db`` reads 1.04 to 1.42 dB at the five corners, so ``model_gain`` fails at each of them.
