* ------------------------------------------------------------------------------
* pfd_model.sp  Behavioural three-state PFD with reset delay
* ------------------------------------------------------------------------------

.subckt pfd_model ref fb en up upb dn dnb vdd vss
+ tclk=20p treset=26p tedge=20p rout=50 cin=0.5f

* ---------------------------------------------------------------- timing
* Every state node carries 1 pF, so a current of 1 A moves it 1 V/ps. The
* overheads of the input timers and of the reset loop were measured on the
* model, and the ramp timers make up the rest of tclk and treset.
.param tinput=1.35p treturn=4.76p
.param tdelay={2*(tclk - tedge/2 - tinput)}
.param tclear={2*(treset - treturn)}

* ---------------------------------------------------------------- input loads
Cin_ref ref vss {cin}
Cin_fb  fb  vss {cin}
Cin_en  en  vss {cin}

* ---------------------------------------------------------------- input levels
* Levels run from 0 to 1 across 20 mV around half supply.
Bref refl 0 v = 0.5 + 0.5*tanh((v(ref,vss) - 0.5*v(vdd,vss))/10m)
Bfb  fbl  0 v = 0.5 + 0.5*tanh((v(fb,vss) - 0.5*v(vdd,vss))/10m)
Ben  enl  0 v = 0.5 + 0.5*tanh((v(en,vss) - 0.5*v(vdd,vss))/10m)

* ---------------------------------------------------------------- input delay
* Ramp timers delay both clocks by tdelay/2. They sit ahead of the state,
* where every input pulse lasts at least a DCO period, so narrow UP and DN
* pulses are never shortened.
Brt 0 reft i = {1p/tdelay}*(v(refl)*min(1, 20*(1 - v(reft))) - (1 - v(refl))*min(1, 20*v(reft)))
Bft 0 fbt  i = {1p/tdelay}*(v(fbl)*min(1, 20*(1 - v(fbt))) - (1 - v(fbl))*min(1, 20*v(fbt)))
Crt reft 0 1p
Cft fbt  0 1p
Rrt reft 0 1t
Rft fbt  0 1t
Brc refc 0 v = 0.5 + 0.5*tanh(50*(v(reft) - 0.5))
Bfc fbc  0 v = 0.5 + 0.5*tanh(50*(v(fbt) - 0.5))

* ---------------------------------------------------------------- state flops
* D is tied high. Clear dominates both master and slave, so a flop cleared
* while its clock is still high waits for the next rising edge.
Bum 0 um i = (1 - v(clr))*(1 - v(refc))*(1 - v(um)) - v(clr)*v(um)
Buq 0 uq i = (1 - v(clr))*v(refc)*(v(um) - v(uq)) - v(clr)*v(uq)
Bdm 0 dm i = (1 - v(clr))*(1 - v(fbc))*(1 - v(dm)) - v(clr)*v(dm)
Bdq 0 dq i = (1 - v(clr))*v(fbc)*(v(dm) - v(dq)) - v(clr)*v(dq)
Cum um 0 1p
Cuq uq 0 1p
Cdm dm 0 1p
Cdq dq 0 1p
Rum um 0 1t
Ruq uq 0 1t
Rdm dm 0 1t
Rdq dq 0 1t

* ---------------------------------------------------------------- reset path
* Both set starts the clear timer. The clear itself is a latch that sets when
* the timer passes 0.55 and resets below 0.45. Without that hysteresis the
* partly asserted clear pulls UP and DN down and stalls the timer halfway.
* en low holds the flops cleared.
Bct 0 cleart i = {1p/tclear}*(v(uq)*v(dq)*min(1, 20*(1 - v(cleart)))
+ - (1 - v(uq)*v(dq))*min(1, 20*v(cleart)))
Cct cleart 0 1p
Rct cleart 0 1t
Bcs 0 clears i = (0.5 + 0.5*tanh(200*(v(cleart) - 0.55)))*(1 - v(clears))
+ - (0.5 + 0.5*tanh(200*(0.45 - v(cleart))))*v(clears)
Ccs clears 0 1p
Rcs clears 0 1t
Bclr clr 0 v = max(v(clears), 1 - v(enl))

* ---------------------------------------------------------------- outputs
* Linear edges of tedge, with each complement exact
Bur 0 upr i = {1p/tedge}*(v(uq)*min(1, 20*(1 - v(upr))) - (1 - v(uq))*min(1, 20*v(upr)))
Bdr 0 dnr i = {1p/tedge}*(v(dq)*min(1, 20*(1 - v(dnr))) - (1 - v(dq))*min(1, 20*v(dnr)))
Cur upr 0 1p
Cdr dnr 0 1p
Rur upr 0 1t
Rdr dnr 0 1t
Bup  ups  vss v = v(upr)*v(vdd,vss)
Bupb upbs vss v = (1 - v(upr))*v(vdd,vss)
Bdn  dns  vss v = v(dnr)*v(vdd,vss)
Bdnb dnbs vss v = (1 - v(dnr))*v(vdd,vss)
Rup  ups  up  {rout}
Rupb upbs upb {rout}
Rdn  dns  dn  {rout}
Rdnb dnbs dnb {rout}

.ends pfd_model
