// Preset taps, behavioural
`include "constants.vams"
`include "disciplines.vams"

module taps_model(psel0, psel1, vpreset, vss);
    input psel0, psel1;
    inout vpreset, vss;
    electrical psel0, psel1, vpreset, vss;

    parameter real vlow = 0.425;
    parameter real vmid = 0.55;
    parameter real vhigh = 0.675;
    parameter integer code_low = 0 from [0:3];
    parameter integer code_mid = 1 from [0:3];
    parameter real rlow = 2e3 from (0:inf);
    parameter real rmid = 2e3 from (0:inf);
    parameter real rhigh = 2e3 from (0:inf);
    parameter real vlogic = 1.2 from (0:inf);

    integer code;
    real level;
    real rout;

    analog begin
        // Read the select code
        code = 0;
        if (V(psel0, vss) > 0.5*vlogic) code = code + 1;
        if (V(psel1, vss) > 0.5*vlogic) code = code + 2;

        // Map it onto a tap and its path to C1
        if (code == code_low) begin
            level = vlow;
            rout = rlow;
        end else if (code == code_mid) begin
            level = vmid;
            rout = rmid;
        end else begin
            level = vhigh;
            rout = rhigh;
        end

        I(vpreset, vss) <+ (V(vpreset, vss) - level)/rout;
    end
endmodule
