* dco_stage testbench: DCO frequency, power and proportional gain
* ------------------------------------------------------------------------------
* dco_stage.sp  DCO at band 16, code 16, with UP and DN held
* ------------------------------------------------------------------------------

* ---------------------------------------------------------------- supply and run
vsupply vdd     0  {vdd}
vrun    runs    0  pwl(0 0 0.5n 0 0.52n {vdd})
rrun    runs    run 1k

* ---------------------------------------------------------------- proportional pulses
* UP is held high from 8 to 15 ns and DN from 15 to 22 ns, long enough to
* read the static frequency shift of each leg at the slow corner.
vup     ups     0  pwl(0 0 8n 0 8.02n {vdd} 15n {vdd} 15.02n 0)
vupb    upbs    0  pwl(0 {vdd} 8n {vdd} 8.02n 0 15n 0 15.02n {vdd})
vdn     dns     0  pwl(0 0 15n 0 15.02n {vdd})
vdnb    dnbs    0  pwl(0 {vdd} 15n {vdd} 15.02n 0)
rup     ups     up   1k
rupb    upbs    upb  1k
rdn     dns     dn   1k
rdnb    dnbs    dnb  1k

* ---------------------------------------------------------------- static codes
* Fine code 16 is N0 to N7 and P0 to P7 on; band 16 is b4 alone.
vfn0    fn0s    0  {vdd}
vfn1    fn1s    0  {vdd}
vfn2    fn2s    0  {vdd}
vfn3    fn3s    0  {vdd}
vfn4    fn4s    0  {vdd}
vfn5    fn5s    0  {vdd}
vfn6    fn6s    0  {vdd}
vfn7    fn7s    0  {vdd}
vfn8    fn8s    0  0
vfn9    fn9s    0  0
vfn10   fn10s   0  0
vfn11   fn11s   0  0
vfn12   fn12s   0  0
vfn13   fn13s   0  0
vfn14   fn14s   0  0
vfn15   fn15s   0  0
vfpb0   fpb0s   0  0
vfpb1   fpb1s   0  0
vfpb2   fpb2s   0  0
vfpb3   fpb3s   0  0
vfpb4   fpb4s   0  0
vfpb5   fpb5s   0  0
vfpb6   fpb6s   0  0
vfpb7   fpb7s   0  0
vfpb8   fpb8s   0  {vdd}
vfpb9   fpb9s   0  {vdd}
vfpb10  fpb10s  0  {vdd}
vfpb11  fpb11s  0  {vdd}
vfpb12  fpb12s  0  {vdd}
vfpb13  fpb13s  0  {vdd}
vfpb14  fpb14s  0  {vdd}
vfpb15  fpb15s  0  {vdd}
vb0     b0s     0  0
vb1     b1s     0  0
vb2     b2s     0  0
vb3     b3s     0  0
vb4     b4s     0  {vdd}
rfn0    fn0s    fn0   1k
rfn1    fn1s    fn1   1k
rfn2    fn2s    fn2   1k
rfn3    fn3s    fn3   1k
rfn4    fn4s    fn4   1k
rfn5    fn5s    fn5   1k
rfn6    fn6s    fn6   1k
rfn7    fn7s    fn7   1k
rfn8    fn8s    fn8   1k
rfn9    fn9s    fn9   1k
rfn10   fn10s   fn10  1k
rfn11   fn11s   fn11  1k
rfn12   fn12s   fn12  1k
rfn13   fn13s   fn13  1k
rfn14   fn14s   fn14  1k
rfn15   fn15s   fn15  1k
rfpb0   fpb0s   fpb0  1k
rfpb1   fpb1s   fpb1  1k
rfpb2   fpb2s   fpb2  1k
rfpb3   fpb3s   fpb3  1k
rfpb4   fpb4s   fpb4  1k
rfpb5   fpb5s   fpb5  1k
rfpb6   fpb6s   fpb6  1k
rfpb7   fpb7s   fpb7  1k
rfpb8   fpb8s   fpb8  1k
rfpb9   fpb9s   fpb9  1k
rfpb10  fpb10s  fpb10 1k
rfpb11  fpb11s  fpb11 1k
rfpb12  fpb12s  fpb12 1k
rfpb13  fpb13s  fpb13 1k
rfpb14  fpb14s  fpb14 1k
rfpb15  fpb15s  fpb15 1k
rb0     b0s     b0    1k
rb1     b1s     b1    1k
rb2     b2s     b2    1k
rb3     b3s     b3    1k
rb4     b4s     b4    1k

* ---------------------------------------------------------------- DCO and its load
.include circuits/dco.sp
xdco run
+ fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 fn8 fn9 fn10 fn11 fn12 fn13 fn14 fn15
+ fpb0 fpb1 fpb2 fpb3 fpb4 fpb5 fpb6 fpb7 fpb8 fpb9 fpb10 fpb11 fpb12 fpb13 fpb14 fpb15
+ up upb dn dnb b0 b1 b2 b3 b4 ph0 vdd 0 dco
* divider clock input (6 + 6 fins) and out_buffer input (2 + 2 fins)
Nloadn  loadout ph0 0   0   nmos_lvt l=20n nfin=8
Nloadp  loadout ph0 vdd vdd pmos_lvt l=20n nfin=8
cload   loadout 0   {0.15f*wire_scale*cap_scale}

* ---------------------------------------------------------------- analysis
* rshunt holds the inner nodes of legs whose devices are all off, which
* otherwise leave the operating point singular.
.nodeset v(ph0)={vdd} v(xdco.ph1)=0 v(xdco.ph2)={vdd}
.options method=trap rshunt=1e9
.tran 1p 22n 0 5p

* Each span is 8 periods, ending well before the next change
.meas tran rest_span trig v(ph0) val={vdd/2} rise=1 td=3n   targ v(ph0) val={vdd/2} rise=9 td=3n
.meas tran up_span   trig v(ph0) val={vdd/2} rise=1 td=9n   targ v(ph0) val={vdd/2} rise=9 td=9n
.meas tran dn_span   trig v(ph0) val={vdd/2} rise=1 td=16n  targ v(ph0) val={vdd/2} rise=9 td=16n
.meas tran supply_current avg i(vsupply) from=3n to=7.5n
.meas tran freq_ghz param='8/rest_span*1e-9'
.meas tran power_mw param='-supply_current*vdd*1e3'
.meas tran kp_up    param='rest_span/up_span-1'
.meas tran kp_dn    param='1-rest_span/dn_span'
.end
