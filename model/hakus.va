`include "constants.vams"
`include "disciplines.vams"

`define softplus(z) (max((z), 0.0) + ln(1.0 + exp(-abs(z))))
`define step(z) (0.5 * (1.0 + tanh(z)))

module hakus(pin, vstore, vout, en, range, vss);
    inout pin, vstore, vout, en, range, vss;
    electrical pin, vstore, vout, en, range, vss;
    electrical x;

    // rectifier, low range
    (*type="instance"*) parameter real k_lo = 1.6e-4 from [0:inf);
    (*type="instance"*) parameter real a_th_lo = 0.1 from (-inf:inf);
    (*type="instance"*) parameter real a_s_lo = 0.03 from (0:inf);
    (*type="instance"*) parameter real g_loss_lo = 1e-6 from [0:inf);
    (*type="instance"*) parameter real i_loss_lo = 1e-8 from [0:inf);
    (*type="instance"*) parameter real v_loss_lo = 0.2 from (0:inf);

    // rectifier, high range
    (*type="instance"*) parameter real k_hi = 0.0 from [0:inf);
    (*type="instance"*) parameter real a_th_hi = 0.3 from (-inf:inf);
    (*type="instance"*) parameter real a_s_hi = 0.03 from (0:inf);
    (*type="instance"*) parameter real g_loss_hi = 0.0 from [0:inf);
    (*type="instance"*) parameter real i_loss_hi = 0.0 from [0:inf);
    (*type="instance"*) parameter real v_loss_hi = 0.2 from (0:inf);

    // input and range select
    (*type="instance"*) parameter real p_floor = 1e-9 from (0:inf);
    (*type="instance"*) parameter real w_range = 0.01 from (0:inf);
    (*type="instance"*) parameter real v_range = 0.025 from [0:inf);

    // housekeeping and shunt
    (*type="instance"*) parameter real g_hk = 2e-7 from [0:inf);
    (*type="instance"*) parameter real i_hk = 1e-7 from [0:inf);
    (*type="instance"*) parameter real v_hk = 0.1 from (0:inf);
    (*type="instance"*) parameter real i_sh = 1e-3 from [0:inf);
    (*type="instance"*) parameter real v_reg = 1.27 from (0:inf);
    (*type="instance"*) parameter real v_sh = 0.003 from (0:inf);
    (*type="instance"*) parameter real i_arm = 0.0 from [0:inf);
    (*type="instance"*) parameter real v_arm = 1.12 from (0:inf);
    (*type="instance"*) parameter real w_arm = 0.005 from (0:inf);
    (*type="instance"*) parameter real c_node = 5e-12 from [0:inf);

    // detector and switch
    (*type="instance"*) parameter real vth_rise = 1.0 from (0:inf);
    (*type="instance"*) parameter real vth_fall = 0.85 from (0:inf);
    (*type="instance"*) parameter real w_det = 0.001 from (0:inf);
    (*type="instance"*) parameter real tau_rise = 1.8e-6 from (0:inf);
    (*type="instance"*) parameter real tau_fall = 0.9e-6 from (0:inf);
    (*type="instance"*) parameter real w_tau = 0.01 from (0:inf);
    (*type="instance"*) parameter real r_on = 40.0 from (0:inf);
    (*type="instance"*) parameter real g_off = 1e-12 from [0:inf);

    real p, amplitude, v, high;
    real isc_lo, isc_hi, iloss_lo, iloss_hi, i_rect;
    real i_hk_total, i_shunt;
    real state, vth, target, tau;

    analog begin
        v = V(vstore, vss);
        state = V(x);

        // rectifier
        p = 0.5 * (V(pin, vss) + sqrt(V(pin, vss) * V(pin, vss) + p_floor * p_floor));
        amplitude = sqrt(p);
        isc_lo = k_lo * a_s_lo * (`softplus((amplitude - a_th_lo) / a_s_lo) - `softplus(-a_th_lo / a_s_lo));
        isc_hi = k_hi * a_s_hi * (`softplus((amplitude - a_th_hi) / a_s_hi) - `softplus(-a_th_hi / a_s_hi));
        iloss_lo = g_loss_lo * v + i_loss_lo * (limexp(v / v_loss_lo) - 1.0);
        iloss_hi = g_loss_hi * v + i_loss_hi * (limexp(v / v_loss_hi) - 1.0);
        // RANGE's threshold sits v_range above half the store, so an empty store reads low
        high = `step((V(range, vss) - 0.5 * v - v_range) / w_range);
        i_rect = (1.0 - high) * (isc_lo - iloss_lo) + high * (isc_hi - iloss_hi);

        // storage node
        i_hk_total = g_hk * v + i_hk * limexp((v - 1.0) / v_hk) + i_arm * `step((v - v_arm) / w_arm);
        i_shunt = i_sh * `softplus((v - v_reg) / v_sh);
        I(vstore, vss) <+ -i_rect + i_hk_total + i_shunt + c_node * ddt(v);

        // detector state, in volts on x
        vth = vth_rise - (vth_rise - vth_fall) * state;
        target = `step((v - vth) / w_det);
        tau = tau_fall + (tau_rise - tau_fall) * `step((target - state) / w_tau);
        I(x) <+ ddt(state) + (state - target) / tau;

        // outputs
        V(en, vss) <+ state * v;
        I(vstore, vout) <+ V(vstore, vout) * (state / r_on + g_off);
    end
endmodule
