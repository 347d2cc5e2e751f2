// =============================================================================
// dhatu.va  behavioural model of the dhatu buffer
// =============================================================================
`include "disciplines.vams"

module dhatu_model(vdd, vss, vin, vout, fb, en);
    inout vdd, vss, vin, vout, fb, en;
    electrical vdd, vss, vin, vout, fb, en;
    electrical miller, lag, wake;

    // -------------------------------------------------------------------------
    // Parameters
    // -------------------------------------------------------------------------
    // transconductance and log of the second pole's time constant
    // against input level, x = VIN - v_mid
    parameter real v_mid      = 0.8;
    parameter real v_min      = 0.2;
    parameter real v_max      = 1.4;
    parameter real gm0        = 200e-6;
    parameter real gm1        = 0;
    parameter real gm2        = 0;
    parameter real gm3        = 0;
    parameter real gm4        = 0;
    parameter real tau0       = -20;
    parameter real tau1       = 0;
    parameter real tau2       = 0;
    parameter real tau3       = 0;
    parameter real tau4       = 0;

    // Miller integrator, gain and output
    parameter real cc         = 0.9e-12 from (0:inf);
    parameter real a0         = 1e4     from (1:inf);
    parameter real rout       = 100     from (0:inf);

    // slew limit of the stage current in each direction
    parameter real i_rise     = 50e-6   from (0:inf);
    parameter real i_fall     = 50e-6   from (0:inf);
    parameter real v_sign     = 10e-3   from (0:inf);

    // offset curve at code 32, crossover step and trim
    parameter real os0        = 0;
    parameter real os1        = 0;
    parameter real os2        = 0;
    parameter real os3        = 0;
    parameter real os4        = 0;
    parameter real step_mid   = 0;
    parameter real trim_step  = 0.6e-3;
    (* type="instance" *)
    parameter real code       = 32      from [0:63];
    parameter real v_cross    = 0.85;
    parameter real w_cross    = 0.05    from (0:inf);

    // enable and wake-up
    parameter real tau_wake   = 10e-9   from (0:inf);
    parameter real v_en_width = 0.05    from (0:inf);
    parameter real r_park     = 1e6     from (0:inf);
    parameter real g_off      = 1e-9    from (0:inf);

    real x, gm, tau, p_share, offset, error, limit, drive, enabled, awake;

    analog begin
        // ---------------------------------------------------------------------
        // Enable and wake-up
        // ---------------------------------------------------------------------
        enabled = 0.5 * (1 + tanh((V(en, vss) - 0.5 * V(vdd, vss)) / v_en_width));
        I(wake, vss) <+ V(wake, vss) - enabled;
        I(wake, vss) <+ tau_wake * ddt(V(wake, vss));
        awake = V(wake, vss);

        // ---------------------------------------------------------------------
        // Input stage
        // ---------------------------------------------------------------------
        x = min(max(V(vin, vss), v_min), v_max) - v_mid;
        gm = gm0 + x * (gm1 + x * (gm2 + x * (gm3 + x * gm4)));
        tau = exp(tau0 + x * (tau1 + x * (tau2 + x * (tau3 + x * tau4))));

        // the trim moves the P pair's offset, weighted by its share of gm
        p_share = 0.5 * (1 - tanh((V(vin, vss) - v_cross) / w_cross));
        offset = os0 + x * (os1 + x * (os2 + x * (os3 + x * os4)))
               + (trim_step * (code - 32) - step_mid) * p_share;

        // stage current, saturating at the slew limit of each direction
        error = V(vin, fb) + offset;
        limit = 0.5 * (i_rise + i_fall) + 0.5 * (i_rise - i_fall) * tanh(error / v_sign);
        drive = awake * limit * tanh(gm * error / limit);

        // ---------------------------------------------------------------------
        // Dominant pole, Miller integrator
        // ---------------------------------------------------------------------
        I(miller, vss) <+ -drive;
        I(miller, vss) <+ V(miller, vss) * gm0 / a0;
        I(miller, vss) <+ cc * ddt(V(miller, vss));

        // asleep, the integrator follows the parked output, so a wake starts from VDD
        I(miller, vss) <+ (1 - awake) * V(miller, vout) * gm0;

        // ---------------------------------------------------------------------
        // Second pole
        // ---------------------------------------------------------------------
        I(lag, vss) <+ V(lag, miller);
        I(lag, vss) <+ tau * ddt(V(lag, vss));

        // ---------------------------------------------------------------------
        // Output resistance, and the pull-up that parks VOUT while asleep
        // ---------------------------------------------------------------------
        I(vout, vss) <+ V(vout, lag) * (awake / rout + g_off);
        I(vdd, vout) <+ V(vdd, vout) * (1 - awake) / r_park;
    end
endmodule
