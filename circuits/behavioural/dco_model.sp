* ------------------------------------------------------------------------------
* dco_model.sp  Behavioural ring DCO with band, fine code and legs
* ------------------------------------------------------------------------------

.subckt dco_model run
+ fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 fn8 fn9 fn10 fn11 fn12 fn13 fn14 fn15
+ fpb0 fpb1 fpb2 fpb3 fpb4 fpb5 fpb6 fpb7 fpb8 fpb9 fpb10 fpb11 fpb12 fpb13 fpb14 fpb15
+ up upb dn dnb b0 b1 b2 b3 b4 ph0 vdd vss
+ fzero=5.8761g dcap=0.056 step=6.3meg kpup=0.13 kpdn=0.13
+ tedge=20p rout=50 cin=0.5f

* ---------------------------------------------------------------- input loads
Cin_run  run  vss {cin}
Cin_up   up   vss {cin}
Cin_upb  upb  vss {cin}
Cin_dn   dn   vss {cin}
Cin_dnb  dnb  vss {cin}
Cin_b0   b0   vss {cin}
Cin_b1   b1   vss {cin}
Cin_b2   b2   vss {cin}
Cin_b3   b3   vss {cin}
Cin_b4   b4   vss {cin}
Cin_fn0  fn0  vss {cin}
Cin_fn1  fn1  vss {cin}
Cin_fn2  fn2  vss {cin}
Cin_fn3  fn3  vss {cin}
Cin_fn4  fn4  vss {cin}
Cin_fn5  fn5  vss {cin}
Cin_fn6  fn6  vss {cin}
Cin_fn7  fn7  vss {cin}
Cin_fn8  fn8  vss {cin}
Cin_fn9  fn9  vss {cin}
Cin_fn10 fn10 vss {cin}
Cin_fn11 fn11 vss {cin}
Cin_fn12 fn12 vss {cin}
Cin_fn13 fn13 vss {cin}
Cin_fn14 fn14 vss {cin}
Cin_fn15 fn15 vss {cin}
Cin_fp0  fpb0  vss {cin}
Cin_fp1  fpb1  vss {cin}
Cin_fp2  fpb2  vss {cin}
Cin_fp3  fpb3  vss {cin}
Cin_fp4  fpb4  vss {cin}
Cin_fp5  fpb5  vss {cin}
Cin_fp6  fpb6  vss {cin}
Cin_fp7  fpb7  vss {cin}
Cin_fp8  fpb8  vss {cin}
Cin_fp9  fpb9  vss {cin}
Cin_fp10 fpb10 vss {cin}
Cin_fp11 fpb11 vss {cin}
Cin_fp12 fpb12 vss {cin}
Cin_fp13 fpb13 vss {cin}
Cin_fp14 fpb14 vss {cin}
Cin_fp15 fpb15 vss {cin}

* ---------------------------------------------------------------- code and band
* Each line counts in proportion to its voltage, so a line in transition moves
* the frequency smoothly instead of in one jump at a time point.
.func on(x) {min(max(x, 0), 1)}

Bcode code 0 v = on(v(fn0,vss)/v(vdd,vss)) + on(v(fn1,vss)/v(vdd,vss))
+ + on(v(fn2,vss)/v(vdd,vss)) + on(v(fn3,vss)/v(vdd,vss))
+ + on(v(fn4,vss)/v(vdd,vss)) + on(v(fn5,vss)/v(vdd,vss))
+ + on(v(fn6,vss)/v(vdd,vss)) + on(v(fn7,vss)/v(vdd,vss))
+ + on(v(fn8,vss)/v(vdd,vss)) + on(v(fn9,vss)/v(vdd,vss))
+ + on(v(fn10,vss)/v(vdd,vss)) + on(v(fn11,vss)/v(vdd,vss))
+ + on(v(fn12,vss)/v(vdd,vss)) + on(v(fn13,vss)/v(vdd,vss))
+ + on(v(fn14,vss)/v(vdd,vss)) + on(v(fn15,vss)/v(vdd,vss))
+ + on(v(vdd,fpb0)/v(vdd,vss)) + on(v(vdd,fpb1)/v(vdd,vss))
+ + on(v(vdd,fpb2)/v(vdd,vss)) + on(v(vdd,fpb3)/v(vdd,vss))
+ + on(v(vdd,fpb4)/v(vdd,vss)) + on(v(vdd,fpb5)/v(vdd,vss))
+ + on(v(vdd,fpb6)/v(vdd,vss)) + on(v(vdd,fpb7)/v(vdd,vss))
+ + on(v(vdd,fpb8)/v(vdd,vss)) + on(v(vdd,fpb9)/v(vdd,vss))
+ + on(v(vdd,fpb10)/v(vdd,vss)) + on(v(vdd,fpb11)/v(vdd,vss))
+ + on(v(vdd,fpb12)/v(vdd,vss)) + on(v(vdd,fpb13)/v(vdd,vss))
+ + on(v(vdd,fpb14)/v(vdd,vss)) + on(v(vdd,fpb15)/v(vdd,vss))

Bband band 0 v = on(v(b0,vss)/v(vdd,vss)) + 2*on(v(b1,vss)/v(vdd,vss))
+ + 4*on(v(b2,vss)/v(vdd,vss)) + 8*on(v(b3,vss)/v(vdd,vss))
+ + 16*on(v(b4,vss)/v(vdd,vss))

* ---------------------------------------------------------------- proportional legs
Bup   upon   0 v = on(0.5 + 0.5*v(up,upb)/v(vdd,vss))
Bdn   dnon   0 v = on(0.5 + 0.5*v(dn,dnb)/v(vdd,vss))

* ---------------------------------------------------------------- frequency in GHz
* The default fzero and dcap put band 16 at code 16 on 3.2 GHz. The UP and DN
* terms add, as the leg conductances do, so equal pulses at lock cancel.
Bfreq fghz 0 v = 1e-9*(fzero/(1 + dcap*v(band)) + step*v(code))
+ *(1 + kpup*v(upon) - kpdn*v(dnon))
Brun runon 0 v = on(2*v(run,vss)/v(vdd,vss) - 0.5)

* ---------------------------------------------------------------- phase in cycles
* The phase is integrated on a capacitor and never wrapped, because d_osc
* applies a new frequency to the whole cycle in progress and so misplaces
* the proportional path by up to half a cycle of the step in frequency.
* Rphase gives the node a DC path; its leak is below 1e-9 of the charge current.
* Charging is off in the operating point, which has no solution with run high.
* With run low the phase is pulled within 10 ps to the nearest rest point
* (a whole number plus 5/6), so ph0 first falls a sixth of a period after run
* rises, as stage 0 of the ring does, however often run has toggled.
Bcharge 0 phase i = time > 0 ? v(fghz)*v(runon) : 0
Brelax  0 phase i = time > 0 ? 100*(1 - v(runon))*(floor(v(phase) - 1/3) + 5/6 - v(phase)) : 0
Cphase phase 0 1n
Rphase phase rest 1t
Vrest rest 0 {5/6}

* ---------------------------------------------------------------- output
* ph0 is high for phase fractions from 0.5 to 1, with linear edges of tedge
* centred on 0.5 and 1. Run low holds it high.
Bdist dist 0 v = abs(v(phase) + 0.25 - floor(v(phase) + 0.25) - 0.5)
Blevel level 0 v = max(on((v(dist) - 0.25)/(tedge*v(fghz)*1e9) + 0.5), 1 - v(runon))
Bph0 phs vss v = v(level)*v(vdd,vss)
Rph0 phs ph0 {rout}

.ends dco_model
