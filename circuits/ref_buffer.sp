* ------------------------------------------------------------------------------
* ref_buffer.sp  Two-inverter squarer for the 400 MHz reference
* ------------------------------------------------------------------------------
.subckt ref_buffer ref_in ref vdd vss

* ------------------------------------------------------------------ input stage
Nin   ref_b ref_in vss vss nmos_lvt l=20n nfin=2  $ small crowbar on 100 ps input edges
Nip   ref_b ref_in vdd vdd pmos_lvt l=20n nfin=2  $ small crowbar on 100 ps input edges

* ------------------------------------------------------------------ output stage
Non   ref   ref_b  vss vss nmos_lvt l=20n nfin=6  $ 12 + 12 fins of clock inputs and the ref net
Nop   ref   ref_b  vdd vdd pmos_lvt l=20n nfin=6  $ 12 + 12 fins of clock inputs and the ref net

Cw1 ref_b vss {0.15f*wire_scale*cap_scale}

.ends ref_buffer
