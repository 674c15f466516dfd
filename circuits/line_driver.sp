* ------------------------------------------------------------------------------
* line_driver.sp  Logic output stage for one code line
* ------------------------------------------------------------------------------
.subckt line_driver in out vdd vss
Nn  out in vss vss nmos_lvt l=20n nfin=2  $ run load of 128 + 64 fins well under 200 ps
Np  out in vdd vdd pmos_lvt l=20n nfin=2  $ matches the NMOS, symmetric edges
.ends line_driver
