* ------------------------------------------------------------------------------
* cap_bank.sp  Fixed MOS load and five switched MOS capacitors
* ------------------------------------------------------------------------------
.subckt cap_bank node b0 b1 b2 b3 b4 vdd vss

* ---------------------------------------------------------------- fixed load
* An NMOS and a PMOS capacitor together load the node over the whole swing,
* so the rising and falling edges see the same load.
Ncfn    vss    node   vss    vss  nmos_lvt l=20n nfin=960   $ sets band 0 with the stage and wire load
Ncfp    vdd    node   vdd    vdd  pmos_lvt l=20n nfin=960   $ pairs with the NMOS half

* ---------------------------------------------------------------- bit 0, weight 1
* Each capacitor is a two-device stack with its ends on the plate. When the
* bit is off the middle node floats, which keeps the off-state capacitance
* at that of one device while the on state gets twice the gate area.
* The NMOS plate is switched to vss and pulled to vdd when off, the PMOS
* plate mirrors it. The pull-ups must stay near 4 fins a unit: at 1 fin a
* unit the plate RC sits near the ring period and the ring stops at band 0.
Nib0n   bb0    b0     vss    vss  nmos_lvt l=20n nfin=1     $ local inverse of the band bit
Nib0p   bb0    b0     vdd    vdd  pmos_lvt l=20n nfin=1     $ local inverse of the band bit
Ncn0a   pn0    node   cn0    vss  nmos_lvt l=20n nfin=60    $ 1 x 60-fin unit
Ncn0b   cn0    node   pn0    vss  nmos_lvt l=20n nfin=60    $ second half of the stack
Nsn0    pn0    b0     vss    vss  nmos_lvt l=20n nfin=32    $ switch RC near 3 ps, same for every bit
Nun0    pn0    b0     vdd    vdd  pmos_lvt l=20n nfin=4     $ plate pull-up when off
Ncp0a   pp0    node   cp0    vdd  pmos_lvt l=20n nfin=60    $ 1 x 60-fin unit
Ncp0b   cp0    node   pp0    vdd  pmos_lvt l=20n nfin=60    $ second half of the stack
Nsp0    pp0    bb0    vdd    vdd  pmos_lvt l=20n nfin=32    $ switch RC near 3 ps, same for every bit
Ndp0    pp0    bb0    vss    vss  nmos_lvt l=20n nfin=4     $ plate pull-down when off
Cbb0    bb0    vss    {0.15f*wire_scale*cap_scale}
Cpn0    pn0    vss    {0.15f*wire_scale*cap_scale}
Ccn0    cn0    vss    {0.15f*wire_scale*cap_scale}
Cpp0    pp0    vss    {0.15f*wire_scale*cap_scale}
Ccp0    cp0    vss    {0.15f*wire_scale*cap_scale}

* ---------------------------------------------------------------- bit 1, weight 2
Nib1n   bb1    b1     vss    vss  nmos_lvt l=20n nfin=1     $ local inverse of the band bit
Nib1p   bb1    b1     vdd    vdd  pmos_lvt l=20n nfin=1     $ local inverse of the band bit
Ncn1a   pn1    node   cn1    vss  nmos_lvt l=20n nfin=120   $ 2 x 60-fin unit
Ncn1b   cn1    node   pn1    vss  nmos_lvt l=20n nfin=120   $ second half of the stack
Nsn1    pn1    b1     vss    vss  nmos_lvt l=20n nfin=64    $ switch RC near 3 ps, same for every bit
Nun1    pn1    b1     vdd    vdd  pmos_lvt l=20n nfin=8     $ plate pull-up when off
Ncp1a   pp1    node   cp1    vdd  pmos_lvt l=20n nfin=120   $ 2 x 60-fin unit
Ncp1b   cp1    node   pp1    vdd  pmos_lvt l=20n nfin=120   $ second half of the stack
Nsp1    pp1    bb1    vdd    vdd  pmos_lvt l=20n nfin=64    $ switch RC near 3 ps, same for every bit
Ndp1    pp1    bb1    vss    vss  nmos_lvt l=20n nfin=8     $ plate pull-down when off
Cbb1    bb1    vss    {0.15f*wire_scale*cap_scale}
Cpn1    pn1    vss    {0.15f*wire_scale*cap_scale}
Ccn1    cn1    vss    {0.15f*wire_scale*cap_scale}
Cpp1    pp1    vss    {0.15f*wire_scale*cap_scale}
Ccp1    cp1    vss    {0.15f*wire_scale*cap_scale}

