// boostif behavioural model

`include "disciplines.vams"
`include "constants.vams"

// Logic level of a control input, sensed around half the logic supply
`define level(pin) (0.5 * (1.0 + tanh((V(pin, vss) - 0.5 * V(vddd, vss)) / vsense)))

module boostif_model(vdd, vddd, vss, iref, inp, inn, outp, outn,
                     sel0, sel1, sel2, sel3, sel4, sel5, sel6, sel7,
                     sel8, sel9, sel10, sel11, sel12, sel13, sel14, sel15,
                     mag0, mag1, mag2, mag3, mag4, sign);
    inout vdd, vddd, vss, iref, inp, inn, outp, outn;
    inout sel0, sel1, sel2, sel3, sel4, sel5, sel6, sel7;
    inout sel8, sel9, sel10, sel11, sel12, sel13, sel14, sel15;
    inout mag0, mag1, mag2, mag3, mag4, sign;
    electrical vdd, vddd, vss, iref, inp, inn, outp, outn;
    electrical sel0, sel1, sel2, sel3, sel4, sel5, sel6, sel7;
    electrical sel8, sel9, sel10, sel11, sel12, sel13, sel14, sel15;
    electrical mag0, mag1, mag2, mag3, mag4, sign;

    // Stage states, in volts against vss
    electrical z1, s1, th, bus, z2, s2, z3, s3;

    // The subcircuit in boostif_model.spice sets every parameter; the defaults here are round values.

    // Gain, in dB at DC
    parameter real gain0_db = 26.0;
    parameter real g1_db = 10.5;
    parameter real g2_db = 12.5;

    // Attenuation of each code against code 0
    parameter real att1_db = 1.0;
    parameter real att2_db = 2.0;
    parameter real att3_db = 3.0;
    parameter real att4_db = 4.0;
    parameter real att5_db = 5.0;
    parameter real att6_db = 6.0;
    parameter real att7_db = 7.0;
    parameter real att8_db = 8.0;
    parameter real att9_db = 9.0;
    parameter real att10_db = 10.0;
    parameter real att11_db = 11.0;
    parameter real att12_db = 12.0;
    parameter real att13_db = 13.0;
    parameter real att14_db = 14.0;
    parameter real att15_db = 15.0;

    // Poles and peaking zeros
    parameter real z1_hz = 2.5e9 from (0:inf);
    parameter real p1_hz = 1.5e9 from (0:inf);
    parameter real p1b_hz = 6.0e9 from (0:inf);
    parameter real pbus_hz = 2.5e9 from (0:inf);
    parameter real z2_hz = 0.6e9 from (0:inf);
    parameter real pz2_hz = 1.2e9 from (0:inf);
    parameter real p2_hz = 4.0e9 from (0:inf);
    parameter real z3_hz = 8.0e9 from (0:inf);
    parameter real pz3_hz = 10.0e9 from (0:inf);
    parameter real p3_hz = 10.0e9 from (0:inf);

    // Self-heating droop: the DC gain lies droop_db above the plateau, falling through a pole
    // at droop_hz; a negative droop is a rise
    parameter real droop_db = 1.5 from (-20:20);
    parameter real droop_hz = 11.5e6 from (0:inf);

    // Conditions of the fit, and the terms that move the gain, droop, side current and poles
    // away from them: per kelvin, per square kelvin, per volt of supply, per volt of input
    // common mode. The droop pole moves with the droop, about a fixed thermal zero. The
    // temperature is the simulator's; the supply and input common mode are given as vdd_op and
    // vcm_op, because a model that sensed its own pins stalled the logic cosimulation's
    // transient. Zero takes the fitted value.
    parameter real tnom = 27.0;
    parameter real vdd_nom = 2.5 from (0:inf);
    parameter real vcm_nom = 1.8 from (0:inf);
    parameter real vdd_op = 0.0 from [0:inf);
    parameter real vcm_op = 0.0 from [0:inf);
    parameter real gain_tc1 = 0.0;
    parameter real gain_tc2 = 0.0;
    parameter real gain_vdd = 0.0;
    parameter real gain_vcm = 0.0;
    parameter real droop_tc1 = 0.0;
    parameter real droop_tc2 = 0.0;
    parameter real droop_vdd = 0.0;
    parameter real droop_vcm = 0.0;
    parameter real i3_tc1 = 0.0;
    parameter real i3_tc2 = 0.0;
    parameter real i3_vdd = 0.0;
    parameter real pole1_tc1 = 0.0;
    parameter real pole1_tc2 = 0.0;
    parameter real pole1_vdd = 0.0;
    parameter real pole1_vcm = 0.0;
    parameter real poleb_tc1 = 0.0;
    parameter real poleb_tc2 = 0.0;
    parameter real poleb_vdd = 0.0;
    parameter real poleb_vcm = 0.0;
    parameter real pole2_tc1 = 0.0;
    parameter real pole2_tc2 = 0.0;
    parameter real pole2_vdd = 0.0;
    parameter real pole2_vcm = 0.0;
    parameter real pole3_tc1 = 0.0;
    parameter real pole3_tc2 = 0.0;
    parameter real pole3_vdd = 0.0;
    parameter real pole3_vcm = 0.0;

    // Output pair: side current, degeneration over the device slope, back-termination, wire load
    parameter real i3 = 3.8e-3 from (0:inf);
    parameter real deg3 = 2.0 from [0:10];
    parameter real rout = 50.0 from (0:inf);
    parameter real cout = 30e-15 from [0:inf);

    // Offset and trim at 27 C, with relative slopes per kelvin
    parameter real vos = 0.0;
    parameter real vos_tc = 0.0;
    parameter real trim_lsb = 1.0e-3;
    parameter real trim_tc = 0.0;

    // Supply current, input resistance, reference pin
    parameter real idd = 18.8e-3 from [0:inf);
    parameter real rin = 20e3 from (0:inf);
    parameter real viref = 0.9;
    parameter real riref = 2e3 from (0:inf);

    // Width of the logic threshold
    parameter real vsense = 0.05 from (0:inf);

    real b0, b1, b2, b3, b4, b5, b6, b7, b8, b9, b10, b11, b12, b13, b14, b15;
    real k0, k1, k2, k3, k4, k5, k6, k7, k8, k9, k10, k11, k12, k13, k14, k15;
    real valid, att_db, polarity, magnitude, celsius;
    real offset, g3_db, zside, gm3, limit, drive, steer, swing;
    real dtemp, dvdd, dvcm, gain_db, droop, droop_pole, side, scale1, scaleb, scale2, scale3;
    integer step;

    analog begin
        celsius = $temperature - `P_CELSIUS0;

        // Move the fitted values to the present temperature, supply and input common mode
        dtemp = celsius - tnom;
        dvdd = vdd_op > 0.0 ? min(max(vdd_op - vdd_nom, -0.5), 0.5) : 0.0;
        dvcm = vcm_op > 0.0 ? min(max(vcm_op - vcm_nom, -0.3), 0.3) : 0.0;
        gain_db = gain0_db + gain_tc1 * dtemp + gain_tc2 * dtemp * dtemp + gain_vdd * dvdd + gain_vcm * dvcm;
        droop = droop_db + droop_tc1 * dtemp + droop_tc2 * dtemp * dtemp + droop_vdd * dvdd + droop_vcm * dvcm;
        droop_pole = droop_hz * pow(10.0, (droop_db - droop) / 20.0);
        side = i3 * exp(i3_tc1 * dtemp + i3_tc2 * dtemp * dtemp + i3_vdd * dvdd);
        scale1 = exp(pole1_tc1 * dtemp + pole1_tc2 * dtemp * dtemp + pole1_vdd * dvdd + pole1_vcm * dvcm);
        scaleb = exp(poleb_tc1 * dtemp + poleb_tc2 * dtemp * dtemp + poleb_vdd * dvdd + poleb_vcm * dvcm);
        scale2 = exp(pole2_tc1 * dtemp + pole2_tc2 * dtemp * dtemp + pole2_vdd * dvdd + pole2_vcm * dvcm);
        scale3 = exp(pole3_tc1 * dtemp + pole3_tc2 * dtemp * dtemp + pole3_vdd * dvdd + pole3_vcm * dvcm);

        // Decode the taps; sel15 is active low
        b0 = `level(sel0);
        b1 = `level(sel1);
        b2 = `level(sel2);
        b3 = `level(sel3);
        b4 = `level(sel4);
        b5 = `level(sel5);
        b6 = `level(sel6);
        b7 = `level(sel7);
        b8 = `level(sel8);
        b9 = `level(sel9);
        b10 = `level(sel10);
        b11 = `level(sel11);
        b12 = `level(sel12);
        b13 = `level(sel13);
        b14 = `level(sel14);
        b15 = 1.0 - `level(sel15);

        // Weight each tap by its being the only one on
        k0 = b0 * (1-b1) * (1-b2) * (1-b3) * (1-b4) * (1-b5) * (1-b6) * (1-b7) * (1-b8) * (1-b9) * (1-b10) * (1-b11) * (1-b12) * (1-b13) * (1-b14) * (1-b15);
        k1 = (1-b0) * b1 * (1-b2) * (1-b3) * (1-b4) * (1-b5) * (1-b6) * (1-b7) * (1-b8) * (1-b9) * (1-b10) * (1-b11) * (1-b12) * (1-b13) * (1-b14) * (1-b15);
        k2 = (1-b0) * (1-b1) * b2 * (1-b3) * (1-b4) * (1-b5) * (1-b6) * (1-b7) * (1-b8) * (1-b9) * (1-b10) * (1-b11) * (1-b12) * (1-b13) * (1-b14) * (1-b15);
        k3 = (1-b0) * (1-b1) * (1-b2) * b3 * (1-b4) * (1-b5) * (1-b6) * (1-b7) * (1-b8) * (1-b9) * (1-b10) * (1-b11) * (1-b12) * (1-b13) * (1-b14) * (1-b15);
        k4 = (1-b0) * (1-b1) * (1-b2) * (1-b3) * b4 * (1-b5) * (1-b6) * (1-b7) * (1-b8) * (1-b9) * (1-b10) * (1-b11) * (1-b12) * (1-b13) * (1-b14) * (1-b15);
        k5 = (1-b0) * (1-b1) * (1-b2) * (1-b3) * (1-b4) * b5 * (1-b6) * (1-b7) * (1-b8) * (1-b9) * (1-b10) * (1-b11) * (1-b12) * (1-b13) * (1-b14) * (1-b15);
        k6 = (1-b0) * (1-b1) * (1-b2) * (1-b3) * (1-b4) * (1-b5) * b6 * (1-b7) * (1-b8) * (1-b9) * (1-b10) * (1-b11) * (1-b12) * (1-b13) * (1-b14) * (1-b15);
        k7 = (1-b0) * (1-b1) * (1-b2) * (1-b3) * (1-b4) * (1-b5) * (1-b6) * b7 * (1-b8) * (1-b9) * (1-b10) * (1-b11) * (1-b12) * (1-b13) * (1-b14) * (1-b15);
        k8 = (1-b0) * (1-b1) * (1-b2) * (1-b3) * (1-b4) * (1-b5) * (1-b6) * (1-b7) * b8 * (1-b9) * (1-b10) * (1-b11) * (1-b12) * (1-b13) * (1-b14) * (1-b15);
        k9 = (1-b0) * (1-b1) * (1-b2) * (1-b3) * (1-b4) * (1-b5) * (1-b6) * (1-b7) * (1-b8) * b9 * (1-b10) * (1-b11) * (1-b12) * (1-b13) * (1-b14) * (1-b15);
        k10 = (1-b0) * (1-b1) * (1-b2) * (1-b3) * (1-b4) * (1-b5) * (1-b6) * (1-b7) * (1-b8) * (1-b9) * b10 * (1-b11) * (1-b12) * (1-b13) * (1-b14) * (1-b15);
        k11 = (1-b0) * (1-b1) * (1-b2) * (1-b3) * (1-b4) * (1-b5) * (1-b6) * (1-b7) * (1-b8) * (1-b9) * (1-b10) * b11 * (1-b12) * (1-b13) * (1-b14) * (1-b15);
        k12 = (1-b0) * (1-b1) * (1-b2) * (1-b3) * (1-b4) * (1-b5) * (1-b6) * (1-b7) * (1-b8) * (1-b9) * (1-b10) * (1-b11) * b12 * (1-b13) * (1-b14) * (1-b15);
        k13 = (1-b0) * (1-b1) * (1-b2) * (1-b3) * (1-b4) * (1-b5) * (1-b6) * (1-b7) * (1-b8) * (1-b9) * (1-b10) * (1-b11) * (1-b12) * b13 * (1-b14) * (1-b15);
        k14 = (1-b0) * (1-b1) * (1-b2) * (1-b3) * (1-b4) * (1-b5) * (1-b6) * (1-b7) * (1-b8) * (1-b9) * (1-b10) * (1-b11) * (1-b12) * (1-b13) * b14 * (1-b15);
        k15 = (1-b0) * (1-b1) * (1-b2) * (1-b3) * (1-b4) * (1-b5) * (1-b6) * (1-b7) * (1-b8) * (1-b9) * (1-b10) * (1-b11) * (1-b12) * (1-b13) * (1-b14) * b15;

        // Take the least gain unless exactly one tap is on
        valid = k0 + k1 + k2 + k3 + k4 + k5 + k6 + k7 + k8 + k9 + k10 + k11 + k12 + k13 + k14 + k15;
        att_db = k1 * att1_db + k2 * att2_db + k3 * att3_db + k4 * att4_db + k5 * att5_db
               + k6 * att6_db + k7 * att7_db + k8 * att8_db + k9 * att9_db + k10 * att10_db
               + k11 * att11_db + k12 * att12_db + k13 * att13_db + k14 * att14_db
               + (k15 + 1.0 - valid) * att15_db;

        // Offset and trim; sign = 1 cancels a positive offset
        polarity = 2.0 * `level(sign) - 1.0;
        magnitude = `level(mag0) + 2.0 * `level(mag1) + 4.0 * `level(mag2) + 8.0 * `level(mag3) + 16.0 * `level(mag4);
        offset = vos * (1.0 + vos_tc * (celsius - 27.0))
               - polarity * magnitude * trim_lsb * (1.0 + trim_tc * (celsius - 27.0));

        // Load the input pins
        I(inp, inn) <+ V(inp, inn) / rin;

        // Input pair into the ladder, its load zero and two poles
        I(z1, vss) <+ V(z1, vss) + ddt(V(z1, vss)) / (`M_TWO_PI * scale1 * p1_hz)
                   - pow(10.0, g1_db / 20.0) * (V(inp, inn) + offset
                                                 + ddt(V(inp, inn)) / (`M_TWO_PI * scale1 * z1_hz));
        I(s1, vss) <+ V(s1, vss) - V(z1, vss) + ddt(V(s1, vss)) / (`M_TWO_PI * scale1 * p1b_hz);

        // Self-heating droop, a pole at droop_pole and a zero droop_db above it
        I(th, vss) <+ V(th, vss) + ddt(V(th, vss)) / (`M_TWO_PI * droop_pole)
                   - V(s1, vss) - ddt(V(s1, vss)) * pow(10.0, -droop / 20.0) / (`M_TWO_PI * droop_pole);

        // Tap and bus
        I(bus, vss) <+ V(bus, vss) - pow(10.0, -att_db / 20.0) * V(th, vss)
                    + ddt(V(bus, vss)) / (`M_TWO_PI * scaleb * pbus_hz);

        // Gain pair, peaking zero then load pole
        I(z2, vss) <+ V(z2, vss) + ddt(V(z2, vss)) / (`M_TWO_PI * scale2 * pz2_hz)
                   - pow(10.0, g2_db / 20.0) * (V(bus, vss) + ddt(V(bus, vss)) / (`M_TWO_PI * scale2 * z2_hz));
        I(s2, vss) <+ V(s2, vss) - V(z2, vss) + ddt(V(s2, vss)) / (`M_TWO_PI * scale2 * p2_hz);

        // Output pair drive, peaking zero then pole
        I(z3, vss) <+ V(z3, vss) + ddt(V(z3, vss)) / (`M_TWO_PI * scale3 * pz3_hz)
                   - V(s2, vss) - ddt(V(s2, vss)) / (`M_TWO_PI * scale3 * z3_hz);
        I(s3, vss) <+ V(s3, vss) - V(z3, vss) + ddt(V(s3, vss)) / (`M_TWO_PI * scale3 * p3_hz);

        // Degenerated output pair, steer = tanh((1 + deg3) drive - deg3 steer). Eight Newton
        // steps from the undegenerated curve converge for deg3 up to 10; a node for steer made
        // the operating point fail while the control inputs were still settling.
        g3_db = gain_db - g1_db - g2_db;
        zside = rout * 50.0 / (rout + 50.0);
        gm3 = pow(10.0, g3_db / 20.0) / zside;
        limit = 2.0 * side;
        drive = gm3 * V(s3, vss) / limit;
        steer = tanh(drive);
        for (step = 0; step < 8; step = step + 1) begin
            swing = tanh((1.0 + deg3) * drive - deg3 * steer);
            steer = steer - (steer - swing) / (1.0 + deg3 * (1.0 - swing * swing));
        end

        // Side currents into the 50 ohm back-terminations
        I(outp, vss) <+ side * (1.0 - steer);
        I(outn, vss) <+ side * (1.0 + steer);
        I(vdd, outp) <+ V(vdd, outp) / rout;
        I(vdd, outn) <+ V(vdd, outn) / rout;
        I(outp, vss) <+ ddt(cout * V(outp, vss));
        I(outn, vss) <+ ddt(cout * V(outn, vss));

        // Supply and reference pin
        I(vdd, vss) <+ idd - 2.0 * side;
        I(iref, vss) <+ V(iref, vss) / riref - viref / riref;
    end
endmodule
