* out_buffer testbench: edges and power at 3.2 GHz into the PHY clock input
* ------------------------------------------------------------------------------
* out_buffer.sp  Output buffer testbench
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------ stimulus
* ph0 is taken as a 3.2 GHz pulse with 40 ps ramps through 400 ohm
.param tper = 312.5p
vdd    vdd     0 {vdd}
vbuf   vdd_out 0 {vdd}
vsrc   src     0 pulse(0 {vdd} 100p 40p 40p {tper/2-40p} {tper})
rsrc   src     ph0 {400*res_scale}
cwin   ph0     0 {0.5f*wire_scale*cap_scale}

* ------------------------------------------------------------------ device under test
xdut   ph0 out vdd_out 0 out_buffer

* ------------------------------------------------------------------ load
* The PHY clock input is taken as 20 fF
cphy   out 0 {20f*cap_scale}

.tran 1p 3.3n 0 1p

* ------------------------------------------------------------------ figures
* edges of the eighth cycle, power over cycles 3 to 10
.meas tran t_fall_dly trig v(ph0) val={vdd/2} rise=8 targ v(out) val={vdd/2} fall=8
.meas tran t_rise_dly trig v(ph0) val={vdd/2} fall=8 targ v(out) val={vdd/2} rise=8
.meas tran t_tr       trig v(out) val={0.2*vdd} rise=8 targ v(out) val={0.8*vdd} rise=8
.meas tran t_tf       trig v(out) val={0.8*vdd} fall=8 targ v(out) val={0.2*vdd} fall=8
.meas tran t_high     trig v(out) val={vdd/2} rise=8 targ v(out) val={vdd/2} fall=9
.meas tran t_period   trig v(out) val={vdd/2} rise=8 targ v(out) val={vdd/2} rise=9
.meas tran i_avg      avg i(vbuf) from=725p to=3.225n
.meas tran out_end_v  find v(out) at=3.3n
.meas tran delay_ps   param='max(t_rise_dly, t_fall_dly)*1e12'
.meas tran rise_ps    param='t_tr*1e12'
.meas tran fall_ps    param='t_tf*1e12'
.meas tran duty_pct   param='100*t_high/t_period'
.meas tran power_uw   param='-i_avg*vdd*1e6'

.end