* ---------------------------------------------------------------- bit 2, weight 4
Nib2n   bb2    b2     vss    vss  nmos_lvt l=20n nfin=1     $ local inverse of the band bit
Nib2p   bb2    b2     vdd    vdd  pmos_lvt l=20n nfin=1     $ local inverse of the band bit
Ncn2a   pn2    node   cn2    vss  nmos_lvt l=20n nfin=240   $ 4 x 60-fin unit
Ncn2b   cn2    node   pn2    vss  nmos_lvt l=20n nfin=240   $ second half of the stack
Nsn2    pn2    b2     vss    vss  nmos_lvt l=20n nfin=128   $ switch RC near 3 ps, same for every bit
Nun2    pn2    b2     vdd    vdd  pmos_lvt l=20n nfin=16    $ plate pull-up when off
Ncp2a   pp2    node   cp2    vdd  pmos_lvt l=20n nfin=240   $ 4 x 60-fin unit
Ncp2b   cp2    node   pp2    vdd  pmos_lvt l=20n nfin=240   $ second half of the stack
Nsp2    pp2    bb2    vdd    vdd  pmos_lvt l=20n nfin=128   $ switch RC near 3 ps, same for every bit
Ndp2    pp2    bb2    vss    vss  nmos_lvt l=20n nfin=16    $ plate pull-down when off
Cbb2    bb2    vss    {0.15f*wire_scale*cap_scale}
Cpn2    pn2    vss    {0.15f*wire_scale*cap_scale}
Ccn2    cn2    vss    {0.15f*wire_scale*cap_scale}
Cpp2    pp2    vss    {0.15f*wire_scale*cap_scale}
Ccp2    cp2    vss    {0.15f*wire_scale*cap_scale}

* ---------------------------------------------------------------- bit 3, weight 8
Nib3n   bb3    b3     vss    vss  nmos_lvt l=20n nfin=1     $ local inverse of the band bit
Nib3p   bb3    b3     vdd    vdd  pmos_lvt l=20n nfin=1     $ local inverse of the band bit
Ncn3a   pn3    node   cn3    vss  nmos_lvt l=20n nfin=480   $ 8 x 60-fin unit
Ncn3b   cn3    node   pn3    vss  nmos_lvt l=20n nfin=480   $ second half of the stack
Nsn3    pn3    b3     vss    vss  nmos_lvt l=20n nfin=256   $ switch RC near 3 ps, same for every bit
Nun3    pn3    b3     vdd    vdd  pmos_lvt l=20n nfin=32    $ plate pull-up when off
Ncp3a   pp3    node   cp3    vdd  pmos_lvt l=20n nfin=480   $ 8 x 60-fin unit
Ncp3b   cp3    node   pp3    vdd  pmos_lvt l=20n nfin=480   $ second half of the stack
Nsp3    pp3    bb3    vdd    vdd  pmos_lvt l=20n nfin=256   $ switch RC near 3 ps, same for every bit
Ndp3    pp3    bb3    vss    vss  nmos_lvt l=20n nfin=32    $ plate pull-down when off
Cbb3    bb3    vss    {0.15f*wire_scale*cap_scale}
Cpn3    pn3    vss    {0.15f*wire_scale*cap_scale}
Ccn3    cn3    vss    {0.15f*wire_scale*cap_scale}
Cpp3    pp3    vss    {0.15f*wire_scale*cap_scale}
Ccp3    cp3    vss    {0.15f*wire_scale*cap_scale}

* ---------------------------------------------------------------- bit 4, weight 16
Nib4n   bb4    b4     vss    vss  nmos_lvt l=20n nfin=1     $ local inverse of the band bit
Nib4p   bb4    b4     vdd    vdd  pmos_lvt l=20n nfin=1     $ local inverse of the band bit
Ncn4a   pn4    node   cn4    vss  nmos_lvt l=20n nfin=960   $ 16 x 60-fin unit
Ncn4b   cn4    node   pn4    vss  nmos_lvt l=20n nfin=960   $ second half of the stack
Nsn4    pn4    b4     vss    vss  nmos_lvt l=20n nfin=512   $ switch RC near 3 ps, same for every bit
Nun4    pn4    b4     vdd    vdd  pmos_lvt l=20n nfin=64    $ plate pull-up when off
Ncp4a   pp4    node   cp4    vdd  pmos_lvt l=20n nfin=960   $ 16 x 60-fin unit
Ncp4b   cp4    node   pp4    vdd  pmos_lvt l=20n nfin=960   $ second half of the stack
Nsp4    pp4    bb4    vdd    vdd  pmos_lvt l=20n nfin=512   $ switch RC near 3 ps, same for every bit
Ndp4    pp4    bb4    vss    vss  nmos_lvt l=20n nfin=64    $ plate pull-down when off
Cbb4    bb4    vss    {0.15f*wire_scale*cap_scale}
Cpn4    pn4    vss    {0.15f*wire_scale*cap_scale}
Ccn4    cn4    vss    {0.15f*wire_scale*cap_scale}
Cpp4    pp4    vss    {0.15f*wire_scale*cap_scale}
Ccp4    cp4    vss    {0.15f*wire_scale*cap_scale}

.ends cap_bank
