* Feedback divider, digital model

* Divide by n on the rising edge of clk
* count sets the divider's state at time zero (n is the same as 0), so that a bench can place the first
* output edge on a chosen edge of clk.
.subckt div_model clk out n=10 count=0
Acount clk out div_count
.model div_count d_fdiv(div_factor={n} high_cycles={floor(n/2)} i_count={count} rise_delay=60p
+ fall_delay=60p freq_in_load=0)
.ends div_model
