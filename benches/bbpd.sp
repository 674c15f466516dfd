bbpd bench: decision offset, resolution time and power
* ------------------------------------------------------------------------------
* bbpd.sp  Bang-bang flop offset, resolution time and power
* ------------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
vdd   vdd   0 {vdd}
vddb  vddb  0 {vdd}

* ---------------------------------------------------------------- inputs
* ref rises at (k + 1) x 2.5 ns. fb starts 6 ps early and runs 0.25 ps a
* cycle slow, so the skew sweeps from -6 ps to +6 ps over cycles 0 to 48.
* The control section reruns with other fb timings. Every source is
* inverted by its line driver.
vref  refv  0 pulse({vdd} 0 2.5n 15p 15p 1.235n 2.5n)
vfb   fbv   0 pulse({vdd} 0 2.494n 15p 15p 1.235n 2.50025n)
vfbb  fbbv  0 pulse(0 {vdd} 2.494n 15p 15p 1.235n 2.50025n)

* 100 ohm source impedance. A source wired straight to a gate collapses the
* time step at its breakpoints.
rref  refv  refs {100*res_scale}
rfb   fbv   fbs  {100*res_scale}
rfbb  fbbv  fbbs {100*res_scale}

xdref refs  ref  vdd 0 line_driver
xdfb  fbs   fb   vdd 0 line_driver
xdfbb fbbs  fbb  vdd 0 line_driver

* ---------------------------------------------------------------- block
xbb   ref fb fbb early vddb 0 bbpd

* ---------------------------------------------------------------- loads
* early goes to one flop input of the logic, taken as a 2-fin inverter and
* 1 fF of wire. The fb and fbb drivers also carry the clock pin's gate load,
* and the ref driver a data pin's, so the three paths have nearly the same
* delay. The skew is measured at the pins in any case.
xlate early late vdd 0 line_driver
Cwe   early 0 {1f*wire_scale*cap_scale}
Nckfn vdd   fb   0   0   nmos_lvt l=20n nfin=8
Nckfp 0     fb   vdd vdd pmos_lvt l=20n nfin=8
Nckbn vdd   fbb  0   0   nmos_lvt l=20n nfin=8
Nckbp 0     fbb  vdd vdd pmos_lvt l=20n nfin=8
Ndrn  vdd   ref  0   0   nmos_lvt l=20n nfin=1
Ndrp  0     ref  vdd vdd pmos_lvt l=20n nfin=1

* ---------------------------------------------------------------- analysis
.control
set num_threads=1
option method=trap

