// Loop filter, behavioural
`include "constants.vams"
`include "disciplines.vams"

module lpf_model(tune, preset, vpreset, vss);
    inout tune, preset, vpreset, vss;
    electrical tune, preset, vpreset, vss;
    electrical zero;

    parameter real r1 = 12e3 from (0:inf);
    parameter real c1 = 40e-12 from (0:inf);
    parameter real c2 = 2e-12 from [0:inf);
    parameter real ron = 1e3 from (0:inf);
    parameter real roff = 1e12 from (0:inf);
    parameter real vlogic = 1.2 from (0:inf);

    real closed;

    analog begin
        // Place R1 and C1 in series, C2 across
        I(tune, zero) <+ V(tune, zero)/r1;
        I(zero, vss) <+ ddt(c1*V(zero, vss));
        I(tune, vss) <+ ddt(c2*V(tune, vss));

        // Close the preset switch onto C1 while preset is high
        closed = 0.5*(1 + tanh(20*(V(preset, vss)/vlogic - 0.5)));
        I(zero, vpreset) <+ V(zero, vpreset)*(closed/ron + (1 - closed)/roff);
    end
endmodule
