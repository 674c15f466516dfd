* ------------------------------------------------------------------------------
* bbpd_model.sp  Behavioural bang-bang phase detector
* ------------------------------------------------------------------------------

.subckt bbpd_model clk d db early vdd vss
+ tdec=40p offset=-1.3p tedge=20p rout=50 cin=0.5f

* ---------------------------------------------------------------- timing
* Every state node carries 1 pF, so a current of 1 A moves it 1 V/ps. Both
* inputs pass ramp timers of at least tbase, and the one that the offset
* favours is delayed further. tsetup is the aperture of the master latch and
* tlatch its clk-to-q, both measured on the model.
.param tbase=2p tsetup=0.09p tlatch=1.8p
.param tclock={2*(tbase + max(offset + tsetup, 0))}
.param tdata={2*(tbase + max(-offset - tsetup, 0))}
.param tout={2*(tdec - tedge/2 - tlatch - tclock/2)}

* ---------------------------------------------------------------- input loads
Cin_clk clk vss {cin}
Cin_d   d   vss {cin}
Cin_db  db  vss {cin}

* ---------------------------------------------------------------- input levels
* clk is sensed at half supply and d as d - db, each across 20 mV.
Bclk clkl 0 v = 0.5 + 0.5*tanh((v(clk,vss) - 0.5*v(vdd,vss))/10m)
Bd   dl   0 v = 0.5 + 0.5*tanh(v(d,db)/10m)

* ---------------------------------------------------------------- offset
* A positive offset samples d that much after the clock edge, so the loop
* settles with fb that much later than ref.
Bct 0 clkt i = {1p/tclock}*(v(clkl)*min(1, 20*(1 - v(clkt))) - (1 - v(clkl))*min(1, 20*v(clkt)))
Bdt 0 datt i = {1p/tdata}*(v(dl)*min(1, 20*(1 - v(datt))) - (1 - v(dl))*min(1, 20*v(datt)))
Cct clkt 0 1p
Cdt datt 0 1p
Rct clkt 0 1t
Rdt datt 0 1t
Bcc clkc  0 v = 0.5 + 0.5*tanh(50*(v(clkt) - 0.5))
Bco clko  0 v = 0.5 + 0.5*tanh(50*(v(clkt) - 0.65))
Bdc datc  0 v = 0.5 + 0.5*tanh(50*(v(datt) - 0.5))

* ---------------------------------------------------------------- decision
* The master closes as the delayed clock passes 0.5 and the slave opens at
* 0.65, so the slave never sees the master move.
Bm 0 m i = 4*(1 - v(clkc))*(v(datc) - v(m))
Bq 0 q i = v(clko)*(v(m) - v(q))
Cm m 0 1p
Cq q 0 1p
Rm m 0 1t
Rq q 0 1t
Bqc qc 0 v = 0.5 + 0.5*tanh(50*(v(q) - 0.5))

* ---------------------------------------------------------------- decision delay
Bot 0 outt i = {1p/tout}*(v(qc)*min(1, 20*(1 - v(outt))) - (1 - v(qc))*min(1, 20*v(outt)))
Cot outt 0 1p
Rot outt 0 1t
Boc outc 0 v = 0.5 + 0.5*tanh(50*(v(outt) - 0.5))

* ---------------------------------------------------------------- output
Bramp 0 ramp i = {1p/tedge}*(v(outc)*min(1, 20*(1 - v(ramp))) - (1 - v(outc))*min(1, 20*v(ramp)))
Cramp ramp 0 1p
Rramp ramp 0 1t
Bearly earlys vss v = v(ramp)*v(vdd,vss)
Rearly earlys early {rout}

.ends bbpd_model
