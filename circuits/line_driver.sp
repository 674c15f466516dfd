* line_driver.sp
.subckt line_driver in out vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=2
Np out in vdd vdd pmos_lvt l=20n nfin=2
.ends line_driver
