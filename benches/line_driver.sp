* line_driver testbench: delay into the run line and a fine code line
* ------------------------------------------------------------------------------
* line_driver.sp  Line driver delay testbench
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------ stimulus
* The logic output driving the line is taken as a pulse with 30 ps edges
* through 500 ohm.
.param tper = 4n
vdd    vdd    0 {vdd}
vsrc   src    0 pulse(0 {vdd} 1n 30p 30p {tper/2-30p} {tper})
rsrc   src    in {500*res_scale}
cwin   in     0 {0.5f*wire_scale*cap_scale}

* ------------------------------------------------------------------ devices under test
xrun   in run  vdd 0 line_driver
xfine  in fine vdd 0 line_driver

* ------------------------------------------------------------------ loads
* run reaches the gates of about 128 NMOS and 64 PMOS fins in DCO stage 0,
* taken as one inverter of that size, with 2 fF for the line across the DCO.
* A fine code line reaches one leg in each of three stages, taken as
* 3 + 3 fins, with 3 fF of line.
Nlrn   run_l  run  0   0   nmos_lvt l=20n nfin=128
Nlrp   run_l  run  vdd vdd pmos_lvt l=20n nfin=64
cwrun  run    0 {2f*wire_scale*cap_scale}
cwrl   run_l  0 {0.15f*wire_scale*cap_scale}
Nlfn   fine_l fine 0   0   nmos_lvt l=20n nfin=3
Nlfp   fine_l fine vdd vdd pmos_lvt l=20n nfin=3
cwfine fine   0 {3f*wire_scale*cap_scale}
cwfl   fine_l 0 {0.15f*wire_scale*cap_scale}

.tran 1p 5.2n 0 1p

* ------------------------------------------------------------------ figures
.meas tran t_run_fall   trig v(in) val={vdd/2} rise=1 targ v(run) val={vdd/2} fall=1
.meas tran t_run_rise   trig v(in) val={vdd/2} fall=1 targ v(run) val={vdd/2} rise=1
.meas tran t_run_tf     trig v(run) val={0.8*vdd} fall=1 targ v(run) val={0.2*vdd} fall=1
.meas tran t_run_tr     trig v(run) val={0.2*vdd} rise=1 targ v(run) val={0.8*vdd} rise=1
.meas tran t_fine_fall  trig v(in) val={vdd/2} rise=1 targ v(fine) val={vdd/2} fall=1
.meas tran t_fine_rise  trig v(in) val={vdd/2} fall=1 targ v(fine) val={vdd/2} rise=1
.meas tran run_end_v    find v(run) at=5.2n
.meas tran run_delay_ps param='max(t_run_fall, t_run_rise)*1e12'
.meas tran fine_delay_ps param='max(t_fine_fall, t_fine_rise)*1e12'
.meas tran run_edge_ps  param='max(t_run_tf, t_run_tr)*1e12'

.end
