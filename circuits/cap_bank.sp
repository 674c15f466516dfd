* ------------------------------------------------------------------------------
* cap_bank.sp  Fixed MOS load and five series-switched MOS capacitors
* ------------------------------------------------------------------------------
.subckt cap_bank node b0 b1 b2 b3 b4 vdd vss

* ---------------------------------------------------------------- fixed load
* An NMOS and a PMOS capacitor together load the node over the whole swing,
* so the rising and falling edges see the same load.
Ncfn    vss    node   vss    vss  nmos_lvt l=20n nfin=1395  $ sets band 0, 45 under 1440 for the wider fine legs
Ncfp    vdd    node   vdd    vdd  pmos_lvt l=20n nfin=1395  $ pairs with the NMOS half

* ---------------------------------------------------------------- bit 0, weight 1
* A transmission gate joins the plate to the node, so an off bit leaves only
* the switch's own overlap on the node. A 20 nm capacitor with its gate on
* the node would leave about half its on-state capacitance there when off,
* and the bank could not reach the period ratio of the range. The keeper
* holds an off plate at vss so that it never floats.
* The band lines swing to vdd, but every switch gate is driven from two
* local inverters on the bank's own supply (vdco in the ring), so no switch
* gate follows vdd and the period does not move with it (regulated supply
* rejection, DCO design record).
Nib0n   bb0    b0     vss    vss  nmos_lvt l=20n nfin=1     $ local inverse of the band bit
Nib0p   bb0    b0     vdd    vdd  pmos_lvt l=20n nfin=1     $ local inverse of the band bit
Nig0n   bn0    bb0    vss    vss  nmos_lvt l=20n nfin=1     $ second local inverter, NMOS switch gate at the bank's supply
Nig0p   bn0    bb0    vdd    vdd  pmos_lvt l=20n nfin=1     $ second local inverter, NMOS switch gate at the bank's supply
Nsn0    node   bn0    pl0    vss  nmos_lvt l=20n nfin=10    $ plate RC near 3 ps, same for every bit
Nsp0    node   bb0    pl0    vdd  pmos_lvt l=20n nfin=10    $ passes the upper half of the swing
Nkn0    pl0    bb0    vss    vss  nmos_lvt l=20n nfin=1     $ keeper, an off plate settles within the band hold
Ncn0    vss    pl0    vss    vss  nmos_lvt l=20n nfin=71    $ 1 x 71-fin unit
Ncp0    vdd    pl0    vdd    vdd  pmos_lvt l=20n nfin=71    $ 1 x 71-fin unit, loads the low half
Cbb0    bb0    vss    {0.15f*wire_scale*cap_scale}
Cbn0    bn0    vss    {0.15f*wire_scale*cap_scale}
Cpl0    pl0    vss    {0.15f*wire_scale*cap_scale}

* ---------------------------------------------------------------- bit 1, weight 2
Nib1n   bb1    b1     vss    vss  nmos_lvt l=20n nfin=1     $ local inverse of the band bit
Nib1p   bb1    b1     vdd    vdd  pmos_lvt l=20n nfin=1     $ local inverse of the band bit
Nig1n   bn1    bb1    vss    vss  nmos_lvt l=20n nfin=1     $ second local inverter, NMOS switch gate at the bank's supply
Nig1p   bn1    bb1    vdd    vdd  pmos_lvt l=20n nfin=1     $ second local inverter, NMOS switch gate at the bank's supply
Nsn1    node   bn1    pl1    vss  nmos_lvt l=20n nfin=20    $ plate RC near 3 ps, same for every bit
Nsp1    node   bb1    pl1    vdd  pmos_lvt l=20n nfin=20    $ passes the upper half of the swing
Nkn1    pl1    bb1    vss    vss  nmos_lvt l=20n nfin=2     $ keeper, an off plate settles within the band hold
Ncn1    vss    pl1    vss    vss  nmos_lvt l=20n nfin=142   $ 2 x 71-fin unit
Ncp1    vdd    pl1    vdd    vdd  pmos_lvt l=20n nfin=142   $ 2 x 71-fin unit, loads the low half
Cbb1    bb1    vss    {0.15f*wire_scale*cap_scale}
Cbn1    bn1    vss    {0.15f*wire_scale*cap_scale}
Cpl1    pl1    vss    {0.15f*wire_scale*cap_scale}

