bbpd bench: decision offset, dead zone, resolution time and power
* ------------------------------------------------------------------------------
* bbpd.sp  Bang-bang flop offset, dead zone, resolution time and power
* ------------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
vdd   vdd   0 {vdd}
vddb  vddb  0 {vdd}

* ---------------------------------------------------------------- inputs
* ref rises at (k + 1) x 2.5 ns. fb starts 3 ps early and runs 0.5 ps a
* cycle slow, so the skew sweeps from -3 ps to +3 ps over cycles 0 to 12.
* The control section reruns with other fb timings. Every source is
* inverted by its line driver.
vref  refv  0 pulse({vdd} 0 2.5n 15p 15p 1.235n 2.5n)
vfb   fbv   0 pulse({vdd} 0 2.497n 15p 15p 1.235n 2.5005n)
vfbb  fbbv  0 pulse(0 {vdd} 2.497n 15p 15p 1.235n 2.5005n)

* 100 ohm source impedance and 5 fF. A source wired straight to a gate
* collapses the time step at its breakpoints.
rref  refv  refs {100*res_scale}
rfb   fbv   fbs  {100*res_scale}
rfbb  fbbv  fbbs {100*res_scale}
cref  refs  0    {5f*cap_scale}
cfb   fbs   0    {5f*cap_scale}
cfbb  fbbs  0    {5f*cap_scale}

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
Ndrn  vdd   ref  0   0   nmos_lvt l=20n nfin=3
Ndrp  0     ref  vdd vdd pmos_lvt l=20n nfin=3

* ---------------------------------------------------------------- analysis
.control
set num_threads=1
* The default chgtol of 1e-14 C is more than a node of a few fF holds, so
* the truncation error never shortened a step, and at ff_0p735v_m40c a
* full step across a switching driver left Newton without a solution.
option method=trap chgtol=1e-16

