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
* Every half-leg is a three-level stack of one-fin data devices over a
* one-fin switch at the rail. The project draws the same threshold offset
* on every instance whatever its fins, so the drive is split over separate
* one-fin devices, whose draws average. The ladder is trimmed by the count
* of devices in the top and middle levels, in steps of 3 to 6%, because
* one switch fin moves a step by 16 to 23%.
Nfn0d0   out     in     fn0x0   vss  nmos_lvt l=20n nfin=1  $ N0, 2, 2 and 1 one-fin data devices, about the old stack's drive
Nfn0d1   out     in     fn0x0   vss  nmos_lvt l=20n nfin=1
Nfn0d2   fn0x0   in     fn0x1   vss  nmos_lvt l=20n nfin=1
Nfn0d3   fn0x0   in     fn0x1   vss  nmos_lvt l=20n nfin=1
Nfn0d4   fn0x1   in     fn0x2   vss  nmos_lvt l=20n nfin=1
Nfn0s    fn0x2   fn0    nleg    vss  nmos_lvt l=20n nfin=1  $ one fin, trimmed by the data devices
Cfn0x0   fn0x0   vss    {0.15f*wire_scale*cap_scale}
Cfn0x1   fn0x1   vss    {0.15f*wire_scale*cap_scale}
Cfn0x2   fn0x2   vss    {0.15f*wire_scale*cap_scale}
Nfn1d0   out     in     fn1x0   vss  nmos_lvt l=20n nfin=1  $ N1, 2, 2 and 1 one-fin data devices, about the old stack's drive
Nfn1d1   out     in     fn1x0   vss  nmos_lvt l=20n nfin=1
Nfn1d2   fn1x0   in     fn1x1   vss  nmos_lvt l=20n nfin=1
Nfn1d3   fn1x0   in     fn1x1   vss  nmos_lvt l=20n nfin=1
Nfn1d4   fn1x1   in     fn1x2   vss  nmos_lvt l=20n nfin=1
Nfn1s    fn1x2   fn1    nleg    vss  nmos_lvt l=20n nfin=1  $ one fin, trimmed by the data devices
Cfn1x0   fn1x0   vss    {0.15f*wire_scale*cap_scale}
Cfn1x1   fn1x1   vss    {0.15f*wire_scale*cap_scale}
Cfn1x2   fn1x2   vss    {0.15f*wire_scale*cap_scale}
Nfn2d0   out     in     fn2x0   vss  nmos_lvt l=20n nfin=1  $ N2, 2, 2 and 1 one-fin data devices, about the old stack's drive
Nfn2d1   out     in     fn2x0   vss  nmos_lvt l=20n nfin=1
Nfn2d2   fn2x0   in     fn2x1   vss  nmos_lvt l=20n nfin=1
Nfn2d3   fn2x0   in     fn2x1   vss  nmos_lvt l=20n nfin=1
Nfn2d4   fn2x1   in     fn2x2   vss  nmos_lvt l=20n nfin=1
Nfn2s    fn2x2   fn2    nleg    vss  nmos_lvt l=20n nfin=1  $ one fin, trimmed by the data devices
Cfn2x0   fn2x0   vss    {0.15f*wire_scale*cap_scale}
Cfn2x1   fn2x1   vss    {0.15f*wire_scale*cap_scale}
Cfn2x2   fn2x2   vss    {0.15f*wire_scale*cap_scale}
Nfn3d0   out     in     fn3x0   vss  nmos_lvt l=20n nfin=1  $ N3, 2, 2 and 1 one-fin data devices, about the old stack's drive
Nfn3d1   out     in     fn3x0   vss  nmos_lvt l=20n nfin=1
Nfn3d2   fn3x0   in     fn3x1   vss  nmos_lvt l=20n nfin=1
Nfn3d3   fn3x0   in     fn3x1   vss  nmos_lvt l=20n nfin=1
Nfn3d4   fn3x1   in     fn3x2   vss  nmos_lvt l=20n nfin=1
Nfn3s    fn3x2   fn3    nleg    vss  nmos_lvt l=20n nfin=1  $ one fin, trimmed by the data devices
Cfn3x0   fn3x0   vss    {0.15f*wire_scale*cap_scale}
Cfn3x1   fn3x1   vss    {0.15f*wire_scale*cap_scale}
Cfn3x2   fn3x2   vss    {0.15f*wire_scale*cap_scale}
Nfn4d0   out     in     fn4x0   vss  nmos_lvt l=20n nfin=1  $ N4, third top device, step about 6% up
Nfn4d1   out     in     fn4x0   vss  nmos_lvt l=20n nfin=1
Nfn4d2   out     in     fn4x0   vss  nmos_lvt l=20n nfin=1
Nfn4d3   fn4x0   in     fn4x1   vss  nmos_lvt l=20n nfin=1
Nfn4d4   fn4x0   in     fn4x1   vss  nmos_lvt l=20n nfin=1
Nfn4d5   fn4x1   in     fn4x2   vss  nmos_lvt l=20n nfin=1
Nfn4s    fn4x2   fn4    nleg    vss  nmos_lvt l=20n nfin=1  $ one fin, trimmed by the data devices
Cfn4x0   fn4x0   vss    {0.15f*wire_scale*cap_scale}
Cfn4x1   fn4x1   vss    {0.15f*wire_scale*cap_scale}
Cfn4x2   fn4x2   vss    {0.15f*wire_scale*cap_scale}
Nfn5d0   out     in     fn5x0   vss  nmos_lvt l=20n nfin=1  $ N5, third top device, step about 6% up
Nfn5d1   out     in     fn5x0   vss  nmos_lvt l=20n nfin=1
Nfn5d2   out     in     fn5x0   vss  nmos_lvt l=20n nfin=1
Nfn5d3   fn5x0   in     fn5x1   vss  nmos_lvt l=20n nfin=1
Nfn5d4   fn5x0   in     fn5x1   vss  nmos_lvt l=20n nfin=1
Nfn5d5   fn5x1   in     fn5x2   vss  nmos_lvt l=20n nfin=1
Nfn5s    fn5x2   fn5    nleg    vss  nmos_lvt l=20n nfin=1  $ one fin, trimmed by the data devices
Cfn5x0   fn5x0   vss    {0.15f*wire_scale*cap_scale}
Cfn5x1   fn5x1   vss    {0.15f*wire_scale*cap_scale}
Cfn5x2   fn5x2   vss    {0.15f*wire_scale*cap_scale}
Nfn6d0   out     in     fn6x0   vss  nmos_lvt l=20n nfin=1  $ N6, third top device, step about 6% up
Nfn6d1   out     in     fn6x0   vss  nmos_lvt l=20n nfin=1
Nfn6d2   out     in     fn6x0   vss  nmos_lvt l=20n nfin=1
Nfn6d3   fn6x0   in     fn6x1   vss  nmos_lvt l=20n nfin=1
Nfn6d4   fn6x0   in     fn6x1   vss  nmos_lvt l=20n nfin=1
Nfn6d5   fn6x1   in     fn6x2   vss  nmos_lvt l=20n nfin=1
Nfn6s    fn6x2   fn6    nleg    vss  nmos_lvt l=20n nfin=1  $ one fin, trimmed by the data devices
Cfn6x0   fn6x0   vss    {0.15f*wire_scale*cap_scale}
Cfn6x1   fn6x1   vss    {0.15f*wire_scale*cap_scale}
Cfn6x2   fn6x2   vss    {0.15f*wire_scale*cap_scale}
Nfn7d0   out     in     fn7x0   vss  nmos_lvt l=20n nfin=1  $ N7, third top device, step about 6% up
Nfn7d1   out     in     fn7x0   vss  nmos_lvt l=20n nfin=1
Nfn7d2   out     in     fn7x0   vss  nmos_lvt l=20n nfin=1
Nfn7d3   fn7x0   in     fn7x1   vss  nmos_lvt l=20n nfin=1
Nfn7d4   fn7x0   in     fn7x1   vss  nmos_lvt l=20n nfin=1
Nfn7d5   fn7x1   in     fn7x2   vss  nmos_lvt l=20n nfin=1
Nfn7s    fn7x2   fn7    nleg    vss  nmos_lvt l=20n nfin=1  $ one fin, trimmed by the data devices
Cfn7x0   fn7x0   vss    {0.15f*wire_scale*cap_scale}
Cfn7x1   fn7x1   vss    {0.15f*wire_scale*cap_scale}
Cfn7x2   fn7x2   vss    {0.15f*wire_scale*cap_scale}
Nfn8d0   out     in     fn8x0   vss  nmos_lvt l=20n nfin=1  $ N8, fourth top device, step about 9% up
Nfn8d1   out     in     fn8x0   vss  nmos_lvt l=20n nfin=1
Nfn8d2   out     in     fn8x0   vss  nmos_lvt l=20n nfin=1
Nfn8d3   out     in     fn8x0   vss  nmos_lvt l=20n nfin=1
Nfn8d4   fn8x0   in     fn8x1   vss  nmos_lvt l=20n nfin=1
Nfn8d5   fn8x0   in     fn8x1   vss  nmos_lvt l=20n nfin=1
Nfn8d6   fn8x1   in     fn8x2   vss  nmos_lvt l=20n nfin=1
Nfn8s    fn8x2   fn8    nleg    vss  nmos_lvt l=20n nfin=1  $ one fin, trimmed by the data devices
Cfn8x0   fn8x0   vss    {0.15f*wire_scale*cap_scale}
Cfn8x1   fn8x1   vss    {0.15f*wire_scale*cap_scale}
Cfn8x2   fn8x2   vss    {0.15f*wire_scale*cap_scale}
Nfn9d0   out     in     fn9x0   vss  nmos_lvt l=20n nfin=1  $ N9, fourth top device, step about 9% up
Nfn9d1   out     in     fn9x0   vss  nmos_lvt l=20n nfin=1
Nfn9d2   out     in     fn9x0   vss  nmos_lvt l=20n nfin=1
Nfn9d3   out     in     fn9x0   vss  nmos_lvt l=20n nfin=1
Nfn9d4   fn9x0   in     fn9x1   vss  nmos_lvt l=20n nfin=1
Nfn9d5   fn9x0   in     fn9x1   vss  nmos_lvt l=20n nfin=1
Nfn9d6   fn9x1   in     fn9x2   vss  nmos_lvt l=20n nfin=1
Nfn9s    fn9x2   fn9    nleg    vss  nmos_lvt l=20n nfin=1  $ one fin, trimmed by the data devices
Cfn9x0   fn9x0   vss    {0.15f*wire_scale*cap_scale}
Cfn9x1   fn9x1   vss    {0.15f*wire_scale*cap_scale}
Cfn9x2   fn9x2   vss    {0.15f*wire_scale*cap_scale}
Nfn10d0  out     in     fn10x0  vss  nmos_lvt l=20n nfin=1  $ N10, fourth top device, step about 9% up
Nfn10d1  out     in     fn10x0  vss  nmos_lvt l=20n nfin=1
Nfn10d2  out     in     fn10x0  vss  nmos_lvt l=20n nfin=1
Nfn10d3  out     in     fn10x0  vss  nmos_lvt l=20n nfin=1
Nfn10d4  fn10x0  in     fn10x1  vss  nmos_lvt l=20n nfin=1
Nfn10d5  fn10x0  in     fn10x1  vss  nmos_lvt l=20n nfin=1
Nfn10d6  fn10x1  in     fn10x2  vss  nmos_lvt l=20n nfin=1
Nfn10s   fn10x2  fn10   nleg    vss  nmos_lvt l=20n nfin=1  $ one fin, trimmed by the data devices
Cfn10x0  fn10x0  vss    {0.15f*wire_scale*cap_scale}
Cfn10x1  fn10x1  vss    {0.15f*wire_scale*cap_scale}
Cfn10x2  fn10x2  vss    {0.15f*wire_scale*cap_scale}
Nfn11d0  out     in     fn11x0  vss  nmos_lvt l=20n nfin=1  $ N11, third middle device, step about 13% up
Nfn11d1  out     in     fn11x0  vss  nmos_lvt l=20n nfin=1
Nfn11d2  out     in     fn11x0  vss  nmos_lvt l=20n nfin=1
Nfn11d3  fn11x0  in     fn11x1  vss  nmos_lvt l=20n nfin=1
Nfn11d4  fn11x0  in     fn11x1  vss  nmos_lvt l=20n nfin=1
Nfn11d5  fn11x0  in     fn11x1  vss  nmos_lvt l=20n nfin=1
Nfn11d6  fn11x1  in     fn11x2  vss  nmos_lvt l=20n nfin=1
Nfn11s   fn11x2  fn11   nleg    vss  nmos_lvt l=20n nfin=1  $ one fin, trimmed by the data devices
Cfn11x0  fn11x0  vss    {0.15f*wire_scale*cap_scale}
Cfn11x1  fn11x1  vss    {0.15f*wire_scale*cap_scale}
Cfn11x2  fn11x2  vss    {0.15f*wire_scale*cap_scale}
Nfn12d0  out     in     fn12x0  vss  nmos_lvt l=20n nfin=1  $ N12, third middle device, step about 13% up
Nfn12d1  out     in     fn12x0  vss  nmos_lvt l=20n nfin=1
Nfn12d2  out     in     fn12x0  vss  nmos_lvt l=20n nfin=1
Nfn12d3  fn12x0  in     fn12x1  vss  nmos_lvt l=20n nfin=1
Nfn12d4  fn12x0  in     fn12x1  vss  nmos_lvt l=20n nfin=1
Nfn12d5  fn12x0  in     fn12x1  vss  nmos_lvt l=20n nfin=1
Nfn12d6  fn12x1  in     fn12x2  vss  nmos_lvt l=20n nfin=1
Nfn12s   fn12x2  fn12   nleg    vss  nmos_lvt l=20n nfin=1  $ one fin, trimmed by the data devices
Cfn12x0  fn12x0  vss    {0.15f*wire_scale*cap_scale}
Cfn12x1  fn12x1  vss    {0.15f*wire_scale*cap_scale}
Cfn12x2  fn12x2  vss    {0.15f*wire_scale*cap_scale}
Nfn13d0  out     in     fn13x0  vss  nmos_lvt l=20n nfin=1  $ N13, third middle device, step about 13% up
Nfn13d1  out     in     fn13x0  vss  nmos_lvt l=20n nfin=1
Nfn13d2  out     in     fn13x0  vss  nmos_lvt l=20n nfin=1
Nfn13d3  fn13x0  in     fn13x1  vss  nmos_lvt l=20n nfin=1
Nfn13d4  fn13x0  in     fn13x1  vss  nmos_lvt l=20n nfin=1
Nfn13d5  fn13x0  in     fn13x1  vss  nmos_lvt l=20n nfin=1
Nfn13d6  fn13x1  in     fn13x2  vss  nmos_lvt l=20n nfin=1
Nfn13s   fn13x2  fn13   nleg    vss  nmos_lvt l=20n nfin=1  $ one fin, trimmed by the data devices
Cfn13x0  fn13x0  vss    {0.15f*wire_scale*cap_scale}
Cfn13x1  fn13x1  vss    {0.15f*wire_scale*cap_scale}
Cfn13x2  fn13x2  vss    {0.15f*wire_scale*cap_scale}
Nfn14d0  out     in     fn14x0  vss  nmos_lvt l=20n nfin=1  $ N14, third middle device, step about 13% up
Nfn14d1  out     in     fn14x0  vss  nmos_lvt l=20n nfin=1
Nfn14d2  out     in     fn14x0  vss  nmos_lvt l=20n nfin=1
Nfn14d3  fn14x0  in     fn14x1  vss  nmos_lvt l=20n nfin=1
Nfn14d4  fn14x0  in     fn14x1  vss  nmos_lvt l=20n nfin=1
Nfn14d5  fn14x0  in     fn14x1  vss  nmos_lvt l=20n nfin=1
Nfn14d6  fn14x1  in     fn14x2  vss  nmos_lvt l=20n nfin=1
Nfn14s   fn14x2  fn14   nleg    vss  nmos_lvt l=20n nfin=1  $ one fin, trimmed by the data devices
Cfn14x0  fn14x0  vss    {0.15f*wire_scale*cap_scale}
Cfn14x1  fn14x1  vss    {0.15f*wire_scale*cap_scale}
Cfn14x2  fn14x2  vss    {0.15f*wire_scale*cap_scale}
Nfn15d0  out     in     fn15x0  vss  nmos_lvt l=20n nfin=1  $ N15, fourth top and third middle device, step about 16% up
Nfn15d1  out     in     fn15x0  vss  nmos_lvt l=20n nfin=1
Nfn15d2  out     in     fn15x0  vss  nmos_lvt l=20n nfin=1
Nfn15d3  out     in     fn15x0  vss  nmos_lvt l=20n nfin=1
Nfn15d4  fn15x0  in     fn15x1  vss  nmos_lvt l=20n nfin=1
Nfn15d5  fn15x0  in     fn15x1  vss  nmos_lvt l=20n nfin=1
Nfn15d6  fn15x0  in     fn15x1  vss  nmos_lvt l=20n nfin=1
Nfn15d7  fn15x1  in     fn15x2  vss  nmos_lvt l=20n nfin=1
Nfn15s   fn15x2  fn15   nleg    vss  nmos_lvt l=20n nfin=1  $ one fin, trimmed by the data devices
Cfn15x0  fn15x0  vss    {0.15f*wire_scale*cap_scale}
Cfn15x1  fn15x1  vss    {0.15f*wire_scale*cap_scale}
Cfn15x2  fn15x2  vss    {0.15f*wire_scale*cap_scale}

