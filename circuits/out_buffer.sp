* ------------------------------------------------------------------------------
* out_buffer.sp  Three-inverter clock driver to the PHY
* ------------------------------------------------------------------------------
.subckt out_buffer in out vdd vss

* ------------------------------------------------------------------ inverter chain
* Fanout is about 3 a stage from the 2-fin input to the PHY clock input. The
* chain has three stages, so out is the inverse of ph0.
N1n  out_1 in    vss vss nmos_lvt l=20n nfin=2   $ ph0 load the DCO is sized for
N1p  out_1 in    vdd vdd pmos_lvt l=20n nfin=2   $ ph0 load the DCO is sized for
N2n  out_2 out_1 vss vss nmos_lvt l=20n nfin=6   $ fanout 3
N2p  out_2 out_1 vdd vdd pmos_lvt l=20n nfin=6   $ fanout 3
N3n  out   out_2 vss vss nmos_lvt l=20n nfin=18  $ fanout 3, 20 fF load
N3p  out   out_2 vdd vdd pmos_lvt l=20n nfin=18  $ fanout 3, 20 fF load

Cw1 out_1 vss {0.15f*wire_scale*cap_scale}
Cw2 out_2 vss {0.15f*wire_scale*cap_scale}

.ends out_buffer
