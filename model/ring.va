// Ring oscillator, behavioural
`include "constants.vams"
`include "disciplines.vams"

module ring_vco(tune, b0, b1, b2, outp, outn, vss);
    inout tune, b0, b1, b2, outp, outn, vss;
    electrical tune, b0, b1, b2, outp, outn, vss;
    electrical phase, slow;

    // Frequency table in Hz, band 0 to 7 at tune 0.30, 0.425, 0.55, 0.675 and 0.80 V
    parameter real f0_0 = 700e6;
    parameter real f0_1 = 750e6;
    parameter real f0_2 = 800e6;
    parameter real f0_3 = 850e6;
    parameter real f0_4 = 900e6;
    parameter real f1_0 = 600e6;
    parameter real f1_1 = 645e6;
    parameter real f1_2 = 690e6;
    parameter real f1_3 = 735e6;
    parameter real f1_4 = 780e6;
    parameter real f2_0 = 520e6;
    parameter real f2_1 = 560e6;
    parameter real f2_2 = 600e6;
    parameter real f2_3 = 640e6;
    parameter real f2_4 = 680e6;
    parameter real f3_0 = 450e6;
    parameter real f3_1 = 485e6;
    parameter real f3_2 = 520e6;
    parameter real f3_3 = 555e6;
    parameter real f3_4 = 590e6;
    parameter real f4_0 = 390e6;
    parameter real f4_1 = 420e6;
    parameter real f4_2 = 450e6;
    parameter real f4_3 = 480e6;
    parameter real f4_4 = 510e6;
    parameter real f5_0 = 335e6;
    parameter real f5_1 = 360e6;
    parameter real f5_2 = 385e6;
    parameter real f5_3 = 410e6;
    parameter real f5_4 = 435e6;
    parameter real f6_0 = 290e6;
    parameter real f6_1 = 312e6;
    parameter real f6_2 = 334e6;
    parameter real f6_3 = 356e6;
    parameter real f6_4 = 378e6;
    parameter real f7_0 = 250e6;
    parameter real f7_1 = 270e6;
    parameter real f7_2 = 290e6;
    parameter real f7_3 = 310e6;
    parameter real f7_4 = 330e6;

    parameter real scale = 1 from (0:inf);
    parameter real vlogic = 1.2 from (0:inf);
    parameter real fmin = 1e6 from (0:inf);
    parameter real vswing = 0.85 from (0:inf);
    parameter real sharpness = 4 from (0:inf);
    parameter real phase0 = 0;
    parameter real steps = 100 from [4:inf);
    parameter real edge_steps = 1000 from [4:inf);

    // Regulator gain shape: share of the settled step reached at once, the rest with time constant treg
    parameter real share = 1 from [0:1];
    parameter real treg = 100e-9 from (0:inf);

    real fa, fb, fc, fd, fe, x, seat, freq, running, cycle, swing, vtune;
    integer band;

    analog begin
        // Read the band code
        band = 0;
        if (V(b0, vss) > 0.5*vlogic) band = band + 1;
        if (V(b1, vss) > 0.5*vlogic) band = band + 2;
        if (V(b2, vss) > 0.5*vlogic) band = band + 4;

        // Pick the band's row
        case (band)
            0: begin fa = f0_0; fb = f0_1; fc = f0_2; fd = f0_3; fe = f0_4; end
            1: begin fa = f1_0; fb = f1_1; fc = f1_2; fd = f1_3; fe = f1_4; end
            2: begin fa = f2_0; fb = f2_1; fc = f2_2; fd = f2_3; fe = f2_4; end
            3: begin fa = f3_0; fb = f3_1; fc = f3_2; fd = f3_3; fe = f3_4; end
            4: begin fa = f4_0; fb = f4_1; fc = f4_2; fd = f4_3; fe = f4_4; end
            5: begin fa = f5_0; fb = f5_1; fc = f5_2; fd = f5_3; fe = f5_4; end
            6: begin fa = f6_0; fb = f6_1; fc = f6_2; fd = f6_3; fe = f6_4; end
            default: begin fa = f7_0; fb = f7_1; fc = f7_2; fd = f7_3; fe = f7_4; end
        endcase

        // Lag part of tune behind the regulator's time constant
        I(slow) <+ V(slow) - V(tune, vss) + treg*ddt(V(slow));
        vtune = share*V(tune, vss) + (1 - share)*V(slow);

        // Interpolate between the table's points, and extend the end segments linearly
        x = (vtune - 0.30)/0.125;
        if (x < 1)
            freq = fa + (fb - fa)*x;
        else if (x < 2)
            freq = fb + (fc - fb)*(x - 1);
        else if (x < 3)
            freq = fc + (fd - fc)*(x - 2);
        else
            freq = fd + (fe - fd)*(x - 3);
        freq = scale*freq;
        if (freq < fmin)
            freq = fmin;

        // Integrate phase in cycles on a 1 pF node
        // The phase node is held at phase0 while $abstime is zero, which gives the operating point a
        // solution, and it is free from the first transient step on.
        running = ($abstime > 0) ? 1 : 0;
        I(phase) <+ 1e-12*ddt(V(phase)) - running*1e-12*freq + (1 - running)*1e-3*(V(phase) - phase0);

        // Shorten the step around the rising edge of outp
        // A bridge behind outp sees an edge only at the next time point, so the step near the crossing
        // sets its timing error.
        cycle = V(phase) - floor(V(phase));
        if (cycle > 0.95 || cycle < 0.02)
            $bound_step(1/(edge_steps*freq));
        else
            $bound_step(1/(steps*freq));

        // Drive a smooth differential swing
        swing = tanh(sharpness*sin(`M_TWO_PI*V(phase)));
        V(outp, vss) <+ 0.5*vswing*(1 + swing);
        V(outn, vss) <+ 0.5*vswing*(1 - swing);
    end
endmodule
