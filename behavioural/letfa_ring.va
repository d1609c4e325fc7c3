// Behavioural multiphase ring

`include "constants.vams"
`include "disciplines.vams"

module letfa_ring(tap0, tap1, tap2, tap3, tap4, tap5, tap6, tap7, tap8, tap9, tap10, tap11, tap12,
                  tap13, tap14, tap15, tap16, tap17, tap18, tap19, tap20, tap21, tap22, tap23,
                  tap24, tap25, tap26, tap27, tap28, tap29, tap30, tap31, pd, vdd, vss);
    inout tap0, tap1, tap2, tap3, tap4, tap5, tap6, tap7, tap8, tap9, tap10, tap11, tap12, tap13,
          tap14, tap15, tap16, tap17, tap18, tap19, tap20, tap21, tap22, tap23, tap24, tap25, tap26,
          tap27, tap28, tap29, tap30, tap31;
    input pd;
    inout vdd, vss;
    electrical tap0, tap1, tap2, tap3, tap4, tap5, tap6, tap7, tap8, tap9, tap10, tap11, tap12,
               tap13, tap14, tap15, tap16, tap17, tap18, tap19, tap20, tap21, tap22, tap23, tap24,
               tap25, tap26, tap27, tap28, tap29, tap30, tap31;
    electrical pd, vdd, vss;
    electrical phase;

    // Rate in taps per second (1/Delta) and its relative drift per second
    parameter real rate = 1.82e10 from (0:inf);
    parameter real drift = 0.0;

    // Smooth relative step of the rate
    parameter real step = 0.0;
    parameter real step_time = 1.0 from [0:inf);
    parameter real step_width = 1e-9 from (0:inf);

    // Start position in taps, edge sharpness and tap buffer output resistance
    parameter real start = 0.25;
    parameter real sharpness = 8.0 from (0:inf);
    parameter real start_time = 0.2e-9 from (0:inf);
    parameter real r_out = 200.0 from (0:inf);

    // The phase node counts laps on a 1 nF state capacitance. The hold conductance sets the
    // operating point and leaks 2e-9 of the rate current after 1000 laps.
    parameter real c_state = 1e-9 from (0:inf);
    parameter real g_hold = 1e-12 from (0:inf);

    real supply, enable, frequency, position;

    // Tap level rising through half supply at offset zero
    analog function real level;
        input offset, supply, sharpness;
        real offset, supply, sharpness;
        level = 0.5 * supply * (1.0 + tanh(sharpness * sin(`M_PI * offset / 16.0)));
    endfunction

    analog begin
        supply = V(vdd, vss);

        // Stop the ring while pd is high and before start_time, so the operating point holds
        // the start position. Half supply is subtracted, not divided, because the supply is
        // zero in the first Newton iteration.
        enable = 0.5 * (1.0 - tanh(20.0 * (V(pd, vss) - 0.5 * supply)))
            * 0.5 * (1.0 + tanh(20.0 * ($abstime / start_time - 1.0)));

        frequency = rate * (1.0 + drift * $abstime)
            * (1.0 + step * 0.5 * (1.0 + tanh(($abstime - step_time) / step_width)));

        // Integrate the position in laps
        I(phase) <+ c_state * ddt(V(phase));
        I(phase) <+ g_hold * (V(phase) - start / 32.0);
        I(phase) <+ -c_state * enable * frequency / 32.0;
        position = 32.0 * V(phase);

        // Drive the taps, tap k rising at position k
        I(tap0, vss) <+ (V(tap0, vss) - level(position - 0, supply, sharpness)) / r_out;
        I(tap1, vss) <+ (V(tap1, vss) - level(position - 1, supply, sharpness)) / r_out;
        I(tap2, vss) <+ (V(tap2, vss) - level(position - 2, supply, sharpness)) / r_out;
        I(tap3, vss) <+ (V(tap3, vss) - level(position - 3, supply, sharpness)) / r_out;
        I(tap4, vss) <+ (V(tap4, vss) - level(position - 4, supply, sharpness)) / r_out;
        I(tap5, vss) <+ (V(tap5, vss) - level(position - 5, supply, sharpness)) / r_out;
        I(tap6, vss) <+ (V(tap6, vss) - level(position - 6, supply, sharpness)) / r_out;
        I(tap7, vss) <+ (V(tap7, vss) - level(position - 7, supply, sharpness)) / r_out;
        I(tap8, vss) <+ (V(tap8, vss) - level(position - 8, supply, sharpness)) / r_out;
        I(tap9, vss) <+ (V(tap9, vss) - level(position - 9, supply, sharpness)) / r_out;
        I(tap10, vss) <+ (V(tap10, vss) - level(position - 10, supply, sharpness)) / r_out;
        I(tap11, vss) <+ (V(tap11, vss) - level(position - 11, supply, sharpness)) / r_out;
        I(tap12, vss) <+ (V(tap12, vss) - level(position - 12, supply, sharpness)) / r_out;
        I(tap13, vss) <+ (V(tap13, vss) - level(position - 13, supply, sharpness)) / r_out;
        I(tap14, vss) <+ (V(tap14, vss) - level(position - 14, supply, sharpness)) / r_out;
        I(tap15, vss) <+ (V(tap15, vss) - level(position - 15, supply, sharpness)) / r_out;
        I(tap16, vss) <+ (V(tap16, vss) - level(position - 16, supply, sharpness)) / r_out;
        I(tap17, vss) <+ (V(tap17, vss) - level(position - 17, supply, sharpness)) / r_out;
        I(tap18, vss) <+ (V(tap18, vss) - level(position - 18, supply, sharpness)) / r_out;
        I(tap19, vss) <+ (V(tap19, vss) - level(position - 19, supply, sharpness)) / r_out;
        I(tap20, vss) <+ (V(tap20, vss) - level(position - 20, supply, sharpness)) / r_out;
        I(tap21, vss) <+ (V(tap21, vss) - level(position - 21, supply, sharpness)) / r_out;
        I(tap22, vss) <+ (V(tap22, vss) - level(position - 22, supply, sharpness)) / r_out;
        I(tap23, vss) <+ (V(tap23, vss) - level(position - 23, supply, sharpness)) / r_out;
        I(tap24, vss) <+ (V(tap24, vss) - level(position - 24, supply, sharpness)) / r_out;
        I(tap25, vss) <+ (V(tap25, vss) - level(position - 25, supply, sharpness)) / r_out;
        I(tap26, vss) <+ (V(tap26, vss) - level(position - 26, supply, sharpness)) / r_out;
        I(tap27, vss) <+ (V(tap27, vss) - level(position - 27, supply, sharpness)) / r_out;
        I(tap28, vss) <+ (V(tap28, vss) - level(position - 28, supply, sharpness)) / r_out;
        I(tap29, vss) <+ (V(tap29, vss) - level(position - 29, supply, sharpness)) / r_out;
        I(tap30, vss) <+ (V(tap30, vss) - level(position - 30, supply, sharpness)) / r_out;
        I(tap31, vss) <+ (V(tap31, vss) - level(position - 31, supply, sharpness)) / r_out;
    end
endmodule
