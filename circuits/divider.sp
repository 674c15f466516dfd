* ------------------------------------------------------------------------------
* divider.sp  TSPC counter dividing by 6, 7 or 8
* ------------------------------------------------------------------------------
.subckt divider clk s0 s1 rst_n fb fbb vdd vss

* ------------------------------------------------------------------ clock and reset buffers
Nckan  clk_b clk   vss vss nmos_lvt l=20n nfin=3  $ half the 6-fin load allowed on ph0
Nckap  clk_b clk   vdd vdd pmos_lvt l=20n nfin=3  $ half the 6-fin load allowed on ph0
Nckbn  clk_i clk_b vss vss nmos_lvt l=20n nfin=4  $ drives 10 + 10 clocked fins
Nckbp  clk_i clk_b vdd vdd pmos_lvt l=20n nfin=4  $ drives 10 + 10 clocked fins

Nrstn  rst   rst_n vss vss nmos_lvt l=20n nfin=1  $ static net, 3 gates
Nrstp  rst   rst_n vdd vdd pmos_lvt l=20n nfin=1  $ static net, 3 gates

* ------------------------------------------------------------------ ratio select
* e is high for divide by 6 only
Nesp1  e_p   s1    vdd vdd pmos_lvt l=20n nfin=1  $ static
Nesp0  e     s0    e_p vdd pmos_lvt l=20n nfin=1  $ static
Nesn1  e     s1    vss vss nmos_lvt l=20n nfin=1  $ static
Nesn0  e     s0    vss vss nmos_lvt l=20n nfin=1  $ static

* ------------------------------------------------------------------ Johnson feedback
* d1 = not((q3 or s1) and (q4 or e)): divide by 6 from q3, by 8 from q4, by 7 from both
Nfbp3  f_p3  q3    vdd vdd pmos_lvt l=20n nfin=1  $ minimum, one clock period to settle
Nfbps  d1    s1    f_p3 vdd pmos_lvt l=20n nfin=1 $ minimum
Nfbp4  f_p4  q4    vdd vdd pmos_lvt l=20n nfin=1  $ minimum
Nfbpe  d1    e     f_p4 vdd pmos_lvt l=20n nfin=1 $ minimum
Nfbn3  d1    q3    f_n vss nmos_lvt l=20n nfin=1  $ minimum
Nfbns  d1    s1    f_n vss nmos_lvt l=20n nfin=1  $ minimum
Nfbn4  f_n   q4    vss vss nmos_lvt l=20n nfin=1  $ minimum
Nfbne  f_n   e     vss vss nmos_lvt l=20n nfin=1  $ minimum

* ------------------------------------------------------------------ stage 1 (q1, reset low)
N1ap   x1_m  d1    vdd vdd pmos_lvt l=20n nfin=1  $ minimum TSPC
N1bp   x1    clk_i x1_m vdd pmos_lvt l=20n nfin=1 $ minimum TSPC
N1an   x1    d1    vss vss nmos_lvt l=20n nfin=1  $ minimum TSPC
N1cp   y1    clk_i vdd vdd pmos_lvt l=20n nfin=1  $ minimum TSPC
N1bn   y1    x1    y1_m vss nmos_lvt l=20n nfin=1 $ minimum TSPC
N1cn   y1_m  clk_i vss vss nmos_lvt l=20n nfin=1  $ minimum TSPC
N1dp   z1    y1    vdd vdd pmos_lvt l=20n nfin=1  $ minimum TSPC
N1dn   z1    clk_i z1_m vss nmos_lvt l=20n nfin=1 $ minimum TSPC
N1en   z1_m  y1    vss vss nmos_lvt l=20n nfin=1  $ minimum TSPC
N1op   q1    z1    vdd vdd pmos_lvt l=20n nfin=1  $ one flop load
N1on   q1    z1    vss vss nmos_lvt l=20n nfin=1  $ one flop load
N1rp   z1    rst_n vdd vdd pmos_lvt l=20n nfin=1  $ reset, no contention with clk high
N1rn   y1    rst   vss vss nmos_lvt l=20n nfin=1  $ reset, no contention with clk high
N1xn   x1    rst   vss vss nmos_lvt l=20n nfin=1  $ reset, keeps x1 out of float

