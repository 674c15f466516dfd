* ------------------------------------------------------------------------------
* dco.sp  Three-stage constant-gain NAND ring oscillator
* ------------------------------------------------------------------------------
* This is not a cell. Benches include it after the dco_stage and cap_bank cells.
.subckt dco run
+ fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7
+ fn8 fn9 fn10 fn11 fn12 fn13 fn14 fn15
+ fpb0  fpb1  fpb2  fpb3  fpb4  fpb5  fpb6  fpb7
+ fpb8  fpb9  fpb10 fpb11 fpb12 fpb13 fpb14 fpb15
+ up upb dn dnb b0 b1 b2 b3 b4 ph0 vdco vss

* ---------------------------------------------------------------- ring
* Only stage 0 is gated. With run low, ph0 is held high and the ring rests
* at high, low, high, so exactly one edge starts travelling when run rises.
Xstage0 ph2 ph0 runv
+ fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 fn8 fn9 fn10 fn11 fn12 fn13 fn14 fn15
+ fpb0 fpb1 fpb2 fpb3 fpb4 fpb5 fpb6 fpb7 fpb8 fpb9 fpb10 fpb11 fpb12 fpb13 fpb14 fpb15
+ up upb dn dnb vdco vss dco_stage
Xstage1 ph0 ph1 vdco
+ fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 fn8 fn9 fn10 fn11 fn12 fn13 fn14 fn15
+ fpb0 fpb1 fpb2 fpb3 fpb4 fpb5 fpb6 fpb7 fpb8 fpb9 fpb10 fpb11 fpb12 fpb13 fpb14 fpb15
+ up upb dn dnb vdco vss dco_stage
Xstage2 ph1 ph2 vdco
+ fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 fn8 fn9 fn10 fn11 fn12 fn13 fn14 fn15
+ fpb0 fpb1 fpb2 fpb3 fpb4 fpb5 fpb6 fpb7 fpb8 fpb9 fpb10 fpb11 fpb12 fpb13 fpb14 fpb15
+ up upb dn dnb vdco vss dco_stage

* ---------------------------------------------------------------- run buffer
* run comes in at vdd. Two inverters on vdco drive stage 0's run devices
* (Nnb 128, Npb 64 and Nlrun 512 fins), so no gate in the ring sees vdd and
* the period does not move with it. A vdd-level input turns the first
* PMOS fully off, since its gate sits above its source.
Nrv1n   runb   run    vss    vss  nmos_lvt l=20n nfin=8   $ fan-out near 6 into the second stage
Nrv1p   runb   run    vdco   vdco pmos_lvt l=20n nfin=8   $ fan-out near 6 into the second stage
Nrv2n   runv   runb   vss    vss  nmos_lvt l=20n nfin=48  $ fan-out near 7 into 704 fins of run gates
Nrv2p   runv   runb   vdco   vdco pmos_lvt l=20n nfin=48  $ fan-out near 7 into 704 fins of run gates
Cwrunv  runv   vss    {2f*wire_scale*cap_scale}  $ 10 um to stage 0

* ---------------------------------------------------------------- banks
Xbank0  ph0 b0 b1 b2 b3 b4 vdco vss cap_bank
Xbank1  ph1 b0 b1 b2 b3 b4 vdco vss cap_bank
Xbank2  ph2 b0 b1 b2 b3 b4 vdco vss cap_bank

* ---------------------------------------------------------------- dummy loads
* ph0 drives the divider clock (6 + 6 fins) and the out_buffer input
* (2 + 2 fins). ph1 and ph2 get the same 8 + 8 fins so the three ring
* nodes are loaded alike and the phases stay evenly spaced.
Ndum1n  dum1   ph1    vss    vss  nmos_lvt l=20n nfin=8  $ matches the ph0 load
Ndum1p  dum1   ph1    vdco   vdco pmos_lvt l=20n nfin=8  $ matches the ph0 load
Ndum2n  dum2   ph2    vss    vss  nmos_lvt l=20n nfin=8  $ matches the ph0 load
Ndum2p  dum2   ph2    vdco   vdco pmos_lvt l=20n nfin=8  $ matches the ph0 load
Cdum1   dum1   vss    {0.15f*wire_scale*cap_scale}
Cdum2   dum2   vss    {0.15f*wire_scale*cap_scale}

