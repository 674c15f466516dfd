* ------------------------------------------------------------------------------
* dco_stage.sp  NAND ring stage with fine and proportional legs
* ------------------------------------------------------------------------------
.subckt dco_stage in out run
+ fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7
+ fn8 fn9 fn10 fn11 fn12 fn13 fn14 fn15
+ fpb0  fpb1  fpb2  fpb3  fpb4  fpb5  fpb6  fpb7
+ fpb8  fpb9  fpb10 fpb11 fpb12 fpb13 fpb14 fpb15
+ up upb dn dnb vdd vss

* ---------------------------------------------------------------- NAND2
Nna     out    in     nx     vss  nmos_lvt l=20n nfin=128  $ sets R0, against which a two-device half-leg steps near T0/512
Nnb     nx     run    vss    vss  nmos_lvt l=20n nfin=128  $ run device, matched to the data device
Npa     out    in     vdd    vdd  pmos_lvt l=20n nfin=68   $ balances the pull-up steps against the pull-down ones on vdco
Npb     out    run    vdd    vdd  pmos_lvt l=20n nfin=64   $ holds out high while run is low
Cnx     nx     vss    {0.15f*wire_scale*cap_scale}

* ---------------------------------------------------------------- leg run device
* Every NMOS leg returns to vss through this device, so with run low no leg
* pulls against Npb and the stopped ring draws leakage alone. It carries
* the legs' current only, and 512 fins keep its drop to about 2% of a
* pull-down step, nearly the same at every code.
Nlrun   nleg   run    vss    vss  nmos_lvt l=20n nfin=512  $ 4 x Nnb, so the legs lose about 2% of their step
Cnleg   nleg   vss    {0.15f*wire_scale*cap_scale}

* ---------------------------------------------------------------- proportional legs
* Sized from the phase transfer of the PFD driving the ring (make transfer),
* not from the DC conductance. The DN leg is 16 N and 14 P fins. With an
* equal UP leg the common part of the two pulses left fb about 0.8 ps late
* every cycle at tt, so the UP leg is 19 and 17 fins, which brings that
* offset under 0.1 ps. That leaves kp_up 21 to 31% above kp_down, and 18
* and 15 fins, which matched tt, missed model_agreement at ff. Switches sit
* at the rails so the inner node waits at the rail and the leg acts from
* the start of an edge.
Nupd    out    in     upnx   vss  nmos_lvt l=20n nfin=19   $ adds while up is high
Nups    upnx   up     nleg   vss  nmos_lvt l=20n nfin=19   $ matches its data device
Nupq    out    in     uppx   vdd  pmos_lvt l=20n nfin=17   $ pull-up half of the leg
Nupt    uppx   upb    vdd    vdd  pmos_lvt l=20n nfin=17   $ matches its data device
Ndnd    out    in     dnnx   vss  nmos_lvt l=20n nfin=16   $ on at rest, off while dn is high
Ndns    dnnx   dnb    nleg   vss  nmos_lvt l=20n nfin=16   $ matches its data device
Ndnq    out    in     dnpx   vdd  pmos_lvt l=20n nfin=14   $ on at rest, off while dn is high
Ndnt    dnpx   dn     vdd    vdd  pmos_lvt l=20n nfin=14   $ matches its data device
Cupnx   upnx   vss    {0.15f*wire_scale*cap_scale}
Cuppx   uppx   vss    {0.15f*wire_scale*cap_scale}
Cdnnx   dnnx   vss    {0.15f*wire_scale*cap_scale}
Cdnpx   dnpx   vss    {0.15f*wire_scale*cap_scale}

