* ------------------------------------------------------------------------------
* bbpd_model.sp  Behavioural bang-bang phase detector
* ------------------------------------------------------------------------------

.subckt bbpd_model clk d db early vdd vss
+ tdec=40p offset=0 tedge=20p rout=50 cin=0.5f

* ---------------------------------------------------------------- input loads
Cin_clk clk vss {cin}
Cin_d   d   vss {cin}
Cin_db  db  vss {cin}

* ---------------------------------------------------------------- input sense
* d is sensed as d - db, and clk at half supply, each at the time point after
* the crossing, so the deck's maximum step is the resolution of a decision.
Bmid mid 0 v = 0.5*(v(vdd) + v(vss))
asense [%vd(clk mid) %vd(d db)] [clkd dd] sense
.model sense adc_bridge in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12

* ---------------------------------------------------------------- offset
* A positive offset samples d that much after the clock edge, so the loop
* settles with fb that much later than ref.
aclk clkd clks skewclk
.model skewclk d_buffer rise_delay={1e-12 + max(offset, 0)}
+ fall_delay={1e-12 + max(offset, 0)} input_load=0
adat dd ds skewdat
.model skewdat d_buffer rise_delay={1e-12 + max(-offset, 0)}
+ fall_delay={1e-12 + max(-offset, 0)} input_load=0

* ---------------------------------------------------------------- decision
adec ds clks null null earlyq earlyqb decide
.model decide d_dff clk_delay={tdec - tedge/2 - 1e-12 - max(offset, 0)}
+ set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12
+ data_load=0 clk_load=0 set_load=0 reset_load=0

* ---------------------------------------------------------------- output
aout [earlyq] [earlyn] ramp
.model ramp dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=0
+ t_rise={tedge} t_fall={tedge}
Bearly earlys vss v = v(earlyn)*v(vdd,vss)
Rearly earlys early {rout}

.ends bbpd_model
