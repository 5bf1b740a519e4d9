// Ring oscillator, behavioural
`include "constants.vams"
`include "disciplines.vams"

module ring_vco(tune, outp, outn, vss);
    inout tune, outp, outn, vss;
    electrical tune, outp, outn, vss;
    electrical phase;

    parameter real f0 = 500e6 from (0:inf);
    parameter real kvco = 350e6;
    parameter real v0 = 0.55;
    parameter real fmin = 1e6 from (0:inf);
    parameter real vswing = 0.85 from (0:inf);
    parameter real sharpness = 4 from (0:inf);
    parameter real phase0 = 0;
    parameter real steps = 100 from [10:inf);
    parameter real edge_steps = 1000 from [10:inf);

    real freq, running, cycle, swing;

    analog begin
        // Clamp the frequency above fmin so that the phase never runs backwards
        freq = f0 + kvco*(V(tune, vss) - v0);
        if (freq < fmin)
            freq = fmin;

        // Integrate phase in cycles on a 1 pF node
        // The phase node is held at phase0 while $abstime is zero, which gives the operating point a
        // solution, and it is free from the first transient step on.
        running = ($abstime > 0) ? 1 : 0;
        I(phase) <+ 1e-12*ddt(V(phase)) - running*1e-12*freq + (1 - running)*1e-3*(V(phase) - phase0);

        // Shorten the step around the rising edge of outp
        // A bridge or comparator behind outp sees an edge only at the next time point, so the step near
        // the crossing sets its timing error.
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
