* ------------------------------------------------------------------------------
* divider_model.sp  Behavioural Johnson counter dividing by 6, 7 or 8
* ------------------------------------------------------------------------------

.subckt divider_model clk s0 s1 rst_n fb fbb vdd vss
+ tdiv=38p tedge=20p rout=50 cin=0.5f

* ---------------------------------------------------------------- timing
* Every state node carries 1 pF, so a current of 1 A moves it 1 V/ps and each
* latch settles with a 1 ps time constant. tlatch is the clk-to-q of one flop,
* measured on the model, and the rest of tdiv is made up by the ramp timer.
.param tlatch=4.5p
.param ttimer={2*(tdiv - tedge/2 - tlatch)}

* ---------------------------------------------------------------- input loads
Cin_clk clk   vss {cin}
Cin_s0  s0    vss {cin}
Cin_s1  s1    vss {cin}
Cin_rst rst_n vss {cin}

* ---------------------------------------------------------------- input levels
* Levels run from 0 to 1 across 20 mV around half supply.
* The slaves open at 0.65 of the supply, after every master has closed at half
* supply, so a slave output can never race through the next master.
Bclk   clkl  0 v = 0.5 + 0.5*tanh((v(clk,vss) - 0.5*v(vdd,vss))/10m)
Bopen  open  0 v = 0.5 + 0.5*tanh((v(clk,vss) - 0.65*v(vdd,vss))/10m)
Bs0    s0l   0 v = 0.5 + 0.5*tanh((v(s0,vss) - 0.5*v(vdd,vss))/10m)
Bs1    s1l   0 v = 0.5 + 0.5*tanh((v(s1,vss) - 0.5*v(vdd,vss))/10m)
Breset clear 0 v = 0.5 - 0.5*tanh((v(rst_n,vss) - 0.5*v(vdd,vss))/10m)

* ---------------------------------------------------------------- feedback gate
* d1 = not((q3 or s1) and (q4 or e)), e high only for s1 s0 = 00
Bsel  sel 0 v = (1 - v(s1l))*(1 - v(s0l))
Bd1   d1  0 v = 1 - (v(q3) + v(s1l) - v(q3)*v(s1l))*(v(q4) + v(sel) - v(q4)*v(sel))
* mark sets fb in state 0011 and holds it while q2 stays low
Bmark mark 0 v = (1 - v(q2))*(v(q3) + v(q5) - v(q3)*v(q5))

* ---------------------------------------------------------------- counter flops
* Master follows d while clk is low, slave follows master while clk is high,
* and rst_n low forces both to the reset state 0001.
Bm1 0 m1 i = (1 - v(clear))*(1 - v(clkl))*(v(d1) - v(m1)) - v(clear)*v(m1)
Bq1 0 q1 i = (1 - v(clear))*v(open)*(v(m1) - v(q1)) - v(clear)*v(q1)
Bm2 0 m2 i = (1 - v(clear))*(1 - v(clkl))*(v(q1) - v(m2)) - v(clear)*v(m2)
Bq2 0 q2 i = (1 - v(clear))*v(open)*(v(m2) - v(q2)) - v(clear)*v(q2)
Bm3 0 m3 i = (1 - v(clear))*(1 - v(clkl))*(v(q2) - v(m3)) - v(clear)*v(m3)
Bq3 0 q3 i = (1 - v(clear))*v(open)*(v(m3) - v(q3)) - v(clear)*v(q3)
Bm4 0 m4 i = (1 - v(clear))*(1 - v(clkl))*(v(q3) - v(m4)) + v(clear)*(1 - v(m4))
Bq4 0 q4 i = (1 - v(clear))*v(open)*(v(m4) - v(q4)) + v(clear)*(1 - v(q4))

* ---------------------------------------------------------------- output flop
Bm5 0 m5 i = (1 - v(clear))*(1 - v(clkl))*(v(mark) - v(m5)) - v(clear)*v(m5)
Bq5 0 q5 i = (1 - v(clear))*v(open)*(v(m5) - v(q5)) - v(clear)*v(q5)

Cm1 m1 0 1p
Cq1 q1 0 1p
Cm2 m2 0 1p
Cq2 q2 0 1p
Cm3 m3 0 1p
Cq3 q3 0 1p
Cm4 m4 0 1p
Cq4 q4 0 1p
Cm5 m5 0 1p
Cq5 q5 0 1p
Rm1 m1 0 1t
Rq1 q1 0 1t
Rm2 m2 0 1t
Rq2 q2 0 1t
Rm3 m3 0 1t
Rq3 q3 0 1t
Rm4 m4 0 1t
Rq4 q4 0 1t
Rm5 m5 0 1t
Rq5 q5 0 1t

* ---------------------------------------------------------------- delay timer
* The timer ramps between 0 and 1 in ttimer and switches at 0.5, so both fb
* edges are delayed by ttimer/2. fb is high for three or four clk periods,
* which is far longer than the ramp.
Btimer 0 timer i = {1p/ttimer}*(v(q5)*min(1, 20*(1 - v(timer)))
+ - (1 - v(q5))*min(1, 20*v(timer)))
Ctimer timer 0 1p
Rtimer timer 0 1t
Bswitch switch 0 v = 0.5 + 0.5*tanh(50*(v(timer) - 0.5))

* ---------------------------------------------------------------- outputs
* Linear edges of tedge, with fbb the exact complement of fb
Bramp 0 ramp i = {1p/tedge}*(v(switch)*min(1, 20*(1 - v(ramp)))
+ - (1 - v(switch))*min(1, 20*v(ramp)))
Cramp ramp 0 1p
Rramp ramp 0 1t
Bfb  fbs  vss v = v(ramp)*v(vdd,vss)
Bfbb fbbs vss v = (1 - v(ramp))*v(vdd,vss)
Rfb  fbs  fb  {rout}
Rfbb fbbs fbb {rout}

.ends divider_model
