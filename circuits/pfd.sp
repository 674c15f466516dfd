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

* outputs, one for the drivers and one for the clear
Nuqn  uq   u2   vss  vss nmos_lvt l=20n nfin=3    $ drives both output paths
Nuqp  uq   u2   vdd  vdd pmos_lvt l=20n nfin=3
Nurn  ur   u2   vss  vss nmos_lvt l=20n nfin=2    $ keeps the AOI's kickback off uq
Nurp  ur   u2   vdd  vdd pmos_lvt l=20n nfin=2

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

Ndqn  dq   d2   vss  vss nmos_lvt l=20n nfin=3    $ drives both output paths
Ndqp  dq   d2   vdd  vdd pmos_lvt l=20n nfin=3
Ndrn  dr   d2   vss  vss nmos_lvt l=20n nfin=2    $ keeps the AOI's kickback off dq
Ndrp  dr   d2   vdd  vdd pmos_lvt l=20n nfin=2

* ---------------------------------------------------------------- reset
* clra = AOI21(ur, dr, enb) goes low once both flops are set or while en is
* low, and reaches the flops as clrb after six inverters. The delay lets the
* later flop and its output settle before the clear. Without it the earlier
* flop cleared up to 11 ps after the later one, so the width difference
* moved 2 ps per ps of skew near zero. u2 and d2 are low exactly from the
* clock edge to the clear, so the outputs are taken from them and the
* output latch is left out.
Nenn  enb  en   vss  vss nmos_lvt l=20n nfin=1    $ off the critical path
Nenp  enb  en   vdd  vdd pmos_lvt l=20n nfin=1

Nrsn1 clra ur   rsa  vss nmos_lvt l=20n nfin=4    $ two stacks in opposite order
Nrsn2 rsa  dr   vss  vss nmos_lvt l=20n nfin=4
Nrsn4 clra dr   rsb  vss nmos_lvt l=20n nfin=4
Nrsn5 rsb  ur   vss  vss nmos_lvt l=20n nfin=4
Nrsn3 clra enb  vss  vss nmos_lvt l=20n nfin=2    $ en only has to hold the clear
Nrsp1 rsp  enb  vdd  vdd pmos_lvt l=20n nfin=6    $ in series with either input device
Nrsp2 clra ur   rsp  vdd pmos_lvt l=20n nfin=3
Nrsp3 clra dr   rsp  vdd pmos_lvt l=20n nfin=3

* clear delay
Nc1n  cl1  clra vss  vss nmos_lvt l=20n nfin=2
Nc1p  cl1  clra vdd  vdd pmos_lvt l=20n nfin=2
Nc2n  cl2  cl1  vss  vss nmos_lvt l=20n nfin=2
Nc2p  cl2  cl1  vdd  vdd pmos_lvt l=20n nfin=2
Nc3n  cl3  cl2  vss  vss nmos_lvt l=20n nfin=2
Nc3p  cl3  cl2  vdd  vdd pmos_lvt l=20n nfin=2
Nc4n  cl4  cl3  vss  vss nmos_lvt l=20n nfin=2
Nc4p  cl4  cl3  vdd  vdd pmos_lvt l=20n nfin=2
Nc5n  cl5  cl4  vss  vss nmos_lvt l=20n nfin=2
Nc5p  cl5  cl4  vdd  vdd pmos_lvt l=20n nfin=2
Nc6n  clrb cl5  vss  vss nmos_lvt l=20n nfin=6    $ 16 fins of clear inputs in the two flops
Nc6p  clrb cl5  vdd  vdd pmos_lvt l=20n nfin=6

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
Cur   ur   vss {0.15f*wire_scale*cap_scale}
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
Cdr   dr   vss {0.15f*wire_scale*cap_scale}
Cdi   di   vss {0.15f*wire_scale*cap_scale}
Cdt   dt   vss {0.15f*wire_scale*cap_scale}

Cenb  enb  vss {0.15f*wire_scale*cap_scale}
Crsa  rsa  vss {0.15f*wire_scale*cap_scale}
Crsb  rsb  vss {0.15f*wire_scale*cap_scale}
Crsp  rsp  vss {0.15f*wire_scale*cap_scale}
Cclra clra vss {0.15f*wire_scale*cap_scale}
Ccl1  cl1  vss {0.15f*wire_scale*cap_scale}
Ccl2  cl2  vss {0.15f*wire_scale*cap_scale}
Ccl3  cl3  vss {0.15f*wire_scale*cap_scale}
Ccl4  cl4  vss {0.15f*wire_scale*cap_scale}
Ccl5  cl5  vss {0.15f*wire_scale*cap_scale}
Cclrb clrb vss {0.15f*wire_scale*cap_scale}
.ends pfd
