// Charge pump, behavioural
`include "constants.vams"
`include "disciplines.vams"

module cp_ideal(up, dn, out, vss);
    input up, dn;
    inout out, vss;
    electrical up, dn, out, vss;

    parameter real icp = 17e-6 from [0:inf);
    parameter real vlogic = 1 from (0:inf);
    parameter real vlow = 0.05;
    parameter real vhigh = 1.15;
    parameter real vsoft = 0.02 from (0:inf);

    real source, sink;

    analog begin
        // Scale each switch by its logic level
        source = icp*V(up, vss)/vlogic;
        sink = icp*V(dn, vss)/vlogic;

        // Fade each current out at its own compliance edge
        source = source*0.5*(1 + tanh((vhigh - V(out, vss))/vsoft));
        sink = sink*0.5*(1 + tanh((V(out, vss) - vlow)/vsoft));

        I(out, vss) <+ sink - source;
    end
endmodule
