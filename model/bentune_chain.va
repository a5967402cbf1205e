// bentune chain model

`include "constants.vams"
`include "disciplines.vams"

module bentune_chain(rf_p, rf_n, if_p, if_n, if_q_p, if_q_n);
    inout rf_p, rf_n, if_p, if_n, if_q_p, if_q_n;
    electrical rf_p, rf_n, if_p, if_n, if_q_p, if_q_n;

    // input inductor current, tank, tank inductor current, I and Q mixer
    // outputs
    electrical in_flux, tank, flux, mix, mix_q;

    // input admittance at the tone as a parallel R, C and L, the inductor
    // given by its inverse (0 for none)
    parameter real rin = 100 from (0:inf);
    parameter real cin = 0 from [0:inf);
    parameter real inverse_lin = 0 from [0:inf);

    // LNA: transconductance into the tank, odd polynomial in the pin voltage
    // with in-phase (k) and quadrature (q) parts, the latter for AM-PM
    parameter real lna_gm = 1e-2 from (0:inf);
    parameter real lna_k3 = 0;
    parameter real lna_k5 = 0;
    parameter real lna_q3 = 0;
    parameter real lna_q5 = 0;
    parameter real tone_freq = 2.36e9 from (0:inf);

    // tank: parallel RLC at its tuned frequency and Q
    parameter real tank_f0 = 2.35e9 from (0:inf);
    parameter real tank_q = 8 from (0:inf);
    parameter real tank_r = 1e3 from (0:inf);

    // mixer: polynomial in the tank voltage, times the LO fundamental
    parameter real lo_freq = 2.35e9 from (0:inf);
    parameter real mix_gain = 1 from (0:inf);
    parameter real mix_k3 = 0;
    parameter real mix_k5 = 0;
    parameter real mix_q3 = 0;
    parameter real mix_q5 = 0;
    parameter real mix_pole = 300e6 from (0:inf);

    // Q mixer: the same polynomial times the LO a quarter period later,
    // with its own gain
    parameter real mix_gain_q = 1 from (0:inf);

    // PMA: polynomial in the mixer output, through rout into the load
    parameter real pma_gain = 1 from (0:inf);
    parameter real pma_k3 = 0;
    parameter real pma_k5 = 0;
    parameter real pma_rout = 1e3 from (0:inf);
    parameter real vcm = 0.9;

    real w0, w_tone, tank_l, tank_c, mix_c;
    real lna_limit, mix_limit, pma_limit;
    real u_lna, u_mix, u_pma, slope_lna, slope_mix, i_lna, mix_in, v_mix, v_out;
    real v_mix_q, u_pma_q, v_out_q;

    // hold an input at the polynomial's first turning point
    analog function real clip;
        input x, limit;
        real x, limit;
        begin
            clip = x;
            if (x > limit)
                clip = limit;
            if (x < -limit)
                clip = -limit;
        end
    endfunction

    // first turning point of x + k3 x^3 + k5 x^5, or none
    analog function real turning;
        input k3, k5;
        real k3, k5, square, disc;
        begin
            turning = 1e3;
            if (abs(k5) < 1e-30) begin
                if (k3 < 0)
                    turning = sqrt(-1/(3*k3));
            end else begin
                disc = 9*k3*k3 - 20*k5;
                if (disc >= 0) begin
                    square = (-3*k3 - sqrt(disc))/(10*k5);
                    if (square <= 0)
                        square = (-3*k3 + sqrt(disc))/(10*k5);
                    if (square > 0)
                        turning = sqrt(square);
                end
            end
        end
    endfunction

    analog begin
        @(initial_step) begin
            w0 = 2*`M_PI*tank_f0;
            w_tone = 2*`M_PI*tone_freq;
            tank_l = tank_r/(tank_q*w0);
            tank_c = tank_q/(tank_r*w0);
            mix_c = 1/(2*`M_PI*mix_pole);
            lna_limit = turning(lna_k3, lna_k5);
            mix_limit = turning(mix_k3, mix_k5);
            pma_limit = turning(pma_k3, pma_k5);
        end

        // input port, the inductor current carried on in_flux (1 V per A)
        // A leak of 1e-12 gives in_flux a DC path when there is no inductor.
        I(rf_p, rf_n) <+ V(rf_p, rf_n)/rin + cin*ddt(V(rf_p, rf_n)) + V(in_flux);
        I(in_flux) <+ ddt(V(in_flux)) - inverse_lin*V(rf_p, rf_n) + 1e-12*V(in_flux);

        // LNA current into the tank
        // d/dt over the tone's radian frequency turns the fundamental of the
        // cube and fifth power by 90 degrees; the tank drops their harmonics.
        // The derivatives are taken of the input alone, as 3 u^2 du/dt and
        // 5 u^4 du/dt, because ddt of the powers costs accuracy at 5 ps steps.
        u_lna = clip(V(rf_p, rf_n), lna_limit);
        slope_lna = ddt(V(rf_p, rf_n));
        if (abs(V(rf_p, rf_n)) > lna_limit)
            slope_lna = 0;
        i_lna = lna_gm*(u_lna + lna_k3*u_lna*u_lna*u_lna + lna_k5*u_lna*u_lna*u_lna*u_lna*u_lna
            + (3*lna_q3*u_lna*u_lna + 5*lna_q5*u_lna*u_lna*u_lna*u_lna)*slope_lna/w_tone);

        // tank, with the inductor current carried on flux (1 V per A)
        I(tank) <+ V(tank)/tank_r + tank_c*ddt(V(tank)) + V(flux) + i_lna;
        I(flux) <+ tank_l*ddt(V(flux)) - V(tank);

        // mixer into its output pole, 1 ohm load
        u_mix = clip(-V(tank), mix_limit);
        slope_mix = -ddt(V(tank));
        if (abs(V(tank)) > mix_limit)
            slope_mix = 0;
        mix_in = u_mix + mix_k3*u_mix*u_mix*u_mix + mix_k5*u_mix*u_mix*u_mix*u_mix*u_mix
            + (3*mix_q3*u_mix*u_mix + 5*mix_q5*u_mix*u_mix*u_mix*u_mix)*slope_mix/w_tone;
        v_mix = mix_gain*mix_in*2*cos(2*`M_PI*lo_freq*$abstime);
        I(mix) <+ V(mix) + mix_c*ddt(V(mix)) - v_mix;

        // Q mixer, its LO lagging by 90 degrees, so that the IF of a tone
        // above the LO leads the I output's by 90 degrees
        v_mix_q = mix_gain_q*mix_in*2*sin(2*`M_PI*lo_freq*$abstime);
        I(mix_q) <+ V(mix_q) + mix_c*ddt(V(mix_q)) - v_mix_q;

        // PMA, differential about vcm
        u_pma = clip(V(mix), pma_limit);
        v_out = pma_gain*(u_pma + pma_k3*u_pma*u_pma*u_pma + pma_k5*u_pma*u_pma*u_pma*u_pma*u_pma);
        I(if_p) <+ (V(if_p) - vcm - v_out/2)/pma_rout;
        I(if_n) <+ (V(if_n) - vcm + v_out/2)/pma_rout;

        // Q PMA, as the I PMA
        u_pma_q = clip(V(mix_q), pma_limit);
        v_out_q = pma_gain*(u_pma_q + pma_k3*u_pma_q*u_pma_q*u_pma_q + pma_k5*u_pma_q*u_pma_q*u_pma_q*u_pma_q*u_pma_q);
        I(if_q_p) <+ (V(if_q_p) - vcm - v_out_q/2)/pma_rout;
        I(if_q_n) <+ (V(if_q_n) - vcm + v_out_q/2)/pma_rout;
    end
endmodule
