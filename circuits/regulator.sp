* ------------------------------------------------------------------------------
* regulator.sp  Low-dropout regulator for the DCO supply
* ------------------------------------------------------------------------------
.subckt regulator vref vdco run vdd vss

* ---------------------------------------------------------------- vref filter
* R*C^2 is 3.3e-16 at the fast corner's passive spread, which keeps the
* source resistance's noise off vdco above a few tens of kHz. The filter
* settles to 0.2 mV in about 5 RC, 260 us at the slow corner.
rf      vref   vrf    {2e6*res_scale}
cf      vrf    vss    {18p*cap_scale}

* ---------------------------------------------------------------- bias
* The reference current is the filtered vref across rs, so the tail does
* not follow vdd.
Nbf     nf     vrf    sf     vss  nmos_lvt l=20n nfin=20    $ follower, about 100 uA
rs      sf     vss    {2.4k*res_scale}
Nbp     nf     nf     vdd    vdd  pmos_lvt l=20n nfin=40    $ mirror input
Nbm     nb     nf     vdd    vdd  pmos_lvt l=20n nfin=40    $ mirror output, 1:1
Nbd     nb     nb     vss    vss  nmos_lvt l=20n nfin=24    $ tail reference
Ntail   tail   nb     vss    vss  nmos_lvt l=20n nfin=288   $ 12 x the reference; 1.2 mA sets the output noise
Cnf     nf     vss    {0.15f*wire_scale*cap_scale}
Csf     sf     vss    {0.15f*wire_scale*cap_scale}
Cnb     nb     vss    {0.15f*wire_scale*cap_scale}
Ctail   tail   vss    {0.15f*wire_scale*cap_scale}

* ---------------------------------------------------------------- error amplifier
* Every unit is its own instance with its own threshold draw, so each side
* averages 32 of them. vdco drives the diode side: the output rises with
* vdco and turns the pass device down.
Nina0   x1     vdco   tail   vss  nmos_lvt l=20n nfin=20      $ input unit, near the zero-tempco bias
Nina1   x1     vdco   tail   vss  nmos_lvt l=20n nfin=20
Nina2   x1     vdco   tail   vss  nmos_lvt l=20n nfin=20
Nina3   x1     vdco   tail   vss  nmos_lvt l=20n nfin=20
Nina4   x1     vdco   tail   vss  nmos_lvt l=20n nfin=20
Nina5   x1     vdco   tail   vss  nmos_lvt l=20n nfin=20
Nina6   x1     vdco   tail   vss  nmos_lvt l=20n nfin=20
Nina7   x1     vdco   tail   vss  nmos_lvt l=20n nfin=20
Nina8   x1     vdco   tail   vss  nmos_lvt l=20n nfin=20
Nina9   x1     vdco   tail   vss  nmos_lvt l=20n nfin=20
Nina10  x1     vdco   tail   vss  nmos_lvt l=20n nfin=20
Nina11  x1     vdco   tail   vss  nmos_lvt l=20n nfin=20
Nina12  x1     vdco   tail   vss  nmos_lvt l=20n nfin=20
Nina13  x1     vdco   tail   vss  nmos_lvt l=20n nfin=20
Nina14  x1     vdco   tail   vss  nmos_lvt l=20n nfin=20
Nina15  x1     vdco   tail   vss  nmos_lvt l=20n nfin=20
Nina16  x1     vdco   tail   vss  nmos_lvt l=20n nfin=20
Nina17  x1     vdco   tail   vss  nmos_lvt l=20n nfin=20
Nina18  x1     vdco   tail   vss  nmos_lvt l=20n nfin=20
Nina19  x1     vdco   tail   vss  nmos_lvt l=20n nfin=20
Nina20  x1     vdco   tail   vss  nmos_lvt l=20n nfin=20
Nina21  x1     vdco   tail   vss  nmos_lvt l=20n nfin=20
Nina22  x1     vdco   tail   vss  nmos_lvt l=20n nfin=20
Nina23  x1     vdco   tail   vss  nmos_lvt l=20n nfin=20
Nina24  x1     vdco   tail   vss  nmos_lvt l=20n nfin=20
Nina25  x1     vdco   tail   vss  nmos_lvt l=20n nfin=20
Nina26  x1     vdco   tail   vss  nmos_lvt l=20n nfin=20
Nina27  x1     vdco   tail   vss  nmos_lvt l=20n nfin=20
Nina28  x1     vdco   tail   vss  nmos_lvt l=20n nfin=20
Nina29  x1     vdco   tail   vss  nmos_lvt l=20n nfin=20
Nina30  x1     vdco   tail   vss  nmos_lvt l=20n nfin=20
Nina31  x1     vdco   tail   vss  nmos_lvt l=20n nfin=20
Ninb0   gate   vrf    tail   vss  nmos_lvt l=20n nfin=20      $ input unit
Ninb1   gate   vrf    tail   vss  nmos_lvt l=20n nfin=20
Ninb2   gate   vrf    tail   vss  nmos_lvt l=20n nfin=20
Ninb3   gate   vrf    tail   vss  nmos_lvt l=20n nfin=20
Ninb4   gate   vrf    tail   vss  nmos_lvt l=20n nfin=20
Ninb5   gate   vrf    tail   vss  nmos_lvt l=20n nfin=20
Ninb6   gate   vrf    tail   vss  nmos_lvt l=20n nfin=20
Ninb7   gate   vrf    tail   vss  nmos_lvt l=20n nfin=20
Ninb8   gate   vrf    tail   vss  nmos_lvt l=20n nfin=20
Ninb9   gate   vrf    tail   vss  nmos_lvt l=20n nfin=20
Ninb10  gate   vrf    tail   vss  nmos_lvt l=20n nfin=20
Ninb11  gate   vrf    tail   vss  nmos_lvt l=20n nfin=20
Ninb12  gate   vrf    tail   vss  nmos_lvt l=20n nfin=20
Ninb13  gate   vrf    tail   vss  nmos_lvt l=20n nfin=20
Ninb14  gate   vrf    tail   vss  nmos_lvt l=20n nfin=20
Ninb15  gate   vrf    tail   vss  nmos_lvt l=20n nfin=20
Ninb16  gate   vrf    tail   vss  nmos_lvt l=20n nfin=20
Ninb17  gate   vrf    tail   vss  nmos_lvt l=20n nfin=20
Ninb18  gate   vrf    tail   vss  nmos_lvt l=20n nfin=20
Ninb19  gate   vrf    tail   vss  nmos_lvt l=20n nfin=20
Ninb20  gate   vrf    tail   vss  nmos_lvt l=20n nfin=20
Ninb21  gate   vrf    tail   vss  nmos_lvt l=20n nfin=20
Ninb22  gate   vrf    tail   vss  nmos_lvt l=20n nfin=20
Ninb23  gate   vrf    tail   vss  nmos_lvt l=20n nfin=20
Ninb24  gate   vrf    tail   vss  nmos_lvt l=20n nfin=20
Ninb25  gate   vrf    tail   vss  nmos_lvt l=20n nfin=20
Ninb26  gate   vrf    tail   vss  nmos_lvt l=20n nfin=20
Ninb27  gate   vrf    tail   vss  nmos_lvt l=20n nfin=20
Ninb28  gate   vrf    tail   vss  nmos_lvt l=20n nfin=20
Ninb29  gate   vrf    tail   vss  nmos_lvt l=20n nfin=20
Ninb30  gate   vrf    tail   vss  nmos_lvt l=20n nfin=20
Ninb31  gate   vrf    tail   vss  nmos_lvt l=20n nfin=20

