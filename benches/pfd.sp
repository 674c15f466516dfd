pfd bench: pulse-width transfer, minimum pulse and power
* ------------------------------------------------------------------------------
* pfd.sp  PFD pulse-width transfer, minimum pulse and power
* ------------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
vdd   vdd   0 {vdd}
vddp  vddp  0 {vdd}

* ---------------------------------------------------------------- inputs
* fb runs 5 ps a cycle slower than ref, so the skew steps from -40 ps to
* +40 ps over cycles 1 to 17 in one transient. Cycle 0 comes while en is
* still low. The sources are inverted by the line drivers, so they rest high.
vref  refs  0 pulse({vdd} 0 2.5n 15p 15p 1.25n 2.5n)
vfb   fbs   0 pwl(
+ 0 {vdd}  2.4550n {vdd} 2.4700n 0  3.7225n 0 3.7375n {vdd}  4.9600n {vdd} 4.9750n 0
+ 6.2275n 0 6.2425n {vdd}  7.4650n {vdd} 7.4800n 0  8.7325n 0 8.7475n {vdd}  9.9700n {vdd} 9.9850n 0
+ 11.2375n 0 11.2525n {vdd}  12.4750n {vdd} 12.4900n 0  13.7425n 0 13.7575n {vdd}  14.9800n {vdd} 14.9950n 0
+ 16.2475n 0 16.2625n {vdd}  17.4850n {vdd} 17.5000n 0  18.7525n 0 18.7675n {vdd}  19.9900n {vdd} 20.0050n 0
+ 21.2575n 0 21.2725n {vdd}  22.4950n {vdd} 22.5100n 0  23.7625n 0 23.7775n {vdd}  25.0000n {vdd} 25.0150n 0
+ 26.2675n 0 26.2825n {vdd}  27.5050n {vdd} 27.5200n 0  28.7725n 0 28.7875n {vdd}  30.0100n {vdd} 30.0250n 0
+ 31.2775n 0 31.2925n {vdd}  32.5150n {vdd} 32.5300n 0  33.7825n 0 33.7975n {vdd}  35.0200n {vdd} 35.0350n 0
+ 36.2875n 0 36.3025n {vdd}  37.5250n {vdd} 37.5400n 0  38.7925n 0 38.8075n {vdd}  40.0300n {vdd} 40.0450n 0
+ 41.2975n 0 41.3125n {vdd}  42.5350n {vdd} 42.5500n 0  43.8025n 0 43.8175n {vdd}  45.0400n {vdd} 45.0550n 0
+ 46.3075n 0 46.3225n {vdd}  47.5450n {vdd} 47.5600n 0  48.8125n 0 48.8275n {vdd})
ven   ens   0 pulse({vdd} 0 3.5n 15p 15p 100n 200n)

xdref refs  ref  vdd 0 line_driver
xdfb  fbs   fb   vdd 0 line_driver
xden  ens   en   vdd 0 line_driver

* ---------------------------------------------------------------- block
xpfd  ref fb en up upb dn dnb vddp 0 pfd

* ---------------------------------------------------------------- leg load
* Each output drives the proportional-leg gates of three DCO stages,
* 3 x 24 fins, plus 3 x 5 um of wire at 0.15 fF/um. up and dnb switch NMOS
* legs, upb and dn switch PMOS legs. The load devices conduct from the bench
* supply, so their current stays out of the PFD's power.
Nlu1  vdd up  0   0   nmos_lvt l=20n nfin=24
Nlu2  vdd up  0   0   nmos_lvt l=20n nfin=24
Nlu3  vdd up  0   0   nmos_lvt l=20n nfin=24
Nlub1 0   upb vdd vdd pmos_lvt l=20n nfin=24
Nlub2 0   upb vdd vdd pmos_lvt l=20n nfin=24
Nlub3 0   upb vdd vdd pmos_lvt l=20n nfin=24
Nld1  0   dn  vdd vdd pmos_lvt l=20n nfin=24
Nld2  0   dn  vdd vdd pmos_lvt l=20n nfin=24
Nld3  0   dn  vdd vdd pmos_lvt l=20n nfin=24
Nldb1 vdd dnb 0   0   nmos_lvt l=20n nfin=24
Nldb2 vdd dnb 0   0   nmos_lvt l=20n nfin=24
Nldb3 vdd dnb 0   0   nmos_lvt l=20n nfin=24
Cwu   up  0 {2.25f*wire_scale*cap_scale}
Cwub  upb 0 {2.25f*wire_scale*cap_scale}
Cwd   dn  0 {2.25f*wire_scale*cap_scale}
Cwdb  dnb 0 {2.25f*wire_scale*cap_scale}

