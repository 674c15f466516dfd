* ------------------------------------------------------------------------------
* pfd_model.sp  Behavioural three-state PFD with reset delay
* ------------------------------------------------------------------------------

.subckt pfd_model ref fb en up upb dn dnb vdd vss
+ tclk=20p treset=40p tedge=20p rout=50 cin=0.5f

* ---------------------------------------------------------------- input loads
Cin_ref ref vss {cin}
Cin_fb  fb  vss {cin}
Cin_en  en  vss {cin}

* ---------------------------------------------------------------- input sense
* Edges are sensed at the time point after half supply, so the deck's
* maximum step is the resolution of the pulse widths.
Bmid mid 0 v = 0.5*(v(vdd) + v(vss))
asense [%vd(ref mid) %vd(fb mid) %vd(en mid)] [refd fbd end] sense
.model sense adc_bridge in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12
atie high tie
.model tie d_pullup load=0

* ---------------------------------------------------------------- state flops
aup high refd null clear upq upqb state
adn high fbd  null clear dnq dnqb state
.model state d_dff clk_delay={tclk - tedge/2} set_delay=1e-12 reset_delay=1e-12
+ rise_delay=1e-12 fall_delay=1e-12 data_load=0 clk_load=0 set_load=0 reset_load=0

* ---------------------------------------------------------------- reset path
* treset runs from the later of UP and DN rising to both starting to fall.
aboth [upq dnq] bothb delay
.model delay d_nand rise_delay={treset - 2e-12} fall_delay={treset - 2e-12} input_load=0
aclear [bothb end] clear join
.model join d_nand rise_delay=1e-12 fall_delay=1e-12 input_load=0

* ---------------------------------------------------------------- outputs
aout [upq upqb dnq dnqb] [upn upbn dnn dnbn] ramp
.model ramp dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=0
+ t_rise={tedge} t_fall={tedge}
Bup  ups  vss v = v(upn)*v(vdd,vss)
Bupb upbs vss v = v(upbn)*v(vdd,vss)
Bdn  dns  vss v = v(dnn)*v(vdd,vss)
Bdnb dnbs vss v = v(dnbn)*v(vdd,vss)
Rup  ups  up  {rout}
Rupb upbs upb {rout}
Rdn  dns  dn  {rout}
Rdnb dnbs dnb {rout}

.ends pfd_model