* ---------------------------------------------------------------- fine legs, pull-up
* Built and trimmed as the pull-down ladder. P15 is never turned on, since
* code 31 stops at N15, and repeats P14.
Nfp0d0   out     in     fp0x0   vdd  pmos_lvt l=20n nfin=1  $ P0, 2, 2 and 1 one-fin data devices, about the old stack's drive
Nfp0d1   out     in     fp0x0   vdd  pmos_lvt l=20n nfin=1
Nfp0d2   fp0x0   in     fp0x1   vdd  pmos_lvt l=20n nfin=1
Nfp0d3   fp0x0   in     fp0x1   vdd  pmos_lvt l=20n nfin=1
Nfp0d4   fp0x1   in     fp0x2   vdd  pmos_lvt l=20n nfin=1
Nfp0s    fp0x2   fpb0   vdd     vdd  pmos_lvt l=20n nfin=1  $ one fin, trimmed by the data devices
Cfp0x0   fp0x0   vss    {0.15f*wire_scale*cap_scale}
Cfp0x1   fp0x1   vss    {0.15f*wire_scale*cap_scale}
Cfp0x2   fp0x2   vss    {0.15f*wire_scale*cap_scale}
Nfp1d0   out     in     fp1x0   vdd  pmos_lvt l=20n nfin=1  $ P1, 2, 2 and 1 one-fin data devices, about the old stack's drive
Nfp1d1   out     in     fp1x0   vdd  pmos_lvt l=20n nfin=1
Nfp1d2   fp1x0   in     fp1x1   vdd  pmos_lvt l=20n nfin=1
Nfp1d3   fp1x0   in     fp1x1   vdd  pmos_lvt l=20n nfin=1
Nfp1d4   fp1x1   in     fp1x2   vdd  pmos_lvt l=20n nfin=1
Nfp1s    fp1x2   fpb1   vdd     vdd  pmos_lvt l=20n nfin=1  $ one fin, trimmed by the data devices
Cfp1x0   fp1x0   vss    {0.15f*wire_scale*cap_scale}
Cfp1x1   fp1x1   vss    {0.15f*wire_scale*cap_scale}
Cfp1x2   fp1x2   vss    {0.15f*wire_scale*cap_scale}
Nfp2d0   out     in     fp2x0   vdd  pmos_lvt l=20n nfin=1  $ P2, 2, 2 and 1 one-fin data devices, about the old stack's drive
Nfp2d1   out     in     fp2x0   vdd  pmos_lvt l=20n nfin=1
Nfp2d2   fp2x0   in     fp2x1   vdd  pmos_lvt l=20n nfin=1
Nfp2d3   fp2x0   in     fp2x1   vdd  pmos_lvt l=20n nfin=1
Nfp2d4   fp2x1   in     fp2x2   vdd  pmos_lvt l=20n nfin=1
Nfp2s    fp2x2   fpb2   vdd     vdd  pmos_lvt l=20n nfin=1  $ one fin, trimmed by the data devices
Cfp2x0   fp2x0   vss    {0.15f*wire_scale*cap_scale}
Cfp2x1   fp2x1   vss    {0.15f*wire_scale*cap_scale}
Cfp2x2   fp2x2   vss    {0.15f*wire_scale*cap_scale}
Nfp3d0   out     in     fp3x0   vdd  pmos_lvt l=20n nfin=1  $ P3, third top device, step about 6% up
Nfp3d1   out     in     fp3x0   vdd  pmos_lvt l=20n nfin=1
Nfp3d2   out     in     fp3x0   vdd  pmos_lvt l=20n nfin=1
Nfp3d3   fp3x0   in     fp3x1   vdd  pmos_lvt l=20n nfin=1
Nfp3d4   fp3x0   in     fp3x1   vdd  pmos_lvt l=20n nfin=1
Nfp3d5   fp3x1   in     fp3x2   vdd  pmos_lvt l=20n nfin=1
Nfp3s    fp3x2   fpb3   vdd     vdd  pmos_lvt l=20n nfin=1  $ one fin, trimmed by the data devices
Cfp3x0   fp3x0   vss    {0.15f*wire_scale*cap_scale}
Cfp3x1   fp3x1   vss    {0.15f*wire_scale*cap_scale}
Cfp3x2   fp3x2   vss    {0.15f*wire_scale*cap_scale}
Nfp4d0   out     in     fp4x0   vdd  pmos_lvt l=20n nfin=1  $ P4, third top device, step about 6% up
Nfp4d1   out     in     fp4x0   vdd  pmos_lvt l=20n nfin=1
Nfp4d2   out     in     fp4x0   vdd  pmos_lvt l=20n nfin=1
Nfp4d3   fp4x0   in     fp4x1   vdd  pmos_lvt l=20n nfin=1
Nfp4d4   fp4x0   in     fp4x1   vdd  pmos_lvt l=20n nfin=1
Nfp4d5   fp4x1   in     fp4x2   vdd  pmos_lvt l=20n nfin=1
Nfp4s    fp4x2   fpb4   vdd     vdd  pmos_lvt l=20n nfin=1  $ one fin, trimmed by the data devices
Cfp4x0   fp4x0   vss    {0.15f*wire_scale*cap_scale}
Cfp4x1   fp4x1   vss    {0.15f*wire_scale*cap_scale}
Cfp4x2   fp4x2   vss    {0.15f*wire_scale*cap_scale}
Nfp5d0   out     in     fp5x0   vdd  pmos_lvt l=20n nfin=1  $ P5, third top device, step about 6% up
Nfp5d1   out     in     fp5x0   vdd  pmos_lvt l=20n nfin=1
Nfp5d2   out     in     fp5x0   vdd  pmos_lvt l=20n nfin=1
Nfp5d3   fp5x0   in     fp5x1   vdd  pmos_lvt l=20n nfin=1
Nfp5d4   fp5x0   in     fp5x1   vdd  pmos_lvt l=20n nfin=1
Nfp5d5   fp5x1   in     fp5x2   vdd  pmos_lvt l=20n nfin=1
Nfp5s    fp5x2   fpb5   vdd     vdd  pmos_lvt l=20n nfin=1  $ one fin, trimmed by the data devices
Cfp5x0   fp5x0   vss    {0.15f*wire_scale*cap_scale}
Cfp5x1   fp5x1   vss    {0.15f*wire_scale*cap_scale}
Cfp5x2   fp5x2   vss    {0.15f*wire_scale*cap_scale}
Nfp6d0   out     in     fp6x0   vdd  pmos_lvt l=20n nfin=1  $ P6, third top device, step about 6% up
Nfp6d1   out     in     fp6x0   vdd  pmos_lvt l=20n nfin=1
Nfp6d2   out     in     fp6x0   vdd  pmos_lvt l=20n nfin=1
Nfp6d3   fp6x0   in     fp6x1   vdd  pmos_lvt l=20n nfin=1
Nfp6d4   fp6x0   in     fp6x1   vdd  pmos_lvt l=20n nfin=1
Nfp6d5   fp6x1   in     fp6x2   vdd  pmos_lvt l=20n nfin=1
Nfp6s    fp6x2   fpb6   vdd     vdd  pmos_lvt l=20n nfin=1  $ one fin, trimmed by the data devices
Cfp6x0   fp6x0   vss    {0.15f*wire_scale*cap_scale}
Cfp6x1   fp6x1   vss    {0.15f*wire_scale*cap_scale}
Cfp6x2   fp6x2   vss    {0.15f*wire_scale*cap_scale}
Nfp7d0   out     in     fp7x0   vdd  pmos_lvt l=20n nfin=1  $ P7, third top device, step about 6% up
Nfp7d1   out     in     fp7x0   vdd  pmos_lvt l=20n nfin=1
Nfp7d2   out     in     fp7x0   vdd  pmos_lvt l=20n nfin=1
Nfp7d3   fp7x0   in     fp7x1   vdd  pmos_lvt l=20n nfin=1
Nfp7d4   fp7x0   in     fp7x1   vdd  pmos_lvt l=20n nfin=1
Nfp7d5   fp7x1   in     fp7x2   vdd  pmos_lvt l=20n nfin=1
Nfp7s    fp7x2   fpb7   vdd     vdd  pmos_lvt l=20n nfin=1  $ one fin, trimmed by the data devices
Cfp7x0   fp7x0   vss    {0.15f*wire_scale*cap_scale}
Cfp7x1   fp7x1   vss    {0.15f*wire_scale*cap_scale}
Cfp7x2   fp7x2   vss    {0.15f*wire_scale*cap_scale}
Nfp8d0   out     in     fp8x0   vdd  pmos_lvt l=20n nfin=1  $ P8, fourth top device, step about 9% up
Nfp8d1   out     in     fp8x0   vdd  pmos_lvt l=20n nfin=1
Nfp8d2   out     in     fp8x0   vdd  pmos_lvt l=20n nfin=1
Nfp8d3   out     in     fp8x0   vdd  pmos_lvt l=20n nfin=1
Nfp8d4   fp8x0   in     fp8x1   vdd  pmos_lvt l=20n nfin=1
Nfp8d5   fp8x0   in     fp8x1   vdd  pmos_lvt l=20n nfin=1
Nfp8d6   fp8x1   in     fp8x2   vdd  pmos_lvt l=20n nfin=1
Nfp8s    fp8x2   fpb8   vdd     vdd  pmos_lvt l=20n nfin=1  $ one fin, trimmed by the data devices
Cfp8x0   fp8x0   vss    {0.15f*wire_scale*cap_scale}
Cfp8x1   fp8x1   vss    {0.15f*wire_scale*cap_scale}
Cfp8x2   fp8x2   vss    {0.15f*wire_scale*cap_scale}
Nfp9d0   out     in     fp9x0   vdd  pmos_lvt l=20n nfin=1  $ P9, fourth top device, step about 9% up
Nfp9d1   out     in     fp9x0   vdd  pmos_lvt l=20n nfin=1
Nfp9d2   out     in     fp9x0   vdd  pmos_lvt l=20n nfin=1
Nfp9d3   out     in     fp9x0   vdd  pmos_lvt l=20n nfin=1
Nfp9d4   fp9x0   in     fp9x1   vdd  pmos_lvt l=20n nfin=1
Nfp9d5   fp9x0   in     fp9x1   vdd  pmos_lvt l=20n nfin=1
Nfp9d6   fp9x1   in     fp9x2   vdd  pmos_lvt l=20n nfin=1
Nfp9s    fp9x2   fpb9   vdd     vdd  pmos_lvt l=20n nfin=1  $ one fin, trimmed by the data devices
Cfp9x0   fp9x0   vss    {0.15f*wire_scale*cap_scale}
Cfp9x1   fp9x1   vss    {0.15f*wire_scale*cap_scale}
Cfp9x2   fp9x2   vss    {0.15f*wire_scale*cap_scale}
Nfp10d0  out     in     fp10x0  vdd  pmos_lvt l=20n nfin=1  $ P10, fourth top device, step about 9% up
Nfp10d1  out     in     fp10x0  vdd  pmos_lvt l=20n nfin=1
Nfp10d2  out     in     fp10x0  vdd  pmos_lvt l=20n nfin=1
Nfp10d3  out     in     fp10x0  vdd  pmos_lvt l=20n nfin=1
Nfp10d4  fp10x0  in     fp10x1  vdd  pmos_lvt l=20n nfin=1
Nfp10d5  fp10x0  in     fp10x1  vdd  pmos_lvt l=20n nfin=1
Nfp10d6  fp10x1  in     fp10x2  vdd  pmos_lvt l=20n nfin=1
Nfp10s   fp10x2  fpb10  vdd     vdd  pmos_lvt l=20n nfin=1  $ one fin, trimmed by the data devices
Cfp10x0  fp10x0  vss    {0.15f*wire_scale*cap_scale}
Cfp10x1  fp10x1  vss    {0.15f*wire_scale*cap_scale}
Cfp10x2  fp10x2  vss    {0.15f*wire_scale*cap_scale}
Nfp11d0  out     in     fp11x0  vdd  pmos_lvt l=20n nfin=1  $ P11, third middle device, step about 13% up
Nfp11d1  out     in     fp11x0  vdd  pmos_lvt l=20n nfin=1
Nfp11d2  out     in     fp11x0  vdd  pmos_lvt l=20n nfin=1
Nfp11d3  fp11x0  in     fp11x1  vdd  pmos_lvt l=20n nfin=1
Nfp11d4  fp11x0  in     fp11x1  vdd  pmos_lvt l=20n nfin=1
Nfp11d5  fp11x0  in     fp11x1  vdd  pmos_lvt l=20n nfin=1
Nfp11d6  fp11x1  in     fp11x2  vdd  pmos_lvt l=20n nfin=1
Nfp11s   fp11x2  fpb11  vdd     vdd  pmos_lvt l=20n nfin=1  $ one fin, trimmed by the data devices
Cfp11x0  fp11x0  vss    {0.15f*wire_scale*cap_scale}
Cfp11x1  fp11x1  vss    {0.15f*wire_scale*cap_scale}
Cfp11x2  fp11x2  vss    {0.15f*wire_scale*cap_scale}
Nfp12d0  out     in     fp12x0  vdd  pmos_lvt l=20n nfin=1  $ P12, third middle device, step about 13% up
Nfp12d1  out     in     fp12x0  vdd  pmos_lvt l=20n nfin=1
Nfp12d2  out     in     fp12x0  vdd  pmos_lvt l=20n nfin=1
Nfp12d3  fp12x0  in     fp12x1  vdd  pmos_lvt l=20n nfin=1
Nfp12d4  fp12x0  in     fp12x1  vdd  pmos_lvt l=20n nfin=1
Nfp12d5  fp12x0  in     fp12x1  vdd  pmos_lvt l=20n nfin=1
Nfp12d6  fp12x1  in     fp12x2  vdd  pmos_lvt l=20n nfin=1
Nfp12s   fp12x2  fpb12  vdd     vdd  pmos_lvt l=20n nfin=1  $ one fin, trimmed by the data devices
Cfp12x0  fp12x0  vss    {0.15f*wire_scale*cap_scale}
Cfp12x1  fp12x1  vss    {0.15f*wire_scale*cap_scale}
Cfp12x2  fp12x2  vss    {0.15f*wire_scale*cap_scale}
Nfp13d0  out     in     fp13x0  vdd  pmos_lvt l=20n nfin=1  $ P13, third middle device, step about 13% up
Nfp13d1  out     in     fp13x0  vdd  pmos_lvt l=20n nfin=1
Nfp13d2  out     in     fp13x0  vdd  pmos_lvt l=20n nfin=1
Nfp13d3  fp13x0  in     fp13x1  vdd  pmos_lvt l=20n nfin=1
Nfp13d4  fp13x0  in     fp13x1  vdd  pmos_lvt l=20n nfin=1
Nfp13d5  fp13x0  in     fp13x1  vdd  pmos_lvt l=20n nfin=1
Nfp13d6  fp13x1  in     fp13x2  vdd  pmos_lvt l=20n nfin=1
Nfp13s   fp13x2  fpb13  vdd     vdd  pmos_lvt l=20n nfin=1  $ one fin, trimmed by the data devices
Cfp13x0  fp13x0  vss    {0.15f*wire_scale*cap_scale}
Cfp13x1  fp13x1  vss    {0.15f*wire_scale*cap_scale}
Cfp13x2  fp13x2  vss    {0.15f*wire_scale*cap_scale}
Nfp14d0  out     in     fp14x0  vdd  pmos_lvt l=20n nfin=1  $ P14, fourth top and third middle device, step about 16% up
Nfp14d1  out     in     fp14x0  vdd  pmos_lvt l=20n nfin=1
Nfp14d2  out     in     fp14x0  vdd  pmos_lvt l=20n nfin=1
Nfp14d3  out     in     fp14x0  vdd  pmos_lvt l=20n nfin=1
Nfp14d4  fp14x0  in     fp14x1  vdd  pmos_lvt l=20n nfin=1
Nfp14d5  fp14x0  in     fp14x1  vdd  pmos_lvt l=20n nfin=1
Nfp14d6  fp14x0  in     fp14x1  vdd  pmos_lvt l=20n nfin=1
Nfp14d7  fp14x1  in     fp14x2  vdd  pmos_lvt l=20n nfin=1
Nfp14s   fp14x2  fpb14  vdd     vdd  pmos_lvt l=20n nfin=1  $ one fin, trimmed by the data devices
Cfp14x0  fp14x0  vss    {0.15f*wire_scale*cap_scale}
Cfp14x1  fp14x1  vss    {0.15f*wire_scale*cap_scale}
Cfp14x2  fp14x2  vss    {0.15f*wire_scale*cap_scale}
Nfp15d0  out     in     fp15x0  vdd  pmos_lvt l=20n nfin=1  $ P15, fourth top and third middle device, step about 16% up
Nfp15d1  out     in     fp15x0  vdd  pmos_lvt l=20n nfin=1
Nfp15d2  out     in     fp15x0  vdd  pmos_lvt l=20n nfin=1
Nfp15d3  out     in     fp15x0  vdd  pmos_lvt l=20n nfin=1
Nfp15d4  fp15x0  in     fp15x1  vdd  pmos_lvt l=20n nfin=1
Nfp15d5  fp15x0  in     fp15x1  vdd  pmos_lvt l=20n nfin=1
Nfp15d6  fp15x0  in     fp15x1  vdd  pmos_lvt l=20n nfin=1
Nfp15d7  fp15x1  in     fp15x2  vdd  pmos_lvt l=20n nfin=1
Nfp15s   fp15x2  fpb15  vdd     vdd  pmos_lvt l=20n nfin=1  $ one fin, trimmed by the data devices
Cfp15x0  fp15x0  vss    {0.15f*wire_scale*cap_scale}
Cfp15x1  fp15x1  vss    {0.15f*wire_scale*cap_scale}
Cfp15x2  fp15x2  vss    {0.15f*wire_scale*cap_scale}

.ends dco_stage