* The loads run at the pass device's current density, so the balanced
* output sits where the pass device carries about the ring's current.
Nlda0   x1     x1     vdd    vdd  pmos_lvt l=20n nfin=95      $ load unit, diode side
Nlda1   x1     x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nlda2   x1     x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nlda3   x1     x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nlda4   x1     x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nlda5   x1     x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nlda6   x1     x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nlda7   x1     x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nlda8   x1     x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nlda9   x1     x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nlda10  x1     x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nlda11  x1     x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nlda12  x1     x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nlda13  x1     x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nlda14  x1     x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nlda15  x1     x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nlda16  x1     x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nlda17  x1     x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nlda18  x1     x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nlda19  x1     x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nlda20  x1     x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nlda21  x1     x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nlda22  x1     x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nlda23  x1     x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nlda24  x1     x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nlda25  x1     x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nlda26  x1     x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nlda27  x1     x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nlda28  x1     x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nlda29  x1     x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nlda30  x1     x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nlda31  x1     x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nldb0   gate   x1     vdd    vdd  pmos_lvt l=20n nfin=95      $ load unit, output side
Nldb1   gate   x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nldb2   gate   x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nldb3   gate   x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nldb4   gate   x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nldb5   gate   x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nldb6   gate   x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nldb7   gate   x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nldb8   gate   x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nldb9   gate   x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nldb10  gate   x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nldb11  gate   x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nldb12  gate   x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nldb13  gate   x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nldb14  gate   x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nldb15  gate   x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nldb16  gate   x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nldb17  gate   x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nldb18  gate   x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nldb19  gate   x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nldb20  gate   x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nldb21  gate   x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nldb22  gate   x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nldb23  gate   x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nldb24  gate   x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nldb25  gate   x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nldb26  gate   x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nldb27  gate   x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nldb28  gate   x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nldb29  gate   x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nldb30  gate   x1     vdd    vdd  pmos_lvt l=20n nfin=95
Nldb31  gate   x1     vdd    vdd  pmos_lvt l=20n nfin=95
Cx1     x1     vss    {0.15f*wire_scale*cap_scale}
Cgate   gate   vss    {0.15f*wire_scale*cap_scale}

* ---------------------------------------------------------------- pass device
* Wide enough to stay in weak inversion at the slow corner, where gm/gds
* is still about 4 with 74 mV across it.
Npass   vdco   gate   vdd    vdd  pmos_lvt l=20n nfin=6000

* ---------------------------------------------------------------- compensation and decoupling
* The output capacitance is the loop's dominant pole, with the amplifier's
* pole at the pass gate above the unity-gain frequency, and it carries the
* ring's edge currents. 300 pF at the fast corner, 197 pF at the slow one.
Ndecap  vss    vdco   vss    vss  nmos_lvt l=20n nfin=3700000

* ---------------------------------------------------------------- bleeder
* The pass device leaks about 100 uA at the slow corner and 125 C, more than
* the stopped ring draws, so a sink holds the loop in regulation while run
* is low.
Nrbn    runb   run    vss    vss  nmos_lvt l=20n nfin=1
Nrbp    runb   run    vdd    vdd  pmos_lvt l=20n nfin=1
Nbleed  vdco   runb   vss    vss  nmos_lvt l=20n nfin=8     $ about 240 uA at the slow corner
Crunb   runb   vss    {0.15f*wire_scale*cap_scale}

.ends regulator