* ---------------------------------------------------------------- sweeps
* Pass 1 sweeps up and pass 2 down. The skew of each cycle is taken between
* the pin crossings at half supply, and early is read at the falling edge of
* ref, where the logic captures it. A latch that has not split by then
* prints a decision time of -1 ps. Results that must outlive a run are kept
* in variables, because each tran starts a new plot.
foreach pass 1 2
  if $pass = 2
    let top = mean(v(vdd))
    let start = 2.5e-9 + 6e-12
    let period = 2.5e-9 - 0.25e-12
    alter @vfb[pulse] = [ $&top 0 $&start 15p 15p 1.235n $&period ]
    alter @vfbb[pulse] = [ 0 $&top $&start 15p 15p 1.235n $&period ]
  end
  tran 1p 125n 0 2p
  let cycle = 2.5e-9
  let half = 0.5 * mean(v(vdd))
  let split = abs(v(xbb.outd) - v(xbb.outdb))
  echo "pass $pass"
  echo "cycle  skew_ps  decide_ps  early"
  let k = 0
  let previous = -1
  let flips = 0
  while k <= 48
    let t0 = (k + 1) * cycle - 0.4 * cycle
    let t_late = t0 + 0.9 * cycle
    let t_ref = -1
    let t_fb = -1
    let t_split = -1
    let decision = -1
    meas tran t_ref when v(ref)=$&half rise=1 from=$&t0
    meas tran t_fb when v(fb)=$&half rise=1 from=$&t0
    let widest = 0
    meas tran widest max split from=$&t0 to=$&t_late
    if widest > half
      meas tran t_split when split=$&half rise=1 from=$&t0 to=$&t_late
    end
    meas tran decision find v(early) at=$&t_late
    if t_ref < 0 | t_fb < 0 | decision < 0
      echo "bbpd bench: a measure failed in pass $pass cycle $&k"
      quit 1
    end
    if abs(decision - half) < 0.5 * half
      echo "bbpd bench: early is unresolved at the capture edge in pass $pass cycle $&k"
      quit 1
    end
    let skew = 1e12 * (t_fb - t_ref)
    let decide = 1e12 * (t_split - t_ref)
    let bit = 0
    if decision > half
      let bit = 1
    end
    echo "$&k $&skew $&decide $&bit"
    if $pass = 1
      let correction = skew + 6 - 0.25 * k
    end

    if t_split < 0
      let decide = -1
    end
    if previous >= 0 & bit <> previous
      let flips = flips + 1
      let flip = 0.5 * (skew + previous_skew)
    end
    let previous = bit
    let previous_skew = skew
    let k = k + 1
  end
  if flips <> 1
    echo "bbpd bench: pass $pass flipped $&flips times"
    quit 1
  end

  * power and the end of the run
  if $pass = 1
    set flip_up = "$&flip"
    set correction = "$&correction"
    meas tran ibb avg i(vddb) from=5n to=120n
    let power_uw = -1e6 * ibb * mean(v(vdd))
    set power_uw = "$&power_uw"
  else
    set flip_down = "$&flip"
  end
  let last = -1
  meas tran last find v(vdd) at=124.9n
  if last < 0
    echo "bbpd bench: pass $pass stopped early"
    quit 1
  end
end

* ---------------------------------------------------------------- resolution
* Two cycles a run: the first 10 ps to the far side of the offset, so that
* early must toggle, and the second at the error under test. The time from
* ref to early is read in the second cycle and must end before ref falls.
let offset = 0.5 * ($flip_up + $flip_down)
set offset = "$&offset"
set best_05 = 0
set best_01 = 0
echo "error_ps  skew_ps  resolve_ps"
foreach error 0.5 -0.5 0.1 -0.1
  let top = mean(v(vdd))
  let side = 10e-12
  if $error < 0
    let side = -10e-12
  end
  let start = 2.5e-9 + 1e-12 * ($offset + $error - $correction) - side
  let period = 2.5e-9 + side
  alter @vfb[pulse] = [ $&top 0 $&start 15p 15p 1.235n $&period ]
  alter @vfbb[pulse] = [ 0 $&top $&start 15p 15p 1.235n $&period ]
  tran 1p 6.5n 0 1p
  let half = 0.5 * mean(v(vdd))
  let t_ref = -1
  let t_fb = -1
  let t_early = -1
  meas tran t_ref when v(ref)=$&half rise=1 from=4n
  meas tran t_fb when v(fb)=$&half rise=1 from=4n
  meas tran t_early when v(early)=$&half cross=1 from=4n to=6.25n
  if t_ref < 0 | t_fb < 0 | t_early < 0
    echo "bbpd bench: early did not settle within half a cycle at $error ps"
    quit 1
  end
  let skew = 1e12 * (t_fb - t_ref)
  let resolve = 1e12 * (t_early - t_ref)
  echo "$error $&skew $&resolve"
  if abs($error) > 0.3
    let best = max($best_05, resolve)
    set best_05 = "$&best"
  else
    let best = max($best_01, resolve)
    set best_01 = "$&best"
  end
end

echo "offset_ps = $offset"
echo "resolution_05_ps = $best_05"
echo "resolution_01_ps = $best_01"
echo "power_uw = $power_uw"
.endc
.end
