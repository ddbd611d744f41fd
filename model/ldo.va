// Behavioural model of the LDO macro; its parameters are fitted by model/fit.py at each corner

`include "constants.vams"
`include "disciplines.vams"

module ldo_va(vin, vout, gnd, en, trim4, trim3, trim2, trim1, trim0);
    inout vin, vout, gnd, en, trim4, trim3, trim2, trim1, trim0;
    electrical vin, vout, gnd, en, trim4, trim3, trim2, trim1, trim0;
    electrical vfb, x, eaout, degen, mirror, gate;

    // string and feed-forward capacitor
    parameter real r_unit = 7.9e3 from (0:inf);
    parameter real units_up = 95 from (0:inf);
    parameter real units_base = 117 from (0:inf);
    parameter real c_ff = 4e-12 from [0:inf);
    parameter real c_fb = 0.3e-12 from [0:inf);

    // Brokaw error amplifier: branch transconductance difference, output conductance, C_EA
    parameter real vref = 1.045;
    parameter real gm_ea = 2.3e-6 from (0:inf);
    parameter real gm2_ea = 0;
    parameter real i_ea = 1e-6 from (0:inf);
    parameter real g_ea = 27e-9 from (0:inf);
    parameter real v_ea = 0.6;
    parameter real c_ea = 0.3e-12 from (0:inf);
    parameter real i_base = 4e-9;

    // current-buffer compensation through the Q1-side cascode
    parameter real c_c = 4.7e-12 from [0:inf);
    parameter real c_bx = 0.6e-12 from [0:inf);
    parameter real c_x = 0.2e-12 from [0:inf);
    parameter real gm_casc = 37e-6 from (0:inf);

    // buffer input MI on its rppd degeneration, and the NMOS mirror into GATE
    parameter real is_in = 1e-6 from (0:inf);
    parameter real vt_in = 0.6;
    parameter real n_in = 1.3 from (0:inf);
    parameter real r_degen = 10e3 from (0:inf);
    parameter real ratio_sink = 10 from (0:inf);
    parameter real c_mirror = 0.15e-12 from (0:inf);
    parameter real n_mirror = 1.3 from (0:inf);

    // pass device MP, its 1:2000 sense copy, the diode MD, follower MF and current limit ML
    parameter real is_pass = 0.1e-3 from (0:inf);
    parameter real vt_pass = 0.63;
    parameter real n_pass = 1.5 from (0:inf);
    parameter real theta_pass = 0.1 from [0:inf);
    parameter real lambda_pass = 0.02 from [0:inf);
    parameter real is_sense = 5e-8 from [0:inf);
    parameter real is_diode = 2e-7 from (0:inf);
    parameter real is_follow = 1e-6 from [0:inf);
    parameter real vt_follow = 0.7;
    parameter real n_follow = 1.3 from (0:inf);
    parameter real ratio_track = 0.53 from [0:inf);
    parameter real is_limit = 1e-6 from [0:inf);
    parameter real r_limit = 22e3 from [0:inf);

    // gate capacitance against VSG: off, on, and in strong inversion, with two soft steps between
    parameter real c_gate_off = 2.4e-12 from (0:inf);
    parameter real c_gate_on = 4.3e-12 from (0:inf);
    parameter real c_gate_deep = 5.4e-12 from (0:inf);
    parameter real v_gate_on = 0.6;
    parameter real s_gate_on = 0.05 from (0:inf);
    parameter real v_gate_deep = 1.5;
    parameter real s_gate_deep = 0.3 from (0:inf);

    // overshoot sink on VOUT, on once EAOUT is pinned near VIN
    parameter real i_sink_out = 0.7e-3 from [0:inf);
    parameter real v_sink_out = 0.2;
    parameter real s_sink_out = 0.02 from (0:inf);

    // block supply currents at 27 C and 2.5 V, with their temperature and supply coefficients
    parameter real iq_core = 2.6e-6 from [0:inf);
    parameter real tc1_core = 0;
    parameter real tc2_core = 0;
    parameter real kv_core = 0;
    parameter real iq_start = 12e-9 from [0:inf);
    parameter real tc1_start = 0;
    parameter real tc2_start = 0;
    parameter real kv_start = 0;
    parameter real iq_pass = 8e-9 from [0:inf);
    parameter real tc1_pass = 0;
    parameter real tc2_pass = 0;
    parameter real kv_pass = 0;

    // levels at which the pins and the supply switch the model
    parameter real v_supply_on = 1.5;
    parameter real v_en_on = 0.85;  // one EN level, between the macro's two thresholds at tt
    parameter real r_shutdown = 10e3 from (0:inf);

    real ut, dt, dv, on, code, bend, gate_room, out_room, r_dn, drive, vsg, vsd, vp, overdrive;
    real i_out_ea, i_in, i_mirror, i_pass, i_sense, i_diode, i_follow, i_limit, q_gate, i_sink, iq;

    // ln(1 + e^x), kept finite however far Newton strays
    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 40)
                softplus = x;
            else if (x < -40)
                softplus = exp(-40) * exp(x + 40);
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    // ln^2(1 + e^x), the EKV interpolation from weak to strong inversion
    analog function real ekv;
        input x;
        real x;
        begin
            ekv = softplus(x) * softplus(x);
        end
    endfunction

    analog function real sigmoid;
        input x;
        real x;
        begin
            sigmoid = 0.5 * (1 + tanh(x));
        end
    endfunction

    analog begin
        ut = $vt;
        dt = $temperature - 300.15;
        dv = V(vin, gnd) - 2.5;
        on = sigmoid((V(vin, gnd) - v_supply_on) / 0.05) * sigmoid((V(en, gnd) - v_en_on) / 0.02);

        // divider with its trim code
        code = 16 * sigmoid((V(trim4, gnd) - 0.5 * V(vin, gnd)) / 0.05)
             + 8 * sigmoid((V(trim3, gnd) - 0.5 * V(vin, gnd)) / 0.05)
             + 4 * sigmoid((V(trim2, gnd) - 0.5 * V(vin, gnd)) / 0.05)
             + 2 * sigmoid((V(trim1, gnd) - 0.5 * V(vin, gnd)) / 0.05)
             + sigmoid((V(trim0, gnd) - 0.5 * V(vin, gnd)) / 0.05);
        r_dn = (units_base + 31 - code) * r_unit;
        I(vout, vfb) <+ V(vout, vfb) / (units_up * r_unit) + c_ff * ddt(V(vout, vfb));
        I(vfb, gnd) <+ V(vfb, gnd) / r_dn + c_fb * ddt(V(vfb, gnd)) + on * i_base;

        // error amplifier; its output conductance returns to VIN, as the PMOS mirror does
        // the curvature term is held to the fitted span of VFB, so that it never turns the drive round
        bend = 0.1 * tanh((V(vfb, gnd) - vref) / 0.1);
        drive = gm_ea * (V(vfb, gnd) - vref) + gm2_ea * bend * bend;
        i_out_ea = on * i_ea * tanh(drive / i_ea);
        I(vin, eaout) <+ i_out_ea - g_ea * (V(eaout, vin) + v_ea);
        I(eaout, gnd) <+ c_ea * ddt(V(eaout, gnd));

        // Cc and the base-collector capacitance into the cascode source X, passed on to EAOUT
        I(vout, x) <+ c_c * ddt(V(vout, x));
        I(vfb, x) <+ c_bx * ddt(V(vfb, x));
        I(x, gnd) <+ c_x * ddt(V(x, gnd)) + gm_casc * V(x, gnd);
        I(gnd, eaout) <+ gm_casc * V(x, gnd);

        // NMOS sinks leave saturation as their drains near ground
        gate_room = tanh(max(V(gate, gnd), 0) / 0.1);
        out_room = tanh(max(V(vout, gnd), 0) / 0.1);

        // buffer input and its mirror; the mirror node carries the log of the MI current
        I(vin, degen) <+ V(vin, degen) / r_degen;
        i_in = on * is_in * ekv((V(degen, eaout) - vt_in) / (2 * n_in * ut));
        I(degen, gnd) <+ i_in;
        i_mirror = 1e-12 * (limexp(V(mirror, gnd) / (n_mirror * ut)) - 1);
        I(gnd, mirror) <+ i_in;
        I(mirror, gnd) <+ i_mirror + c_mirror * ddt(V(mirror, gnd));
        I(gate, gnd) <+ ratio_sink * i_mirror * gate_room;

        // pass device and the sense copy
        vsg = V(vin, gate);
        vsd = V(vin, vout);
        vp = (vsg - vt_pass) / n_pass;
        overdrive = softplus((vsg - vt_pass) / (2 * n_pass * ut)) * 2 * n_pass * ut;
        i_pass = is_pass * (ekv(vp / (2 * ut)) - ekv((vp - vsd) / (2 * ut))) * (1 + lambda_pass * max(vsd, 0))
               / (1 + theta_pass * overdrive);
        I(vin, vout) <+ i_pass;
        i_sense = is_sense * ekv(vp / (2 * ut)) / (1 + theta_pass * overdrive);

        // gate: diode MD, follower MF, load-tracking sink, current limit, shutdown pull-up
        i_diode = is_diode * ekv(vp / (2 * ut)) / (1 + theta_pass * overdrive);
        i_follow = on * is_follow * (ekv(((V(eaout, gnd) - vt_follow) / n_follow - V(gate, gnd)) / (2 * ut))
                                   - ekv(((V(eaout, gnd) - vt_follow) / n_follow - V(vin, gnd)) / (2 * ut)));
        i_limit = is_limit * ekv((r_limit * i_sense - vt_pass) / (2 * n_pass * ut));
        I(vin, gate) <+ i_diode + i_follow + i_limit + (1 - on) * V(vin, gate) / r_shutdown;
        I(gate, gnd) <+ on * ratio_track * i_sense * gate_room;

        q_gate = c_gate_off * vsg + (c_gate_on - c_gate_off) * s_gate_on * softplus((vsg - v_gate_on) / s_gate_on)
               + (c_gate_deep - c_gate_on) * s_gate_deep * softplus((vsg - v_gate_deep) / s_gate_deep);
        I(vin, gate) <+ ddt(q_gate);

        // overshoot sink
        i_sink = on * i_sink_out * sigmoid((V(eaout, vin) + v_sink_out) / s_sink_out) * out_room;
        I(vout, gnd) <+ i_sink;

        // supply current of the bias branches
        iq = iq_core * (1 + tc1_core * dt + tc2_core * dt * dt) * (1 + kv_core * dv)
           + iq_start * (1 + tc1_start * dt + tc2_start * dt * dt) * (1 + kv_start * dv)
           + iq_pass * (1 + tc1_pass * dt + tc2_pass * dt * dt) * (1 + kv_pass * dv);
        I(vin, gnd) <+ on * iq;
    end
endmodule