* ---------------------------------------------------------------- wire estimates
* Wire capacitance is taken as 0.2 fF/um. A ring net runs about 30 um
* through one stage, its bank and the next stage's input.
Cwph0   ph0    vss    {6f*wire_scale*cap_scale}  $ 30 um ring net
Cwph1   ph1    vss    {6f*wire_scale*cap_scale}  $ 30 um ring net
Cwph2   ph2    vss    {6f*wire_scale*cap_scale}  $ 30 um ring net

* Every code and band line runs about 20 um past the three stages or banks.
Cwfn0   fn0    vss    {4f*wire_scale*cap_scale}  $ 20 um code line
Cwfn1   fn1    vss    {4f*wire_scale*cap_scale}  $ 20 um code line
Cwfn2   fn2    vss    {4f*wire_scale*cap_scale}  $ 20 um code line
Cwfn3   fn3    vss    {4f*wire_scale*cap_scale}  $ 20 um code line
Cwfn4   fn4    vss    {4f*wire_scale*cap_scale}  $ 20 um code line
Cwfn5   fn5    vss    {4f*wire_scale*cap_scale}  $ 20 um code line
Cwfn6   fn6    vss    {4f*wire_scale*cap_scale}  $ 20 um code line
Cwfn7   fn7    vss    {4f*wire_scale*cap_scale}  $ 20 um code line
Cwfn8   fn8    vss    {4f*wire_scale*cap_scale}  $ 20 um code line
Cwfn9   fn9    vss    {4f*wire_scale*cap_scale}  $ 20 um code line
Cwfn10  fn10   vss    {4f*wire_scale*cap_scale}  $ 20 um code line
Cwfn11  fn11   vss    {4f*wire_scale*cap_scale}  $ 20 um code line
Cwfn12  fn12   vss    {4f*wire_scale*cap_scale}  $ 20 um code line
Cwfn13  fn13   vss    {4f*wire_scale*cap_scale}  $ 20 um code line
Cwfn14  fn14   vss    {4f*wire_scale*cap_scale}  $ 20 um code line
Cwfn15  fn15   vss    {4f*wire_scale*cap_scale}  $ 20 um code line
Cwfpb0  fpb0   vss    {4f*wire_scale*cap_scale}  $ 20 um code line
Cwfpb1  fpb1   vss    {4f*wire_scale*cap_scale}  $ 20 um code line
Cwfpb2  fpb2   vss    {4f*wire_scale*cap_scale}  $ 20 um code line
Cwfpb3  fpb3   vss    {4f*wire_scale*cap_scale}  $ 20 um code line
Cwfpb4  fpb4   vss    {4f*wire_scale*cap_scale}  $ 20 um code line
Cwfpb5  fpb5   vss    {4f*wire_scale*cap_scale}  $ 20 um code line
Cwfpb6  fpb6   vss    {4f*wire_scale*cap_scale}  $ 20 um code line
Cwfpb7  fpb7   vss    {4f*wire_scale*cap_scale}  $ 20 um code line
Cwfpb8  fpb8   vss    {4f*wire_scale*cap_scale}  $ 20 um code line
Cwfpb9  fpb9   vss    {4f*wire_scale*cap_scale}  $ 20 um code line
Cwfpb10 fpb10  vss    {4f*wire_scale*cap_scale}  $ 20 um code line
Cwfpb11 fpb11  vss    {4f*wire_scale*cap_scale}  $ 20 um code line
Cwfpb12 fpb12  vss    {4f*wire_scale*cap_scale}  $ 20 um code line
Cwfpb13 fpb13  vss    {4f*wire_scale*cap_scale}  $ 20 um code line
Cwfpb14 fpb14  vss    {4f*wire_scale*cap_scale}  $ 20 um code line
Cwfpb15 fpb15  vss    {4f*wire_scale*cap_scale}  $ 20 um code line
Cwup    up     vss    {4f*wire_scale*cap_scale}  $ 20 um code line
Cwupb   upb    vss    {4f*wire_scale*cap_scale}  $ 20 um code line
Cwdn    dn     vss    {4f*wire_scale*cap_scale}  $ 20 um code line
Cwdnb   dnb    vss    {4f*wire_scale*cap_scale}  $ 20 um code line
Cwb0    b0     vss    {4f*wire_scale*cap_scale}  $ 20 um code line
Cwb1    b1     vss    {4f*wire_scale*cap_scale}  $ 20 um code line
Cwb2    b2     vss    {4f*wire_scale*cap_scale}  $ 20 um code line
Cwb3    b3     vss    {4f*wire_scale*cap_scale}  $ 20 um code line
Cwb4    b4     vss    {4f*wire_scale*cap_scale}  $ 20 um code line

.ends dco
