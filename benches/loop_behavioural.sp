Neetick behavioural loop at 3.2 GHz with the logic in d_cosim
* ------------------------------------------------------------------------------
* loop_behavioural.sp  Behavioural blocks and cosim logic in closed loop
* ------------------------------------------------------------------------------
* Run from the repository root: ngspice -b benches/loop_behavioural.sp

.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include circuits/line_driver.sp
.include circuits/behavioural/dco_model.sp
.include circuits/behavioural/divider_model.sp
.include circuits/behavioural/pfd_model.sp
.include circuits/behavioural/bbpd_model.sp

* ---------------------------------------------------------------- corner
.temp 25
.param vdd=0.70 res_scale=1.0 cap_scale=1.0 wire_scale=1.0

* At reltol 1e-4 the Newton test on the line drivers fails at every step
* above a few tenths of a picosecond and the run stalls. The DCO phase is
* linear, so it keeps its accuracy at 1e-3.
.options method=trap reltol=1e-3 rshunt=1e9

* ---------------------------------------------------------------- fitted parameters
* Band 16 code 16 on 3.2 GHz, and the divider, PFD and flop as measured on
* the transistor blocks at typical. tclk and tdec are not yet measured.
.param fzero=5.8761g dcap=0.056 step=6.3meg kpup=0.13 kpdn=0.13
.param tdiv=38p tclk=20p treset=26p tdec=40p offset=-1.3p

* ---------------------------------------------------------------- supply, reference, reset
Vdd vdd 0 {vdd}
Vref ref_src 0 pulse(0 {vdd} 1.25n 20p 20p 1.23n 2.5n)
Rref ref_src ref {200*res_scale}
Vrst rst_n 0 pwl(0 0 2.02n 0 2.04n {vdd})

* ---------------------------------------------------------------- logic
* The wrapper's ranges ascend, so nodes are listed in bit order. in_low
* equals in_high, so no input passes through the unknown state.
asense [ref fb early rst_n] [refd fbd earlyd rst_nd] sense
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
alogic [refd fbd earlyd rst_nd]
+ [o0  o1  o2  o3  o4  o5  o6  o7  o8  o9  o10 o11 o12 o13
+  o14 o15 o16 o17 o18 o19 o20 o21 o22 o23 o24 o25 o26 o27
+  o28 o29 o30 o31 o32 o33 o34 o35 o36 o37 o38 o39 o40 o41
+  o42 o43 o44 o45 o46 o47 o48 o49 o50 o51 o52 o53 o54 o55]
+ logic
.model logic d_cosim simulation="ivlng" sim_args=["build/loop_behavioural/loop_logic.vvp"]
+ delay=50p queue_size=20000

* ---------------------------------------------------------------- code lines
* Every control output reaches its block through a line_driver, which undoes
* the complement that the logic puts on it.
adrive [o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13
+ o14 o15 o16 o17 o18 o19 o20 o21 o22 o23 o24 o25 o26 o27
+ o28 o29 o30 o31 o32 o33 o34 o35 o36 o37 o38 o39 o40 o41]
+ [l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13
+ l14 l15 l16 l17 l18 l19 l20 l21 l22 l23 l24 l25 l26 l27
+ l28 l29 l30 l31 l32 l33 l34 l35 l36 l37 l38 l39 l40 l41] drive
.model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=0 t_rise=20p t_fall=20p

Xfn0  l0  fn0  vdd 0 line_driver
Xfn1  l2  fn1  vdd 0 line_driver
Xfn2  l4  fn2  vdd 0 line_driver
Xfn3  l6  fn3  vdd 0 line_driver
Xfn4  l8  fn4  vdd 0 line_driver
Xfn5  l10 fn5  vdd 0 line_driver
Xfn6  l12 fn6  vdd 0 line_driver
Xfn7  l14 fn7  vdd 0 line_driver
Xfn8  l16 fn8  vdd 0 line_driver
Xfn9  l18 fn9  vdd 0 line_driver
Xfn10 l20 fn10 vdd 0 line_driver
Xfn11 l22 fn11 vdd 0 line_driver
Xfn12 l24 fn12 vdd 0 line_driver
Xfn13 l26 fn13 vdd 0 line_driver
Xfn14 l28 fn14 vdd 0 line_driver
Xfn15 l30 fn15 vdd 0 line_driver
Xfp0  l1  fpb0  vdd 0 line_driver
Xfp1  l3  fpb1  vdd 0 line_driver
Xfp2  l5  fpb2  vdd 0 line_driver
Xfp3  l7  fpb3  vdd 0 line_driver
Xfp4  l9  fpb4  vdd 0 line_driver
Xfp5  l11 fpb5  vdd 0 line_driver
Xfp6  l13 fpb6  vdd 0 line_driver
Xfp7  l15 fpb7  vdd 0 line_driver
Xfp8  l17 fpb8  vdd 0 line_driver
Xfp9  l19 fpb9  vdd 0 line_driver
Xfp10 l21 fpb10 vdd 0 line_driver
Xfp11 l23 fpb11 vdd 0 line_driver
Xfp12 l25 fpb12 vdd 0 line_driver
Xfp13 l27 fpb13 vdd 0 line_driver
Xfp14 l29 fpb14 vdd 0 line_driver
Xfp15 l31 fpb15 vdd 0 line_driver
Xb0   l32 b0   vdd 0 line_driver
Xb1   l33 b1   vdd 0 line_driver
Xb2   l34 b2   vdd 0 line_driver
Xb3   l35 b3   vdd 0 line_driver
Xb4   l36 b4   vdd 0 line_driver
Xrun  l37 run    vdd 0 line_driver
Xen   l38 pfd_en vdd 0 line_driver
Xdrst l39 div_rst_n vdd 0 line_driver
Xs0   l40 s0     vdd 0 line_driver
Xs1   l41 s1     vdd 0 line_driver

