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
Nna     out    in     nx     vss  nmos_lvt l=20n nfin=128  $ strong side, so a one-fin half-leg is a 1/512 step
Nnb     nx     run    vss    vss  nmos_lvt l=20n nfin=128  $ run device, matched to the data device
Npa     out    in     vdd    vdd  pmos_lvt l=20n nfin=64   $ half the pull-down fins, one device instead of two
Npb     out    run    vdd    vdd  pmos_lvt l=20n nfin=64   $ holds out high while run is low
Cnx     nx     vss    {0.15f*wire_scale*cap_scale}

* ---------------------------------------------------------------- proportional legs
* Sized from the phase transfer of the PFD driving the ring (make transfer),
* not from the DC conductance. The DN leg is 16 N and 14 P fins. With an
* equal UP leg the common part of the two pulses left fb about 0.8 ps late
* every cycle at tt, so the UP leg is 19 and 17 fins, which brings that
* offset under 0.1 ps. Switches sit at the rails so the inner node waits at
* the rail and the leg acts from the start of an edge.
Nupd    out    in     upnx   vss  nmos_lvt l=20n nfin=19   $ adds while up is high
Nups    upnx   up     vss    vss  nmos_lvt l=20n nfin=19   $ matches its data device
Nupq    out    in     uppx   vdd  pmos_lvt l=20n nfin=17   $ pull-up half of the leg
Nupt    uppx   upb    vdd    vdd  pmos_lvt l=20n nfin=17   $ matches its data device
Ndnd    out    in     dnnx   vss  nmos_lvt l=20n nfin=16   $ on at rest, off while dn is high
Ndns    dnnx   dnb    vss    vss  nmos_lvt l=20n nfin=16   $ matches its data device
Ndnq    out    in     dnpx   vdd  pmos_lvt l=20n nfin=14   $ on at rest, off while dn is high
Ndnt    dnpx   dn     vdd    vdd  pmos_lvt l=20n nfin=14   $ matches its data device
Cupnx   upnx   vss    {0.15f*wire_scale*cap_scale}
Cuppx   uppx   vss    {0.15f*wire_scale*cap_scale}
Cdnnx   dnnx   vss    {0.15f*wire_scale*cap_scale}
Cdnpx   dnpx   vss    {0.15f*wire_scale*cap_scale}

