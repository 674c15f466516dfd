* ------------------------------------------------------------------------------
* cap_bank.sp  Fixed MOS load and five switched MOS capacitors
* ------------------------------------------------------------------------------
.subckt cap_bank node b0 b1 b2 b3 b4 vdd vss

* ---------------------------------------------------------------- fixed load
* An NMOS and a PMOS capacitor together load the node over the whole swing,
* so the rising and falling edges see the same load.
Ncfn    vss    node   vss    vss  nmos_lvt l=40n nfin=700   $ sets band 0 with the stage and wire load
Ncfp    vdd    node   vdd    vdd  pmos_lvt l=40n nfin=700   $ pairs with the NMOS half

* ---------------------------------------------------------------- bit 0, weight 1
* The NMOS half is switched to vss, and its plate is pulled to vdd when off
* so that it can't swing below ground and turn the switch on. The PMOS half
* mirrors it with the plate pulled to vss.
Nib0n   bb0    b0     vss    vss  nmos_lvt l=20n nfin=1     $ local inverse of the band bit
Nib0p   bb0    b0     vdd    vdd  pmos_lvt l=20n nfin=1     $ local inverse of the band bit
Ncn0    pn0    node   pn0    vss  nmos_lvt l=40n nfin=70    $ 1 x 70-fin unit
Nsn0    pn0    b0     vss    vss  nmos_lvt l=20n nfin=16    $ switch RC near 3 ps, same for every bit
Nun0    pn0    b0     vdd    vdd  pmos_lvt l=20n nfin=1     $ weak plate pull-up when off
Ncp0    pp0    node   pp0    vdd  pmos_lvt l=40n nfin=70    $ 1 x 70-fin unit
Nsp0    pp0    bb0    vdd    vdd  pmos_lvt l=20n nfin=16    $ switch RC near 3 ps, same for every bit
Ndp0    pp0    bb0    vss    vss  nmos_lvt l=20n nfin=1     $ weak plate pull-down when off
Cbb0    bb0    vss    {0.15f*wire_scale*cap_scale}
Cpn0    pn0    vss    {0.15f*wire_scale*cap_scale}
Cpp0    pp0    vss    {0.15f*wire_scale*cap_scale}

* ---------------------------------------------------------------- bit 1, weight 2
Nib1n   bb1    b1     vss    vss  nmos_lvt l=20n nfin=1     $ local inverse of the band bit
Nib1p   bb1    b1     vdd    vdd  pmos_lvt l=20n nfin=1     $ local inverse of the band bit
Ncn1    pn1    node   pn1    vss  nmos_lvt l=40n nfin=140   $ 2 x 70-fin unit
Nsn1    pn1    b1     vss    vss  nmos_lvt l=20n nfin=32    $ switch RC near 3 ps, same for every bit
Nun1    pn1    b1     vdd    vdd  pmos_lvt l=20n nfin=2     $ weak plate pull-up when off
Ncp1    pp1    node   pp1    vdd  pmos_lvt l=40n nfin=140   $ 2 x 70-fin unit
Nsp1    pp1    bb1    vdd    vdd  pmos_lvt l=20n nfin=32    $ switch RC near 3 ps, same for every bit
Ndp1    pp1    bb1    vss    vss  nmos_lvt l=20n nfin=2     $ weak plate pull-down when off
Cbb1    bb1    vss    {0.15f*wire_scale*cap_scale}
Cpn1    pn1    vss    {0.15f*wire_scale*cap_scale}
Cpp1    pp1    vss    {0.15f*wire_scale*cap_scale}

* ---------------------------------------------------------------- bit 2, weight 4
Nib2n   bb2    b2     vss    vss  nmos_lvt l=20n nfin=1     $ local inverse of the band bit
Nib2p   bb2    b2     vdd    vdd  pmos_lvt l=20n nfin=1     $ local inverse of the band bit
Ncn2    pn2    node   pn2    vss  nmos_lvt l=40n nfin=280   $ 4 x 70-fin unit
Nsn2    pn2    b2     vss    vss  nmos_lvt l=20n nfin=64    $ switch RC near 3 ps, same for every bit
Nun2    pn2    b2     vdd    vdd  pmos_lvt l=20n nfin=4     $ weak plate pull-up when off
Ncp2    pp2    node   pp2    vdd  pmos_lvt l=40n nfin=280   $ 4 x 70-fin unit
Nsp2    pp2    bb2    vdd    vdd  pmos_lvt l=20n nfin=64    $ switch RC near 3 ps, same for every bit
Ndp2    pp2    bb2    vss    vss  nmos_lvt l=20n nfin=4     $ weak plate pull-down when off
Cbb2    bb2    vss    {0.15f*wire_scale*cap_scale}
Cpn2    pn2    vss    {0.15f*wire_scale*cap_scale}
Cpp2    pp2    vss    {0.15f*wire_scale*cap_scale}

* ---------------------------------------------------------------- bit 3, weight 8
Nib3n   bb3    b3     vss    vss  nmos_lvt l=20n nfin=1     $ local inverse of the band bit
Nib3p   bb3    b3     vdd    vdd  pmos_lvt l=20n nfin=1     $ local inverse of the band bit
Ncn3    pn3    node   pn3    vss  nmos_lvt l=40n nfin=560   $ 8 x 70-fin unit
Nsn3    pn3    b3     vss    vss  nmos_lvt l=20n nfin=128   $ switch RC near 3 ps, same for every bit
Nun3    pn3    b3     vdd    vdd  pmos_lvt l=20n nfin=8     $ weak plate pull-up when off
Ncp3    pp3    node   pp3    vdd  pmos_lvt l=40n nfin=560   $ 8 x 70-fin unit
Nsp3    pp3    bb3    vdd    vdd  pmos_lvt l=20n nfin=128   $ switch RC near 3 ps, same for every bit
Ndp3    pp3    bb3    vss    vss  nmos_lvt l=20n nfin=8     $ weak plate pull-down when off
Cbb3    bb3    vss    {0.15f*wire_scale*cap_scale}
Cpn3    pn3    vss    {0.15f*wire_scale*cap_scale}
Cpp3    pp3    vss    {0.15f*wire_scale*cap_scale}

* ---------------------------------------------------------------- bit 4, weight 16
Nib4n   bb4    b4     vss    vss  nmos_lvt l=20n nfin=1     $ local inverse of the band bit
Nib4p   bb4    b4     vdd    vdd  pmos_lvt l=20n nfin=1     $ local inverse of the band bit
Ncn4    pn4    node   pn4    vss  nmos_lvt l=40n nfin=1120  $ 16 x 70-fin unit
Nsn4    pn4    b4     vss    vss  nmos_lvt l=20n nfin=256   $ switch RC near 3 ps, same for every bit
Nun4    pn4    b4     vdd    vdd  pmos_lvt l=20n nfin=16    $ weak plate pull-up when off
Ncp4    pp4    node   pp4    vdd  pmos_lvt l=40n nfin=1120  $ 16 x 70-fin unit
Nsp4    pp4    bb4    vdd    vdd  pmos_lvt l=20n nfin=256   $ switch RC near 3 ps, same for every bit
Ndp4    pp4    bb4    vss    vss  nmos_lvt l=20n nfin=16    $ weak plate pull-down when off
Cbb4    bb4    vss    {0.15f*wire_scale*cap_scale}
Cpn4    pn4    vss    {0.15f*wire_scale*cap_scale}
Cpp4    pp4    vss    {0.15f*wire_scale*cap_scale}

.ends cap_bank