* ---------------------------------------------------------------- fine legs, pull-down
* Every half-leg is a two-level stack of one-fin data devices over a
* one-fin switch at the rail. The project draws the same threshold offset
* on every instance whatever its fins, so the top level, which sets most of
* the leg's spread, is split over two to four one-fin devices whose draws
* average. The ladder is trimmed by the count of top devices, because one
* switch fin moves a step by 16 to 23%.
Nfn0d0   out     in     fn0x0   vss  nmos_lvt l=20n nfin=1  $ N0, two one-fin top devices over one, draws average
Nfn0d1   out     in     fn0x0   vss  nmos_lvt l=20n nfin=1
Nfn0d2   fn0x0   in     fn0x1   vss  nmos_lvt l=20n nfin=1
Nfn0s    fn0x1   fn0    nleg    vss  nmos_lvt l=20n nfin=1
Cfn0x0   fn0x0   vss    {0.15f*wire_scale*cap_scale}
Cfn0x1   fn0x1   vss    {0.15f*wire_scale*cap_scale}
Nfn1d0   out     in     fn1x0   vss  nmos_lvt l=20n nfin=1  $ N1, two one-fin top devices over one, draws average
Nfn1d1   out     in     fn1x0   vss  nmos_lvt l=20n nfin=1
Nfn1d2   fn1x0   in     fn1x1   vss  nmos_lvt l=20n nfin=1
Nfn1s    fn1x1   fn1    nleg    vss  nmos_lvt l=20n nfin=1
Cfn1x0   fn1x0   vss    {0.15f*wire_scale*cap_scale}
Cfn1x1   fn1x1   vss    {0.15f*wire_scale*cap_scale}
Nfn2d0   out     in     fn2x0   vss  nmos_lvt l=20n nfin=1  $ N2, two one-fin top devices over one, draws average
Nfn2d1   out     in     fn2x0   vss  nmos_lvt l=20n nfin=1
Nfn2d2   fn2x0   in     fn2x1   vss  nmos_lvt l=20n nfin=1
Nfn2s    fn2x1   fn2    nleg    vss  nmos_lvt l=20n nfin=1
Cfn2x0   fn2x0   vss    {0.15f*wire_scale*cap_scale}
Cfn2x1   fn2x1   vss    {0.15f*wire_scale*cap_scale}
Nfn3d0   out     in     fn3x0   vss  nmos_lvt l=20n nfin=1  $ N3, two one-fin top devices over one, draws average
Nfn3d1   out     in     fn3x0   vss  nmos_lvt l=20n nfin=1
Nfn3d2   fn3x0   in     fn3x1   vss  nmos_lvt l=20n nfin=1
Nfn3s    fn3x1   fn3    nleg    vss  nmos_lvt l=20n nfin=1
Cfn3x0   fn3x0   vss    {0.15f*wire_scale*cap_scale}
Cfn3x1   fn3x1   vss    {0.15f*wire_scale*cap_scale}
Nfn4d0   out     in     fn4x0   vss  nmos_lvt l=20n nfin=1  $ N4, two one-fin top devices over one, draws average
Nfn4d1   out     in     fn4x0   vss  nmos_lvt l=20n nfin=1
Nfn4d2   fn4x0   in     fn4x1   vss  nmos_lvt l=20n nfin=1
Nfn4s    fn4x1   fn4    nleg    vss  nmos_lvt l=20n nfin=1
Cfn4x0   fn4x0   vss    {0.15f*wire_scale*cap_scale}
Cfn4x1   fn4x1   vss    {0.15f*wire_scale*cap_scale}
Nfn5d0   out     in     fn5x0   vss  nmos_lvt l=20n nfin=1  $ N5, two one-fin top devices over one, draws average
Nfn5d1   out     in     fn5x0   vss  nmos_lvt l=20n nfin=1
Nfn5d2   fn5x0   in     fn5x1   vss  nmos_lvt l=20n nfin=1
Nfn5s    fn5x1   fn5    nleg    vss  nmos_lvt l=20n nfin=1
Cfn5x0   fn5x0   vss    {0.15f*wire_scale*cap_scale}
Cfn5x1   fn5x1   vss    {0.15f*wire_scale*cap_scale}
Nfn6d0   out     in     fn6x0   vss  nmos_lvt l=20n nfin=1  $ N6, third top device, step 8 to 14% up in the ring
Nfn6d1   out     in     fn6x0   vss  nmos_lvt l=20n nfin=1
Nfn6d2   out     in     fn6x0   vss  nmos_lvt l=20n nfin=1
Nfn6d3   fn6x0   in     fn6x1   vss  nmos_lvt l=20n nfin=1
Nfn6s    fn6x1   fn6    nleg    vss  nmos_lvt l=20n nfin=1  $ down from 2, the top devices trim the step
Cfn6x0   fn6x0   vss    {0.15f*wire_scale*cap_scale}
Cfn6x1   fn6x1   vss    {0.15f*wire_scale*cap_scale}
Nfn7d0   out     in     fn7x0   vss  nmos_lvt l=20n nfin=1  $ N7, third top device, step 8 to 14% up in the ring
Nfn7d1   out     in     fn7x0   vss  nmos_lvt l=20n nfin=1
Nfn7d2   out     in     fn7x0   vss  nmos_lvt l=20n nfin=1
Nfn7d3   fn7x0   in     fn7x1   vss  nmos_lvt l=20n nfin=1
Nfn7s    fn7x1   fn7    nleg    vss  nmos_lvt l=20n nfin=1  $ down from 2, the top devices trim the step
Cfn7x0   fn7x0   vss    {0.15f*wire_scale*cap_scale}
Cfn7x1   fn7x1   vss    {0.15f*wire_scale*cap_scale}
Nfn8d0   out     in     fn8x0   vss  nmos_lvt l=20n nfin=1  $ N8, third top device, step 8 to 14% up in the ring
Nfn8d1   out     in     fn8x0   vss  nmos_lvt l=20n nfin=1
Nfn8d2   out     in     fn8x0   vss  nmos_lvt l=20n nfin=1
Nfn8d3   fn8x0   in     fn8x1   vss  nmos_lvt l=20n nfin=1
Nfn8s    fn8x1   fn8    nleg    vss  nmos_lvt l=20n nfin=1  $ down from 2, the top devices trim the step
Cfn8x0   fn8x0   vss    {0.15f*wire_scale*cap_scale}
Cfn8x1   fn8x1   vss    {0.15f*wire_scale*cap_scale}
Nfn9d0   out     in     fn9x0   vss  nmos_lvt l=20n nfin=1  $ N9, third top device, step 8 to 14% up in the ring
Nfn9d1   out     in     fn9x0   vss  nmos_lvt l=20n nfin=1
Nfn9d2   out     in     fn9x0   vss  nmos_lvt l=20n nfin=1
Nfn9d3   fn9x0   in     fn9x1   vss  nmos_lvt l=20n nfin=1
Nfn9s    fn9x1   fn9    nleg    vss  nmos_lvt l=20n nfin=1  $ down from 2, the top devices trim the step
Cfn9x0   fn9x0   vss    {0.15f*wire_scale*cap_scale}
Cfn9x1   fn9x1   vss    {0.15f*wire_scale*cap_scale}
Nfn10d0  out     in     fn10x0  vss  nmos_lvt l=20n nfin=1  $ N10, third top device, step 8 to 14% up in the ring
Nfn10d1  out     in     fn10x0  vss  nmos_lvt l=20n nfin=1
Nfn10d2  out     in     fn10x0  vss  nmos_lvt l=20n nfin=1
Nfn10d3  fn10x0  in     fn10x1  vss  nmos_lvt l=20n nfin=1
Nfn10s   fn10x1  fn10   nleg    vss  nmos_lvt l=20n nfin=1  $ down from 2, the top devices trim the step
Cfn10x0  fn10x0  vss    {0.15f*wire_scale*cap_scale}
Cfn10x1  fn10x1  vss    {0.15f*wire_scale*cap_scale}
Nfn11d0  out     in     fn11x0  vss  nmos_lvt l=20n nfin=1  $ N11, fourth top device, step 2 to 7% up in the ring
Nfn11d1  out     in     fn11x0  vss  nmos_lvt l=20n nfin=1
Nfn11d2  out     in     fn11x0  vss  nmos_lvt l=20n nfin=1
Nfn11d3  out     in     fn11x0  vss  nmos_lvt l=20n nfin=1
Nfn11d4  fn11x0  in     fn11x1  vss  nmos_lvt l=20n nfin=1
Nfn11s   fn11x1  fn11   nleg    vss  nmos_lvt l=20n nfin=1  $ down from 2, the top devices trim the step
Cfn11x0  fn11x0  vss    {0.15f*wire_scale*cap_scale}
Cfn11x1  fn11x1  vss    {0.15f*wire_scale*cap_scale}
Nfn12d0  out     in     fn12x0  vss  nmos_lvt l=20n nfin=1  $ N12, fourth top device, step 2 to 7% up in the ring
Nfn12d1  out     in     fn12x0  vss  nmos_lvt l=20n nfin=1
Nfn12d2  out     in     fn12x0  vss  nmos_lvt l=20n nfin=1
Nfn12d3  out     in     fn12x0  vss  nmos_lvt l=20n nfin=1
Nfn12d4  fn12x0  in     fn12x1  vss  nmos_lvt l=20n nfin=1
Nfn12s   fn12x1  fn12   nleg    vss  nmos_lvt l=20n nfin=1  $ down from 3, the top devices trim the step
Cfn12x0  fn12x0  vss    {0.15f*wire_scale*cap_scale}
Cfn12x1  fn12x1  vss    {0.15f*wire_scale*cap_scale}
Nfn13d0  out     in     fn13x0  vss  nmos_lvt l=20n nfin=1  $ N13, fourth top device, step 2 to 7% up in the ring
Nfn13d1  out     in     fn13x0  vss  nmos_lvt l=20n nfin=1
Nfn13d2  out     in     fn13x0  vss  nmos_lvt l=20n nfin=1
Nfn13d3  out     in     fn13x0  vss  nmos_lvt l=20n nfin=1
Nfn13d4  fn13x0  in     fn13x1  vss  nmos_lvt l=20n nfin=1
Nfn13s   fn13x1  fn13   nleg    vss  nmos_lvt l=20n nfin=1  $ down from 3, the top devices trim the step
Cfn13x0  fn13x0  vss    {0.15f*wire_scale*cap_scale}
Cfn13x1  fn13x1  vss    {0.15f*wire_scale*cap_scale}
Nfn14d0  out     in     fn14x0  vss  nmos_lvt l=20n nfin=1  $ N14, fourth top device, step 2 to 7% up in the ring
Nfn14d1  out     in     fn14x0  vss  nmos_lvt l=20n nfin=1
Nfn14d2  out     in     fn14x0  vss  nmos_lvt l=20n nfin=1
Nfn14d3  out     in     fn14x0  vss  nmos_lvt l=20n nfin=1
Nfn14d4  fn14x0  in     fn14x1  vss  nmos_lvt l=20n nfin=1
Nfn14s   fn14x1  fn14   nleg    vss  nmos_lvt l=20n nfin=1  $ down from 3, the top devices trim the step
Cfn14x0  fn14x0  vss    {0.15f*wire_scale*cap_scale}
Cfn14x1  fn14x1  vss    {0.15f*wire_scale*cap_scale}
Nfn15d0  out     in     fn15x0  vss  nmos_lvt l=20n nfin=1  $ N15, fourth top device, step 2 to 7% up in the ring
Nfn15d1  out     in     fn15x0  vss  nmos_lvt l=20n nfin=1
Nfn15d2  out     in     fn15x0  vss  nmos_lvt l=20n nfin=1
Nfn15d3  out     in     fn15x0  vss  nmos_lvt l=20n nfin=1
Nfn15d4  fn15x0  in     fn15x1  vss  nmos_lvt l=20n nfin=1
Nfn15s   fn15x1  fn15   nleg    vss  nmos_lvt l=20n nfin=1  $ down from 3, the top devices trim the step
Cfn15x0  fn15x0  vss    {0.15f*wire_scale*cap_scale}
Cfn15x1  fn15x1  vss    {0.15f*wire_scale*cap_scale}