* ---------------------------------------------------------------- fine legs, pull-down
* One-fin data device over a one-fin switch. Lengths fall leg by leg along
* the recurrence, from tools/size_dco_legs.py.
Nfn0d   out    in     fn0x   vss  nmos_lvt l=65.7n nfin=1  $ half-leg N0
Nfn0s   fn0x   fn0    vss    vss  nmos_lvt l=65.7n nfin=1  $ half-leg N0
Cfn0x   fn0x   vss    {0.15f*wire_scale*cap_scale}
Nfn1d   out    in     fn1x   vss  nmos_lvt l=65.2n nfin=1  $ half-leg N1
Nfn1s   fn1x   fn1    vss    vss  nmos_lvt l=65.2n nfin=1  $ half-leg N1
Cfn1x   fn1x   vss    {0.15f*wire_scale*cap_scale}
Nfn2d   out    in     fn2x   vss  nmos_lvt l=64.7n nfin=1  $ half-leg N2
Nfn2s   fn2x   fn2    vss    vss  nmos_lvt l=64.7n nfin=1  $ half-leg N2
Cfn2x   fn2x   vss    {0.15f*wire_scale*cap_scale}
Nfn3d   out    in     fn3x   vss  nmos_lvt l=64.2n nfin=1  $ half-leg N3
Nfn3s   fn3x   fn3    vss    vss  nmos_lvt l=64.2n nfin=1  $ half-leg N3
Cfn3x   fn3x   vss    {0.15f*wire_scale*cap_scale}
Nfn4d   out    in     fn4x   vss  nmos_lvt l=63.7n nfin=1  $ half-leg N4
Nfn4s   fn4x   fn4    vss    vss  nmos_lvt l=63.7n nfin=1  $ half-leg N4
Cfn4x   fn4x   vss    {0.15f*wire_scale*cap_scale}
Nfn5d   out    in     fn5x   vss  nmos_lvt l=63.2n nfin=1  $ half-leg N5
Nfn5s   fn5x   fn5    vss    vss  nmos_lvt l=63.2n nfin=1  $ half-leg N5
Cfn5x   fn5x   vss    {0.15f*wire_scale*cap_scale}
Nfn6d   out    in     fn6x   vss  nmos_lvt l=62.7n nfin=1  $ half-leg N6
Nfn6s   fn6x   fn6    vss    vss  nmos_lvt l=62.7n nfin=1  $ half-leg N6
Cfn6x   fn6x   vss    {0.15f*wire_scale*cap_scale}
Nfn7d   out    in     fn7x   vss  nmos_lvt l=62.2n nfin=1  $ half-leg N7
Nfn7s   fn7x   fn7    vss    vss  nmos_lvt l=62.2n nfin=1  $ half-leg N7
Cfn7x   fn7x   vss    {0.15f*wire_scale*cap_scale}
Nfn8d   out    in     fn8x   vss  nmos_lvt l=61.7n nfin=1  $ half-leg N8
Nfn8s   fn8x   fn8    vss    vss  nmos_lvt l=61.7n nfin=1  $ half-leg N8
Cfn8x   fn8x   vss    {0.15f*wire_scale*cap_scale}
Nfn9d   out    in     fn9x   vss  nmos_lvt l=61.2n nfin=1  $ half-leg N9
Nfn9s   fn9x   fn9    vss    vss  nmos_lvt l=61.2n nfin=1  $ half-leg N9
Cfn9x   fn9x   vss    {0.15f*wire_scale*cap_scale}
Nfn10d  out    in     fn10x  vss  nmos_lvt l=60.6n nfin=1  $ half-leg N10
Nfn10s  fn10x  fn10   vss    vss  nmos_lvt l=60.6n nfin=1  $ half-leg N10
Cfn10x  fn10x  vss    {0.15f*wire_scale*cap_scale}
Nfn11d  out    in     fn11x  vss  nmos_lvt l=60.1n nfin=1  $ half-leg N11
Nfn11s  fn11x  fn11   vss    vss  nmos_lvt l=60.1n nfin=1  $ half-leg N11
Cfn11x  fn11x  vss    {0.15f*wire_scale*cap_scale}
Nfn12d  out    in     fn12x  vss  nmos_lvt l=59.6n nfin=1  $ half-leg N12
Nfn12s  fn12x  fn12   vss    vss  nmos_lvt l=59.6n nfin=1  $ half-leg N12
Cfn12x  fn12x  vss    {0.15f*wire_scale*cap_scale}
Nfn13d  out    in     fn13x  vss  nmos_lvt l=59.1n nfin=1  $ half-leg N13
Nfn13s  fn13x  fn13   vss    vss  nmos_lvt l=59.1n nfin=1  $ half-leg N13
Cfn13x  fn13x  vss    {0.15f*wire_scale*cap_scale}
Nfn14d  out    in     fn14x  vss  nmos_lvt l=58.6n nfin=1  $ half-leg N14
Nfn14s  fn14x  fn14   vss    vss  nmos_lvt l=58.6n nfin=1  $ half-leg N14
Cfn14x  fn14x  vss    {0.15f*wire_scale*cap_scale}
Nfn15d  out    in     fn15x  vss  nmos_lvt l=58.1n nfin=1  $ half-leg N15
Nfn15s  fn15x  fn15   vss    vss  nmos_lvt l=58.1n nfin=1  $ half-leg N15
Cfn15x  fn15x  vss    {0.15f*wire_scale*cap_scale}