* ---------------------------------------------------------------- analysis
* The operating point does not converge at ff and -40 C, so the run starts
* from zero (uic). en is low from the start and holds both flops reset.
* minbreak keeps the time step from collapsing at the fb source corners.
.option minbreak=1e-15
.tran 1p 48n 0 1p uic

.control
set num_threads=1
option method=trap
run

let half = 0.5 * mean(v(vdd))
let cycle = 2.5e-9

* no pulse while en is low (ref and fb edges at 2.5 ns)
meas tran held_up max v(up) from=2n to=3.4n
meas tran held_dn max v(dn) from=2n to=3.4n
let held_mv = 1000 * max(held_up, held_dn)

* ---------------------------------------------------------------- transfer
* Cycle k opens half a cycle before its ref edge at (k + 1) x 2.5 ns. The
* minimum pulse and the asymmetry are read at zero skew (cycle 9), and the
* shortest pulse over the whole sweep.
echo "skew_ps      up_ps      dn_ps      diff_ps"
let k = 1
let asymmetry = 0
let min_pulse = 0
let shortest = 1000
let diff_m40 = 0
let diff_p40 = 0
while k <= 17
  let t0 = (k + 1) * cycle - 0.5 * cycle
  let tr = -1
  let tf = -1
  let ur = -1
  let uf = -1
  let dr = -1
  let df = -1
  meas tran tr when v(ref)=$&half rise=1 from=$&t0
  meas tran tf when v(fb)=$&half rise=1 from=$&t0
  meas tran ur when v(up)=$&half rise=1 from=$&t0
  meas tran uf when v(up)=$&half fall=1 from=$&t0
  meas tran dr when v(dn)=$&half rise=1 from=$&t0
  meas tran df when v(dn)=$&half fall=1 from=$&t0
  if tr < 0 | tf < 0 | ur < 0 | uf < 0 | dr < 0 | df < 0
    echo "pfd bench: a crossing is missing in cycle $&k"
    quit 1
  end
  let skew = 1e12 * (tf - tr)
  let upw = 1e12 * (uf - ur)
  let dnw = 1e12 * (df - dr)
  let diff = upw - dnw
  echo "$&skew $&upw $&dnw $&diff"
  let shortest = min(shortest, min(upw, dnw))
  if abs(skew) < 2.6
    let min_pulse = min(upw, dnw)
    let asymmetry = abs(diff)
  end
  if k = 1
    let diff_m40 = diff
  end
  if k = 17
    let diff_p40 = diff
  end
  let k = k + 1
end

* ---------------------------------------------------------------- power
meas tran ipfd avg i(vddp) from=5n to=45n
let power_uw = -1e6 * ipfd * mean(v(vdd))

* the run must reach its end
let last = -1
meas tran last find v(vdd) at=47.9n
if last < 0
  echo "pfd bench: the run stopped early"
  quit 1
end

echo "min_pulse_ps = $&min_pulse"
echo "shortest_ps = $&shortest"
echo "asymmetry_ps = $&asymmetry"
echo "diff_m40_ps = $&diff_m40"
echo "diff_p40_ps = $&diff_p40"
echo "held_mv = $&held_mv"
echo "power_uw = $&power_uw"
.endc
.end
