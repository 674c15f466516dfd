* line driver delay
vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 20p 10p 10p 100p 200p)
x1 in out vdd 0 line_driver
c1 out 0 1f
.tran 0.2p 400p
.meas tran tpd trig v(in) val={vdd/2} rise=1 targ v(out) val={vdd/2} fall=1
.end
