// Behavioural banked oscillator and feedback divider

`include "disciplines.vams"
`include "constants.vams"

module txpll_vco(vctrl, b3, b2, b1, b0, en, hold, stop, drift, fb, phase, vdd, vss);
    inout vctrl, b3, b2, b1, b0, en, hold, stop, drift, fb, phase, vdd, vss;
    electrical vctrl, b3, b2, b1, b0, en, hold, stop, drift, fb, phase, vdd, vss;

    // Frequency of each band at VMID
    parameter real f0 = 6.73e9 from (0:inf);
    parameter real f1 = 6.80e9 from (0:inf);
    parameter real f2 = 6.87e9 from (0:inf);
    parameter real f3 = 6.94e9 from (0:inf);
    parameter real f4 = 7.01e9 from (0:inf);
    parameter real f5 = 7.08e9 from (0:inf);
    parameter real f6 = 7.15e9 from (0:inf);
    parameter real f7 = 7.23e9 from (0:inf);
    parameter real f8 = 7.31e9 from (0:inf);
    parameter real f9 = 7.39e9 from (0:inf);
    parameter real f10 = 7.47e9 from (0:inf);
    parameter real f11 = 7.55e9 from (0:inf);
    parameter real f12 = 7.63e9 from (0:inf);
    parameter real f13 = 7.71e9 from (0:inf);
    parameter real f14 = 7.79e9 from (0:inf);
    parameter real f15 = 7.88e9 from (0:inf);
    parameter real vmid = 0.6;

    // Tuning curve about VMID of the band whose curve was measured
    parameter real fit_freq = 7.47e9 from (0:inf);
    parameter real gain = 400e6;
    parameter real curve = 0;

    // Divider, its delay and its output edge
    parameter real division = 32 from (0:inf);
    parameter real delay = 0 from [0:inf);
    parameter real rise = 30e-12 from (0:inf);
    parameter real rout = 100 from (0:inf);

    // Varactor load on the control line
    parameter real cload = 300e-15 from [0:inf);

    // The phase node carries FB cycles as volts. Its charge scale keeps the
    // current small, so an .ic holds the node during the operating point.
    parameter real cstate = 1e-12 from (0:inf);

    real threshold, code, fmid, offset, scale, freq, fdiv, run, sharpness, level, to_edge, to_rise;

    analog begin
        threshold = 0.5*V(vdd, vss);

        // Band code from the four logic inputs
        code = 8*(V(b3, vss) > threshold) + 4*(V(b2, vss) > threshold)
             + 2*(V(b1, vss) > threshold) + (V(b0, vss) > threshold);
        case (code)
            0: fmid = f0;
            1: fmid = f1;
            2: fmid = f2;
            3: fmid = f3;
            4: fmid = f4;
            5: fmid = f5;
            6: fmid = f6;
            7: fmid = f7;
            8: fmid = f8;
            9: fmid = f9;
            10: fmid = f10;
            11: fmid = f11;
            12: fmid = f12;
            13: fmid = f13;
            14: fmid = f14;
            default: fmid = f15;
        endcase

        // Move the measured curve to this band. The varactor's share of the
        // tank scales as the square of the frequency, so its relative gain does too.
        offset = V(vctrl, vss) - vmid;
        scale = (fmid/fit_freq)*(fmid/fit_freq);
        freq = fmid*(1 + scale*(gain*offset + curve*offset*offset)/fit_freq);

        // Apply the drift, or replace everything with the held frequency (V = GHz)
        freq = freq*(1 + V(drift, vss));
        if (V(hold, vss) > 0.5)
            freq = 1e9*V(hold, vss);
        freq = max(freq, 1e6);
        fdiv = freq/division;

        // Disabled or stopped: phase held and FB low
        run = (V(en, vss) > threshold) && (V(stop, vss) < threshold);

        // Integrate the divided frequency
        I(phase, vss) <+ cstate*ddt(V(phase, vss)) - run*cstate*fdiv;

        // FB rises a divider delay after each whole cycle and falls half-way
        sharpness = 1.386/(2*`M_PI*rise*fdiv);
        level = run*threshold*(1 + tanh(sharpness*sin(2*`M_PI*(V(phase, vss) - delay*fdiv))));
        I(fb, vss) <+ (V(fb, vss) - level)/rout;

        // Step finely through each FB edge, so that the detector sees it on
        // time. The bound halves the time to the next edge on each step, so no
        // step can jump over it. The detector's bridge reads a rising edge at
        // the first step past it, so the last step before a rising edge is
        // 0.1 ps: at 2 ps the error of each edge wandered by a picosecond,
        // which a small phase step cannot tell from the loop's response.
        to_edge = 2*(V(phase, vss) - delay*fdiv);
        to_edge = abs(to_edge - floor(to_edge + 0.5))/(2*fdiv);
        to_rise = V(phase, vss) - delay*fdiv;
        to_rise = abs(to_rise - floor(to_rise + 0.5))/fdiv;
        if (run)
            $bound_step(min(max(rise/15, 0.5*to_edge), max(rise/300, 0.5*to_rise)));

        // Varactor charge
        I(vctrl, vss) <+ cload*ddt(V(vctrl, vss));
    end
endmodule
