// ==============================================================================
// vco_phase.va                  Excess-phase oscillator of the loop model
// ==============================================================================
`include "constants.vams"
`include "disciplines.vams"

module vco_phase(vtune, capacitance, temperature, theta);
    inout vtune, capacitance, temperature, theta;
    electrical vtune, capacitance, temperature, theta;

    // Tuning fit at t_fit
    parameter real f_centre   = 5.0e9   from (0:inf);
    parameter real v_centre   = 0.9     from (0:inf);
    parameter real v_low      = 0.65    from (0:inf);
    parameter real v_high     = 1.15    from (0:inf);
    parameter real kv_low     = 60e6;
    parameter real kv_high    = 60e6;
    parameter real v_min      = 0.35;
    parameter real v_max      = 1.45;

    // Temperature fit, parabolas in (T - t_fit)
    parameter real t_fit      = 27.0;
    parameter real f_t1       = 0.0;
    parameter real f_t2       = 0.0;
    parameter real kv_t1      = 0.0;
    parameter real kv_t2      = 0.0;

    // Tank and phase reference
    parameter real c_tank     = 844e-15 from (0:inf);
    parameter real f_nominal  = 5.0e9   from (0:inf);

    real v, dt, slope, offset, kv_scale, f_tune, f_total;

    analog begin
        // Gain is linear in VTUNE between the window edges and flat beyond the pump compliance
        v      = min(max(V(vtune), v_min), v_max);
        slope  = (kv_high - kv_low) / (v_high - v_low);
        offset = kv_low - slope * v_low;

        // The temperature node carries degrees C as volts
        dt       = V(temperature) - t_fit;
        kv_scale = 1.0 + kv_t1 * dt + kv_t2 * dt * dt;
        f_tune   = f_centre + f_t1 * dt + f_t2 * dt * dt
                 + kv_scale * (offset * (v - v_centre) + 0.5 * slope * (v * v - v_centre * v_centre));

        // The capacitance node carries the bank offset in fF from the stored codes
        f_total = f_tune / sqrt(1.0 + 1e-15 * V(capacitance) / c_tank);

        // A unit capacitor integrates the excess phase in radians. It has no DC
        // solution, so every deck starts theta from .ic with uic.
        I(theta) <+ ddt(V(theta));
        I(theta) <+ -2.0 * `M_PI * (f_total - f_nominal);
    end
endmodule
