* divider testbench: ratio, first edge after reset, fb width, speed, skew and power
* ------------------------------------------------------------------------------
* divider.sp  Divider ratio, release, speed and power testbench
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------ options
* The operating point at ff_0p735v_m40c does not converge without a shunt on
* every node. 1 Gohm adds under 0.1 nA a node and leaves 0.3 fF dynamic
* nodes a time constant of 300 ns.
.option rshunt=1e9

* ------------------------------------------------------------------ stimulus
* ph0 is high while run is low, so the clock starts high and its first edge
* after release falls, exactly as rst_n rises. The rising edges are counted.
.param fclk   = 3.2g
.param sel1   = 1
.param sel0   = 0
.param tper   = {1/fclk}
.param tedge  = {min(40p, tper/4)}
.param trel   = 300p
.csparam vh     = {vdd/2}
.csparam supply = {vdd}
.csparam trel_c = {trel}

vdd    vdd    0 {vdd}
vdiv   vdd_div 0 {vdd}

* ph0 with 40 ps ramps through 400 ohm
vck    ck_src 0 pulse({vdd} 0 {trel} {tedge} {tedge} {tper/2-tedge} {tper})
rck    ck_src clk {400*res_scale}

* line drivers invert, so their inputs carry the complement
vrst   rst_in 0 pulse({vdd} 0 {trel} 20p 20p 1 2)
vs1    s1_in  0 {vdd*(1-sel1)}
vs0    s0_in  0 {vdd*(1-sel0)}
xdrst  rst_in rst_n vdd 0 line_driver
xds1   s1_in  s1    vdd 0 line_driver
xds0   s0_in  s0    vdd 0 line_driver

* ------------------------------------------------------------------ device under test
xdut   clk s0 s1 rst_n fb fbb vdd_div 0 divider

* ------------------------------------------------------------------ next stage
* fb feeds the PFD and the BBPD d input, fbb the BBPD db input, each taken
* as one inverter of 2 + 2 fins
Nlfa   lfa fb  0   0   nmos_lvt l=20n nfin=2
Nlfap  lfa fb  vdd vdd pmos_lvt l=20n nfin=2
Nlfb   lfb fb  0   0   nmos_lvt l=20n nfin=2
Nlfbp  lfb fb  vdd vdd pmos_lvt l=20n nfin=2
Nlfc   lfc fbb 0   0   nmos_lvt l=20n nfin=2
Nlfcp  lfc fbb vdd vdd pmos_lvt l=20n nfin=2
* 0.5 fF for each net that runs to the PFD and the BBPD
cwfb   fb  0 {0.5f*wire_scale*cap_scale}
cwfbb  fbb 0 {0.5f*wire_scale*cap_scale}
cwck   clk 0 {0.5f*wire_scale*cap_scale}

.control
set num_threads=1
let periods = 2

* ------------------------------------------------------------------ frequency loop
* Scalars that outlive a run are kept in the const plot, and each run's plot
* is destroyed after its figures are copied out as shell variables.
* 2.0 GHz, then 3.2 to 4.5 GHz in four steps, then up in 1 GHz steps
* until a ratio fails or 30.5 GHz is reached. Above 4.5 GHz only divide by 7
* is checked, because its feedback gate has both q3 and q4 as inputs.
let f = 2e9
let f_max = 0
let searching = 1
while searching > 0
  let errors = 0
  let codes = 3
  if abs(f - 3.2e9) < 1e6
    let codes = 4
  end
  let code = 0
  if f > 4.6e9
    let code = 1
    let codes = 2
  end
  while code < codes
    let s1v = code gt 1.5
    let s0v = code - 2*s1v
    let ratio = 6 + code - (code gt 2.5)
    alterparam fclk=$&f
    alterparam sel1=$&s1v
    alterparam sel0=$&s0v
    reset
    let tp = 1/f
    let te = tp/4
    if te > 40e-12
      let te = 40e-12
    end
    let tc1 = trel_c + tp/2 + te/2
    let t_end = tc1 + (periods*ratio - 0.5)*tp + 10e-12
    let t_step = tp/50
    if t_step > 1e-12
      let t_step = 1e-12
    end
    tran $&t_step $&t_end 0 $&t_step

*   rising edges of fb and clk, marked on the first sample past the crossing
    let last = length(time) - 1
    let before = length(time) - 2
    let fb_high = v(fb) gt vh
    let ck_high = v(clk) gt vh
    let fb_now = fb_high[1,$&last]
    let fb_was = fb_high[0,$&before]
    let ck_now = ck_high[1,$&last]
    let ck_was = ck_high[0,$&before]
    let t_now = time[1,$&last]
    let fb_rise = fb_now * (1 - fb_was)
    let ck_rise = ck_now * (1 - ck_was)

