* Generates pulse_rc.txt for the measurement tests
vdd vdd 0 1.2
rload vdd 0 1k
vin in 0 pulse(0 1.2 1n 100p 100p 4.9n 10n)
rin in a 500
ca a 0 1p
vsink sink 0 0.6
isink 0 sink dc 1m
.options method=trap
.tran 10p 30n 0 25p
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata pulse_rc.txt v(in) v(a) i(vdd) i(vsink)
.endc
.end
