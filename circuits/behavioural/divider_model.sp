* ------------------------------------------------------------------------------
* divider_model.sp  Behavioural counter dividing by 6, 7 or 8
* ------------------------------------------------------------------------------

.subckt divider_model clk s0 s1 rst_n fb fbb vdd vss
+ tdiv=30p tedge=20p rout=50 cin=0.5f

* ---------------------------------------------------------------- input loads
Cin_clk clk   vss {cin}
Cin_s0  s0    vss {cin}
Cin_s1  s1    vss {cin}
Cin_rst rst_n vss {cin}

* ---------------------------------------------------------------- input sense
* The clock is sensed at the time point after it crosses half supply, so the
* deck's maximum step is the resolution of every fb edge.
Bmid mid 0 v = 0.5*(v(vdd) + v(vss))
asense [%vd(clk mid) %vd(s0 mid) %vd(s1 mid) %vd(rst_n mid)] [clkd s0d s1d rstnd] sense
.model sense adc_bridge in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12
ainv rstnd rstd hold
.model hold d_inverter rise_delay=1e-12 fall_delay=1e-12 input_load=0

* ---------------------------------------------------------------- counter
* Count c runs 0 to N-1 from reset, so fb first rises on the Nth clock edge
* after rst_n is released and stays high for N/2 edges (3 of 7 at ratio 7).
* Table order: inputs c0 c1 c2 s0 s1 fb as bits 0 to 5, outputs c0 c1 c2 fb.
anext [c0 c1 c2 s0d s1d fbq] [n0 n1 n2 fbn] next
.model next d_genlut rise_delay=[1e-12] fall_delay=[1e-12] input_load=[0]
+ table_values="1010100010101000101010101010101010101000101010001010101010101010011000000110010001100110011001100110000001100100011001100110011000011000000111000001111000011110000110000001110000011110000111100000011100000011000000010000000111011111110111111110111111101111"

ac0 n0  clkd null rstd c0  c0b  count
ac1 n1  clkd null rstd c1  c1b  count
ac2 n2  clkd null rstd c2  c2b  count
afb fbn clkd null rstd fbq fbqb output
.model count d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12
+ rise_delay=1e-12 fall_delay=1e-12 data_load=0 clk_load=0 set_load=0 reset_load=0
* The clock-to-output delay is taken up here, less half an output edge.
.model output d_dff clk_delay={tdiv - tedge/2 - 1e-12} set_delay=1e-12 reset_delay=1e-12
+ rise_delay=1e-12 fall_delay=1e-12 data_load=0 clk_load=0 set_load=0 reset_load=0

* ---------------------------------------------------------------- outputs
aout [fbq fbqb] [fbn_a fbbn_a] ramp
.model ramp dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=0
+ t_rise={tedge} t_fall={tedge}
Bfb  fbs  vss v = v(fbn_a)*v(vdd,vss)
Bfbb fbbs vss v = v(fbbn_a)*v(vdd,vss)
Rfb  fbs  fb  {rout}
Rfbb fbbs fbb {rout}

.ends divider_model