* ------------------------------------------------------------------ stage 2 (q2, reset low)
N2ap   x2_m  q1    vdd vdd pmos_lvt l=20n nfin=1  $ minimum TSPC
N2bp   x2    clk_i x2_m vdd pmos_lvt l=20n nfin=1 $ minimum TSPC
N2an   x2    q1    vss vss nmos_lvt l=20n nfin=1  $ minimum TSPC
N2cp   y2    clk_i vdd vdd pmos_lvt l=20n nfin=1  $ minimum TSPC
N2bn   y2    x2    y2_m vss nmos_lvt l=20n nfin=1 $ minimum TSPC
N2cn   y2_m  clk_i vss vss nmos_lvt l=20n nfin=1  $ minimum TSPC
N2dp   z2    y2    vdd vdd pmos_lvt l=20n nfin=1  $ minimum TSPC
N2dn   z2    clk_i z2_m vss nmos_lvt l=20n nfin=1 $ minimum TSPC
N2en   z2_m  y2    vss vss nmos_lvt l=20n nfin=1  $ minimum TSPC
N2op   q2    z2    vdd vdd pmos_lvt l=20n nfin=1  $ two gate loads
N2on   q2    z2    vss vss nmos_lvt l=20n nfin=1  $ two gate loads
N2rp   z2    rst_n vdd vdd pmos_lvt l=20n nfin=1  $ reset
N2xp   x2    rst_n vdd vdd pmos_lvt l=20n nfin=1  $ reset, agrees with d low

* ------------------------------------------------------------------ stage 3 (q3, reset low)
N3ap   x3_m  q2    vdd vdd pmos_lvt l=20n nfin=1  $ minimum TSPC
N3bp   x3    clk_i x3_m vdd pmos_lvt l=20n nfin=1 $ minimum TSPC
N3an   x3    q2    vss vss nmos_lvt l=20n nfin=1  $ minimum TSPC
N3cp   y3    clk_i vdd vdd pmos_lvt l=20n nfin=1  $ minimum TSPC
N3bn   y3    x3    y3_m vss nmos_lvt l=20n nfin=1 $ minimum TSPC
N3cn   y3_m  clk_i vss vss nmos_lvt l=20n nfin=1  $ minimum TSPC
N3dp   z3    y3    vdd vdd pmos_lvt l=20n nfin=1  $ minimum TSPC
N3dn   z3    clk_i z3_m vss nmos_lvt l=20n nfin=1 $ minimum TSPC
N3en   z3_m  y3    vss vss nmos_lvt l=20n nfin=1  $ minimum TSPC
N3op   q3    z3    vdd vdd pmos_lvt l=20n nfin=1  $ two gate loads
N3on   q3    z3    vss vss nmos_lvt l=20n nfin=1  $ two gate loads
N3rp   z3    rst_n vdd vdd pmos_lvt l=20n nfin=1  $ reset
N3xp   x3    rst_n vdd vdd pmos_lvt l=20n nfin=1  $ reset, agrees with d low

* ------------------------------------------------------------------ stage 4 (q4, reset high)
* Stage 4 samples z3, the inverse of q3, and has no output inverter, so its
* reset to a high z4 makes q4 high and the counter starts from 0001.
N4ap   x4_m  z3    vdd vdd pmos_lvt l=20n nfin=1  $ minimum TSPC
N4bp   x4    clk_i x4_m vdd pmos_lvt l=20n nfin=1 $ minimum TSPC
N4an   x4    z3    vss vss nmos_lvt l=20n nfin=1  $ minimum TSPC
N4cp   y4    clk_i vdd vdd pmos_lvt l=20n nfin=1  $ minimum TSPC
N4bn   y4    x4    y4_m vss nmos_lvt l=20n nfin=1 $ minimum TSPC
N4cn   y4_m  clk_i vss vss nmos_lvt l=20n nfin=1  $ minimum TSPC
N4dp   q4    y4    vdd vdd pmos_lvt l=20n nfin=1  $ minimum TSPC
N4dn   q4    clk_i q4_m vss nmos_lvt l=20n nfin=1 $ minimum TSPC
N4en   q4_m  y4    vss vss nmos_lvt l=20n nfin=1  $ minimum TSPC
N4rp   q4    rst_n vdd vdd pmos_lvt l=20n nfin=1  $ reset
N4rn   y4    rst   vss vss nmos_lvt l=20n nfin=1  $ reset

