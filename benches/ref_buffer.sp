* ref_buffer testbench: edges, duty cycle and power at 400 MHz
* ------------------------------------------------------------------------------
* ref_buffer.sp  Reference buffer testbench
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------ stimulus
* 400 MHz reference from 50 ohm with 100 ps edges
.param tper = 2.5n
vdd    vdd    0 {vdd}
vbuf   vdd_ref 0 {vdd}
vsrc   src    0 pulse(0 {vdd} 0.5n 100p 100p {tper/2-100p} {tper})
rsrc   src    ref_in {50*res_scale}
cwin   ref_in 0 {0.5f*wire_scale*cap_scale}

* ------------------------------------------------------------------ device under test
xdut   ref_in ref vdd_ref 0 ref_buffer

* ------------------------------------------------------------------ loads
* The BBPD clock is taken as 8 + 8 fins, the logic clock input as 2 + 2 and
* the PFD ref input as 2 + 2, each as one inverter, with 3 fF for the ref
* net that spans the three blocks.
Nlbn   l_bbpd ref 0   0   nmos_lvt l=20n nfin=8
Nlbp   l_bbpd ref vdd vdd pmos_lvt l=20n nfin=8
Nlln   l_log  ref 0   0   nmos_lvt l=20n nfin=2
Nllp   l_log  ref vdd vdd pmos_lvt l=20n nfin=2
Nlpn   l_pfd  ref 0   0   nmos_lvt l=20n nfin=2
Nlpp   l_pfd  ref vdd vdd pmos_lvt l=20n nfin=2
cwref  ref    0 {3f*wire_scale*cap_scale}
cwlb   l_bbpd 0 {0.15f*wire_scale*cap_scale}
cwll   l_log  0 {0.15f*wire_scale*cap_scale}
cwlp   l_pfd  0 {0.15f*wire_scale*cap_scale}

.tran 1p 10.6n 0 1p

* ------------------------------------------------------------------ figures
* edges of the third cycle, power over the third and fourth
.meas tran t_rise_dly trig v(ref_in) val={vdd/2} rise=3 targ v(ref) val={vdd/2} rise=3
.meas tran t_fall_dly trig v(ref_in) val={vdd/2} fall=3 targ v(ref) val={vdd/2} fall=3
.meas tran t_tr       trig v(ref) val={0.2*vdd} rise=3 targ v(ref) val={0.8*vdd} rise=3
.meas tran t_tf       trig v(ref) val={0.8*vdd} fall=3 targ v(ref) val={0.2*vdd} fall=3
.meas tran t_high     trig v(ref) val={vdd/2} rise=3 targ v(ref) val={vdd/2} fall=3
.meas tran t_period   trig v(ref) val={vdd/2} rise=3 targ v(ref) val={vdd/2} rise=4
.meas tran i_avg      avg i(vbuf) from=5.4n to=10.4n
.meas tran ref_end_v  find v(ref) at=10.55n
.meas tran delay_ps   param='max(t_rise_dly, t_fall_dly)*1e12'
.meas tran rise_ps    param='t_tr*1e12'
.meas tran fall_ps    param='t_tf*1e12'
.meas tran duty_pct   param='100*t_high/t_period'
.meas tran power_uw   param='-i_avg*vdd*1e6'

.end
