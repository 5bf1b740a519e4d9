* Phase-frequency detector, digital model

* Tri-state detector on digital nets
* The AND gate's rise delay plus the flip-flop's reset and fall delays make the 200 ps overlap of up and
* dn that keeps the pump out of its dead zone.
.subckt pfd_model ref fb up dn
Ahigh high pfd_high
Aup high ref NULL reset up NULL pfd_dff
Adn high fb NULL reset dn NULL pfd_dff
Areset [up dn] reset pfd_reset
.ends pfd_model

.model pfd_high d_pullup(load=0)
.model pfd_dff d_dff(clk_delay=40p set_delay=30p reset_delay=30p rise_delay=10p fall_delay=10p ic=0
+ data_load=0 clk_load=0 set_load=0 reset_load=0)
.model pfd_reset d_and(rise_delay=160p fall_delay=20p input_load=0)
