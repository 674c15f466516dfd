* ------------------------------------------------------------------------------
* pfd.sp  Three-state NAND phase-frequency detector
* ------------------------------------------------------------------------------
.subckt pfd ref fb en up upb dn dnb vdd vss

* ---------------------------------------------------------------- UP flop
* Edge-triggered NAND flop with D tied high, clocked by ref
Nu1n1 u1   u4   u1a  vss nmos_lvt l=20n nfin=2    $ small internal gate
Nu1n2 u1a  u2   vss  vss nmos_lvt l=20n nfin=2
Nu1p1 u1   u4   vdd  vdd pmos_lvt l=20n nfin=1
Nu1p2 u1   u2   vdd  vdd pmos_lvt l=20n nfin=1

Nu2n1 u2   u1   u2a  vss nmos_lvt l=20n nfin=3    $ three in series on the set path
Nu2n2 u2a  clrb u2b  vss nmos_lvt l=20n nfin=3
Nu2n3 u2b  ref  vss  vss nmos_lvt l=20n nfin=3    $ ref edge sets UP through here
Nu2p1 u2   u1   vdd  vdd pmos_lvt l=20n nfin=1
Nu2p2 u2   clrb vdd  vdd pmos_lvt l=20n nfin=2    $ restores u2 quickly on clear
Nu2p3 u2   ref  vdd  vdd pmos_lvt l=20n nfin=1

Nu3n1 u3   u2   u3a  vss nmos_lvt l=20n nfin=2    $ small internal gate
Nu3n2 u3a  ref  u3b  vss nmos_lvt l=20n nfin=2
Nu3n3 u3b  u4   vss  vss nmos_lvt l=20n nfin=2
Nu3p1 u3   u2   vdd  vdd pmos_lvt l=20n nfin=1
Nu3p2 u3   ref  vdd  vdd pmos_lvt l=20n nfin=1
Nu3p3 u3   u4   vdd  vdd pmos_lvt l=20n nfin=1

Nu4n1 u4   u3   u4a  vss nmos_lvt l=20n nfin=2    $ small internal gate
Nu4n2 u4a  clrb vss  vss nmos_lvt l=20n nfin=2
Nu4p1 u4   u3   vdd  vdd pmos_lvt l=20n nfin=1
Nu4p2 u4   clrb vdd  vdd pmos_lvt l=20n nfin=1

* output latch
Nuqn1 uq   u2   uqa  vss nmos_lvt l=20n nfin=3    $ drives the AOI and both output paths
Nuqn2 uqa  uqb  vss  vss nmos_lvt l=20n nfin=3
Nuqp1 uq   u2   vdd  vdd pmos_lvt l=20n nfin=2    $ rising edge of UP
Nuqp2 uq   uqb  vdd  vdd pmos_lvt l=20n nfin=2

Nubn1 uqb  uq   ubna vss nmos_lvt l=20n nfin=3    $ three in series
Nubn2 ubna u3   ubnb vss nmos_lvt l=20n nfin=3
Nubn3 ubnb clrb vss  vss nmos_lvt l=20n nfin=3
Nubp1 uqb  uq   vdd  vdd pmos_lvt l=20n nfin=1
Nubp2 uqb  u3   vdd  vdd pmos_lvt l=20n nfin=1
Nubp3 uqb  clrb vdd  vdd pmos_lvt l=20n nfin=3    $ reset path, sets the falling edge of UP

* ---------------------------------------------------------------- DN flop
* Same flop clocked by fb
Nd1n1 d1   d4   d1a  vss nmos_lvt l=20n nfin=2    $ small internal gate
Nd1n2 d1a  d2   vss  vss nmos_lvt l=20n nfin=2
Nd1p1 d1   d4   vdd  vdd pmos_lvt l=20n nfin=1
Nd1p2 d1   d2   vdd  vdd pmos_lvt l=20n nfin=1

Nd2n1 d2   d1   d2a  vss nmos_lvt l=20n nfin=3    $ three in series on the set path
Nd2n2 d2a  clrb d2b  vss nmos_lvt l=20n nfin=3
Nd2n3 d2b  fb   vss  vss nmos_lvt l=20n nfin=3    $ fb edge sets DN through here
Nd2p1 d2   d1   vdd  vdd pmos_lvt l=20n nfin=1
Nd2p2 d2   clrb vdd  vdd pmos_lvt l=20n nfin=2    $ restores d2 quickly on clear
Nd2p3 d2   fb   vdd  vdd pmos_lvt l=20n nfin=1

