// spuatt: servoed MOS-triode attenuator, behavioural model with the top level's pins

`include "constants.vams"
`include "disciplines.vams"

module spuatt(inp, inn, outp, outn, refp, refn, ibias, b2, b1, b0, f1, f0, vdd, vss);
    inout inp, inn, outp, outn, refp, refn, ibias, b2, b1, b0, f1, f0, vdd, vss;
    electrical inp, inn, outp, outn, refp, refn, ibias, b2, b1, b0, f1, f0, vdd, vss;
    electrical dp, dn, mp, mn, rp, rn, vg, tap, stage1, stage2;

    // temperature at which every law below gives its base value
    parameter real t_ref = 27;

    // tap pair ratios (tapp - tapn) / (rp - rn) of the coarse codes, a8 one coarse step past code 7
    parameter real a0 = 0.6457 from (0:1);
    parameter real a1 = 0.5755 from (0:1);
    parameter real a2 = 0.5129 from (0:1);
    parameter real a3 = 0.4571 from (0:1);
    parameter real a4 = 0.4074 from (0:1);
    parameter real a5 = 0.3631 from (0:1);
    parameter real a6 = 0.3236 from (0:1);
    parameter real a7 = 0.2884 from (0:1);
    parameter real a8 = 0.2570 from (0:1);

    // differential Thevenin resistance of each coarse tap pair and of a sub-string, and each tap
    // node's load
    parameter real r_tap0 = 1e3 from (0:inf);
    parameter real r_tap1 = 1e3 from (0:inf);
    parameter real r_tap2 = 1e3 from (0:inf);
    parameter real r_tap3 = 1e3 from (0:inf);
    parameter real r_tap4 = 1e3 from (0:inf);
    parameter real r_tap5 = 1e3 from (0:inf);
    parameter real r_tap6 = 1e3 from (0:inf);
    parameter real r_tap7 = 1e3 from (0:inf);
    parameter real r_tap8 = 1e3 from (0:inf);
    parameter real r_sub = 0 from [0:inf);
    parameter real c_tap = 0 from [0:inf);

    // arms, and the capacitance of each divider node apart from Ms and the followers
    parameter real r_arm = 2.0e3 from (0:inf);
    parameter real r_tc1 = 0;
    parameter real r_tc2 = 0;
    parameter real c_div = 0.1e-12 from [0:inf);
    parameter real c_wire_div = 0 from [0:inf);
    parameter real c_master = 0.1e-12 from [0:inf);

    // triode devices Ms and Mm, charge-based law with the body on vss
    parameter real kn = 1.0e-3 from (0:inf);
    parameter real kn_texp = 1.5;
    parameter real vt0 = 0.45;
    parameter real vt_tc = 0;
    parameter real n_slope = 1.3 from [1:inf);
    parameter real n_tc = 0;
    parameter real sigma = 0.0 from [0:inf);
    parameter real sigma_tc = 0;
    parameter real v_round = 1e-3 from (0:inf);
    parameter real sigma_weak = 0 from [0:inf);
    parameter real c_gate = 0 from [0:inf);

    // error amplifier: DC gain, unity-gain frequency and second pole for each setting of b2 and b1,
    // input range before the first stage slews, output swing, and an input offset
    parameter real ea_a0 = 1.0e4 from (1:inf);
    parameter real ea_a0_texp = 0;
    parameter real ea_gbw0 = 20e6 from (0:inf);
    parameter real ea_gbw1 = 20e6 from (0:inf);
    parameter real ea_gbw2 = 20e6 from (0:inf);
    parameter real ea_gbw3 = 20e6 from (0:inf);
    parameter real ea_gbw_texp = 1;
    parameter real ea_gbw_iexp = 1;
    parameter real ea_p2_0 = 100e6 from (0:inf);
    parameter real ea_p2_1 = 100e6 from (0:inf);
    parameter real ea_p2_2 = 100e6 from (0:inf);
    parameter real ea_p2_3 = 100e6 from (0:inf);
    parameter real ea_p2_texp = 0;
    parameter real ea_vlin = 0.05 from (0:inf);
    parameter real ea_floor = 0.2;
    parameter real ea_headroom = 0.15;
    parameter real ea_offset = 0;

    // followers, each a PMOS with its n-well on its source, fed by a PMOS current source
    parameter real is_f = 1.0e-4 from (0:inf);
    parameter real is_f_tc1 = 0;
    parameter real is_f_tc2 = 0;
    parameter real vt_f = 0.4;
    parameter real vt_f_tc1 = 0;
    parameter real vt_f_tc2 = 0;
    parameter real n_f = 1.3 from [1:inf);
    parameter real ib_f = 2.5e-4 from (0:inf);
    parameter real ib_f_tc1 = 0;
    parameter real ib_f_tc2 = 0;
    parameter real ib_f_iexp = 1;
    parameter real vsd_f = 0.8;
    parameter real go_f = 1.0e-4 from [0:inf);
    parameter real vsat_f = 0.15 from (0:inf);
    parameter real cgs_f = 0 from [0:inf);
    parameter real cin_f = 0.1e-12 from [0:inf);
    parameter real cout_f = 0.1e-12 from [0:inf);
    parameter real c_wire_out = 0 from [0:inf);

    // bias pin, the diode of spuatt_bias as a source and a resistor to vss, and the current
    // at which the amplifier's and the followers' figures were taken
    parameter real v_ibias = 0.5;
    parameter real v_ibias_tc = 0;
    parameter real r_ibias = 1.0e4 from (0:inf);
    parameter real ibias_nom = 10e-6 from (0:inf);

    real ut, dt, tk, tr, r, knt, vtt, nt, sigmat;
    real coarse, fine, ratio, r_coarse, r_fine, r_tap, x, gbw, pole2, a0t, vlin, wu, w2, top;
    real vicm, sigmas, sigmam, vps, vpm, qdp, qdn, qmp, qmn;
    real bias, current, isf, vtf, ibf, vsgp, vsgn, sourcep, sourcen;
    integer k, f, state;

    // normalised inversion charge of one channel end
    analog function real charge;
        input x;
        real x;
        begin
            if (x > 60)
                charge = x / 2;
            else
                charge = ln(1 + exp(x / 2));
        end
    endfunction

    // x held between low and high, with corners 5 mV wide
    analog function real clamp;
        input x, low, high;
        real x, low, high, y;
        begin
            y = (x + low + sqrt((x - low) * (x - low) + 25e-6)) / 2;
            clamp = (y + high - sqrt((y - high) * (y - high) + 25e-6)) / 2;
        end
    endfunction

    // 1 / (1 + exp(-x / 2)): how far into strong inversion a channel is
    analog function real sigmoid;
        input x;
        real x;
        begin
            if (x > 80)
                sigmoid = 1;
            else if (x < -80)
                sigmoid = 0;
            else
                sigmoid = 1 / (1 + exp(-x / 2));
        end
    endfunction

    // how far x lies outside low to high, and exactly zero inside
    analog function real excess;
        input x, low, high;
        real x, low, high;
        begin
            if (x > high)
                excess = x - high;
            else if (x < low)
                excess = x - low;
            else
                excess = 0;
        end
    endfunction

    analog begin
        ut = $vt;
        tk = $temperature;
        dt = tk - (t_ref + `P_CELSIUS0);
        tr = tk / (t_ref + `P_CELSIUS0);

        // temperature laws
        r = r_arm * (1 + r_tc1 * dt + r_tc2 * dt * dt);
        knt = kn * pow(tr, -kn_texp);
        vtt = vt0 + vt_tc * dt;
        nt = n_slope + n_tc * dt;
        sigmat = sigma + sigma_tc * dt;
        isf = is_f * (1 + is_f_tc1 * dt + is_f_tc2 * dt * dt);
        vtf = vt_f + vt_f_tc1 * dt + vt_f_tc2 * dt * dt;

        // code from the pins: coarse k = 4 b2 + 2 b1 + b0, fine f = 2 f1 + f0
        k = 0;
        if (V(b2, vss) > V(vdd, vss) / 2) k = k + 4;
        if (V(b1, vss) > V(vdd, vss) / 2) k = k + 2;
        if (V(b0, vss) > V(vdd, vss) / 2) k = k + 1;
        f = 0;
        if (V(f1, vss) > V(vdd, vss) / 2) f = f + 2;
        if (V(f0, vss) > V(vdd, vss) / 2) f = f + 1;

        // tap ratio: coarse pair k, and f quarters of the way to pair k + 1
        case (k)
            0: begin coarse = a0; fine = a1; r_coarse = r_tap0; r_fine = r_tap1; end
            1: begin coarse = a1; fine = a2; r_coarse = r_tap1; r_fine = r_tap2; end
            2: begin coarse = a2; fine = a3; r_coarse = r_tap2; r_fine = r_tap3; end
            3: begin coarse = a3; fine = a4; r_coarse = r_tap3; r_fine = r_tap4; end
            4: begin coarse = a4; fine = a5; r_coarse = r_tap4; r_fine = r_tap5; end
            5: begin coarse = a5; fine = a6; r_coarse = r_tap5; r_fine = r_tap6; end
            6: begin coarse = a6; fine = a7; r_coarse = r_tap6; r_fine = r_tap7; end
            default: begin coarse = a7; fine = a8; r_coarse = r_tap7; r_fine = r_tap8; end
        endcase
        x = f / 4.0;
        ratio = coarse + x * (fine - coarse);
        r_tap = (1 - x) * r_coarse + x * r_fine + x * (1 - x) * r_sub;

        // reference: rp and rn centred on the input common mode, refp and refn into gates only
        vicm = (V(inp, vss) + V(inn, vss)) / 2;
        V(rp, vss) <+ vicm + V(refp, refn) / 2;
        V(rn, vss) <+ vicm - V(refp, refn) / 2;

        // arms
        I(inp, dp) <+ V(inp, dp) / r;
        I(inn, dn) <+ V(inn, dn) / r;
        I(rp, mp) <+ V(rp, mp) / r;
        I(rn, mn) <+ V(rn, mn) / r;

        // triode law, charge form: I = 2 n kn ut^2 (q_s^2 - q_d^2), symmetric in its ends, so the
        // v_ds^2 term cancels when they move in antiphase. The kit's device keeps a term in |v_ds|,
        // which sigma carries as a pinch-off voltage that rises with the drive. The term grows out of
        // strong inversion (sigma_weak), and is rounded over a millivolt or so about zero.
        sigmas = sigmat * (1 + sigma_weak * (1 - sigmoid(((V(vg, vss) - vtt) / nt - (V(dp, vss) + V(dn, vss)) / 2) / ut)));
        sigmam = sigmat * (1 + sigma_weak * (1 - sigmoid(((V(vg, vss) - vtt) / nt - (V(mp, vss) + V(mn, vss)) / 2) / ut)));
        vps = (V(vg, vss) - vtt + sigmas * sqrt(V(dp, dn) * V(dp, dn) + v_round * v_round)) / nt;
        vpm = (V(vg, vss) - vtt + sigmam * sqrt(V(mp, mn) * V(mp, mn) + v_round * v_round)) / nt;
        qdp = charge((vps - V(dp, vss)) / ut);
        qdn = charge((vps - V(dn, vss)) / ut);
        qmp = charge((vpm - V(mp, vss)) / ut);
        qmn = charge((vpm - V(mn, vss)) / ut);
        I(dp, dn) <+ 2 * nt * knt * ut * ut * (qdn * qdn - qdp * qdp);
        I(mp, mn) <+ 2 * nt * knt * ut * ut * (qmn * qmn - qmp * qmp);

        // channel charge of each end against the gate, and the other node capacitance
        I(vg, dp) <+ ddt(2 * c_gate * ut * qdp);
        I(vg, dn) <+ ddt(2 * c_gate * ut * qdn);
        I(vg, mp) <+ ddt(2 * c_gate * ut * qmp);
        I(vg, mn) <+ ddt(2 * c_gate * ut * qmn);
        I(dp, vss) <+ (c_div + c_wire_div + cin_f) * ddt(V(dp, vss));
        I(dn, vss) <+ (c_div + c_wire_div + cin_f) * ddt(V(dn, vss));
        I(mp, vss) <+ c_master * ddt(V(mp, vss));
        I(mn, vss) <+ c_master * ddt(V(mn, vss));

        // tap pair, tapp - tapn, settling through the string and the switches into the amplifier's gates
        I(tap, vss) <+ (V(tap, vss) - ratio * V(rp, rn)) / r_tap;
        I(tap, vss) <+ c_tap / 2 * ddt(V(tap, vss));

        // bias pin, and the current of the amplifier and the followers against their nominal
        current = (V(ibias, vss) - v_ibias - v_ibias_tc * dt) / r_ibias;
        I(ibias, vss) <+ current;
        bias = (current + sqrt(current * current + 1e-18)) / 2 / ibias_nom;

        // error amplifier: the first stage integrates the error and slews at wu vlin, the
        // second follows it with its own pole inside the output swing
        state = k / 2;  // b2 and b1, the amplifier's own bits
        if (state == 0) begin gbw = ea_gbw0; pole2 = ea_p2_0; end
        else if (state == 1) begin gbw = ea_gbw1; pole2 = ea_p2_1; end
        else if (state == 2) begin gbw = ea_gbw2; pole2 = ea_p2_2; end
        else begin gbw = ea_gbw3; pole2 = ea_p2_3; end
        wu = `M_TWO_PI * gbw * pow(tr, -ea_gbw_texp) * pow(bias, ea_gbw_iexp);
        w2 = `M_TWO_PI * pole2 * pow(tr, -ea_p2_texp);
        a0t = ea_a0 * pow(tr, -ea_a0_texp);
        vlin = ea_vlin * tr;
        top = V(vdd, vss) - ea_headroom;
        I(stage1, vss) <+ 1e-12 * ddt(V(stage1, vss));
        I(stage1, vss) <+ -1e-12 * wu * vlin * tanh((V(mp, mn) - V(tap, vss) + ea_offset) / vlin);
        I(stage1, vss) <+ 1e-12 * wu / a0t * V(stage1, vss);

        // the first stage's output cannot run past the rails; without this it winds up far
        // outside them while the output is clamped and takes microseconds to come back.
        // The leak must be exactly zero inside, since any current here is an input offset.
        I(stage1, vss) <+ 1e-9 * wu * excess(V(stage1, vss), ea_floor - 0.05, top + 0.05);

        I(stage2, vss) <+ 1e-12 * ddt(V(stage2, vss));
        I(stage2, vss) <+ 1e-12 * w2 * (V(stage2, vss) - clamp(V(stage1, vss), ea_floor, top));
        V(vg, vss) <+ V(stage2, vss);

        // followers: square of the charge at the source end, drain saturated on vss, each fed by
        // a source that follows the bias current and leaves saturation near vdd
        ibf = ib_f * (1 + ib_f_tc1 * dt + ib_f_tc2 * dt * dt) * pow(bias, ib_f_iexp);
        sourcep = ibf * (1 + go_f / ib_f * (V(vdd, outp) - vsd_f)) * tanh(V(vdd, outp) / vsat_f);
        sourcen = ibf * (1 + go_f / ib_f * (V(vdd, outn) - vsd_f)) * tanh(V(vdd, outn) / vsat_f);
        vsgp = V(outp, dp);
        vsgn = V(outn, dn);
        I(vdd, outp) <+ sourcep;
        I(vdd, outn) <+ sourcen;
        I(outp, vss) <+ isf * pow(charge((vsgp - vtf) / (n_f * ut)), 2);
        I(outn, vss) <+ isf * pow(charge((vsgn - vtf) / (n_f * ut)), 2);
        I(dp, outp) <+ cgs_f * ddt(V(dp, outp));
        I(dn, outn) <+ cgs_f * ddt(V(dn, outn));
        I(outp, vss) <+ (cout_f + c_wire_out) * ddt(V(outp, vss));
        I(outn, vss) <+ (cout_f + c_wire_out) * ddt(V(outn, vss));
    end
endmodule
