// ==============================================================================
// vco_carrier.va                Oscillator and divider for the settling run
// ==============================================================================
`include "constants.vams"
`include "disciplines.vams"

module vco_carrier(vtune, tp, tn, div, rst, theta, vdd, vss);
    inout vtune, tp, tn, div, rst, theta, vdd, vss;
    electrical vtune, tp, tn, div, rst, theta, vdd, vss;

    // Tuning fit about the preset
    parameter real f_preset    = 5.0e9   from (0:inf);
    parameter real v_preset    = 0.9     from (0:inf);
    parameter real kv          = 60e6;
    parameter real kv_slope    = 0.0;
    parameter real v_min       = 0.35;
    parameter real v_max       = 1.45;
    parameter real f_nominal   = 5.0e9   from (0:inf);

    // Tank as seen by the sampler
    parameter real amplitude   = 1.35    from (0:inf);
    parameter real v_common    = 1.0;
    parameter real r_tank      = 190.0   from (0:inf);

    // Divider path
    parameter real division    = 32.0    from (0:inf);
    parameter real div_phase   = 0.0;
    parameter real div_delay   = 0.0     from [0:inf);
    parameter real div_sharp   = 50.0    from (0:inf);
    parameter real rst_gain    = 20.0    from (0:inf);
    parameter real r_div       = 1000.0  from (0:inf);

    real v, f_tune, total, delayed, supply, drive, gate;

    analog begin
        // Tuning curve, flat beyond the pump compliance
        v      = min(max(V(vtune, vss), v_min), v_max);
        f_tune = f_preset + kv * (v - v_preset) + 0.5 * kv_slope * (v - v_preset) * (v - v_preset);

        // Excess phase in cycles against f_nominal. A unit capacitor integrates
        // it, so the run must start theta from .ic.
        I(theta) <+ ddt(V(theta));
        I(theta) <+ -(f_tune - f_nominal);
        total = f_nominal * $abstime + V(theta);

        // Tank drive through the tank resistance, so the sampler's charge moves it
        I(tp, vss) <+ (V(tp, vss) - v_common - 0.5 * amplitude * cos(2.0 * `M_PI * total)) / r_tank;
        I(tn, vss) <+ (V(tn, vss) - v_common + 0.5 * amplitude * cos(2.0 * `M_PI * total)) / r_tank;

        // Divided edge from the phase one divider delay back, held low in reset
        delayed = total - f_tune * div_delay - div_phase;
        supply  = V(vdd, vss);
        gate    = 0.5 * (1.0 - tanh(rst_gain * (V(rst, vss) - 0.5 * supply)));
        drive   = supply * 0.5 * (1.0 + tanh(div_sharp * sin(2.0 * `M_PI * delayed / division))) * gate;
        I(div, vss) <+ (V(div, vss) - drive) / r_div;
    end
endmodule