* ---------------------------------------------------------------- bit 2, weight 4
Nib2n   bb2    b2     vss    vss  nmos_lvt l=20n nfin=1     $ local inverse of the band bit
Nib2p   bb2    b2     vdd    vdd  pmos_lvt l=20n nfin=1     $ local inverse of the band bit
Nig2n   bn2    bb2    vss    vss  nmos_lvt l=20n nfin=1     $ second local inverter, NMOS switch gate at the bank's supply
Nig2p   bn2    bb2    vdd    vdd  pmos_lvt l=20n nfin=1     $ second local inverter, NMOS switch gate at the bank's supply
Nsn2    node   bn2    pl2    vss  nmos_lvt l=20n nfin=40    $ plate RC near 3 ps, same for every bit
Nsp2    node   bb2    pl2    vdd  pmos_lvt l=20n nfin=40    $ passes the upper half of the swing
Nkn2    pl2    bb2    vss    vss  nmos_lvt l=20n nfin=4     $ keeper, an off plate settles within the band hold
Ncn2    vss    pl2    vss    vss  nmos_lvt l=20n nfin=284   $ 4 x 71-fin unit
Ncp2    vdd    pl2    vdd    vdd  pmos_lvt l=20n nfin=284   $ 4 x 71-fin unit, loads the low half
Cbb2    bb2    vss    {0.15f*wire_scale*cap_scale}
Cbn2    bn2    vss    {0.15f*wire_scale*cap_scale}
Cpl2    pl2    vss    {0.15f*wire_scale*cap_scale}

* ---------------------------------------------------------------- bit 3, weight 8
Nib3n   bb3    b3     vss    vss  nmos_lvt l=20n nfin=1     $ local inverse of the band bit
Nib3p   bb3    b3     vdd    vdd  pmos_lvt l=20n nfin=1     $ local inverse of the band bit
Nig3n   bn3    bb3    vss    vss  nmos_lvt l=20n nfin=1     $ second local inverter, NMOS switch gate at the bank's supply
Nig3p   bn3    bb3    vdd    vdd  pmos_lvt l=20n nfin=1     $ second local inverter, NMOS switch gate at the bank's supply
Nsn3    node   bn3    pl3    vss  nmos_lvt l=20n nfin=80    $ plate RC near 3 ps, same for every bit
Nsp3    node   bb3    pl3    vdd  pmos_lvt l=20n nfin=80    $ passes the upper half of the swing
Nkn3    pl3    bb3    vss    vss  nmos_lvt l=20n nfin=8     $ keeper, an off plate settles within the band hold
Ncn3    vss    pl3    vss    vss  nmos_lvt l=20n nfin=568   $ 8 x 71-fin unit
Ncp3    vdd    pl3    vdd    vdd  pmos_lvt l=20n nfin=568   $ 8 x 71-fin unit, loads the low half
Cbb3    bb3    vss    {0.15f*wire_scale*cap_scale}
Cbn3    bn3    vss    {0.15f*wire_scale*cap_scale}
Cpl3    pl3    vss    {0.15f*wire_scale*cap_scale}

* ---------------------------------------------------------------- bit 4, weight 16
Nib4n   bb4    b4     vss    vss  nmos_lvt l=20n nfin=1     $ local inverse of the band bit
Nib4p   bb4    b4     vdd    vdd  pmos_lvt l=20n nfin=1     $ local inverse of the band bit
Nig4n   bn4    bb4    vss    vss  nmos_lvt l=20n nfin=1     $ second local inverter, NMOS switch gate at the bank's supply
Nig4p   bn4    bb4    vdd    vdd  pmos_lvt l=20n nfin=1     $ second local inverter, NMOS switch gate at the bank's supply
Nsn4    node   bn4    pl4    vss  nmos_lvt l=20n nfin=160   $ plate RC near 3 ps, same for every bit
Nsp4    node   bb4    pl4    vdd  pmos_lvt l=20n nfin=160   $ passes the upper half of the swing
Nkn4    pl4    bb4    vss    vss  nmos_lvt l=20n nfin=16    $ keeper, an off plate settles within the band hold
Ncn4    vss    pl4    vss    vss  nmos_lvt l=20n nfin=1136  $ 16 x 71-fin unit
Ncp4    vdd    pl4    vdd    vdd  pmos_lvt l=20n nfin=1136  $ 16 x 71-fin unit, loads the low half
Cbb4    bb4    vss    {0.15f*wire_scale*cap_scale}
Cbn4    bn4    vss    {0.15f*wire_scale*cap_scale}
Cpl4    pl4    vss    {0.15f*wire_scale*cap_scale}

.ends cap_bank
