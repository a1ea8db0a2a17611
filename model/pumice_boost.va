// pumice-boost behavioural model

`include "constants.vams"
`include "disciplines.vams"

module pumice_boost(VDD, VSS, RFIN, RFOUT, EN, IREF, LP);
    inout VDD, VSS, RFIN, RFOUT, EN, IREF, LP;
    electrical VDD, VSS, RFIN, RFOUT, EN, IREF, LP;
    electrical band, wake, flux;

    // fitted coefficients: value at 1.8 V and 27 C, then per volt and per kelvin, up to a biquadratic
    parameter real gin_0 = 20m, gin_v = 0, gin_t = 0, gin_v2 = 0, gin_t2 = 0;
    parameter real gin_vt = 0, gin_v2t = 0, gin_vt2 = 0, gin_v2t2 = 0;
    parameter real cin_0 = 1p, cin_v = 0, cin_t = 0, cin_v2 = 0, cin_t2 = 0;
    parameter real cin_vt = 0, cin_v2t = 0, cin_vt2 = 0, cin_v2t2 = 0;
    parameter real av_0 = 30, av_v = 0, av_t = 0, av_v2 = 0, av_t2 = 0;
    parameter real av_vt = 0, av_v2t = 0, av_vt2 = 0, av_v2t2 = 0;
    parameter real fp_0 = 1G, fp_v = 0, fp_t = 0, fp_v2 = 0, fp_t2 = 0;
    parameter real fp_vt = 0, fp_v2t = 0, fp_vt2 = 0, fp_v2t2 = 0;
    parameter real rout_0 = 200, rout_v = 0, rout_t = 0, rout_v2 = 0, rout_t2 = 0;
    parameter real rout_vt = 0, rout_v2t = 0, rout_vt2 = 0, rout_v2t2 = 0;
    parameter real cout_0 = 0.2p, cout_v = 0, cout_t = 0, cout_v2 = 0, cout_t2 = 0;
    parameter real cout_vt = 0, cout_v2t = 0, cout_vt2 = 0, cout_v2t2 = 0;
    parameter real vout_0 = 0.5, vout_v = 0, vout_t = 0, vout_v2 = 0, vout_t2 = 0;
    parameter real vout_vt = 0, vout_v2t = 0, vout_vt2 = 0, vout_v2t2 = 0;
    parameter real v3_0 = 0.1, v3_v = 0, v3_t = 0, v3_v2 = 0, v3_t2 = 0;
    parameter real v3_vt = 0, v3_v2t = 0, v3_vt2 = 0, v3_v2t2 = 0;
    parameter real vn_0 = 1n, vn_v = 0, vn_t = 0, vn_v2 = 0, vn_t2 = 0;
    parameter real vn_vt = 0, vn_v2t = 0, vn_vt2 = 0, vn_v2t2 = 0;
    parameter real in_0 = 1p, in_v = 0, in_t = 0, in_v2 = 0, in_t2 = 0;
    parameter real in_vt = 0, in_v2t = 0, in_vt2 = 0, in_v2t2 = 0;
    parameter real tau_0 = 0.1u, tau_v = 0, tau_t = 0, tau_v2 = 0, tau_t2 = 0;
    parameter real tau_vt = 0, tau_v2t = 0, tau_vt2 = 0, tau_v2t2 = 0;
    parameter real ion_0 = 1.6m, ion_v = 0, ion_t = 0, ion_v2 = 0, ion_t2 = 0;
    parameter real ion_vt = 0, ion_v2t = 0, ion_vt2 = 0, ion_v2t2 = 0;
    parameter real riref_0 = 70k, riref_v = 0, riref_t = 0, riref_v2 = 0, riref_t2 = 0;
    parameter real riref_vt = 0, riref_v2t = 0, riref_vt2 = 0, riref_v2t2 = 0;

    // The off current is exponential in temperature, so its natural logarithm is fitted.
    parameter real lnioff_0 = -21, lnioff_v = 0, lnioff_t = 0, lnioff_v2 = 0, lnioff_t2 = 0;
    parameter real lnioff_vt = 0, lnioff_v2t = 0, lnioff_vt2 = 0, lnioff_v2t2 = 0;

    // low-power twins, which default to the full mode's coefficients
    parameter real gin_lp_0 = gin_0, gin_lp_v = gin_v, gin_lp_t = gin_t;
    parameter real gin_lp_v2 = gin_v2, gin_lp_t2 = gin_t2, gin_lp_vt = gin_vt;
    parameter real gin_lp_v2t = gin_v2t, gin_lp_vt2 = gin_vt2, gin_lp_v2t2 = gin_v2t2;
    parameter real cin_lp_0 = cin_0, cin_lp_v = cin_v, cin_lp_t = cin_t;
    parameter real cin_lp_v2 = cin_v2, cin_lp_t2 = cin_t2, cin_lp_vt = cin_vt;
    parameter real cin_lp_v2t = cin_v2t, cin_lp_vt2 = cin_vt2, cin_lp_v2t2 = cin_v2t2;
    parameter real av_lp_0 = av_0, av_lp_v = av_v, av_lp_t = av_t;
    parameter real av_lp_v2 = av_v2, av_lp_t2 = av_t2, av_lp_vt = av_vt;
    parameter real av_lp_v2t = av_v2t, av_lp_vt2 = av_vt2, av_lp_v2t2 = av_v2t2;
    parameter real fp_lp_0 = fp_0, fp_lp_v = fp_v, fp_lp_t = fp_t;
    parameter real fp_lp_v2 = fp_v2, fp_lp_t2 = fp_t2, fp_lp_vt = fp_vt;
    parameter real fp_lp_v2t = fp_v2t, fp_lp_vt2 = fp_vt2, fp_lp_v2t2 = fp_v2t2;
    parameter real rout_lp_0 = rout_0, rout_lp_v = rout_v, rout_lp_t = rout_t;
    parameter real rout_lp_v2 = rout_v2, rout_lp_t2 = rout_t2, rout_lp_vt = rout_vt;
    parameter real rout_lp_v2t = rout_v2t, rout_lp_vt2 = rout_vt2, rout_lp_v2t2 = rout_v2t2;
    parameter real cout_lp_0 = cout_0, cout_lp_v = cout_v, cout_lp_t = cout_t;
    parameter real cout_lp_v2 = cout_v2, cout_lp_t2 = cout_t2, cout_lp_vt = cout_vt;
    parameter real cout_lp_v2t = cout_v2t, cout_lp_vt2 = cout_vt2, cout_lp_v2t2 = cout_v2t2;
    parameter real vout_lp_0 = vout_0, vout_lp_v = vout_v, vout_lp_t = vout_t;
    parameter real vout_lp_v2 = vout_v2, vout_lp_t2 = vout_t2, vout_lp_vt = vout_vt;
    parameter real vout_lp_v2t = vout_v2t, vout_lp_vt2 = vout_vt2, vout_lp_v2t2 = vout_v2t2;
    parameter real v3_lp_0 = v3_0, v3_lp_v = v3_v, v3_lp_t = v3_t;
    parameter real v3_lp_v2 = v3_v2, v3_lp_t2 = v3_t2, v3_lp_vt = v3_vt;
    parameter real v3_lp_v2t = v3_v2t, v3_lp_vt2 = v3_vt2, v3_lp_v2t2 = v3_v2t2;
    parameter real vn_lp_0 = vn_0, vn_lp_v = vn_v, vn_lp_t = vn_t;
    parameter real vn_lp_v2 = vn_v2, vn_lp_t2 = vn_t2, vn_lp_vt = vn_vt;
    parameter real vn_lp_v2t = vn_v2t, vn_lp_vt2 = vn_vt2, vn_lp_v2t2 = vn_v2t2;
    parameter real in_lp_0 = in_0, in_lp_v = in_v, in_lp_t = in_t;
    parameter real in_lp_v2 = in_v2, in_lp_t2 = in_t2, in_lp_vt = in_vt;
    parameter real in_lp_v2t = in_v2t, in_lp_vt2 = in_vt2, in_lp_v2t2 = in_v2t2;
    parameter real tau_lp_0 = tau_0, tau_lp_v = tau_v, tau_lp_t = tau_t;
    parameter real tau_lp_v2 = tau_v2, tau_lp_t2 = tau_t2, tau_lp_vt = tau_vt;
    parameter real tau_lp_v2t = tau_v2t, tau_lp_vt2 = tau_vt2, tau_lp_v2t2 = tau_v2t2;
    parameter real ion_lp_0 = ion_0, ion_lp_v = ion_v, ion_lp_t = ion_t;
    parameter real ion_lp_v2 = ion_v2, ion_lp_t2 = ion_t2, ion_lp_vt = ion_vt;
    parameter real ion_lp_v2t = ion_v2t, ion_lp_vt2 = ion_vt2, ion_lp_v2t2 = ion_v2t2;
    parameter real riref_lp_0 = riref_0, riref_lp_v = riref_v, riref_lp_t = riref_t;
    parameter real riref_lp_v2 = riref_v2, riref_lp_t2 = riref_t2, riref_lp_vt = riref_vt;
    parameter real riref_lp_v2t = riref_v2t, riref_lp_vt2 = riref_vt2, riref_lp_v2t2 = riref_v2t2;
    parameter real lnioff_lp_0 = lnioff_0, lnioff_lp_v = lnioff_v, lnioff_lp_t = lnioff_t;
    parameter real lnioff_lp_v2 = lnioff_v2, lnioff_lp_t2 = lnioff_t2, lnioff_lp_vt = lnioff_vt;
    parameter real lnioff_lp_v2t = lnioff_v2t, lnioff_lp_vt2 = lnioff_vt2, lnioff_lp_v2t2 = lnioff_v2t2;

    // LP and enable thresholds as shares of the supply, and the supply below which the core does not work
    parameter real lp_fraction = 0.5, lp_width = 0.05;
    parameter real en_fraction = 0.5, en_width = 0.05;
    parameter real supply_on = 1.35, supply_width = 0.05, leak_width = 0.1;

    // The wake-up state falls with tau_fall and rises with tau, chosen smoothly by the sign of the
    // distance to its target over wake_width.
    parameter real tau_fall = 1n, wake_width = 0.01;

    // frequency at which the input admittance is matched
    parameter real f_match = 403M;

    real supply, dv, dt;
    real gin, cin, av, fp, rout, cout, vout, v3, vn, in, tau, ion, ioff, riref;
    real lowpower, vin, enable, powered, target, rising, rate, w;
    real susceptance, cpar, rseries, lseries;

    analog function real trend;
        input c0, cv, ct, cv2, ct2, cvt, cv2t, cvt2, cv2t2, dv, dt;
        real c0, cv, ct, cv2, ct2, cvt, cv2t, cvt2, cv2t2, dv, dt;
        trend = c0 + cv * dv + ct * dt + cv2 * dv * dv + ct2 * dt * dt
            + dv * dt * (cvt + cv2t * dv + cvt2 * dt + cv2t2 * dv * dt);
    endfunction

    // the full mode's trend moved toward the low-power trend by the share of low power
    analog function real twin;
        input c0, cv, ct, cv2, ct2, cvt, cv2t, cvt2, cv2t2, l0, lv, lt, lv2, lt2, lvt, lv2t, lvt2, lv2t2;
        input dv, dt, share;
        real c0, cv, ct, cv2, ct2, cvt, cv2t, cvt2, cv2t2, l0, lv, lt, lv2, lt2, lvt, lv2t, lvt2, lv2t2;
        real dv, dt, share, full;
        begin
            full = trend(c0, cv, ct, cv2, ct2, cvt, cv2t, cvt2, cv2t2, dv, dt);
            twin = full + share * (trend(l0, lv, lt, lv2, lt2, lvt, lv2t, lvt2, lv2t2, dv, dt) - full);
        end
    endfunction

    analog begin
        // supply and temperature from nominal
        // Both are held to the fitted range, 1.62 to 1.98 V and -20 to 85 C, so that a supply ramp
        // never takes a trend outside the points it was fitted on.
        supply = V(VDD, VSS);
        dv = min(max(supply - 1.8, -0.18), 0.18);
        dt = min(max($temperature - 300.15, -47), 58);

        // mode from the LP pin
        lowpower = 0.5 * (1 + tanh((V(LP, VSS) - lp_fraction * supply) / lp_width));

        // parameters at this supply, temperature and mode
        gin = twin(gin_0, gin_v, gin_t, gin_v2, gin_t2, gin_vt, gin_v2t, gin_vt2, gin_v2t2,
            gin_lp_0, gin_lp_v, gin_lp_t, gin_lp_v2, gin_lp_t2, gin_lp_vt, gin_lp_v2t, gin_lp_vt2, gin_lp_v2t2,
            dv, dt, lowpower);
        cin = twin(cin_0, cin_v, cin_t, cin_v2, cin_t2, cin_vt, cin_v2t, cin_vt2, cin_v2t2,
            cin_lp_0, cin_lp_v, cin_lp_t, cin_lp_v2, cin_lp_t2, cin_lp_vt, cin_lp_v2t, cin_lp_vt2, cin_lp_v2t2,
            dv, dt, lowpower);
        av = twin(av_0, av_v, av_t, av_v2, av_t2, av_vt, av_v2t, av_vt2, av_v2t2,
            av_lp_0, av_lp_v, av_lp_t, av_lp_v2, av_lp_t2, av_lp_vt, av_lp_v2t, av_lp_vt2, av_lp_v2t2,
            dv, dt, lowpower);
        fp = twin(fp_0, fp_v, fp_t, fp_v2, fp_t2, fp_vt, fp_v2t, fp_vt2, fp_v2t2,
            fp_lp_0, fp_lp_v, fp_lp_t, fp_lp_v2, fp_lp_t2, fp_lp_vt, fp_lp_v2t, fp_lp_vt2, fp_lp_v2t2,
            dv, dt, lowpower);
        rout = twin(rout_0, rout_v, rout_t, rout_v2, rout_t2, rout_vt, rout_v2t, rout_vt2, rout_v2t2,
            rout_lp_0, rout_lp_v, rout_lp_t, rout_lp_v2, rout_lp_t2, rout_lp_vt, rout_lp_v2t, rout_lp_vt2, rout_lp_v2t2,
            dv, dt, lowpower);
        cout = twin(cout_0, cout_v, cout_t, cout_v2, cout_t2, cout_vt, cout_v2t, cout_vt2, cout_v2t2,
            cout_lp_0, cout_lp_v, cout_lp_t, cout_lp_v2, cout_lp_t2, cout_lp_vt, cout_lp_v2t, cout_lp_vt2, cout_lp_v2t2,
            dv, dt, lowpower);
        vout = twin(vout_0, vout_v, vout_t, vout_v2, vout_t2, vout_vt, vout_v2t, vout_vt2, vout_v2t2,
            vout_lp_0, vout_lp_v, vout_lp_t, vout_lp_v2, vout_lp_t2, vout_lp_vt, vout_lp_v2t, vout_lp_vt2, vout_lp_v2t2,
            dv, dt, lowpower);
        v3 = twin(v3_0, v3_v, v3_t, v3_v2, v3_t2, v3_vt, v3_v2t, v3_vt2, v3_v2t2,
            v3_lp_0, v3_lp_v, v3_lp_t, v3_lp_v2, v3_lp_t2, v3_lp_vt, v3_lp_v2t, v3_lp_vt2, v3_lp_v2t2,
            dv, dt, lowpower);
        vn = twin(vn_0, vn_v, vn_t, vn_v2, vn_t2, vn_vt, vn_v2t, vn_vt2, vn_v2t2,
            vn_lp_0, vn_lp_v, vn_lp_t, vn_lp_v2, vn_lp_t2, vn_lp_vt, vn_lp_v2t, vn_lp_vt2, vn_lp_v2t2,
            dv, dt, lowpower);
        in = twin(in_0, in_v, in_t, in_v2, in_t2, in_vt, in_v2t, in_vt2, in_v2t2,
            in_lp_0, in_lp_v, in_lp_t, in_lp_v2, in_lp_t2, in_lp_vt, in_lp_v2t, in_lp_vt2, in_lp_v2t2,
            dv, dt, lowpower);
        tau = twin(tau_0, tau_v, tau_t, tau_v2, tau_t2, tau_vt, tau_v2t, tau_vt2, tau_v2t2,
            tau_lp_0, tau_lp_v, tau_lp_t, tau_lp_v2, tau_lp_t2, tau_lp_vt, tau_lp_v2t, tau_lp_vt2, tau_lp_v2t2,
            dv, dt, lowpower);
        ion = twin(ion_0, ion_v, ion_t, ion_v2, ion_t2, ion_vt, ion_v2t, ion_vt2, ion_v2t2,
            ion_lp_0, ion_lp_v, ion_lp_t, ion_lp_v2, ion_lp_t2, ion_lp_vt, ion_lp_v2t, ion_lp_vt2, ion_lp_v2t2,
            dv, dt, lowpower);
        riref = twin(riref_0, riref_v, riref_t, riref_v2, riref_t2, riref_vt, riref_v2t, riref_vt2, riref_v2t2,
            riref_lp_0, riref_lp_v, riref_lp_t, riref_lp_v2, riref_lp_t2, riref_lp_vt, riref_lp_v2t, riref_lp_vt2, riref_lp_v2t2,
            dv, dt, lowpower);
        ioff = exp(twin(lnioff_0, lnioff_v, lnioff_t, lnioff_v2, lnioff_t2, lnioff_vt, lnioff_v2t, lnioff_vt2, lnioff_v2t2,
            lnioff_lp_0, lnioff_lp_v, lnioff_lp_t, lnioff_lp_v2, lnioff_lp_t2, lnioff_lp_vt, lnioff_lp_v2t, lnioff_lp_vt2, lnioff_lp_v2t2,
            dv, dt, lowpower));

        // wake-up target from EN and the supply
        enable = 0.5 * (1 + tanh((V(EN, VSS) - en_fraction * supply) / en_width));
        powered = 0.5 * (1 + tanh((supply - supply_on) / supply_width));
        target = enable * powered;

        // wake-up state, dw/dt = (target - w) / tau rising, / tau_fall falling, on a 1 nF node
        w = V(wake);
        rising = 0.5 * (1 + tanh((target - w) / wake_width));
        rate = rising / tau + (1 - rising) / tau_fall;
        I(wake) <+ 1n * rate * (w - target);
        I(wake) <+ ddt(1n * V(wake));

        // input admittance gin + j w cin
        // A negative cin would leave RFIN unstable in a transient, so its susceptance is drawn by a
        // series inductor instead, with the same admittance at f_match. The branch current is V(flux).
        susceptance = min(`M_TWO_PI * f_match * cin, 0);
        cpar = max(cin, 0);
        rseries = gin / (gin * gin + susceptance * susceptance);
        lseries = -susceptance / (`M_TWO_PI * f_match * (gin * gin + susceptance * susceptance));
        I(flux) <+ rseries * V(flux) + ddt(lseries * V(flux)) - V(RFIN, VSS);
        I(RFIN, VSS) <+ V(flux) + ddt(cpar * V(RFIN, VSS));

        // input noise current
        I(RFIN, VSS) <+ white_noise(in * in, "input_current");

        // gain with its bounded odd term, band pole on a 1 ohm node
        // The tanh has the slope and the cubic term of vin - vin^3/v3^2, so IIP3 follows v3, and
        // the output saturates at av v3/sqrt(3) instead of folding over.
        vin = V(RFIN, VSS);
        I(band) <+ V(band) - w * av * v3 / sqrt(3) * tanh(sqrt(3) * vin / v3);
        I(band) <+ ddt(V(band) / (`M_TWO_PI * fp));

        // The input noise voltage is added at the band node, amplified, so that no voltage
        // contribution carries noise.
        I(band) <+ white_noise(w * w * av * av * vn * vn, "input_voltage");

        // follower output behind its impedance
        I(RFOUT, VSS) <+ (V(RFOUT, VSS) - w * vout - V(band)) / rout + ddt(cout * V(RFOUT, VSS));

        // supply current and reference pin
        // The off current falls to zero with the supply, as a leak would.
        I(VDD, VSS) <+ ion * w + ioff * tanh(supply / leak_width);
        I(IREF, VSS) <+ w * V(IREF, VSS) / riref;
    end
endmodule
