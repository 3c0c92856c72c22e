// Cycle-averaged model of the babtrack envelope-tracking supply modulator.

`include "constants.vams"
`include "disciplines.vams"

module babtrack(env, out, sw, avdd, pvdd, vss, ripple, fsw);
    inout env, out, sw, avdd, pvdd, vss, ripple, fsw;
    electrical env, out, sw, avdd, pvdd, vss, ripple, fsw;
    electrical follow, slope, iamp;

    branch (sw, vss) switcher;

    // LINEAR AMPLIFIER
    parameter real f0 = 140e6 from (0:inf);          // closed-loop pole pair, Hz
    parameter real q = 0.7 from (0:inf);
    parameter real vmid = 1.6;                       // centre of the static transfer
    parameter real c0 = 0.0;                         // out - env = c0 + c1 x + c2 x^2 + c3 x^3
    parameter real c1 = 0.0;
    parameter real c2 = 0.0;
    parameter real c3 = 0.0;
    parameter real rout = 0.05 from (0:inf);         // Zout = rout + s leq
    // L_eq at 0.8, 1.6 and 2.4 V: the rms over the coil's triangle, and the value at
    // its ends
    parameter real leq_low = 11e-9 from [0:inf);
    parameter real leq_mid = 11e-9 from [0:inf);
    parameter real leq_high = 11e-9 from [0:inf);
    parameter real leq_edge_low = 7e-9 from [0:inf);
    parameter real leq_edge_mid = 7e-9 from [0:inf);
    parameter real leq_edge_high = 7e-9 from [0:inf);
    parameter real isource = 0.3 from (0:inf);       // output current limits, A
    parameter real isink = 0.3 from (0:inf);
    parameter real iq = 6.6e-3 from [0:inf);         // avdd current with no load

    // CURRENT LOOP
    // Hysteresis and centre are referred to the amplifier's output current. The
    // delays run from a threshold crossing to the sw edge that it causes (sampler,
    // comparator, drivers and dead time), at 0.8, 1.6 and 2.4 V.
    parameter real ihalf = 8e-3 from (0:inf);
    parameter real icentre = 0.0;
    parameter real delay_rise_low = 6e-9 from [0:inf);
    parameter real delay_rise_mid = 6e-9 from [0:inf);
    parameter real delay_rise_high = 6e-9 from [0:inf);
    parameter real delay_fall_low = 6e-9 from [0:inf);
    parameter real delay_fall_mid = 6e-9 from [0:inf);
    parameter real delay_fall_high = 6e-9 from [0:inf);

    // SWITCHES
    parameter real rp = 0.8 from [0:inf);
    parameter real rn = 0.7 from [0:inf);
    parameter real qgate = 1e-9 from [0:inf);        // pvdd charge per period of drivers and gates
    parameter real tedge = 2e-9 from (0:inf);        // sw edge time
    parameter real tbody = 1e-9 from [0:inf);        // body-diode time per period
    parameter real vbody = 0.8 from [0:inf);

    // BOARD
    parameter real lcoil = 2.2e-6 from (0:inf);
    parameter real rcoil = 0.2 from [0:inf);
    parameter real rpar = 1119 from (0:inf);

    real vdd, vout, x, vstatic, level;
    real delay_rise, delay_fall, leq, leq_edge, step;
    real ilin, iout, half, isrc, isnk;
    real icoil, rise, fall, dcurrent, period, frequency, duty;
    real tau, centre, vcontrol, vhigh, vlow, vswitch, dswitch;
    real square, spike, triangle;

    analog function real clamp;
        input value, low, high;
        real value, low, high;
        clamp = value < low ? low : (value > high ? high : value);
    endfunction

    // Parabola through the values at 0.8, 1.6 and 2.4 V
    analog function real by_level;
        input v, low, mid, high;
        real v, low, mid, high;
        by_level = low * (v - 1.6) * (v - 2.4) / 1.28 - mid * (v - 0.8) * (v - 2.4) / 0.64
            + high * (v - 0.8) * (v - 1.6) / 1.28;
    endfunction

    // Positive part of a triangle of peak-to-peak span about mean, averaged
    analog function real positive_mean;
        input mean, span;
        real mean, span, a;
        begin
            a = span / 2;
            if (mean >= a)
                positive_mean = mean;
            else if (mean <= -a)
                positive_mean = 0;
            else
                positive_mean = (mean + a) * (mean + a) / (4 * a);
        end
    endfunction

    analog begin
        vdd = V(pvdd, vss);
        vout = V(out, vss);

        // BLOCK FIGURES AT THE OUTPUT LEVEL
        level = clamp(vout, 0.8, 2.4);
        delay_rise = by_level(level, delay_rise_low, delay_rise_mid, delay_rise_high);
        delay_fall = by_level(level, delay_fall_low, delay_fall_mid, delay_fall_high);
        leq = by_level(level, leq_low, leq_mid, leq_high);
        leq_edge = by_level(level, leq_edge_low, leq_edge_mid, leq_edge_high);

        // STATIC TRANSFER AND POLE PAIR
        // follow'' = w0^2 (vstatic - follow) - (w0 / q) follow', with slope = follow' / w0
        x = V(env, vss) - vmid;
        vstatic = V(env, vss) + c0 + x * (c1 + x * (c2 + x * c3));
        I(follow, vss) <+ ddt(V(follow, vss)) / (`M_TWO_PI * f0) - V(slope, vss);
        I(slope, vss) <+ ddt(V(slope, vss)) / (`M_TWO_PI * f0);
        I(slope, vss) <+ V(follow, vss) + V(slope, vss) / q - vstatic;

        // OUTPUT IMPEDANCE
        // V(iamp) is the amplifier's current in amperes: leq di/dt = follow - out - rout i
        I(iamp, vss) <+ leq * ddt(V(iamp, vss));
        I(iamp, vss) <+ V(out, follow) + rout * V(iamp, vss);
        ilin = V(iamp, vss);
        iout = clamp(ilin, -isink, isource);

        // COIL CURRENT AND SLOPES
        icoil = -I(switcher);
        rise = max(vdd - vout - (rp + rcoil) * icoil, 0.05) / lcoil;
        fall = max(vout + (rn + rcoil) * icoil, 0.05) / lcoil;

        // SWITCHING FREQUENCY
        // The window is overshot by each delay on the slope that it ends, and each sw
        // edge steps the parallel resistance's current by vdd / rpar against the travel.
        step = vdd / rpar;
        dcurrent = max(2 * ihalf + delay_rise * fall + delay_fall * rise - step, 1e-4);
        period = dcurrent / rise + dcurrent / fall;
        frequency = 1 / period;
        duty = fall / (rise + fall);

        // CURRENT LOOP
        // The overshoots and the steps move the amplifier's mean current off the
        // window's centre.
        centre = icentre + (delay_rise * fall - delay_fall * rise) / 2 + step * (1 - 2 * duty) / 2;
        tau = (delay_rise + delay_fall) / 2 + lcoil * 2 * ihalf / max(vdd, 0.1);
        vcontrol = vout + rcoil * icoil + lcoil * (iout - centre) / tau;
        vhigh = vdd - rp * icoil - tbody * frequency * vbody;
        vlow = -rn * icoil - tbody * frequency * vbody;
        vswitch = clamp(vcontrol, vlow, vhigh);
        V(switcher) <+ vswitch;
        dswitch = (vswitch + rn * icoil + tbody * frequency * vbody) / max(vdd - (rp - rn) * icoil, 0.1);

        // AMPLIFIER SUPPLY
        // The amplifier carries the coil's triangle, and avdd supplies its positive half.
        half = positive_mean(iout, dcurrent);
        isrc = half;
        isnk = half - iout;
        I(avdd, out) <+ isrc;
        I(out, vss) <+ isnk;
        I(avdd, vss) <+ iq;

        // SWITCHER SUPPLY
        // Conduction of the coil's triangle, the gate charge and the square wave
        // across the coil's parallel resistance come from pvdd.
        I(pvdd, vss) <+ dswitch * icoil;
        I(pvdd, vss) <+ (duty * rp + (1 - duty) * rn) * dcurrent * dcurrent / 12 / max(vdd, 0.1);
        I(pvdd, vss) <+ qgate * frequency;
        I(pvdd, vss) <+ duty * (1 - duty) * vdd / rpar;

        // RIPPLE ESTIMATE
        // Square part from leq and the coil slopes, edge spike from the step of the
        // parallel resistance's current over one edge, where the triangle turns,
        // triangle from rout.
        square = vdd * leq / lcoil * sqrt(duty * (1 - duty));
        spike = leq_edge * vdd / rpar / tedge * sqrt(2 * tedge * frequency);
        triangle = rout * dcurrent / sqrt(12);
        V(ripple, vss) <+ sqrt(square * square + spike * spike + triangle * triangle);
        V(fsw, vss) <+ frequency * 1e-6;
    end
endmodule
