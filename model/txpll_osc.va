// Behavioural oscillator and feedback divider

`include "disciplines.vams"
`include "constants.vams"

module txpll_osc(vctrl, fb, phase, vdd, vss);
    inout vctrl, fb, phase, vdd, vss;
    electrical vctrl, fb, phase, vdd, vss;

    // Tuning curve of the band in use, about the fit point
    parameter real freq_fit = 7.35e9 from (0:inf);
    parameter real vfit = 0.6;
    parameter real gain = 400e6;
    parameter real curve = 0;

    // Divider and its output edge
    parameter real division = 32 from (0:inf);
    parameter real rise = 30e-12 from (0:inf);
    parameter real rout = 100 from (0:inf);

    // Varactor load on the control line
    parameter real cload = 300e-15 from [0:inf);

    // The phase node carries FB cycles as volts. Its charge scale keeps the
    // current small, so an .ic holds the node during the operating point.
    parameter real cstate = 1e-12 from (0:inf);

    real offset, freq, sharpness, level, to_edge;

    analog begin
        // Oscillator frequency from the control voltage
        offset = V(vctrl, vss) - vfit;
        freq = freq_fit + gain*offset + curve*offset*offset;

        // Integrate the divided frequency
        I(phase, vss) <+ cstate*ddt(V(phase, vss)) - cstate*freq/division;

        // Shape FB: it rises at whole cycles and falls half-way, with a
        // 20 to 80% time of rise
        sharpness = 1.386/(2*`M_PI*rise*freq/division);
        level = 0.5*V(vdd, vss)*(1 + tanh(sharpness*sin(2*`M_PI*V(phase, vss))));
        I(fb, vss) <+ (V(fb, vss) - level)/rout;

        // Step finely through each FB edge, so that edge times are exact
        to_edge = 2*V(phase, vss) - floor(2*V(phase, vss) + 0.5);
        if (abs(to_edge) < 4*rise*freq/division)
            $bound_step(rise/8);

        // Varactor charge
        I(vctrl, vss) <+ cload*ddt(V(vctrl, vss));
    end
endmodule
