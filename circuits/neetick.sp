* ------------------------------------------------------------------------------
* neetick.sp  Neetick PLL top level, analog blocks and line drivers
* ------------------------------------------------------------------------------
* .included by the benches after circuits/dco.sp; never listed as a cell.
* l0 to l41 are the logic's output stage inputs; each line_driver inverts one.

.subckt neetick
+ ref_in clk_out ref fb early l0 l1 l2 l3 l4 l5 l6
+ l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18
+ l19 l20 l21 l22 l23 l24 l25 l26 l27 l28 l29 l30
+ l31 l32 l33 l34 l35 l36 l37 l38 l39 l40 l41 vref
+ vdd vss

* ---------------------------------------------------------------- reference
xref        ref_in ref vdd vss ref_buffer

* ---------------------------------------------------------------- code and control lines
xline0     l0   fn0       vdd vss line_driver
xline1     l1   fpb0      vdd vss line_driver
xline2     l2   fn1       vdd vss line_driver
xline3     l3   fpb1      vdd vss line_driver
xline4     l4   fn2       vdd vss line_driver
xline5     l5   fpb2      vdd vss line_driver
xline6     l6   fn3       vdd vss line_driver
xline7     l7   fpb3      vdd vss line_driver
xline8     l8   fn4       vdd vss line_driver
xline9     l9   fpb4      vdd vss line_driver
xline10    l10  fn5       vdd vss line_driver
xline11    l11  fpb5      vdd vss line_driver
xline12    l12  fn6       vdd vss line_driver
xline13    l13  fpb6      vdd vss line_driver
xline14    l14  fn7       vdd vss line_driver
xline15    l15  fpb7      vdd vss line_driver
xline16    l16  fn8       vdd vss line_driver
xline17    l17  fpb8      vdd vss line_driver
xline18    l18  fn9       vdd vss line_driver
xline19    l19  fpb9      vdd vss line_driver
xline20    l20  fn10      vdd vss line_driver
xline21    l21  fpb10     vdd vss line_driver
xline22    l22  fn11      vdd vss line_driver
xline23    l23  fpb11     vdd vss line_driver
xline24    l24  fn12      vdd vss line_driver
xline25    l25  fpb12     vdd vss line_driver
xline26    l26  fn13      vdd vss line_driver
xline27    l27  fpb13     vdd vss line_driver
xline28    l28  fn14      vdd vss line_driver
xline29    l29  fpb14     vdd vss line_driver
xline30    l30  fn15      vdd vss line_driver
xline31    l31  fpb15     vdd vss line_driver
xline32    l32  b0        vdd vss line_driver
xline33    l33  b1        vdd vss line_driver
xline34    l34  b2        vdd vss line_driver
xline35    l35  b3        vdd vss line_driver
xline36    l36  b4        vdd vss line_driver
xline37    l37  run       vdd vss line_driver
xline38    l38  pfd_en    vdd vss line_driver
xline39    l39  div_rst_n vdd vss line_driver
xline40    l40  s0        vdd vss line_driver
xline41    l41  s1        vdd vss line_driver

* ---------------------------------------------------------------- regulated DCO supply
* The ring, its banks and its legs are the only load on vdco. Their code,
* band and leg lines stay on vdd.
xreg        vref vdco run vdd vss regulator

* ---------------------------------------------------------------- oscillator
xdco
+ run fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 fn8 fn9 fn10
+ fn11 fn12 fn13 fn14 fn15 fpb0 fpb1 fpb2 fpb3 fpb4 fpb5 fpb6
+ fpb7 fpb8 fpb9 fpb10 fpb11 fpb12 fpb13 fpb14 fpb15 up upb dn
+ dnb b0 b1 b2 b3 b4 ph0 vdco vss
+ dco

* ---------------------------------------------------------------- feedback and detectors
xdivider    ph0 s0 s1 div_rst_n fb fbb vdd vss divider
xpfd        ref fb pfd_en up upb dn dnb vdd vss pfd
xbbpd       ref fb fbb early vdd vss bbpd

