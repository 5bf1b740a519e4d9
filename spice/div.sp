* Programmable divider, N = 5 to 10

.subckt div clk n0 n1 n2 n3 out vdd vss

* Count down and reload N while ld is high
xbit0 vdd vss ld ldb n0 clk q0 qb0 t1 t1b vdd vss tspc_cnt
xbit1 t1 t1b ld ldb n1 clk q1 qb1 t2 t2b vdd vss tspc_cnt
xbit2 t2 t2b ld ldb n2 clk q2 qb2 t3 t3b vdd vss tspc_cnt
xbit3 t3 t3b ld ldb n3 clk q3 qb3 t4 t4b vdd vss tspc_cnt

* Flag state 2 a cycle early
* The reload select then comes straight from a flip-flop and stays off the borrow path.
xdetect qb3 qb2 q1 qb0 clk ld ldb vdd vss tspc_and4

* Retime the flag for the PFD
xout ld clk out vdd vss tspc_dff

.ends div
