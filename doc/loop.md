# Closed loop on transistors

## 1. Design

The loop bench (benches/loop.py, signoff bench loop) closes the whole PLL at 3.2 GHz with every analog block as transistors and the logic in d_cosim. It runs at each corner in the following order.

1. The transistor DCO is measured at code 16 in bands 0, 8, 16, 24 and 31. The band nearest 3.2 GHz is taken, and codes 8 and 24 of that band give the fractional code for 3.2 GHz and the gain per code.
2. The flop's offset is measured on 30 seeded mismatch samples (delvtrand of 10 mV σ on every device, neetick/bbpd.py), and |mean| + 3σ is kept.
3. The logic wrapper is compiled with PRESET set to that band and to the code for 3.2 GHz less half a code, a start in TRACK, and GAIN's last gear at 2^-5. The wrapper writes these registers during RESET as a host would.
4. One transient of 423 ns runs the top level circuits/neetick.sp with its 48 line drivers, a 400 MHz reference with 50 ps edges behind 50 Ω, and 20 fF on clk_out for the PHY's clock input.

run, div_rst_n and pfd_en rise together on the 18th reference edge after rst_n, so the DCO and divider start on one edge and the run begins with their start-up phase error. The bench then judges the last 64 reference cycles. The figures are listed below.

| Figure | Meaning |
|---|---|
| lock_error_ps | largest \|fb − ref\| at half supply at the flop's inputs, over the last 64 cycles, if lock was high at every one of their edges, otherwise nan |
| static_error_ps | \|mean fb − ref\| over the same cycles plus the flop's \|mean\| + 3σ offset, under the same condition |
| code_residual_pct | distance of the mean fine code in use from the code for 3.2 GHz, as a share of the half-code preset offset |
| power_mw | supply power of every analog block and line driver over the same cycles |
| cpu_minutes | CPU time of the whole bench, simulations included |

The half-code offset and the fast last gear make the integral path do visible work within the run. A reversed flop or accumulator sign drives the code away from the measured code, so code_residual_pct reads over 100, and the project row loop_code_settles holds it at 50 or less.

## 2. Simulation cost

The transistor loop holds 681 transistors, counted below.

| Block | Instances | Transistors each | Transistors |
|---|---:|---:|---:|
| dco_stage | 3 | 76 | 228 |
| cap_bank | 3 | 42 | 126 |
| dco dummy loads | 2 | 2 | 4 |
| divider | 1 | 92 | 92 |
| pfd | 1 | 86 | 86 |
| bbpd | 1 | 39 | 39 |
| ref_buffer | 1 | 4 | 4 |
| out_buffer | 1 | 6 | 6 |
| line_driver | 48 | 2 | 96 |

The transient uses trapezoidal integration with a 3 ps maximum step and ngspice's default reltol of 1e-3. With a 10 ps step the time step collapsed in the first 100 ps, and with gear and a 6 ps step it collapsed at 53.8 ns. In the first loop run (bench loop, tt_0p70v_25c, before the fb fix of section 3) the 378 ns transient took 1690 s, which is 4.47 s of CPU a nanosecond, over 128,303 time points and 445,446 Newton iterations. Device evaluation took 89% of it. The 49 ns before run rises cost about 2.9 s a nanosecond and the running loop about 4.7. The flop's 30 samples add about 8 minutes and the DCO fit under a minute, so the bench took 36.7 CPU minutes.

That is over the 20 minutes a corner at which the plan puts the specification's two-run scheme in place of the whole transistor loop. The two-run scheme is not built yet and stands on the pending list. The behavioural loop that its settling run needs now locks (doc/behavioural.md).

## 3. Runs

The first run at tt_0p70v_25c held lock but settled 12.9 ps late on average, with lock_error_ps of 15.005 and static_error_ps of 14.99, and the code hardly moved (code_residual_pct 90). A 110 ns rerun with the flop's inputs saved showed fbb leading fb by 19 ps, which moved the flop's threshold (doc/failures/loop-fb-fbb-skew.md). After the divider's output stage was strengthened and fbb got matching dummy loads, a 110 ns rerun showed 0.7 ps of skew and every decision late while fb was late, and the code rose as it should.

The runs of the loop bench in whole `signoff run`s of clean clones are listed below, with the figures it printed. Commit d8a695a fitted the DCO with the dco bench's inverter load on ph0, and commit ea46bc0 with the loop's own ph0 load (the divider and out_buffer inputs, the PHY load and 25 µm of wire).

| Commit | Corner | Lock held | lock_error_ps | static_error_ps | Mean error (ps) | Code for 3.2 GHz, fit | Mean code | code_residual_pct | power_mw | cpu_minutes |
|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| d8a695a | tt_0p70v_25c | no | nan | nan | −4.17 | 14.66 | 16.66 | 399 | 1.415 | 35.8 |
| d8a695a | ss_0p665v_125c | no | nan | nan | +11.66 | 13.73 | 17.14 | 682 | 0.956 | 36.3 |
| d8a695a | ff_0p735v_m40c | no run | | | | | | | | |
| ea46bc0 | tt_0p70v_25c | yes | 7.02 | 6.38 | −4.26 | 16.74 | 16.66 | 17.5 | 1.415 | 38.4 |
| ea46bc0 | ss_0p665v_125c | yes | 7.65 | 7.26 | −4.84 | 18.12 | 18.16 | 7.2 | 0.957 | 35.5 |
| ea46bc0 | ff_0p735v_m40c | no run | | | | | | | | |

At d8a695a the fitted code was about two codes low at tt and three at ss, because the fit's ph0 load lacked the 25 µm of wire that the loop carries, which slows the ring by about 0.35%. The loop needed most of its run to pull the code up, and lock was not high through the last 64 cycles. At ff_0p735v_m40c the flop's second offset sample stopped on a collapsed time step at d8a695a, and at ea46bc0 the DCO fit with the divider on ph0 stopped the same way, so the loop did not run at that corner. Both stand on the pending list until the corners are closed.


## 4. Behavioural loop and swaps

The loop was also closed on behavioural DCO, divider, PFD and flop models with the same logic (benches/loop_behavioural.sp, `make behavioural`). It locks at typical, and swapping in the transistor PFD and then the transistor flop kept lock (doc/behavioural.md, section 6). The transistor divider and DCO were not swapped in one at a time. The whole transistor loop above was run directly instead.