Nd3n1 d3   d2   d3a  vss nmos_lvt l=20n nfin=2    $ small internal gate
Nd3n2 d3a  fb   d3b  vss nmos_lvt l=20n nfin=2
Nd3n3 d3b  d4   vss  vss nmos_lvt l=20n nfin=2
Nd3p1 d3   d2   vdd  vdd pmos_lvt l=20n nfin=1
Nd3p2 d3   fb   vdd  vdd pmos_lvt l=20n nfin=1
Nd3p3 d3   d4   vdd  vdd pmos_lvt l=20n nfin=1

Nd4n1 d4   d3   d4a  vss nmos_lvt l=20n nfin=2    $ small internal gate
Nd4n2 d4a  clrb vss  vss nmos_lvt l=20n nfin=2
Nd4p1 d4   d3   vdd  vdd pmos_lvt l=20n nfin=1
Nd4p2 d4   clrb vdd  vdd pmos_lvt l=20n nfin=1

Ndqn1 dq   d2   dqa  vss nmos_lvt l=20n nfin=3    $ drives the AOI and both output paths
Ndqn2 dqa  dqb  vss  vss nmos_lvt l=20n nfin=3
Ndqp1 dq   d2   vdd  vdd pmos_lvt l=20n nfin=2    $ rising edge of DN
Ndqp2 dq   dqb  vdd  vdd pmos_lvt l=20n nfin=2

Ndbn1 dqb  dq   dbna vss nmos_lvt l=20n nfin=3    $ three in series
Ndbn2 dbna d3   dbnb vss nmos_lvt l=20n nfin=3
Ndbn3 dbnb clrb vss  vss nmos_lvt l=20n nfin=3
Ndbp1 dqb  dq   vdd  vdd pmos_lvt l=20n nfin=1
Ndbp2 dqb  d3   vdd  vdd pmos_lvt l=20n nfin=1
Ndbp3 dqb  clrb vdd  vdd pmos_lvt l=20n nfin=3    $ reset path, sets the falling edge of DN

* ---------------------------------------------------------------- reset
* clrb = AOI21(uq, dq, enb), low once both flops are set or while en is low.
* The reset delay is this one gate, so the shortest pulse is three gate
* delays. The pull-down is two stacks in opposite order, so the later of uq
* and dq sees the same stack position whichever it is.
Nenn  enb  en   vss  vss nmos_lvt l=20n nfin=1    $ off the critical path
Nenp  enb  en   vdd  vdd pmos_lvt l=20n nfin=1

Nrsn1 clrb uq   rsa  vss nmos_lvt l=20n nfin=4    $ two stacks of two clear 24 fins
Nrsn2 rsa  dq   vss  vss nmos_lvt l=20n nfin=4
Nrsn4 clrb dq   rsb  vss nmos_lvt l=20n nfin=4
Nrsn5 rsb  uq   vss  vss nmos_lvt l=20n nfin=4
Nrsn3 clrb enb  vss  vss nmos_lvt l=20n nfin=2    $ en only has to hold the clear
Nrsp1 rsp  enb  vdd  vdd pmos_lvt l=20n nfin=6    $ in series with either input device
Nrsp2 clrb uq   rsp  vdd pmos_lvt l=20n nfin=3    $ releases clrb after the pulse
Nrsp3 clrb dq   rsp  vdd pmos_lvt l=20n nfin=3

* ---------------------------------------------------------------- UP drivers
* The complement goes through an always-on pass gate in place of the first
* inverter, so up and upb switch together.
Nuin  ui   uq   vss  vss nmos_lvt l=20n nfin=3    $ fan-out of about 7 to the output stage
Nuip  ui   uq   vdd  vdd pmos_lvt l=20n nfin=3
Nuon  up   ui   vss  vss nmos_lvt l=20n nfin=13   $ 72 fins of NMOS leg gates and 15 um of wire
Nuop  up   ui   vdd  vdd pmos_lvt l=20n nfin=10   $ rising edge into 72 fins and 2.25 fF

