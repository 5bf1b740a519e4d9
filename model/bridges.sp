* Bridges between the analog and digital models

* Digital to analog, 0 to 1 V with 20 ps edges
.model logic_to_analog dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=0 t_rise=20p t_fall=20p)

* Digital to analog at the supply, for the pump's enable and the band and trim codes
.model logic_to_supply dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 input_load=0 t_rise=100p
+ t_fall=100p)

* Analog to digital at the middle of the ring model's 0.85 V swing
* Move this threshold with the ring's vswing parameter.
.model ring_to_logic adc_bridge(in_low=0.42 in_high=0.43 rise_delay=1p fall_delay=1p)

* Analog to digital at the middle of the supply, with one threshold
* The reference source places a time point on it, so the edge is not held to the next ring step.
.model ref_to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
