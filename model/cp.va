// Charge pump, behavioural
`include "constants.vams"
`include "disciplines.vams"

module cp_model(up, dn, en, trim0, trim1, trim2, trim3, trim4, trim5, out, vss);
    input up, dn, en, trim0, trim1, trim2, trim3, trim4, trim5;
    inout out, vss;
    electrical up, dn, en, trim0, trim1, trim2, trim3, trim4, trim5, out, vss;

    parameter real unit = 1e-6 from (0:inf);
    parameter real mismatch = 0;
    parameter real vlogic = 1.2 from (0:inf);
    parameter real vlow = 0.05;
    parameter real vhigh = 1.15;
    parameter real vsoft = 0.02 from (0:inf);

    // Capacitance that each switch's node adds to out while the switch is closed, and the pump's net
    // current while both are closed
    parameter real cup = 0 from [0:inf);
    parameter real cdn = 0 from [0:inf);
    parameter real ioverlap = 0;

    real code, icp, enabled, source, sink, up_level, dn_level;

    analog begin
        // Read the trim code
        code = 0;
        if (V(trim0, vss) > 0.5*vlogic) code = code + 1;
        if (V(trim1, vss) > 0.5*vlogic) code = code + 2;
        if (V(trim2, vss) > 0.5*vlogic) code = code + 4;
        if (V(trim3, vss) > 0.5*vlogic) code = code + 8;
        if (V(trim4, vss) > 0.5*vlogic) code = code + 16;
        if (V(trim5, vss) > 0.5*vlogic) code = code + 32;
        enabled = 0.5*(1 + tanh(20*(V(en, vss)/vlogic - 0.5)));
        icp = unit*code*enabled;

        // Scale each switch by its logic level
        up_level = min(max(V(up, vss)/vlogic, 0), 1);
        dn_level = min(max(V(dn, vss)/vlogic, 0), 1);
        source = icp*(1 + 0.5*mismatch)*up_level;
        sink = icp*(1 - 0.5*mismatch)*dn_level;

        // Fade each current out at its own compliance edge
        source = source*0.5*(1 + tanh((vhigh - V(out, vss))/vsoft));
        sink = sink*0.5*(1 + tanh((V(out, vss) - vlow)/vsoft));

        I(out, vss) <+ sink - source;

        // Load out with the closed switches' nodes
        // Each node follows out while its switch is closed and is pulled back to its rest level once it
        // opens, so the charge that it takes from a pulse never reaches the filter. The term is left out
        // where both are zero, because its charge state alone held a cold start in 10 ps steps for
        // microseconds.
        if (cup > 0 || cdn > 0) begin
            I(out, vss) <+ (up_level*cup + dn_level*cdn)*ddt(V(out, vss));
        end
        I(out, vss) <+ -ioverlap*up_level*dn_level;
    end
endmodule