*   the k-th fb rise between clk edges k*ratio and k*ratio + 1
    let bad = 0
    let k = 1
    while k <= periods
      let t_edge = tc1 + (k*ratio - 1)*tp
      let early = fb_rise * (t_now lt t_edge)
      let on_time = fb_rise * (t_now lt (t_edge + tp))
      if abs(mean(early)*length(early) - (k - 1)) > 0.5
        let bad = 1
      end
      if abs(mean(on_time)*length(on_time) - k) > 0.5
        let bad = 1
      end
      let k = k + 1
    end

*   the k-th fb fall between clk edges k*ratio + floor(ratio/2) and the next
    let fb_fall = fb_was * (1 - fb_now)
    let half = floor(ratio/2)
    let k = 1
    while k < periods
      let t_edge = tc1 + (k*ratio + half - 1)*tp
      let early = fb_fall * (t_now lt t_edge)
      let on_time = fb_fall * (t_now lt (t_edge + tp))
      if abs(mean(early)*length(early) - (k - 1)) > 0.5
        let bad = 1
      end
      if abs(mean(on_time)*length(on_time) - k) > 0.5
        let bad = 1
      end
      let k = k + 1
    end

*   fb low and fbb high while reset is held
    let in_reset = (time gt 50e-12) * (time lt trel_c)
    if vecmax(v(fb) * in_reset) > vh
      let bad = 1
    end
    if vecmin(v(fbb) * in_reset + supply * (1 - in_reset)) < vh
      let bad = 1
    end
    if time[$&last] < t_end - 1e-12
      let bad = 1
    end
    set run_bad = $&bad

*   figures of the 3.2 GHz runs
    if abs(f - 3.2e9) < 1e6
      let t_first = vecmin(fb_rise * t_now + (1 - fb_rise))
      let ck_counted = ck_rise * (t_now gt trel_c) * (t_now lt t_first)
      let counted = mean(ck_counted)*length(ck_counted)
      if code eq 0
        set first_edge_6 = $&counted
      end
      if code eq 1
        set first_edge_7 = $&counted
      end
      if code eq 2
        set first_edge_8 = $&counted
        let t_a = tc1 + (ratio - 1)*tp - tp/4
        let t_b = t_a + ratio*tp
        meas tran idiv avg i(vdiv) from=$&t_a to=$&t_b
        meas tran tck  when v(clk)=$&vh rise=$&ratio
        meas tran tfb  when v(fb)=$&vh rise=1
        meas tran tfbb when v(fbb)=$&vh fall=1
        meas tran tfbf when v(fb)=$&vh fall=1
        meas tran tfbr when v(fbb)=$&vh rise=1
        let power_uw = -idiv*supply*1e6
        let clk_to_fb_ps = (tfb - tck)*1e12
        let skew_rise_ps = (tfb - tfbb)*1e12
        let skew_fall_ps = (tfbf - tfbr)*1e12
        let fb_width_ps = (tfbf - tfb)*1e12
        let reached_ns = time[$&last]*1e9
        set power_uw = $&power_uw
        set clk_to_fb_ps = $&clk_to_fb_ps
        set skew_rise_ps = $&skew_rise_ps
        set skew_fall_ps = $&skew_fall_ps
        set fb_width_ps = $&fb_width_ps
        set reached_ns = $&reached_ns
      end
      if code eq 3
        set sel11_errors = $&bad
      end
    end
    destroy all
    setplot const
    let errors = errors + $run_bad
    let code = code + 1
  end

* ------------------------------------------------------------------ next frequency
  if abs(f - 2e9) < 1e6
    set errors_2p0ghz = $&errors
  end
  if abs(f - 3.2e9) < 1e6
    set errors_3p2ghz = $&errors
  end
  if abs(f - 4.5e9) < 1e6
    set errors_4p5ghz = $&errors
  end
  if f > 3.1e9 and errors eq 0
    let f_max = f
  end
  if f > 3.1e9 and errors > 0
    let searching = 0
  end
  if f > 30e9
    let searching = 0
  end
  if f < 3e9
    let f = 3.2e9
  else
    if f < 4.4e9
      let f = f + 0.325e9
    else
      let f = f + 1e9
    end
  end
end

* ------------------------------------------------------------------ results
let f_max_ghz = f_max/1e9
echo "errors_2p0ghz = $errors_2p0ghz"
echo "errors_3p2ghz = $errors_3p2ghz"
echo "errors_4p5ghz = $errors_4p5ghz"
echo "sel11_errors = $sel11_errors"
print f_max_ghz
echo "first_edge_6 = $first_edge_6"
echo "first_edge_7 = $first_edge_7"
echo "first_edge_8 = $first_edge_8"
echo "clk_to_fb_ps = $clk_to_fb_ps"
echo "skew_rise_ps = $skew_rise_ps"
echo "skew_fall_ps = $skew_fall_ps"
echo "fb_width_ps = $fb_width_ps"
echo "power_uw = $power_uw"
echo "reached_ns = $reached_ns"
.endc

.end
