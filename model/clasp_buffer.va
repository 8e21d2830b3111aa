`include "disciplines.vams"
`include "constants.vams"

module clasp_buffer(vdd, vss, ibias, thr, sense, line, trim, strobe, c5, c4, c3, c2, c1, c0, n5, n4, n3, n2, n1, n0, cmp);
    inout vdd, vss, ibias, thr, sense, line, trim, strobe, c5, c4, c3, c2, c1, c0, n5, n4, n3, n2, n1, n0, cmp;
    electrical vdd, vss, ibias, thr, sense, line, trim, strobe, c5, c4, c3, c2, c1, c0, n5, n4, n3, n2, n1, n0, cmp;
    electrical stage, pole, coupling, feed, feed_out, hold;

    // The defaults are the fit at tt of the model bench, which sets every one of them at each corner.

    // loop gain with the pmos pair alone, fitted to the series-injection loop run
    parameter real a0 = 12253.0 from (1:inf);
    parameter real fp1 = 2057.07 from (0:inf);
    parameter real fp2 = 44.1232e6 from (0:inf);

    // offsets midway between codes -1 and 0, and the dac weights: the pmos pair's from the static trim
    // table at 0.275 V, the nmos pair's from the hand-over sweep's table at 0.8 V
    parameter real vos = -5.05732e-6;
    parameter real trim_lsb = 0.486314e-3 from (0:inf);
    parameter real trim_msb = 15.5515e-3 from (0:inf);
    parameter real trim_half = 0.243157e-3 from [0:inf);
    parameter real vos_n = -33.7911e-6;
    parameter real trim_lsb_n = 0.480706e-3 from (0:inf);
    parameter real trim_msb_n = 15.3729e-3 from (0:inf);
    parameter real trim_half_n = 0.240353e-3 from [0:inf);

    // pmos pair's share of gm against thr, and the gm of the nmos pair alone against the pmos pair's,
    // from the hand-over sweep
    parameter real handover_mid = 0.452525 from (0:inf);
    parameter real handover_width = 36.2343e-3 from (0:inf);
    parameter real gm_ratio = 1.02673 from (0:inf);

    // supply rejection, from the rejection sweep: input-referred coupling and a feed onto the output
    parameter real psrr_dc_db = 89.4142 from (0:inf);
    parameter real psrr_rise = 1040.22 from (0:inf);
    parameter real psrr_level = 126.378e3 from (0:inf);
    parameter real feed_gain = 0.319382 from [0:inf);
    parameter real feed_peak = 7.58136e6 from (0:inf);
    parameter real vdd_fit = 1.2 from (0:inf);

    // output levels in trim mode and current limits with the line forced
    parameter real drop_high = 22.1201e-3 from [0:inf);
    parameter real drop_low = 9.13532e-6 from [0:inf);
    parameter real isource = 2.39234e-3 from (0:inf);
    parameter real isink = 0.12387e-3 from (0:inf);

    // fixed
    parameter real gout = 1.0 from (0:inf);
    parameter real rbias = 50.0e3 from (0:inf);
    parameter real vlogic = 20.0e-3 from (0:inf);
    parameter real vknee = 1.0e-3 from (0:inf);
    parameter real vdecide = 0.1e-3 from (0:inf);
    parameter real ttrack = 1.0e-9 from (0:inf);
    parameter real thold = 1.0 from (0:inf);

    real supply, b5, b4, b3, b2, b1, b0, bn5, bn4, bn3, bn2, bn1, bn0, mode, clocked;
    real share, gain, offset, correction, correction_n, feedback, ripple, error;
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
        bn5 = level(V(n5, vss), supply / 2.0, vlogic);
        bn4 = level(V(n4, vss), supply / 2.0, vlogic);
        bn3 = level(V(n3, vss), supply / 2.0, vlogic);
        bn2 = level(V(n2, vss), supply / 2.0, vlogic);
        bn1 = level(V(n1, vss), supply / 2.0, vlogic);
        bn0 = level(V(n0, vss), supply / 2.0, vlogic);
        mode = level(V(trim, vss), supply / 2.0, vlogic);
        clocked = level(V(strobe, vss), supply / 2.0, vlogic);

        // both dacs about code -1/2, each with the trim-only half step
        correction = trim_lsb * (16.0 * b4 + 8.0 * b3 + 4.0 * b2 + 2.0 * b1 + b0 - 15.5)
                     - trim_msb * (b5 - 0.5) - mode * trim_half;
        correction_n = trim_lsb_n * (16.0 * bn4 + 8.0 * bn3 + 4.0 * bn2 + 2.0 * bn1 + bn0 - 15.5)
                       - trim_msb_n * (bn5 - 0.5) - mode * trim_half_n;

        // each pair's offset and dac count by that pair's share of gm, and the loop gain follows the sum
        share = 0.5 * (1.0 - tanh((V(thr, vss) - handover_mid) / (2.0 * handover_width)));
        offset = share * (vos - correction) + (1.0 - share) * (vos_n - correction_n);
        gain = a0 * (share + gm_ratio * (1.0 - share));

        // trim mode moves inn from sense to thr
        feedback = V(sense, vss) + mode * (V(thr, vss) - V(sense, vss));

        // supply rejection: flat at dc, rising from psrr_rise, level again from psrr_level
        ripple = supply - vdd_fit;
        I(coupling, vss) <+ 1.0e-6 * (V(coupling, vss) - ripple - ddt(ripple) / (`M_TWO_PI * psrr_rise));
        I(coupling, vss) <+ 1.0e-6 * ddt(V(coupling, vss)) / (`M_TWO_PI * psrr_level);
        error = V(thr, vss) - feedback + offset + V(coupling, vss) / pow(10.0, psrr_dc_db / 20.0);

        // band-pass feed from vdd onto the output, outside the loop's input
        I(feed, vss) <+ 1.0e-6 * (V(feed, vss) - ddt(ripple) / (`M_TWO_PI * feed_peak));
        I(feed, vss) <+ 1.0e-6 * ddt(V(feed, vss)) / (`M_TWO_PI * feed_peak);
        I(feed_out, vss) <+ 1.0e-6 * (V(feed_out, vss) - V(feed, vss));
        I(feed_out, vss) <+ 1.0e-6 * ddt(V(feed_out, vss)) / (`M_TWO_PI * feed_peak);

        // dominant pole, clipped at the output levels
        top = supply - drop_high;
        bottom = drop_low;
        excess = softplus(V(stage, vss) - top, vknee) - softplus(bottom - V(stage, vss), vknee);
        I(stage, vss) <+ 1.0e-6 * (V(stage, vss) - gain * error);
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