* ---------------------------------------------------------------- output
xout        ph0 clk_out vdd vss out_buffer

* ---------------------------------------------------------------- logic input loads
* The logic's clock buffer, counter clock and capture flop each present one
* small inverter input, which a line_driver's input stands for.
xload_ref   ref ref_load vdd vss line_driver
xload_fb    fb fb_load vdd vss line_driver
xload_early early early_load vdd vss line_driver

* ---------------------------------------------------------------- fbb dummy loads
* fb and fbb feed the flop as a pair, so fbb carries dummies that match the
* PFD and logic inputs on fb. A skew between them moves the flop's threshold.
xdummy_fbb0 fbb fbb_dummy0 vdd vss line_driver
xdummy_fbb1 fbb fbb_dummy1 vdd vss line_driver
xdummy_fbb2 fbb fbb_dummy2 vdd vss line_driver

* ---------------------------------------------------------------- wires between blocks
* 0.15 fF per um of route; lengths from a floorplan of the blocks in a row
cwire_ref        ref        vss {6.00f*wire_scale*cap_scale}  $ 40 um, ref_buffer to pfd, bbpd and logic
cwire_fb         fb         vss {6.00f*wire_scale*cap_scale}  $ 40 um, divider to pfd, bbpd and logic
cwire_fbb        fbb        vss {6.00f*wire_scale*cap_scale}  $ 40 um, routed beside fb to the bbpd
cwire_early      early      vss {4.50f*wire_scale*cap_scale}  $ 30 um, bbpd to logic
cwire_ph0        ph0        vss {3.75f*wire_scale*cap_scale}  $ 25 um, ring to divider and out_buffer
cwire_up         up         vss {2.25f*wire_scale*cap_scale}  $ 15 um, pfd to dco
cwire_upb        upb        vss {2.25f*wire_scale*cap_scale}  $ 15 um, pfd to dco
cwire_dn         dn         vss {2.25f*wire_scale*cap_scale}  $ 15 um, pfd to dco
cwire_dnb        dnb        vss {2.25f*wire_scale*cap_scale}  $ 15 um, pfd to dco
cwire_run        run        vss {3.00f*wire_scale*cap_scale}  $ 20 um, logic to dco and regulator
cwire_vref       vref       vss {3.00f*wire_scale*cap_scale}  $ 20 um, pin to regulator
cwire_vdco       vdco       vss {4.50f*wire_scale*cap_scale}  $ 30 um, regulator to the three stages
cwire_pfd_en     pfd_en     vss {3.00f*wire_scale*cap_scale}  $ 20 um, logic to pfd
cwire_div_rst_n  div_rst_n  vss {3.00f*wire_scale*cap_scale}  $ 20 um, logic to divider
cwire_s0         s0         vss {3.00f*wire_scale*cap_scale}  $ 20 um, logic to divider
cwire_s1         s1         vss {3.00f*wire_scale*cap_scale}  $ 20 um, logic to divider
cwire_fn0        fn0        vss {3.00f*wire_scale*cap_scale}  $ 20 um, logic to dco
cwire_fn1        fn1        vss {3.00f*wire_scale*cap_scale}  $ 20 um, logic to dco
cwire_fn2        fn2        vss {3.00f*wire_scale*cap_scale}  $ 20 um, logic to dco
cwire_fn3        fn3        vss {3.00f*wire_scale*cap_scale}  $ 20 um, logic to dco
cwire_fn4        fn4        vss {3.00f*wire_scale*cap_scale}  $ 20 um, logic to dco
cwire_fn5        fn5        vss {3.00f*wire_scale*cap_scale}  $ 20 um, logic to dco
cwire_fn6        fn6        vss {3.00f*wire_scale*cap_scale}  $ 20 um, logic to dco
cwire_fn7        fn7        vss {3.00f*wire_scale*cap_scale}  $ 20 um, logic to dco
cwire_fn8        fn8        vss {3.00f*wire_scale*cap_scale}  $ 20 um, logic to dco
cwire_fn9        fn9        vss {3.00f*wire_scale*cap_scale}  $ 20 um, logic to dco
cwire_fn10       fn10       vss {3.00f*wire_scale*cap_scale}  $ 20 um, logic to dco
cwire_fn11       fn11       vss {3.00f*wire_scale*cap_scale}  $ 20 um, logic to dco
cwire_fn12       fn12       vss {3.00f*wire_scale*cap_scale}  $ 20 um, logic to dco
cwire_fn13       fn13       vss {3.00f*wire_scale*cap_scale}  $ 20 um, logic to dco
cwire_fn14       fn14       vss {3.00f*wire_scale*cap_scale}  $ 20 um, logic to dco
cwire_fn15       fn15       vss {3.00f*wire_scale*cap_scale}  $ 20 um, logic to dco
cwire_fpb0       fpb0       vss {3.00f*wire_scale*cap_scale}  $ 20 um, logic to dco
cwire_fpb1       fpb1       vss {3.00f*wire_scale*cap_scale}  $ 20 um, logic to dco
cwire_fpb2       fpb2       vss {3.00f*wire_scale*cap_scale}  $ 20 um, logic to dco
cwire_fpb3       fpb3       vss {3.00f*wire_scale*cap_scale}  $ 20 um, logic to dco
cwire_fpb4       fpb4       vss {3.00f*wire_scale*cap_scale}  $ 20 um, logic to dco
cwire_fpb5       fpb5       vss {3.00f*wire_scale*cap_scale}  $ 20 um, logic to dco
cwire_fpb6       fpb6       vss {3.00f*wire_scale*cap_scale}  $ 20 um, logic to dco
cwire_fpb7       fpb7       vss {3.00f*wire_scale*cap_scale}  $ 20 um, logic to dco
cwire_fpb8       fpb8       vss {3.00f*wire_scale*cap_scale}  $ 20 um, logic to dco
cwire_fpb9       fpb9       vss {3.00f*wire_scale*cap_scale}  $ 20 um, logic to dco
cwire_fpb10      fpb10      vss {3.00f*wire_scale*cap_scale}  $ 20 um, logic to dco
cwire_fpb11      fpb11      vss {3.00f*wire_scale*cap_scale}  $ 20 um, logic to dco
cwire_fpb12      fpb12      vss {3.00f*wire_scale*cap_scale}  $ 20 um, logic to dco
cwire_fpb13      fpb13      vss {3.00f*wire_scale*cap_scale}  $ 20 um, logic to dco
cwire_fpb14      fpb14      vss {3.00f*wire_scale*cap_scale}  $ 20 um, logic to dco
cwire_fpb15      fpb15      vss {3.00f*wire_scale*cap_scale}  $ 20 um, logic to dco
cwire_b0         b0         vss {3.00f*wire_scale*cap_scale}  $ 20 um, logic to dco
cwire_b1         b1         vss {3.00f*wire_scale*cap_scale}  $ 20 um, logic to dco
cwire_b2         b2         vss {3.00f*wire_scale*cap_scale}  $ 20 um, logic to dco
cwire_b3         b3         vss {3.00f*wire_scale*cap_scale}  $ 20 um, logic to dco
cwire_b4         b4         vss {3.00f*wire_scale*cap_scale}  $ 20 um, logic to dco

* ---------------------------------------------------------------- local nets
clocal_ref_load   ref_load   vss {0.15f*wire_scale*cap_scale}
clocal_fb_load    fb_load    vss {0.15f*wire_scale*cap_scale}
clocal_early_load early_load vss {0.15f*wire_scale*cap_scale}
clocal_clk_out    clk_out    vss {0.15f*wire_scale*cap_scale}
clocal_fbb_dummy0 fbb_dummy0 vss {0.15f*wire_scale*cap_scale}
clocal_fbb_dummy1 fbb_dummy1 vss {0.15f*wire_scale*cap_scale}
clocal_fbb_dummy2 fbb_dummy2 vss {0.15f*wire_scale*cap_scale}
.ends neetick
