`include "disciplines.vams"
`include "constants.vams"

// in and out carry the in-phase and quadrature parts of the port voltage at fdrive
module vband_pa_env(in_i, in_q, out_i, out_q, vcc, iref, vss);
    inout in_i, in_q, out_i, out_q, vcc, iref, vss;
    electrical in_i, in_q, out_i, out_q, vcc, iref, vss;

    parameter real r0 = 50.0 from (0:inf);

    // section 1: match_in, pre-driver, match_12
    parameter real gain_db1 = 7.0;
    parameter real psat_dbm1 = 10.0;
    parameter real smoothness1 = 2.0 from (0:inf);
    parameter real early_db1 = 0.0;
    parameter real pearly_dbm1 = 0.0;
    parameter real second_db1 = 0.0;
    parameter real psecond_dbm1 = 0.0;
    parameter real phase_deg1 = 0.0;
    parameter real alpha1 = 0.0;
    parameter real beta1 = 0.0 from [0:inf);
    parameter real iq1 = 3e-3 from [0:inf);
    parameter real idrive1 = 0.0 from [0:inf);
    parameter real pknee_dbm1 = 0.0;
    parameter real order_low1 = 1.0 from (0:inf);
    parameter real order_high1 = 0.5 from [0:inf);

    // section 2: driver, match_23
    parameter real gain_db2 = 9.0;
    parameter real psat_dbm2 = 10.0;
    parameter real smoothness2 = 2.0 from (0:inf);
    parameter real early_db2 = 0.0;
    parameter real pearly_dbm2 = 0.0;
    parameter real second_db2 = 0.0;
    parameter real psecond_dbm2 = 0.0;
    parameter real phase_deg2 = 0.0;
    parameter real alpha2 = 0.0;
    parameter real beta2 = 0.0 from [0:inf);
    parameter real iq2 = 6e-3 from [0:inf);
    parameter real idrive2 = 0.0 from [0:inf);
    parameter real pknee_dbm2 = 0.0;
    parameter real order_low2 = 1.0 from (0:inf);
    parameter real order_high2 = 0.5 from [0:inf);

    // section 3: output stage, match_out
    parameter real gain_db3 = 8.0;
    parameter real psat_dbm3 = 10.0;
    parameter real smoothness3 = 2.0 from (0:inf);
    parameter real early_db3 = 0.0;
    parameter real pearly_dbm3 = 0.0;
    parameter real second_db3 = 0.0;
    parameter real psecond_dbm3 = 0.0;
    parameter real phase_deg3 = 0.0;
    parameter real alpha3 = 0.0;
    parameter real beta3 = 0.0 from [0:inf);
    parameter real iq3 = 7e-3 from [0:inf);
    parameter real idrive3 = 0.0 from [0:inf);
    parameter real pknee_dbm3 = 0.0;
    parameter real order_low3 = 1.0 from (0:inf);
    parameter real order_high3 = 0.5 from [0:inf);

    // bias cell and reference, constant
    parameter real ibias = 1e-3 from [0:inf);
    parameter real viref = 1.6;

    real p0, p1, p2, g1, g2, g3, gain, theta, current;

    // gain step of step_db, half done at pstep_dbm in
    analog function real step;
        input pin, step_db, pstep_dbm;
        real pin, step_db, pstep_dbm;
        real ratio;
        begin
            ratio = pin / (1e-3 * pow(10, pstep_dbm / 10));
            step = 1 + (pow(10, step_db / 10) - 1) * ratio / (1 + ratio);
        end
    endfunction

    // Rapp saturation of the linear output, whose gain first takes two steps (the class-A current running
    // out, then the rectified base current raising the bias)
    analog function real rapp;
        input pin, gain_db, psat_dbm, smoothness, early_db, pearly_dbm, second_db, psecond_dbm;
        real pin, gain_db, psat_dbm, smoothness, early_db, pearly_dbm, second_db, psecond_dbm;
        real linear;
        begin
            linear = pow(10, gain_db / 10) * step(pin, early_db, pearly_dbm) * step(pin, second_db, psecond_dbm);
            rapp = linear / pow(1 + pow(linear * pin / (1e-3 * pow(10, psat_dbm / 10)), smoothness), 1 / smoothness);
        end
    endfunction

    analog function real saleh;
        input pin, r0, alpha, beta;
        real pin, r0, alpha, beta;
        real square;
        begin
            square = 2 * r0 * pin;
            saleh = alpha * square / (1 + beta * square);
        end
    endfunction

    analog function real supply;
        input pin, iq, idrive, pknee_dbm, order_low, order_high;
        real pin, iq, idrive, pknee_dbm, order_low, order_high;
        real ratio;
        begin
            ratio = pin / (1e-3 * pow(10, pknee_dbm / 10));
            supply = iq + idrive * pow(ratio, order_low) / pow(1 + pow(ratio, order_low), 1 - order_high / order_low);
        end
    endfunction

    analog begin
        // input power, each section's power gain (Rapp with its two steps), and the power it delivers
        // to the next
        p0 = (V(in_i, vss) * V(in_i, vss) + V(in_q, vss) * V(in_q, vss)) / (2 * r0);
        g1 = rapp(p0, gain_db1, psat_dbm1, smoothness1, early_db1, pearly_dbm1,
                  second_db1, psecond_dbm1);
        p1 = g1 * p0;
        g2 = rapp(p1, gain_db2, psat_dbm2, smoothness2, early_db2, pearly_dbm2,
                  second_db2, psecond_dbm2);
        p2 = g2 * p1;
        g3 = rapp(p2, gain_db3, psat_dbm3, smoothness3, early_db3, pearly_dbm3,
                  second_db3, psecond_dbm3);

        // phase of each section from its own input (Saleh)
        theta = `M_PI / 180 * (phase_deg1 + phase_deg2 + phase_deg3)
                + saleh(p0, r0, alpha1, beta1) + saleh(p1, r0, alpha2, beta2) + saleh(p2, r0, alpha3, beta3);
        gain = sqrt(g1 * g2 * g3);

        // ports: r0 at the input, r0 behind twice the output voltage, so a matched load sees it
        I(in_i, vss) <+ V(in_i, vss) / r0;
        I(in_q, vss) <+ V(in_q, vss) / r0;
        I(out_i, vss) <+ (V(out_i, vss) - 2 * gain * (V(in_i, vss) * cos(theta) - V(in_q, vss) * sin(theta))) / r0;
        I(out_q, vss) <+ (V(out_q, vss) - 2 * gain * (V(in_i, vss) * sin(theta) + V(in_q, vss) * cos(theta))) / r0;

        // supply: each section's own current, and the bias cell
        current = ibias + supply(p0, iq1, idrive1, pknee_dbm1, order_low1, order_high1)
                        + supply(p1, iq2, idrive2, pknee_dbm2, order_low2, order_high2)
                        + supply(p2, iq3, idrive3, pknee_dbm3, order_low3, order_high3);
        I(vcc, vss) <+ current;

        // reference input at its fitted voltage, through 1 mohm
        I(iref, vss) <+ (V(iref, vss) - viref) / 1e-3;
    end
endmodule
