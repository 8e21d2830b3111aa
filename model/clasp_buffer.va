`include "disciplines.vams"
`include "constants.vams"

module clasp_buffer(vdd, vss, ibias, thr, sense, line, trim, strobe, c5, c4, c3, c2, c1, c0, cmp);
    inout vdd, vss, ibias, thr, sense, line, trim, strobe, c5, c4, c3, c2, c1, c0, cmp;
    electrical vdd, vss, ibias, thr, sense, line, trim, strobe, c5, c4, c3, c2, c1, c0, cmp;
    electrical stage, pole, coupling, feed, feed_out, hold;

    // The defaults are the fit at tt of the model bench, which sets every one of them at each corner.

    // loop gain, fitted to the series-injection loop run
    parameter real a0 = 12254.4 from (1:inf);
    parameter real fp1 = 2277.33 from (0:inf);
    parameter real fp2 = 42.5404e6 from (0:inf);

    // offset midway between codes -1 and 0, and the dac weights, from the static trim table
    parameter real vos = -5.27554e-6;
    parameter real trim_lsb = 0.484823e-3 from (0:inf);
    parameter real trim_msb = 15.5052e-3 from (0:inf);
    parameter real trim_half = 0.242411e-3 from [0:inf);

    // supply rejection, from the rejection sweep: input-referred coupling and a feed onto the output
    parameter real psrr_dc_db = 89.1821 from (0:inf);
    parameter real psrr_rise = 1070.72 from (0:inf);
    parameter real psrr_level = 118.933e3 from (0:inf);
    parameter real feed_gain = 0.342255 from [0:inf);
    parameter real feed_peak = 8.3632e6 from (0:inf);
    parameter real vdd_fit = 1.2 from (0:inf);

    // output levels in trim mode and current limits with the line forced
    parameter real drop_high = 22.1112e-3 from [0:inf);
    parameter real drop_low = 9.09098e-6 from [0:inf);
    parameter real isource = 2.39234e-3 from (0:inf);
    parameter real isink = 0.123871e-3 from (0:inf);

    // fixed
    parameter real gout = 1.0 from (0:inf);
    parameter real rbias = 50.0e3 from (0:inf);
    parameter real vlogic = 20.0e-3 from (0:inf);
    parameter real vknee = 1.0e-3 from (0:inf);
    parameter real vdecide = 0.1e-3 from (0:inf);
    parameter real ttrack = 1.0e-9 from (0:inf);
    parameter real thold = 1.0 from (0:inf);

    real supply, b5, b4, b3, b2, b1, b0, mode, clocked;
    real correction, feedback, ripple, error;
    real top, bottom, excess, drive, current, decision;

    analog function real level;
        input x, half, width;
        real x, half, width;
        begin
            level = 0.5 * (1.0 + tanh((x - half) / width));
        end
    endfunction

    // smooth max(x, 0) with a knee of width w
    analog function real softplus;
        input x, w;
        real x, w;
        begin
            if (x > 40.0 * w)
                softplus = x;
            else
                softplus = w * ln(1.0 + exp(x / w));
        end
    endfunction

    analog begin
        supply = V(vdd, vss);

        // code pins, trim and strobe against vdd/2
        b5 = level(V(c5, vss), supply / 2.0, vlogic);
        b4 = level(V(c4, vss), supply / 2.0, vlogic);
        b3 = level(V(c3, vss), supply / 2.0, vlogic);
        b2 = level(V(c2, vss), supply / 2.0, vlogic);
        b1 = level(V(c1, vss), supply / 2.0, vlogic);
        b0 = level(V(c0, vss), supply / 2.0, vlogic);
        mode = level(V(trim, vss), supply / 2.0, vlogic);
        clocked = level(V(strobe, vss), supply / 2.0, vlogic);

        // trim dac about code -1/2, with the trim-only half step
        correction = trim_lsb * (16.0 * b4 + 8.0 * b3 + 4.0 * b2 + 2.0 * b1 + b0 - 15.5)
                     - trim_msb * (b5 - 0.5) - mode * trim_half;

        // trim mode moves inn from sense to thr
        feedback = V(sense, vss) + mode * (V(thr, vss) - V(sense, vss));

        // supply rejection: flat at dc, rising from psrr_rise, level again from psrr_level
        ripple = supply - vdd_fit;
        I(coupling, vss) <+ 1.0e-6 * (V(coupling, vss) - ripple - ddt(ripple) / (`M_TWO_PI * psrr_rise));
        I(coupling, vss) <+ 1.0e-6 * ddt(V(coupling, vss)) / (`M_TWO_PI * psrr_level);
        error = V(thr, vss) - feedback + vos - correction + V(coupling, vss) / pow(10.0, psrr_dc_db / 20.0);

        // band-pass feed from vdd onto the output, outside the loop's input
        I(feed, vss) <+ 1.0e-6 * (V(feed, vss) - ddt(ripple) / (`M_TWO_PI * feed_peak));
        I(feed, vss) <+ 1.0e-6 * ddt(V(feed, vss)) / (`M_TWO_PI * feed_peak);
        I(feed_out, vss) <+ 1.0e-6 * (V(feed_out, vss) - V(feed, vss));
        I(feed_out, vss) <+ 1.0e-6 * ddt(V(feed_out, vss)) / (`M_TWO_PI * feed_peak);

        // dominant pole, clipped at the output levels
        top = supply - drop_high;
        bottom = drop_low;
        excess = softplus(V(stage, vss) - top, vknee) - softplus(bottom - V(stage, vss), vknee);
        I(stage, vss) <+ 1.0e-6 * (V(stage, vss) - a0 * error);
        I(stage, vss) <+ 1.0e-6 * ddt(V(stage, vss)) / (`M_TWO_PI * fp1);
        I(stage, vss) <+ 1.0 * excess;

        // non-dominant pole
        I(pole, vss) <+ 1.0e-6 * (V(pole, vss) - V(stage, vss));
        I(pole, vss) <+ 1.0e-6 * ddt(V(pole, vss)) / (`M_TWO_PI * fp2);

        // class-ab output with source and sink limits
        drive = gout * (V(pole, vss) + feed_gain * V(feed_out, vss) - V(line, vss));
        if (drive > 0.0)
            current = isource * tanh(drive / isource);
        else
            current = isink * tanh(drive / isink);
        I(vdd, line) <+ 0.5 * (current + sqrt(current * current + 1.0e-18));
        I(line, vss) <+ 0.5 * (sqrt(current * current + 1.0e-18) - current);

        // latch: tracks line against thr while strobe is high, holds otherwise
        decision = supply * level(V(line, vss) - V(thr, vss), 0.0, vdecide);
        I(hold, vss) <+ 1.0e-12 * ddt(V(hold, vss));
        I(hold, vss) <+ 1.0e-12 * (clocked / ttrack + 1.0 / thold) * (V(hold, vss) - decision);
        V(cmp, vss) <+ V(hold, vss);

        I(ibias, vss) <+ V(ibias, vss) / rbias;
    end
endmodule