Nutn  ut   vdd  uq   vss nmos_lvt l=20n nfin=3    $ pass gate matched to the first inverter
Nutp  ut   vss  uq   vdd pmos_lvt l=20n nfin=3
Nubon upb  ut   vss  vss nmos_lvt l=20n nfin=10   $ 72 fins of PMOS leg gates and 15 um of wire
Nubop upb  ut   vdd  vdd pmos_lvt l=20n nfin=10

* ---------------------------------------------------------------- DN drivers
Ndin  di   dq   vss  vss nmos_lvt l=20n nfin=3    $ fan-out of about 7 to the output stage
Ndip  di   dq   vdd  vdd pmos_lvt l=20n nfin=3
Ndon  dn   di   vss  vss nmos_lvt l=20n nfin=10   $ 72 fins of PMOS leg gates and 15 um of wire
Ndop  dn   di   vdd  vdd pmos_lvt l=20n nfin=10

Ndtn  dt   vdd  dq   vss nmos_lvt l=20n nfin=3    $ pass gate matched to the first inverter
Ndtp  dt   vss  dq   vdd pmos_lvt l=20n nfin=3
Ndbon dnb  dt   vss  vss nmos_lvt l=20n nfin=10   $ 72 fins of NMOS leg gates and 15 um of wire
Ndbop dnb  dt   vdd  vdd pmos_lvt l=20n nfin=10

* ---------------------------------------------------------------- wire load
Cu1   u1   vss {0.15f*wire_scale*cap_scale}
Cu1a  u1a  vss {0.15f*wire_scale*cap_scale}
Cu2   u2   vss {0.15f*wire_scale*cap_scale}
Cu2a  u2a  vss {0.15f*wire_scale*cap_scale}
Cu2b  u2b  vss {0.15f*wire_scale*cap_scale}
Cu3   u3   vss {0.15f*wire_scale*cap_scale}
Cu3a  u3a  vss {0.15f*wire_scale*cap_scale}
Cu3b  u3b  vss {0.15f*wire_scale*cap_scale}
Cu4   u4   vss {0.15f*wire_scale*cap_scale}
Cu4a  u4a  vss {0.15f*wire_scale*cap_scale}
Cuq   uq   vss {0.15f*wire_scale*cap_scale}
Cuqa  uqa  vss {0.15f*wire_scale*cap_scale}
Cuqb  uqb  vss {0.15f*wire_scale*cap_scale}
Cubna ubna vss {0.15f*wire_scale*cap_scale}
Cubnb ubnb vss {0.15f*wire_scale*cap_scale}
Cui   ui   vss {0.15f*wire_scale*cap_scale}
Cut   ut   vss {0.15f*wire_scale*cap_scale}

Cd1   d1   vss {0.15f*wire_scale*cap_scale}
Cd1a  d1a  vss {0.15f*wire_scale*cap_scale}
Cd2   d2   vss {0.15f*wire_scale*cap_scale}
Cd2a  d2a  vss {0.15f*wire_scale*cap_scale}
Cd2b  d2b  vss {0.15f*wire_scale*cap_scale}
Cd3   d3   vss {0.15f*wire_scale*cap_scale}
Cd3a  d3a  vss {0.15f*wire_scale*cap_scale}
Cd3b  d3b  vss {0.15f*wire_scale*cap_scale}
Cd4   d4   vss {0.15f*wire_scale*cap_scale}
Cd4a  d4a  vss {0.15f*wire_scale*cap_scale}
Cdq   dq   vss {0.15f*wire_scale*cap_scale}
Cdqa  dqa  vss {0.15f*wire_scale*cap_scale}
Cdqb  dqb  vss {0.15f*wire_scale*cap_scale}
Cdbna dbna vss {0.15f*wire_scale*cap_scale}
Cdbnb dbnb vss {0.15f*wire_scale*cap_scale}
Cdi   di   vss {0.15f*wire_scale*cap_scale}
Cdt   dt   vss {0.15f*wire_scale*cap_scale}

Cenb  enb  vss {0.15f*wire_scale*cap_scale}
Crsa  rsa  vss {0.15f*wire_scale*cap_scale}
Crsb  rsb  vss {0.15f*wire_scale*cap_scale}
Crsp  rsp  vss {0.15f*wire_scale*cap_scale}
Cclrb clrb vss {0.15f*wire_scale*cap_scale}
.ends pfd