* ---------------------------------------------------------------- fine legs, pull-up
* One-fin data device over a one-fin switch, longer than the pull-down legs
* because the pull-up side is the weaker one.
Nfp0d   out    in     fp0x   vdd  pmos_lvt l=63.5n nfin=1  $ half-leg P0
Nfp0s   fp0x   fpb0   vdd    vdd  pmos_lvt l=63.5n nfin=1  $ half-leg P0
Cfp0x   fp0x   vss    {0.15f*wire_scale*cap_scale}
Nfp1d   out    in     fp1x   vdd  pmos_lvt l=63.4n nfin=1  $ half-leg P1
Nfp1s   fp1x   fpb1   vdd    vdd  pmos_lvt l=63.4n nfin=1  $ half-leg P1
Cfp1x   fp1x   vss    {0.15f*wire_scale*cap_scale}
Nfp2d   out    in     fp2x   vdd  pmos_lvt l=63.2n nfin=1  $ half-leg P2
Nfp2s   fp2x   fpb2   vdd    vdd  pmos_lvt l=63.2n nfin=1  $ half-leg P2
Cfp2x   fp2x   vss    {0.15f*wire_scale*cap_scale}
Nfp3d   out    in     fp3x   vdd  pmos_lvt l=63.1n nfin=1  $ half-leg P3
Nfp3s   fp3x   fpb3   vdd    vdd  pmos_lvt l=63.1n nfin=1  $ half-leg P3
Cfp3x   fp3x   vss    {0.15f*wire_scale*cap_scale}
Nfp4d   out    in     fp4x   vdd  pmos_lvt l=63.0n nfin=1  $ half-leg P4
Nfp4s   fp4x   fpb4   vdd    vdd  pmos_lvt l=63.0n nfin=1  $ half-leg P4
Cfp4x   fp4x   vss    {0.15f*wire_scale*cap_scale}
Nfp5d   out    in     fp5x   vdd  pmos_lvt l=62.8n nfin=1  $ half-leg P5
Nfp5s   fp5x   fpb5   vdd    vdd  pmos_lvt l=62.8n nfin=1  $ half-leg P5
Cfp5x   fp5x   vss    {0.15f*wire_scale*cap_scale}
Nfp6d   out    in     fp6x   vdd  pmos_lvt l=62.7n nfin=1  $ half-leg P6
Nfp6s   fp6x   fpb6   vdd    vdd  pmos_lvt l=62.7n nfin=1  $ half-leg P6
Cfp6x   fp6x   vss    {0.15f*wire_scale*cap_scale}
Nfp7d   out    in     fp7x   vdd  pmos_lvt l=62.5n nfin=1  $ half-leg P7
Nfp7s   fp7x   fpb7   vdd    vdd  pmos_lvt l=62.5n nfin=1  $ half-leg P7
Cfp7x   fp7x   vss    {0.15f*wire_scale*cap_scale}
Nfp8d   out    in     fp8x   vdd  pmos_lvt l=62.4n nfin=1  $ half-leg P8
Nfp8s   fp8x   fpb8   vdd    vdd  pmos_lvt l=62.4n nfin=1  $ half-leg P8
Cfp8x   fp8x   vss    {0.15f*wire_scale*cap_scale}
Nfp9d   out    in     fp9x   vdd  pmos_lvt l=62.3n nfin=1  $ half-leg P9
Nfp9s   fp9x   fpb9   vdd    vdd  pmos_lvt l=62.3n nfin=1  $ half-leg P9
Cfp9x   fp9x   vss    {0.15f*wire_scale*cap_scale}
Nfp10d  out    in     fp10x  vdd  pmos_lvt l=62.1n nfin=1  $ half-leg P10
Nfp10s  fp10x  fpb10  vdd    vdd  pmos_lvt l=62.1n nfin=1  $ half-leg P10
Cfp10x  fp10x  vss    {0.15f*wire_scale*cap_scale}
Nfp11d  out    in     fp11x  vdd  pmos_lvt l=62.0n nfin=1  $ half-leg P11
Nfp11s  fp11x  fpb11  vdd    vdd  pmos_lvt l=62.0n nfin=1  $ half-leg P11
Cfp11x  fp11x  vss    {0.15f*wire_scale*cap_scale}
Nfp12d  out    in     fp12x  vdd  pmos_lvt l=61.8n nfin=1  $ half-leg P12
Nfp12s  fp12x  fpb12  vdd    vdd  pmos_lvt l=61.8n nfin=1  $ half-leg P12
Cfp12x  fp12x  vss    {0.15f*wire_scale*cap_scale}
Nfp13d  out    in     fp13x  vdd  pmos_lvt l=61.7n nfin=1  $ half-leg P13
Nfp13s  fp13x  fpb13  vdd    vdd  pmos_lvt l=61.7n nfin=1  $ half-leg P13
Cfp13x  fp13x  vss    {0.15f*wire_scale*cap_scale}
Nfp14d  out    in     fp14x  vdd  pmos_lvt l=61.6n nfin=1  $ half-leg P14
Nfp14s  fp14x  fpb14  vdd    vdd  pmos_lvt l=61.6n nfin=1  $ half-leg P14
Cfp14x  fp14x  vss    {0.15f*wire_scale*cap_scale}
Nfp15d  out    in     fp15x  vdd  pmos_lvt l=61.4n nfin=1  $ half-leg P15
Nfp15s  fp15x  fpb15  vdd    vdd  pmos_lvt l=61.4n nfin=1  $ half-leg P15
Cfp15x  fp15x  vss    {0.15f*wire_scale*cap_scale}

.ends dco_stage
