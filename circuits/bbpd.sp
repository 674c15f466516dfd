* ------------------------------------------------------------------------------
* bbpd.sp  StrongARM bang-bang flop with NAND SR latch
* ------------------------------------------------------------------------------
.subckt bbpd clk d db early vdd vss

* ---------------------------------------------------------------- input buffers
* The latch decides on its inputs a few picoseconds after the clock crosses
* half supply, and two inverters on each input delay the data by as much.
* Each delay node holds about 0.3 fF of device capacitance against its
* 0.15 fF of wire. The decision itself slows with wire, and these sizes give
* the delay about the same share of wire, so the offset holds when the wire
* load doubles.
Nd1n  dm    d     vss vss nmos_lvt l=20n nfin=3   $ with the 2-fin stage, 0.34 ps between wire scales
Nd1p  dm    d     vdd vdd pmos_lvt l=20n nfin=3
Nd2n  di    dm    vss vss nmos_lvt l=20n nfin=2   $ drives the 4-fin input device
Nd2p  di    dm    vdd vdd pmos_lvt l=20n nfin=2
Nb1n  dbm   db    vss vss nmos_lvt l=20n nfin=3   $ same as the d side
Nb1p  dbm   db    vdd vdd pmos_lvt l=20n nfin=3
Nb2n  dib   dbm   vss vss nmos_lvt l=20n nfin=2   $ same as the d side
Nb2p  dib   dbm   vdd vdd pmos_lvt l=20n nfin=2

* ---------------------------------------------------------------- StrongARM
* d high at the clock edge pulls xd and then outd low first. Near lock the
* data still moves during evaluation and can turn off the input device
* under the side that leads. The always-on shunt between xd and xdb then
* gives that side its path to the tail through the other input device, so
* the latch regenerates whatever the data does after the decision.
Ntail tail  clk  vss  vss nmos_lvt l=20n nfin=4   $ 8 fins put the offset 1.1 ps early at ss
Nind  xd    di   tail vss nmos_lvt l=20n nfin=4   $ input pair
Nindb xdb   dib  tail vss nmos_lvt l=20n nfin=4
Nsh   xd    vdd  xdb  vss nmos_lvt l=20n nfin=1   $ the weakest single device, a stack failed the operating point at -40 C

Nlnd  outd  outdb xd  vss nmos_lvt l=20n nfin=4   $ latch NMOS as wide as the input pair
Nlndb outdb outd  xdb vss nmos_lvt l=20n nfin=4
Nlpd  outd  outdb vdd vdd pmos_lvt l=20n nfin=2   $ resolved fastest at ss, 1 or 4 fins slower
Nlpdb outdb outd  vdd vdd pmos_lvt l=20n nfin=2

* precharge, 4 x 2 PMOS fins on the clock
Nprd  outd  clk  vdd  vdd pmos_lvt l=20n nfin=2   $ precharge in 1.25 ns with margin
Nprdb outdb clk  vdd  vdd pmos_lvt l=20n nfin=2
Npxd  xd    clk  vdd  vdd pmos_lvt l=20n nfin=2
Npxdb xdb   clk  vdd  vdd pmos_lvt l=20n nfin=2

* ---------------------------------------------------------------- SR latch
* Each latch output goes through two inverters to the SR latch. A latch
* input wired straight to outd loads it according to the held decision,
* which moved the threshold by 0.7 ps between rising and falling skew.
Ns1n  sm    outd  vss  vss nmos_lvt l=20n nfin=1  $ isolates outd from the held state
Ns1p  sm    outd  vdd  vdd pmos_lvt l=20n nfin=1
Ns2n  sd    sm    vss  vss nmos_lvt l=20n nfin=2  $ drives the SR latch input
Ns2p  sd    sm    vdd  vdd pmos_lvt l=20n nfin=2
Nr1n  smb   outdb vss  vss nmos_lvt l=20n nfin=1
Nr1p  smb   outdb vdd  vdd pmos_lvt l=20n nfin=1
Nr2n  sdb   smb   vss  vss nmos_lvt l=20n nfin=2
Nr2p  sdb   smb   vdd  vdd pmos_lvt l=20n nfin=2

* q = NAND(sd, qb) is set when outd falls, and both hold while the latch
* is precharged
Nqn1  q     sd    qa   vss nmos_lvt l=20n nfin=2  $ light load on sd and sdb
Nqn2  qa    qb    vss  vss nmos_lvt l=20n nfin=2
Nqp1  q     sd    vdd  vdd pmos_lvt l=20n nfin=2
Nqp2  q     qb    vdd  vdd pmos_lvt l=20n nfin=2

Nqbn1 qb    sdb   qba  vss nmos_lvt l=20n nfin=2
Nqbn2 qba   q     vss  vss nmos_lvt l=20n nfin=2
Nqbp1 qb    sdb   vdd  vdd pmos_lvt l=20n nfin=2
Nqbp2 qb    q     vdd  vdd pmos_lvt l=20n nfin=2

* ---------------------------------------------------------------- output
* early buffers qb, and q carries a matched dummy so both latch nodes see
* the same load.
Nen   early qb    vss  vss nmos_lvt l=20n nfin=2  $ one logic flop input and wire
Nep   early qb    vdd  vdd pmos_lvt l=20n nfin=2
Ndmn  dummy q     vss  vss nmos_lvt l=20n nfin=2  $ matches the early inverter
Ndmp  dummy q     vdd  vdd pmos_lvt l=20n nfin=2

* ---------------------------------------------------------------- wire load
Cdm   dm    vss {0.15f*wire_scale*cap_scale}
Cdbm  dbm   vss {0.15f*wire_scale*cap_scale}
Cdi   di    vss {0.15f*wire_scale*cap_scale}
Cdib  dib   vss {0.15f*wire_scale*cap_scale}
Ctail tail  vss {0.15f*wire_scale*cap_scale}
Cxd   xd    vss {0.15f*wire_scale*cap_scale}
Cxdb  xdb   vss {0.15f*wire_scale*cap_scale}
Coutd outd  vss {0.15f*wire_scale*cap_scale}
Coutb outdb vss {0.15f*wire_scale*cap_scale}
Csm   sm    vss {0.15f*wire_scale*cap_scale}
Csd   sd    vss {0.15f*wire_scale*cap_scale}
Csmb  smb   vss {0.15f*wire_scale*cap_scale}
Csdb  sdb   vss {0.15f*wire_scale*cap_scale}
Cq    q     vss {0.15f*wire_scale*cap_scale}
Cqa   qa    vss {0.15f*wire_scale*cap_scale}
Cqb   qb    vss {0.15f*wire_scale*cap_scale}
Cqba  qba   vss {0.15f*wire_scale*cap_scale}
Cdumm dummy vss {0.15f*wire_scale*cap_scale}
.ends bbpd
