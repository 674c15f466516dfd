# Model fit over its CPU budget

The first DCO fit ran one transient through 27 points (codes 0, 16 and 31 at nine bands) with the divider, out_buffer, flop and PFD loading ph0 and fb. At tt_0p70v_25c it had used 4.25 CPU minutes when it was stopped, before the end of its 46 ns. Short pieces of the same deck cost 3.5 CPU seconds a nanosecond with the dco bench's inverter on ph0, 6.4 with the divider and out_buffer, and 7.6 with the flop and PFD on fb as well. The divider's switching nearly doubled the cost, and reltol 1e-3 saved under 15%.

Fix. The ring's period is taken as a band term times a code term, so code 16 is run at three bands with the inverter load and only the 3.2 GHz band is run at codes 0, 31 and 16 with the loop's load. The divider is replaced in the DCO runs by its own clock buffer, and its delay is measured in a short deck of its own. The flop offset is taken from the bbpd bench instead of a sweep, which cost 48 CPU seconds for 19 cycles. The whole bench then took 3.26 CPU minutes at tt_0p70v_25c and 3.53 at ss_0p665v_125c (commit 2956b84), of which the transfer run is the larger part.
