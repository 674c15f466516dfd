* ------------------------------------------------------------------------------
* phase_model.sp  DCO and divider as one phase integrator
* ------------------------------------------------------------------------------

.subckt phase_model run
+ fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 fn8 fn9 fn10 fn11 fn12 fn13 fn14 fn15
+ fpb0 fpb1 fpb2 fpb3 fpb4 fpb5 fpb6 fpb7 fpb8 fpb9 fpb10 fpb11 fpb12 fpb13 fpb14 fpb15
+ up upb dn dnb b0 b1 b2 b3 b4 s0 s1 rst_n fb fbb vdd vss
+ tzero=320p tstep=-0.6p
+ ratio0=1.5 ratio8=1.2 ratio16=1.0 ratio24=0.85 ratio31=0.75
+ kup=0.13 kdn=0.13
+ dfb=40p dfbb=40p risefb=20p fallfb=20p risefbb=20p fallfbb=20p
+ fnominal=3.2g rout=50

* ---------------------------------------------------------------- line levels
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

Bband band 0 v = on(v(b0,vss)/v(vdd,vss))
+ + 2*on(v(b1,vss)/v(vdd,vss)) + 4*on(v(b2,vss)/v(vdd,vss))
+ + 8*on(v(b3,vss)/v(vdd,vss)) + 16*on(v(b4,vss)/v(vdd,vss))

Bratio ratio 0 v = min(6 + on(v(s0,vss)/v(vdd,vss)) + 2*on(v(s1,vss)/v(vdd,vss)), 8)
Brun   runon 0 v = on(2*on(v(run,vss)/v(vdd,vss)) - 0.5)
Breset clear 0 v = 1 - on(2*on(v(rst_n,vss)/v(vdd,vss)) - 0.5)
Bup    upon  0 v = on(0.5 + 0.5*v(up,upb)/v(vdd,vss))
Bdn    dnon  0 v = on(0.5 + 0.5*v(dn,dnb)/v(vdd,vss))

* ---------------------------------------------------------------- frequency
* The period is linear in code at the fitted band and scaled by the coarse
* map of code 16 for any other band.
Bperiod period 0 v = 1e12*(tzero + tstep*v(code))
+ *pwl(v(band), 0, ratio0, 8, ratio8, 16, ratio16, 24, ratio24, 31, ratio31)
Bfreq freq 0 v = 1e3*(1 + kup*v(upon) - kdn*v(dnon))/v(period)

* ---------------------------------------------------------------- phase in DCO cycles
* Charging is off in the operating point, which has no solution with run high.
* The phase is never wrapped, so a rising fb always follows the same count.
Bcharge 0 phase i = time > 0 ? 1e-3*v(freq)*v(runon) : 0
Cphase  phase 0 1p
Rphase  phase 0 1t

* ---------------------------------------------------------------- divider delay
* A first-order lag of tau delays a phase ramp by exactly tau, so each output
* follows the ring phase by its own fitted delay. A leg pulse inside that
* delay reaches the output about as it does through the counter.
Blagfb  0 lagfb  i = 1p*(v(phase) - v(lagfb))/dfb
Clagfb  lagfb  0 1p
Blagfbb 0 lagfbb i = 1p*(v(phase) - v(lagfbb))/dfbb
Clagfbb lagfbb 0 1p

* ---------------------------------------------------------------- counter window
* ph0 first rises 2/3 of a cycle after run, so the Nth rising edge comes at
* phase N - 1/3. fb is high from there for floor(N/2) ring cycles, as in the
* divider. xfb wraps a quarter of the divided period before the rise, so the
* fall near half the period keeps its whole ramp. Counts before phase N/2 are
* masked, because the counter starts from reset.
Bhigh high 0 v = floor(v(ratio)/2 + 0.25)/v(ratio)
Bxfb  xfb  0 v = (v(lagfb) + 1/3)/v(ratio) - floor((v(lagfb) + 1/3)/v(ratio) + 0.25)
Bxfbb xfbb 0 v = (v(lagfbb) + 1/3)/v(ratio) - floor((v(lagfbb) + 1/3)/v(ratio) + 0.25)
Bwfb  wfb  0 v = (1 - v(clear))*on(v(lagfb) - v(ratio)/2)
+ *min(on(v(xfb)*v(ratio)/(risefb*fnominal) + 0.5), on((v(high) - v(xfb))*v(ratio)/(fallfb*fnominal) + 0.5))
Bwfbb wfbb 0 v = (1 - v(clear))*on(v(lagfbb) - v(ratio)/2)
+ *min(on(v(xfbb)*v(ratio)/(fallfbb*fnominal) + 0.5), on((v(high) - v(xfbb))*v(ratio)/(risefbb*fnominal) + 0.5))

* ---------------------------------------------------------------- outputs
Bfb  fbs  vss v = v(wfb)*v(vdd,vss)
Bfbb fbbs vss v = (1 - v(wfbb))*v(vdd,vss)
Rfb  fbs  fb  {rout}
Rfbb fbbs fbb {rout}

.ends phase_model
