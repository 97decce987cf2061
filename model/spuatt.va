// spuatt: servoed MOS-triode attenuator, behavioural model with the top level's pins

`include "constants.vams"
`include "disciplines.vams"

module spuatt(inp, inn, outp, outn, refp, refn, ibias, b2, b1, b0, f1, f0, vdd, vss);
    inout inp, inn, outp, outn, refp, refn, ibias, b2, b1, b0, f1, f0, vdd, vss;
    electrical inp, inn, outp, outn, refp, refn, ibias, b2, b1, b0, f1, f0, vdd, vss;
    electrical dp, dn, mp, mn, vg;

    // arms and string, in units of one res_high_po cell
    parameter real r_arm = 2.0e3 from (0:inf);
    parameter real arm_units = 16 from (0:inf);
    parameter real string_units = 113.5 from (0:inf);
    parameter real c_div = 0.1e-12 from [0:inf);

    // triode devices Ms and Mm, charge-based law with the body on vss
    parameter real kn = 1.0e-3 from (0:inf);
    parameter real vt0 = 0.45;
    parameter real n_slope = 1.3 from [1:inf);
    parameter real sigma = 0.0 from [0:inf);

    // error amplifier
    parameter real ea_gain = 1.0e4 from (0:inf);

    // followers, each a PMOS with its n-well on its source, fed by a PMOS current source
    parameter real is_f = 1.0e-4 from (0:inf);
    parameter real vt_f = 0.4;
    parameter real n_f = 1.3 from [1:inf);
    parameter real ib_f = 2.5e-4 from [0:inf);
    parameter real vsd_f = 0.8;
    parameter real go_f = 1.0e-4 from [0:inf);
    parameter real cin_f = 0.1e-12 from [0:inf);
    parameter real cout_f = 0.1e-12 from [0:inf);

    // bias pin, the NMOS diode of spuatt_bias as a source and a resistor to vss
    parameter real v_ibias = 0.5;
    parameter real r_ibias = 1.0e4 from (0:inf);

    real ut, half_span, ratio, vps, vpm;
    real qdp, qdn, qmp, qmn, vsgp, vsgn;
    integer code;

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

    analog begin
        ut = $vt;

        // code from the pins, b2 the MSB
        code = 0;
        if (V(b2, vss) > V(vdd, vss) / 2) code = code + 4;
        if (V(b1, vss) > V(vdd, vss) / 2) code = code + 2;
        if (V(b0, vss) > V(vdd, vss) / 2) code = code + 1;

        // tap pair spans of the string, in half units
        case (code)
            0: half_span = 139;
            1: half_span = 125;
            2: half_span = 113;
            3: half_span = 101;
            4: half_span = 91;
            5: half_span = 81;
            6: half_span = 73;
            default: half_span = 65;
        endcase
        ratio = half_span / (2 * string_units);

        // string and arms
        I(refp, refn) <+ V(refp, refn) / (r_arm * string_units / arm_units);
        I(inp, dp) <+ V(inp, dp) / r_arm;
        I(inn, dn) <+ V(inn, dn) / r_arm;
        I(refp, mp) <+ V(refp, mp) / r_arm;
        I(refn, mn) <+ V(refn, mn) / r_arm;
        I(dp, vss) <+ c_div * ddt(V(dp, vss));
        I(dn, vss) <+ c_div * ddt(V(dn, vss));

        // triode law, charge form: I = 2 n kn ut^2 (q_s^2 - q_d^2), symmetric in its ends, so the
        // v_ds^2 term cancels when they move in antiphase. The kit's device keeps a term in |v_ds|,
        // which sigma carries as a pinch-off voltage that rises with the drive.
        vps = (V(vg, vss) - vt0 + sigma * sqrt(V(dp, dn) * V(dp, dn) + 1e-12)) / n_slope;
        vpm = (V(vg, vss) - vt0 + sigma * sqrt(V(mp, mn) * V(mp, mn) + 1e-12)) / n_slope;
        qdp = charge((vps - V(dp, vss)) / ut);
        qdn = charge((vps - V(dn, vss)) / ut);
        qmp = charge((vpm - V(mp, vss)) / ut);
        qmn = charge((vpm - V(mn, vss)) / ut);
        I(dp, dn) <+ 2 * n_slope * kn * ut * ut * (qdn * qdn - qdp * qdp);
        I(mp, mn) <+ 2 * n_slope * kn * ut * ut * (qmn * qmn - qmp * qmp);

        // servo: the gate rises until the master's ratio equals the tap pair's
        V(vg, vss) <+ ea_gain * (V(mp, mn) - ratio * V(refp, refn));

        // followers: square of the charge at the source end, drain saturated on vss
        vsgp = V(outp, dp);
        vsgn = V(outn, dn);
        I(vdd, outp) <+ ib_f + go_f * (V(vdd, outp) - vsd_f);
        I(vdd, outn) <+ ib_f + go_f * (V(vdd, outn) - vsd_f);
        I(outp, vss) <+ is_f * pow(charge((vsgp - vt_f) / (n_f * ut)), 2);
        I(outn, vss) <+ is_f * pow(charge((vsgn - vt_f) / (n_f * ut)), 2);
        I(dp, vss) <+ cin_f * ddt(V(dp, vss));
        I(dn, vss) <+ cin_f * ddt(V(dn, vss));
        I(outp, vss) <+ cout_f * ddt(V(outp, vss));
        I(outn, vss) <+ cout_f * ddt(V(outn, vss));

        I(ibias, vss) <+ (V(ibias, vss) - v_ibias) / r_ibias;
    end
endmodule
