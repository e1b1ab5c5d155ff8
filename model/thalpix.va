// thalpix channel model: CSA, follower, discharge, CR-RC shaper and discriminator

`include "disciplines.vams"

module thalpix(in, amp, out, sh, vth, hit, dis_ctl);
    inout in, amp, out, sh, vth, hit, dis_ctl;
    electrical in, amp, out, sh, vth, hit, dis_ctl;

    // Internal state. The timing nodes run from 0 to 1 and kc holds the Krummenacher tail
    // node's offset from its balance.
    electrical kc, mid, sum, mirror, stage, q, delay, width;

    // CSA
    parameter real Cf = 9f from (0:inf);
    parameter real Cin = 70f from [0:inf);
    parameter real gm = 240u from (0:inf);
    parameter real A0 = 350 from (1:inf);
    parameter real Ca = 15f from (0:inf);
    parameter real Cfire = 10a from [0:inf);
    parameter real in_rest = 0.28;
    parameter real amp_rest = 0.6;

    // Krummenacher feedback
    parameter real Ikrum = 2n from (0:inf);
    parameter real Vk = 60m from (0:inf);
    parameter real Ckc = 3f from (0:inf);
    parameter real Cgs_kfb = 1f from [0:inf);

    // follower
    parameter real Afol = 0.86 from (0:inf);
    parameter real Rfol = 23k from (0:inf);
    parameter real out_rest = 0.27;

    // active discharge
    parameter real Idis = 0.2u from (0:inf);
    parameter real Vd = 60m from (0:inf);
    parameter real dis_offset = 0;
    parameter real delay_time = 33n from (0:inf);
    parameter real pulse_time = 60n from (0:inf);

    // CR-RC shaper
    parameter real R1 = 80k from (0:inf);
    parameter real C1 = 160f from (0:inf);
    parameter real Cmid = 5f from [0:inf);
    parameter real Cf2 = 11f from (0:inf);
    parameter real Rf2 = 1.2M from (0:inf);
    parameter real Csum = 80f from [0:inf);
    parameter real gm_sh = 65u from (0:inf);
    parameter real Csh = 40f from (0:inf);
    parameter real tau_mirror = 2n from (0:inf);
    parameter real sh_rest = 0.5;
    // The reset switch's on-resistance is not fitted, because it acts only after the peak.
    parameter real Rreset = 10k from (0:inf);

    // discriminator
    parameter real disc_width = 0.5m from (0:inf);
    parameter real disc_delay = 2n from (0:inf);
    parameter real vdd = 1.2 from (0:inf);

    // edges of the logic states, and the width of their switching
    parameter real t_edge = 0.2n from (0:inf);
    parameter real w_switch = 0.005 from (0:inf);

    real Iref, Ifb, fire, dis, clear, stop_delay, stop_width;

    analog begin
        // charge amplifier, one pole at amp
        I(in) <+ ddt(Cin * V(in));
        I(in, amp) <+ ddt(Cf * V(in, amp));
        I(amp) <+ gm * (V(in) - in_rest) + gm / A0 * (V(amp) - amp_rest) + ddt(Ca * V(amp));

        // fire's coupling to the input in the drawn core
        I(in) <+ -ddt(Cfire * V(hit));

        // Krummenacher pair and its tail node. Each device carries Ikrum/2 exp(2 (kc - gate) / Vk)
        // in weak inversion, and the half-tail sink takes Ikrum/2 from the input, so the pair's
        // net current saturates at Ikrum/2 either way.
        Iref = 0.5 * Ikrum * limexp(2 * V(kc) / Vk);
        Ifb = 0.5 * Ikrum * limexp(2 * (V(kc) - V(amp) + amp_rest) / Vk);
        I(kc) <+ ddt(Ckc * V(kc)) + Iref + Ifb - Ikrum;
        I(kc, amp) <+ ddt(Cgs_kfb * V(kc, amp));
        I(in) <+ 0.5 * Ikrum - Iref;

        // fire latch, set by hit and cleared once the pulse timer has run out and hit is low
        fire = 0.5 * (1 + tanh((V(hit) / vdd - 0.5) / w_switch));
        clear = 0.5 * (1 + tanh((0.5 - V(width)) / w_switch)) * (1 - fire);
        // The small leak gives the idle latch a defined operating point.
        I(q) <+ ddt(t_edge * V(q)) - fire * (1 - V(q)) + (clear + 1e-6) * V(q);

        // current-starved delay: a ramp from 1 that crosses 0.5 after delay_time
        stop_delay = tanh(V(delay) / 0.05);
        I(delay) <+ ddt(t_edge * V(delay)) + V(q) * t_edge / (2 * delay_time) * stop_delay
                     - (1 - V(q)) * (1 - V(delay));
        dis = 0.5 * (1 + tanh((0.5 - V(delay)) / w_switch));
        I(dis_ctl) <+ V(dis_ctl) - vdd * dis;

        // pulse timer
        stop_width = tanh(V(width) / 0.05);
        I(width) <+ ddt(t_edge * V(width)) + dis * t_edge / (2 * pulse_time) * stop_width
                     - (1 - dis) * (1 - V(width));

        // discharge pair, settling at its own balance dis_offset from the Krummenacher's
        I(in) <+ -dis * 0.5 * Idis * tanh((V(amp) - amp_rest - dis_offset) / Vd);

        // source follower
        I(out) <+ (V(out) - out_rest - Afol * (V(amp) - amp_rest)) / Rfol;

        // CR-RC shaper
        I(out, mid) <+ V(out, mid) / R1;
        I(mid) <+ ddt(Cmid * V(mid));
        I(mid, sum) <+ ddt(C1 * V(mid, sum));
        I(sum) <+ ddt(Csum * V(sum));
        I(sh, sum) <+ ddt(Cf2 * V(sh, sum)) + V(sh, sum) / Rf2;

        // feedback reset, closed with the discharge pulse
        I(sh, sum) <+ dis * V(sh, sum) / Rreset;

        // Its folded cascode drives sh with half of gm_sh directly and half through the output
        // mirror, whose node holds sum's deviation one pole late.
        I(mirror) <+ ddt(tau_mirror * V(mirror)) + V(mirror) - (V(sum) - sh_rest);
        I(sh) <+ 0.5 * gm_sh * (V(sum) - sh_rest + V(mirror)) + ddt(Csh * V(sh));

        // discriminator: a smooth comparison, a lag that crosses half way disc_delay later, and
        // an output stage that gives hit a sharp edge there
        I(stage) <+ ddt(disc_delay / ln(2) * V(stage)) + V(stage) - 0.5 * (1 + tanh(V(sh, vth) / disc_width));
        I(hit) <+ V(hit) - vdd * 0.5 * (1 + tanh((V(stage) - 0.5) / w_switch));
    end
endmodule