* ---------------------------------------------------------------- fine legs, pull-up
* Built and trimmed as the pull-down ladder. P15 is never turned on, since
* code 31 stops at N15.
Nfp0d0   out     in     fp0x0   vdd  pmos_lvt l=20n nfin=1  $ P0, two one-fin top devices over one, draws average
Nfp0d1   out     in     fp0x0   vdd  pmos_lvt l=20n nfin=1
Nfp0d2   fp0x0   in     fp0x1   vdd  pmos_lvt l=20n nfin=1
Nfp0s    fp0x1   fpb0   vdd     vdd  pmos_lvt l=20n nfin=1
Cfp0x0   fp0x0   vss    {0.15f*wire_scale*cap_scale}
Cfp0x1   fp0x1   vss    {0.15f*wire_scale*cap_scale}
Nfp1d0   out     in     fp1x0   vdd  pmos_lvt l=20n nfin=1  $ P1, two one-fin top devices over one, draws average
Nfp1d1   out     in     fp1x0   vdd  pmos_lvt l=20n nfin=1
Nfp1d2   fp1x0   in     fp1x1   vdd  pmos_lvt l=20n nfin=1
Nfp1s    fp1x1   fpb1   vdd     vdd  pmos_lvt l=20n nfin=1
Cfp1x0   fp1x0   vss    {0.15f*wire_scale*cap_scale}
Cfp1x1   fp1x1   vss    {0.15f*wire_scale*cap_scale}
Nfp2d0   out     in     fp2x0   vdd  pmos_lvt l=20n nfin=1  $ P2, two one-fin top devices over one, draws average
Nfp2d1   out     in     fp2x0   vdd  pmos_lvt l=20n nfin=1
Nfp2d2   fp2x0   in     fp2x1   vdd  pmos_lvt l=20n nfin=1
Nfp2s    fp2x1   fpb2   vdd     vdd  pmos_lvt l=20n nfin=1
Cfp2x0   fp2x0   vss    {0.15f*wire_scale*cap_scale}
Cfp2x1   fp2x1   vss    {0.15f*wire_scale*cap_scale}
Nfp3d0   out     in     fp3x0   vdd  pmos_lvt l=20n nfin=1  $ P3, two one-fin top devices over one, draws average
Nfp3d1   out     in     fp3x0   vdd  pmos_lvt l=20n nfin=1
Nfp3d2   fp3x0   in     fp3x1   vdd  pmos_lvt l=20n nfin=1
Nfp3s    fp3x1   fpb3   vdd     vdd  pmos_lvt l=20n nfin=1
Cfp3x0   fp3x0   vss    {0.15f*wire_scale*cap_scale}
Cfp3x1   fp3x1   vss    {0.15f*wire_scale*cap_scale}
Nfp4d0   out     in     fp4x0   vdd  pmos_lvt l=20n nfin=1  $ P4, two one-fin top devices over one, draws average
Nfp4d1   out     in     fp4x0   vdd  pmos_lvt l=20n nfin=1
Nfp4d2   fp4x0   in     fp4x1   vdd  pmos_lvt l=20n nfin=1
Nfp4s    fp4x1   fpb4   vdd     vdd  pmos_lvt l=20n nfin=1
Cfp4x0   fp4x0   vss    {0.15f*wire_scale*cap_scale}
Cfp4x1   fp4x1   vss    {0.15f*wire_scale*cap_scale}
Nfp5d0   out     in     fp5x0   vdd  pmos_lvt l=20n nfin=1  $ P5, two one-fin top devices over one, draws average
Nfp5d1   out     in     fp5x0   vdd  pmos_lvt l=20n nfin=1
Nfp5d2   fp5x0   in     fp5x1   vdd  pmos_lvt l=20n nfin=1
Nfp5s    fp5x1   fpb5   vdd     vdd  pmos_lvt l=20n nfin=1
Cfp5x0   fp5x0   vss    {0.15f*wire_scale*cap_scale}
Cfp5x1   fp5x1   vss    {0.15f*wire_scale*cap_scale}
Nfp6d0   out     in     fp6x0   vdd  pmos_lvt l=20n nfin=1  $ P6, third top device, step 8 to 14% up in the ring
Nfp6d1   out     in     fp6x0   vdd  pmos_lvt l=20n nfin=1
Nfp6d2   out     in     fp6x0   vdd  pmos_lvt l=20n nfin=1
Nfp6d3   fp6x0   in     fp6x1   vdd  pmos_lvt l=20n nfin=1
Nfp6s    fp6x1   fpb6   vdd     vdd  pmos_lvt l=20n nfin=1
Cfp6x0   fp6x0   vss    {0.15f*wire_scale*cap_scale}
Cfp6x1   fp6x1   vss    {0.15f*wire_scale*cap_scale}
Nfp7d0   out     in     fp7x0   vdd  pmos_lvt l=20n nfin=1  $ P7, third top device, step 8 to 14% up in the ring
Nfp7d1   out     in     fp7x0   vdd  pmos_lvt l=20n nfin=1
Nfp7d2   out     in     fp7x0   vdd  pmos_lvt l=20n nfin=1
Nfp7d3   fp7x0   in     fp7x1   vdd  pmos_lvt l=20n nfin=1
Nfp7s    fp7x1   fpb7   vdd     vdd  pmos_lvt l=20n nfin=1
Cfp7x0   fp7x0   vss    {0.15f*wire_scale*cap_scale}
Cfp7x1   fp7x1   vss    {0.15f*wire_scale*cap_scale}
Nfp8d0   out     in     fp8x0   vdd  pmos_lvt l=20n nfin=1  $ P8, third top device, step 8 to 14% up in the ring
Nfp8d1   out     in     fp8x0   vdd  pmos_lvt l=20n nfin=1
Nfp8d2   out     in     fp8x0   vdd  pmos_lvt l=20n nfin=1
Nfp8d3   fp8x0   in     fp8x1   vdd  pmos_lvt l=20n nfin=1
Nfp8s    fp8x1   fpb8   vdd     vdd  pmos_lvt l=20n nfin=1
Cfp8x0   fp8x0   vss    {0.15f*wire_scale*cap_scale}
Cfp8x1   fp8x1   vss    {0.15f*wire_scale*cap_scale}
Nfp9d0   out     in     fp9x0   vdd  pmos_lvt l=20n nfin=1  $ P9, third top device, step 8 to 14% up in the ring
Nfp9d1   out     in     fp9x0   vdd  pmos_lvt l=20n nfin=1
Nfp9d2   out     in     fp9x0   vdd  pmos_lvt l=20n nfin=1
Nfp9d3   fp9x0   in     fp9x1   vdd  pmos_lvt l=20n nfin=1
Nfp9s    fp9x1   fpb9   vdd     vdd  pmos_lvt l=20n nfin=1
Cfp9x0   fp9x0   vss    {0.15f*wire_scale*cap_scale}
Cfp9x1   fp9x1   vss    {0.15f*wire_scale*cap_scale}
Nfp10d0  out     in     fp10x0  vdd  pmos_lvt l=20n nfin=1  $ P10, third top device, step 8 to 14% up in the ring
Nfp10d1  out     in     fp10x0  vdd  pmos_lvt l=20n nfin=1
Nfp10d2  out     in     fp10x0  vdd  pmos_lvt l=20n nfin=1
Nfp10d3  fp10x0  in     fp10x1  vdd  pmos_lvt l=20n nfin=1
Nfp10s   fp10x1  fpb10  vdd     vdd  pmos_lvt l=20n nfin=1
Cfp10x0  fp10x0  vss    {0.15f*wire_scale*cap_scale}
Cfp10x1  fp10x1  vss    {0.15f*wire_scale*cap_scale}
Nfp11d0  out     in     fp11x0  vdd  pmos_lvt l=20n nfin=1  $ P11, fourth top device, step 2 to 7% up in the ring
Nfp11d1  out     in     fp11x0  vdd  pmos_lvt l=20n nfin=1
Nfp11d2  out     in     fp11x0  vdd  pmos_lvt l=20n nfin=1
Nfp11d3  out     in     fp11x0  vdd  pmos_lvt l=20n nfin=1
Nfp11d4  fp11x0  in     fp11x1  vdd  pmos_lvt l=20n nfin=1
Nfp11s   fp11x1  fpb11  vdd     vdd  pmos_lvt l=20n nfin=1
Cfp11x0  fp11x0  vss    {0.15f*wire_scale*cap_scale}
Cfp11x1  fp11x1  vss    {0.15f*wire_scale*cap_scale}
Nfp12d0  out     in     fp12x0  vdd  pmos_lvt l=20n nfin=1  $ P12, fourth top device, step 2 to 7% up in the ring
Nfp12d1  out     in     fp12x0  vdd  pmos_lvt l=20n nfin=1
Nfp12d2  out     in     fp12x0  vdd  pmos_lvt l=20n nfin=1
Nfp12d3  out     in     fp12x0  vdd  pmos_lvt l=20n nfin=1
Nfp12d4  fp12x0  in     fp12x1  vdd  pmos_lvt l=20n nfin=1
Nfp12s   fp12x1  fpb12  vdd     vdd  pmos_lvt l=20n nfin=1
Cfp12x0  fp12x0  vss    {0.15f*wire_scale*cap_scale}
Cfp12x1  fp12x1  vss    {0.15f*wire_scale*cap_scale}
Nfp13d0  out     in     fp13x0  vdd  pmos_lvt l=20n nfin=1  $ P13, fourth top device, step 2 to 7% up in the ring
Nfp13d1  out     in     fp13x0  vdd  pmos_lvt l=20n nfin=1
Nfp13d2  out     in     fp13x0  vdd  pmos_lvt l=20n nfin=1
Nfp13d3  out     in     fp13x0  vdd  pmos_lvt l=20n nfin=1
Nfp13d4  fp13x0  in     fp13x1  vdd  pmos_lvt l=20n nfin=1
Nfp13s   fp13x1  fpb13  vdd     vdd  pmos_lvt l=20n nfin=1
Cfp13x0  fp13x0  vss    {0.15f*wire_scale*cap_scale}
Cfp13x1  fp13x1  vss    {0.15f*wire_scale*cap_scale}
Nfp14d0  out     in     fp14x0  vdd  pmos_lvt l=20n nfin=1  $ P14, fourth top device, step 2 to 7% up in the ring
Nfp14d1  out     in     fp14x0  vdd  pmos_lvt l=20n nfin=1
Nfp14d2  out     in     fp14x0  vdd  pmos_lvt l=20n nfin=1
Nfp14d3  out     in     fp14x0  vdd  pmos_lvt l=20n nfin=1
Nfp14d4  fp14x0  in     fp14x1  vdd  pmos_lvt l=20n nfin=1
Nfp14s   fp14x1  fpb14  vdd     vdd  pmos_lvt l=20n nfin=1
Cfp14x0  fp14x0  vss    {0.15f*wire_scale*cap_scale}
Cfp14x1  fp14x1  vss    {0.15f*wire_scale*cap_scale}
Nfp15d0  out     in     fp15x0  vdd  pmos_lvt l=20n nfin=1  $ P15, as P14, never on since code 31 stops at N15
Nfp15d1  out     in     fp15x0  vdd  pmos_lvt l=20n nfin=1
Nfp15d2  out     in     fp15x0  vdd  pmos_lvt l=20n nfin=1
Nfp15d3  out     in     fp15x0  vdd  pmos_lvt l=20n nfin=1
Nfp15d4  fp15x0  in     fp15x1  vdd  pmos_lvt l=20n nfin=1
Nfp15s   fp15x1  fpb15  vdd     vdd  pmos_lvt l=20n nfin=1
Cfp15x0  fp15x0  vss    {0.15f*wire_scale*cap_scale}
Cfp15x1  fp15x1  vss    {0.15f*wire_scale*cap_scale}

.ends dco_stage