* ---------------------------------------------------------------- loop
Xdco run
+ fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 fn8 fn9 fn10 fn11 fn12 fn13 fn14 fn15
+ fpb0 fpb1 fpb2 fpb3 fpb4 fpb5 fpb6 fpb7 fpb8 fpb9 fpb10 fpb11 fpb12 fpb13 fpb14 fpb15
+ up upb dn dnb b0 b1 b2 b3 b4 ph0 vdd 0 dco_model
+ fzero={fzero} dcap={dcap} step={step} kpup={kpup} kpdn={kpdn}
Xdiv ph0 s0 s1 div_rst_n fb fbb vdd 0 divider_model tdiv={tdiv}
Xpfd ref fb pfd_en up upb dn dnb vdd 0 pfd_model tclk={tclk} treset={treset}
Xbbpd ref fb fbb early vdd 0 bbpd_model tdec={tdec} offset={offset}
* out_buffer input, stated as its gate capacitance
Cout ph0 0 {1f*cap_scale}

* ---------------------------------------------------------------- observation
aobserve [o42 o44 o45 o46 o47 o48 o49] [lock c0 c1 c2 c3 c4 track] observe
.model observe dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=0 t_rise=1p t_fall=1p
Bcode code 0 v = v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4)

* ---------------------------------------------------------------- run
.control
set num_threads=1
pre_set ng_nomodcheck
pre_osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi

* logic build with the run's presets, half a fine step above the predicted
* code, and the last gear at 2^-5 (GAIN 'hc854)
shell mkdir -p build/loop_behavioural
shell iverilog -g2012 -s loop_logic -o build/loop_behavioural/loop_logic.vvp -Ploop_logic.PRESET_BAND=16 -Ploop_logic.PRESET_INTEGER=16 -Ploop_logic.PRESET_FRACTION=8192 -Ploop_logic.START_TRACK=1 -Ploop_logic.GAIN=51284 -Ploop_logic.DIV_SEL=2 benches/cosim/loop_logic.sv rtl/*.sv
if $shellstatus > 0
  echo loop_behavioural: iverilog failed
  quit 1
end

save v(ref) v(fb) v(lock) v(code) v(track)
tran 1p 400n 0 2p

* ---------------------------------------------------------------- phase error
* Each of the last 64 reference edges is paired with the fb edge nearest to it.
let cycles = 64
let last = floor((400n - 1.25n)/2.5n)
let first = last - cycles + 1
let errors = vector(cycles)
let index = 0
while index < cycles
  let tstart = 1.25n + (first + index)*2.5n - 1.25n
  let tref = 0
  let tfb = 0
  meas tran tref when v(ref)=0.35 rise=1 td=$&tstart
  let tfrom = tref - 1.25n
  meas tran tfb when v(fb)=0.35 rise=1 td=$&tfrom
  let errors[index] = tfb - tref
  let index = index + 1
end
let mean_ps = mean(errors)*1e12
let worst_ps = vecmax(abs(errors))*1e12
let spread_ps = (vecmax(errors) - vecmin(errors))*1e12
let window = 1.25n + first*2.5n
meas tran lock_low min v(lock) from=$&window to=400n
meas tran code_mean avg v(code) from=$&window to=400n
let reached = time[length(time) - 1]
echo "reached = $&reached"
echo "phase_error_mean_ps = $&mean_ps"
echo "phase_error_worst_ps = $&worst_ps"
echo "phase_error_spread_ps = $&spread_ps"
rusage time

* ---------------------------------------------------------------- waveforms
set wr_singlescale
set wr_vecnames
wrdata build/loop_behavioural/loop_behavioural.txt v(ref) v(fb) v(lock) v(code)
quit
.endc
.end