* ------------------------------------------------------------------ output set and hold
* dt = (not q2) and (q3 or fb) sets fb in state 0011 and holds it while q2
* stays low, so fb is high for 3, 3 and 4 clk periods at ratios 6, 7 and 8.
* fb itself is needed, because state 0001 follows both reset and 0011.
Ndtp2  dt_p  q2    vdd vdd pmos_lvt l=20n nfin=1  $ minimum
Ndtp3  dt    z3    dt_p vdd pmos_lvt l=20n nfin=1 $ minimum
Ndtp5  dt    z5    dt_p vdd pmos_lvt l=20n nfin=1 $ minimum
Ndtn2  dt    q2    vss vss nmos_lvt l=20n nfin=1  $ minimum
Ndtn3  dt    z3    dt_n vss nmos_lvt l=20n nfin=1 $ minimum
Ndtn5  dt_n  z5    vss vss nmos_lvt l=20n nfin=1  $ minimum

* ------------------------------------------------------------------ output flop (reset low)
N5ap   x5_m  dt    vdd vdd pmos_lvt l=20n nfin=1  $ minimum TSPC
N5bp   x5    clk_i x5_m vdd pmos_lvt l=20n nfin=1 $ minimum TSPC
N5an   x5    dt    vss vss nmos_lvt l=20n nfin=1  $ minimum TSPC
N5cp   y5    clk_i vdd vdd pmos_lvt l=20n nfin=1  $ minimum TSPC
N5bn   y5    x5    y5_m vss nmos_lvt l=20n nfin=1 $ minimum TSPC
N5cn   y5_m  clk_i vss vss nmos_lvt l=20n nfin=1  $ minimum TSPC
N5dp   z5    y5    vdd vdd pmos_lvt l=20n nfin=1  $ minimum TSPC
N5dn   z5    clk_i z5_m vss nmos_lvt l=20n nfin=1 $ minimum TSPC
N5en   z5_m  y5    vss vss nmos_lvt l=20n nfin=1  $ minimum TSPC
N5rp   z5    rst_n vdd vdd pmos_lvt l=20n nfin=1  $ reset
N5xp   x5    rst_n vdd vdd pmos_lvt l=20n nfin=1  $ reset, agrees with d low

* ------------------------------------------------------------------ complementary outputs
* fb rises through a PMOS and fbb falls through an NMOS, which is the faster
* edge at every corner. The fbb pull-down is cut to 4 fins to match fb's
* rise, and its inverter is widened to 3 fins to take back the half-supply
* delay that the slower fall adds, so the pair crosses at fb's own midpoint
* whatever the wire load.
Ntgn   z5_t  vdd   z5  vss nmos_lvt l=20n nfin=2  $ delay of the fb path's extra stage
Ntgp   z5_t  vss   z5  vdd pmos_lvt l=20n nfin=2  $ delay of the fb path's extra stage
Nivn   q5    z5    vss vss nmos_lvt l=20n nfin=3  $ early enough to cancel the slower fbb fall
Nivp   q5    z5    vdd vdd pmos_lvt l=20n nfin=3  $ early enough to cancel the slower fbb fall
Nfbn   fb    z5_t  vss vss nmos_lvt l=20n nfin=6  $ PFD, BBPD, logic and 40 um of wire in 20 ps
Nfbp   fb    z5_t  vdd vdd pmos_lvt l=20n nfin=6  $ PFD, BBPD, logic and 40 um of wire in 20 ps
Nfbbn  fbb   q5    vss vss nmos_lvt l=20n nfin=4  $ fall matched to fb's rise through 6 PMOS fins
Nfbbp  fbb   q5    vdd vdd pmos_lvt l=20n nfin=6  $ same drive as fb