* ---------------------------------------------------------------- sweeps
* Pass 1 sweeps up in 0.5 ps steps over the +-3 ps budget, and pass 2 down
* in 1 ps steps. Pass 3 sweeps up in 0.05 ps steps over +-0.5 ps around the
* flip of pass 1. It gives the offset and counts the cycles whose latch outputs are
* not half a supply apart within 1 ns of ref, which is the dead zone. Its
* first cycle is dropped, because the first decision after start-up
* can differ from a settled one. The skew of a cycle is the programmed
* source skew plus the path difference, the mean over the pass of pin skew
* minus source skew. early is read at the falling edge of ref, where the
* logic captures it. Results that must outlive a run are kept in variables,
* because each tran starts a new plot.
*
* Pass 3 and the resolution runs take steps of 1 ps at most. With 2 ps the
* offset read 0.21 ps later than with 1 ps, and 0.5 ps moved it by 0.04 ps.
set coarse_step = 0.5
set fine_step = 0.05
set fine_half = 0.5
set dead_window = 1n
foreach pass 1 2 3
  let top = 0.7
  if $pass = 1
    let first = -3
    let step = $coarse_step
    let cycles = 13
    let lead = 0
  end
  if $pass = 2
    let top = mean(v(vdd))
    let first = 3
    let step = -2 * $coarse_step
    let cycles = 7
    let lead = 0
  end
  if $pass = 3
    let top = mean(v(vdd))
    let lead = 1
    let step = $fine_step
    let first = $coarse - $path - $fine_half - lead * step
    let cycles = 2 * $fine_half / abs(step) + 1 + lead
  end
  let cycles = floor(cycles + 0.5)
  if $pass > 1
    let start = 2.5e-9 + 1e-12 * first
    let period = 2.5e-9 + 1e-12 * step
    alter @vfb[pulse] = [ $&top 0 $&start 15p 15p 1.235n $&period ]
    alter @vfbb[pulse] = [ 0 $&top $&start 15p 15p 1.235n $&period ]
  end
  let end = (cycles + 1) * 2.5e-9
  if $pass < 3
    tran 1p $&end 0 2p
  else
    tran 1p $&end 0 1p
  end
  let cycle = 2.5e-9
  let half = 0.5 * mean(v(vdd))
  let split = abs(v(xbb.outd) - v(xbb.outdb))

  * pin skews and decisions
  echo "pass $pass"
  echo "cycle  source_ps  pin_ps  resolved  early"
  let k = 0
  let faults = 0
  let flips = 0
  let unresolved = 0
  let previous = -1
  let sum = 0
  let lowest = 1
  let highest = -1
  while k < cycles
    let t0 = (k + 1) * cycle - 0.4 * cycle
    let t_late = t0 + 0.9 * cycle
    let t_ref = -1
    let t_fb = -1
    let decision = -1
    meas tran t_ref when v(ref)=$&half rise=1 from=$&t0
    meas tran t_fb when v(fb)=$&half rise=1 from=$&t0
    meas tran decision find v(early) at=$&t_late
    if t_ref < 0 | t_fb < 0 | decision < 0
      echo "bbpd bench: a measure failed in pass $pass cycle $&k"
      quit 1
    end
    let t_window = t_ref + $dead_window
    let widest = 0
    meas tran widest max split from=$&t_ref to=$&t_window
    let resolved = 0
    if widest > half
      let resolved = 1
    end
    if abs(decision - half) < 0.5 * half
      echo "bbpd bench: early is unresolved at the capture edge in pass $pass cycle $&k"
      let faults = faults + 1
    end
    let bit = 0
    if decision > half
      let bit = 1
    end
    let source = first + step * k
    let pin = 1e12 * (t_fb - t_ref)
    echo "$&k $&source $&pin $&resolved $&bit"

    if k >= lead
      let difference = pin - source
      let sum = sum + difference
      let lowest = min(lowest, difference)
      let highest = max(highest, difference)
      let unresolved = unresolved + 1 - resolved
      if previous >= 0 & bit <> previous
        let flips = flips + 1
        let flip = source - 0.5 * step
        if (bit - previous) * step > 0
          echo "bbpd bench: pass $pass reports early for a late fb at cycle $&k"
          let faults = faults + 1
        end
      end
      let previous = bit
    end
    let k = k + 1
  end
  let path = sum / (cycles - lead)
  let scatter = highest - lowest
  let flip = flip + path
  echo "pass $pass: path difference $&path ps, spread $&scatter ps"

  * dead zone before the checks, so that a failing crossing still prints it
  if $pass = 3
    let dead_zone = unresolved * abs(step)
    echo "dead_zone_ps = $&dead_zone"
  end
  if faults > 0
    echo "bbpd bench: pass $pass had $&faults faults"
    quit 1
  end
  if flips <> 1
    echo "bbpd bench: pass $pass flipped $&flips times"
    quit 1
  end

  * power, flips and the end of the run
  if $pass = 1
    set coarse = "$&flip"
    set path = "$&path"
    meas tran ibb avg i(vddb) from=5n to=32.5n
    let power_uw = -1e6 * ibb * mean(v(vdd))
    set power_uw = "$&power_uw"
  end
  if $pass = 2
    let apart = abs(flip - $coarse)
    if apart > 2 * $coarse_step
      echo "bbpd bench: the sweeps up and down flip $&apart ps apart"
      quit 1
    end
  end
  if $pass = 3
    set offset = "$&flip"
    set path = "$&path"
  end
  let last = -1
  let t_last = end - 0.1n
  meas tran last find v(vdd) at=$&t_last
  if last < 0
    echo "bbpd bench: pass $pass stopped early"
    quit 1
  end
end

* ---------------------------------------------------------------- resolution
* Two cycles a run: the first 10 ps to the far side of the offset, so that
* early must toggle, and the second at the error under test. The time from
* ref to early is read in the second cycle and must end before ref falls.
set best_05 = 0
set best_01 = 0
echo "error_ps  skew_ps  resolve_ps"
foreach error 0.5 -0.5 0.1 -0.1
  let top = mean(v(vdd))
  let side = 10e-12
  if $error < 0
    let side = -10e-12
  end
  let start = 2.5e-9 + 1e-12 * ($offset + $error - $path) - side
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
