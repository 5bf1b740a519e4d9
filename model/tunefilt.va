// Tune filter, behavioural
`include "constants.vams"
`include "disciplines.vams"

module tunefilt_ideal(in, out, vss);
    inout in, out, vss;
    electrical in, out, vss;

    parameter real rconv = 20e3 from (0:inf);
    parameter real tau = 10e-9 from (0:inf);

    analog begin
        // Turn the tune current back into a voltage across R and C in parallel
        I(in, vss) <+ V(in, vss)/rconv + ddt(tau/rconv*V(in, vss));
        V(out, vss) <+ V(in, vss);
    end
endmodule
