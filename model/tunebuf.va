// Tune buffer, behavioural
`include "constants.vams"
`include "disciplines.vams"

module tunebuf_ideal(tune, itune, vss);
    inout tune, itune, vss;
    electrical tune, itune, vss;

    parameter real rconv = 20e3 from (0:inf);

    analog begin
        I(itune, vss) <+ -V(tune, vss)/rconv;
    end
endmodule