* ------------------------------------------------------------------ wire load
Cw01 clk_b vss {0.15f*wire_scale*cap_scale}
Cw02 clk_i vss {0.15f*wire_scale*cap_scale}
Cw03 rst   vss {0.15f*wire_scale*cap_scale}
Cw04 e_p   vss {0.15f*wire_scale*cap_scale}
Cw05 e     vss {0.15f*wire_scale*cap_scale}
Cw06 f_p3  vss {0.15f*wire_scale*cap_scale}
Cw07 f_p4  vss {0.15f*wire_scale*cap_scale}
Cw08 f_n   vss {0.15f*wire_scale*cap_scale}
Cw09 d1    vss {0.15f*wire_scale*cap_scale}
Cw10 x1_m  vss {0.15f*wire_scale*cap_scale}
Cw11 x1    vss {0.15f*wire_scale*cap_scale}
Cw12 y1    vss {0.15f*wire_scale*cap_scale}
Cw13 y1_m  vss {0.15f*wire_scale*cap_scale}
Cw14 z1    vss {0.15f*wire_scale*cap_scale}
Cw15 z1_m  vss {0.15f*wire_scale*cap_scale}
Cw16 q1    vss {0.15f*wire_scale*cap_scale}
Cw17 x2_m  vss {0.15f*wire_scale*cap_scale}
Cw18 x2    vss {0.15f*wire_scale*cap_scale}
Cw19 y2    vss {0.15f*wire_scale*cap_scale}
Cw20 y2_m  vss {0.15f*wire_scale*cap_scale}
Cw21 z2    vss {0.15f*wire_scale*cap_scale}
Cw22 z2_m  vss {0.15f*wire_scale*cap_scale}
Cw23 q2    vss {0.15f*wire_scale*cap_scale}
Cw24 x3_m  vss {0.15f*wire_scale*cap_scale}
Cw25 x3    vss {0.15f*wire_scale*cap_scale}
Cw26 y3    vss {0.15f*wire_scale*cap_scale}
Cw27 y3_m  vss {0.15f*wire_scale*cap_scale}
Cw28 z3    vss {0.15f*wire_scale*cap_scale}
Cw29 z3_m  vss {0.15f*wire_scale*cap_scale}
Cw30 q3    vss {0.15f*wire_scale*cap_scale}
Cw31 x4_m  vss {0.15f*wire_scale*cap_scale}
Cw32 x4    vss {0.15f*wire_scale*cap_scale}
Cw33 y4    vss {0.15f*wire_scale*cap_scale}
Cw34 y4_m  vss {0.15f*wire_scale*cap_scale}
Cw35 q4    vss {0.15f*wire_scale*cap_scale}
Cw36 q4_m  vss {0.15f*wire_scale*cap_scale}
Cw37 dt_p  vss {0.15f*wire_scale*cap_scale}
Cw38 dt    vss {0.15f*wire_scale*cap_scale}
Cw39 x5_m  vss {0.15f*wire_scale*cap_scale}
Cw40 x5    vss {0.15f*wire_scale*cap_scale}
Cw41 y5    vss {0.15f*wire_scale*cap_scale}
Cw42 y5_m  vss {0.15f*wire_scale*cap_scale}
Cw43 z5    vss {0.15f*wire_scale*cap_scale}
Cw44 z5_m  vss {0.15f*wire_scale*cap_scale}
Cw45 z5_t  vss {0.15f*wire_scale*cap_scale}
Cw46 q5    vss {0.15f*wire_scale*cap_scale}
Cw47 dt_n  vss {0.15f*wire_scale*cap_scale}

.ends divider
