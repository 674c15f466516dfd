# Closed loop

## 1. Design

The loop bench (benches/loop.py, signoff bench loop) judges the closed loop at 3.2 GHz at every corner with two runs, because a whole transistor loop took 36 to 41 CPU minutes a corner. The settling run closes the loop around the real logic with a behavioural DCO and divider fitted at the corner, and gives the lock and static phase error. The transistor run has every block on transistors, starts in lock, and gives the power and the response to two reference phase steps. The bench then compares that response with the loop model, and compares the settling run's limit cycle with the model's closed loop started the same way. Every figure names the run that made it, on stderr and in section 6.

The bench runs the parts below in order at each corner. All of them are simulated through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and nothing is kept between corners or runs.

| Part | Simulates | Gives |
|---|---|---|
| fits | transistor DCO with its ph0 load, divider with the fb and fbb loads of the top level | period against band and code, leg gains, divider delays and edge times, line loads |
| flop offset | transistor flop, 30 seeded samples of 10 mV σ | \|mean\| + 3σ of the decision offset |
| settling run | transistor ref_buffer, PFD, flop and line drivers, logic in d_cosim, phase model | lock_error_ps, static_error_ps, code_residual_pct, settled code |
| transistor run | circuits/neetick.sp with out_buffer and the PHY load | power_mw, phase trajectory, fb count, pin skew and edge times |
| comparison | transistor PFD driving the transistor DCO at the fitted band and code and the loop's arrival phase, and the loop model | model_error_pct, decay_fitted, decay_model |
| limit cycle | transistor flop without mismatch, and the loop model's closed loop | nominal_flop_offset_ps, limit_cycle_model_ps, limit_cycle_error_pct |

## 2. Fits

The first fit transient steps the transistor DCO through code 16 of bands 0, 16 and 31 with the ring, divider, out_buffer and ph0 wire of the top level. The band nearest 3.2 GHz in period is taken. The second transient runs codes 8 and 24 of that band, then code 16 with the UP leg held on and with the DN leg held off, on the top level with its line drivers removed and the PFD's outputs parked, so the divider sees the flop, PFD and logic loads on fb and fbb. If the code for 3.2 GHz falls outside 4 to 27, the band steps once and the second transient is run again, three times at most.

The divider's delays and edge times are medians over the fb edges of the second transient. The loads of the up, upb, dn, dnb, fn and fpb lines are the charge each draws through its 1 kΩ source at its step, divided by the supply, and the band lines take the charge of b4 at the first band change. The settling run places these loads on the lines in place of the DCO and divider inputs.

The fits and the settling run both use trap with a 2 ps maximum step and reltol 1e-3. With 3 ps every trap run of the bench stopped on a collapsed step at ff_0p735v_m40c. A collapsed step stops the bench, because no fit falls back to another method or step (failure note "Settling run and fits stopped on a collapsed time step").

Every run drives ref_in through 50 Ω from a B source with tanh edges, whose 10 to 90% time (40 ps) is that of a 50 ps ramp, and 40 fF of source capacitance sits on ref_in. The source sets no breakpoints. With an ideal PWL source and only the buffer's gate on ref_in, the transistor run stopped on ref_in at ff_0p735v_m40c.

## 3. Settling run

The settling run is the top level with the DCO, divider and out_buffer taken out and circuits/behavioural/phase_model.sp in their place (doc/behavioural.md, section 2). The reference is the 400 MHz tanh source of section 2, written as one periodic expression. The logic wrapper, benches/cosim/loop_logic.sv, is compiled with PRESET at the fitted band and half a code below the fitted code for 3.2 GHz, a start in TRACK, GAIN's first gear at 2^-4 and last gear at 2^-5, and divide by 8. It writes the registers during RESET as a host would.

The wrapper also drives held, which rises once lock has been high at 64 successive reference edges, and the transient stops there (700 ns at most, and the bench fails if held never rises). Those 64 reference edges are judged. Lock rises on the first TRACK window that is not one-sided (Logic record, section 4), which at the fastest gear comes 32 cycles after the start, so the run ends after 96 cycles at every corner and wire scale. Until commit 28f7d32 held waited for 128 edges, because the comparison's figure moved with the settled code that the shorter run gives (failure note "Model agreement moved with the settled code when lock came sooner"). The model now replays the codes of the transistor run (section 5), which removes the cause named there. The figures are listed below.

| Figure | Meaning |
|---|---|
| lock_error_ps | largest \|fb − ref\| at half supply at the flop's inputs over the judged cycles, nan unless lock was high at every one |
| static_error_ps | \|mean fb − ref\| over the same cycles plus the flop's \|mean\| + 3σ offset, under the same condition |
| code_residual_pct | distance of the mean fine code from the fitted code for 3.2 GHz, as a share of the half-code preset offset |
| settled_code | mean fine code over the judged cycles, which the transistor run starts from |
| limit_cycle_ps | rms of fb − ref about its mean over the judged cycles, under the same condition as lock_error_ps (section 5.1) |

A reversed flop or accumulator sign drives the code away from the fitted code, so code_residual_pct reads over 100, and the project row loop_code_settles holds it at 50 or less.

The lock rows lock_typical, lock_corners and static_phase_error are therefore taken at a last gear of 2^-5, a legal GAIN setting and the worst for the limit cycle. At that gear the bang-bang integral path drives a limit cycle of about Ki·N·step/Kp², 12.7 ps peak to peak (3.15 ps rms) at typical, which with the mean error of −3.4 ps makes up the lock error of 10.2 ps. The product resets GAIN to gears of 2^-4 and 2^-12, where no transistor run looks. The error at the reset GAIN is given by the model bench as model.track_rms_ps, the rms phase error of the loop model in TRACK. The two settings are listed below.

| GAIN gears | Run | Figures | Values |
|---|---|---|---|
| 2^-4 and 2^-5, written by the loop bench | settling run | lock_error_ps, static_error_ps, limit_cycle_ps | section 6 |
| 2^-4 and 2^-12, the reset value | loop model in the model bench | model.track_rms_ps | see the model bench |

The flop's offset comes from a search on each of 30 samples, each with a normal draw of delvtrand (σ 10 mV, seeds 1 to 30) on every device of the cell. Each round of the search is one transient of an early lead-in cycle and a few skews inside the sample's interval, which shrinks to the two skews around the flip. The first sample searches ±4 ps in three rounds of four skews, and the others search ±1.5 ps about its flip in one round of nine (doc/failures/loop-flop-shared-transient.md). The tries are placed with the first sample's difference between source and pin skew, and every sample's decisions are read against its own measured pin skews (doc/failures/loop-flop-sample-path.md). The search decks drive refs, fbs and fbbs through 100 Ω from tanh sources with the 10 to 90% time of a 15 ps ramp, with 5 fF on each of the three nodes, and run with trap, a 5 ps maximum step and chgtol = 1e-16 C. The default chgtol of 1e-14 C let the step collapse at ff_0p735v_m40c (failure note "Flop search stops on the reference source node at ff"). Until commit c248b4c the search ran gear at 2 ps; the change halved its CPU time (failure note "Loop bench runs above a 2 ps step stop on a collapsed time step").

## 4. Transistor run

The transistor run simulates circuits/neetick.sp with every block on transistors and 20 fF on clk_out for the PHY's clock input, with trap, a 2 ps maximum step and reltol 1e-3. The code lines start at the settled code, and run, pfd_en and div_rst_n rise 40 ps after the third reference edge, so the loop starts in lock after a start of two cycles. Over the 30 cycles of the run the integral path at the tracking gear of 2^-12 could move the code by less than 0.01, so the logic is not simulated here. Its line inputs are driven by tanh sources that replay the first-order modulator's code sequence for the settled code, each change 40 ps after a reference edge with the 10 to 90% time of a 20 ps ramp.

Four cycles after run rises, the reference source moves its edges 150 ps earlier, and twelve cycles later back. The step is made in the bench's own source, never inside the IP. The run stops 12 cycles after the second step. The bench fails unless every check below holds.

| Check | Condition |
|---|---|
| count | every fb period holds exactly 8 rising ph0 edges |
| correction | after each step the error starts on the side of the step by at least half of it, and each of the next three cycles brings it closer to zero without crossing |
| pins | the fb − fbb skew (fbb falling minus fb rising) and the 20 to 80% times of fb rising and fbb falling at the flop's inputs lie within 1 ps of the settling run's |

power_mw is the supply power of every block and line driver from the first fb edge to the end of the run.

## 5. Comparison with the model

For each step the bench fits e[n+1] = a·e[n] + c to the errors from the first stepped cycle on (neetick.agreement.fit_decay). The loop model is built from the bench's own fit at the corner and one more block measurement, the transfer of the transistor PFD driving the transistor DCO (neetick.transfer.measure_at through neetick.fit.transfer_at) at the fitted band and whole code, with skews of ±3 and ±40 ps. Every run of the transfer uses the transistor run's method, options and 2 ps step, and a collapsed time step there fails the bench, as it does in every other run of the bench. The proportional path alone acts over the dozen cycles after a step, so the model's response needs only D(e), and the period map comes from the two codes of the fit.

D(e) is measured at the loop's own arrival phase alone. In the running loop every PFD pulse starts one divider delay after the ph0 edge that made fb, so the pulse always meets the ring at the phase fb_delay / T modulo one period (neetick.fit.arrival_phase). fb_delay comes from the fits and T from the transfer's pulse-free run, so both are known before any pulse is fired. The model bench keeps the steepest of eight phases for its rows, a bound over every divider delay and ratio.

The transfer is made of the three runs listed below, all on the transfer deck of neetick.transfer with the loop's ph0 load.

| Run | Events | Gives |
|---|---|---|
| pulse-free | none, and one ref and fb edge at 0.15 ns while run is low and the PFD is held in reset | T, the ph0 edges that the events are planned on, and the delay of the input buffers from source to PFD pin |
| first pulsed | −3, +3 and −40 ps, three ring cycles apart | shifts at those skews |
| second pulsed | +40 ps | shift at +40 ps |

Each event is planned so that the earlier input reaches its PFD pin at the arrival phase after a ph0 edge of the pulse-free run. An event moves the ring by about the gain times its skew (about 5 ps for 40 ps), and every later event of the same run lands that much off its planned phase. No event is therefore fired after more than 10 ps of summed skew in its run, which puts the +40 ps event in a run of its own. Each event is read from the pulsed ring's own edges, as in the eight-phase transfer, and the shifts are taken as measured, with no fit or interpolation across phases. The bench fails unless every event lands within 0.02 of a period of the arrival phase, the skew at the PFD pins lies within 0.3 ps of the asked skew, no UP or DN pulse appears in the pulse-free run, and fb moves against the skew through zero.

tests/test_transfer.py holds the cases of the one-phase transfer. A known gain is read back at arrival phases of 0.2 and 0.9, and a doubled UP gain shows on the UP side alone. Events planned 12 ps early or late, or fired after a large skew in the same run, fail, and so do swapped inputs, a missing ring edge, a missing or repeated run, a garbled arrival phase and a buffer-delay edge that is missing, doubled or unequal on ref and fb.

Until commit d879d28 the comparison ran the model bench's transfer at eight phases and interpolated the curve at the arrival phase between the two phases on either side, after each skew's eight shifts had been fitted onto an even grid of phases. The arrival phases were then 0.206, 0.290 and 0.150 of a period at tt, ss and ff, where the slope of D(e) between ±3 ps was 0.131, 0.134 and 0.131 against 0.152, 0.138 and 0.161 at the steepest phase. Section 6 gives the figures of the measurement at the arrival phase itself.

neetick.model.step_response runs from the error of the cycle before the step with the same step and the same c. It follows the loop rather than the transfer deck (Loop model, section 1.1). fb is made from the ring, d after a ph0 edge, so an UP pulse that reaches the legs before that edge brings the fb edge that ends it earlier. The +150 ps step starts in that regime at every corner. The model takes d from the fits (fb_delay) and the delay t_leg from ref to UP at the legs from the transfer runs. The DN side has no such coupling.

The transistor run replays the modulator's codes for the settled code, so its trajectory carries a kick of N·ΔT for every cycle at the upper code (about 6 ps at tt). The model is given the same codes. In its cycle from reference edge m to m + 1 it adds N·ΔT·(q[m] − q̄), where q[m] is the code driven after edge m, q̄ is the mean of those codes over the judged cycles and ΔT is the fitted period step. The mean stays in c. The kicks must follow the exact settled code (a multiple of 1/64). In scratch reruns of the comparison on the runs of commit 28f7d32, codes moved by one cycle changed the figure by up to 24 points, and the settled code rounded to four digits by up to 8.

The bench writes the comparison's inputs to comparison/comparison.json in its run folder (the model's D(e), d, t_leg, kicks, start errors and both transistor trajectories), so a model change can be judged on a finished run without new transistor runs.

For each step the bench takes the larger of two differences (neetick.agreement.model_error_pct):

| Part | Meaning |
|---|---|
| trajectory | largest \|transistor − model\| over the cycles after the step, as a share of the step |
| loop gain | \|(1 − a) on transistors − (1 − a) of the model\| as a share of the model's 1 − a, with a fitted to both trajectories |

model_error_pct is the larger of the two steps' figures. Over twelve cycles at a decay of about 0.88 the trajectory alone cannot show legs at 60% of the model's strength (18.9% of the step), while the loop gain reads them at 40%. tests/test_agreement.py and tests/test_loop_bench.py hold the cases: a matching trajectory with drift passes, and legs at 60% and 150% and a dead proportional path, each started off zero with a drift, fail. The synthetic trajectories follow the coupled map. The code kicks are checked against the replayed sequence and vanish on a whole code, and tests/test_transfer.py reads back a known UP delay. decay_fitted and decay_model are the larger of the two steps' fitted a on the transistor and on the model trajectories.

### 5.1 Limit cycle

The integral path is compared with the model through the limit cycle of the settling run. Once the comparison's model is built, the bench searches the offset of the flop with no mismatch drawn (one sample, three rounds of four skews about zero, as in section 3) and gives it to the model. neetick.model.closed_loop then runs with those parameters at the settling run's gears (2^-4 and 2^-5), fitted band and preset code, from TRACK, without noise as the settling run has none, for as many reference cycles as the settling run counted from its first fb edge. The model carries the logic's gear rule in TRACK: windows of 32 decisions, a window of 28 or more of one sign raises Ki one gear step (2 in shift) up to the first gear, a window whose two counts differ by 8 or less lowers it again to the last gear, and two one-sided windows in a row at the first gear set lol. The figures are listed below.

| Figure | Run | Meaning |
|---|---|---|
| limit_cycle_ps | settling run | rms of fb − ref about its mean over the last 64 cycles, the ones that lock_error_ps judges |
| limit_cycle_model_ps | model | the same over the model run's last 64 cycles |
| limit_cycle_error_pct | both | 100 · \|model − settling run\| / settling run |
| nominal_flop_offset_ps | flop search without mismatch | offset that the model's flop takes, fb − ref at the pins |

The project row limit_cycle_agreement holds limit_cycle_error_pct at 20 or less.

The rms is taken about each run's own mean, not about zero. The mean is the static error, which static_phase_error judges, and in the model it rests on the flop offset and on the pin paths that the model leaves out (the reference buffer and the fb − fbb skew at the flop). An rms about zero would therefore compare offsets more than the integral path.

The settling run's flop has no mismatch, so the model takes the offset of that flop and not the mean of the 30 samples of section 3, which differs from it by a few tenths of a picosecond. The 64-cycle rms is sensitive to the offset, because the offset sets where the dither sits on D(e) and where the judged cycles fall in a limit cycle of about 32 cycles. With the model built from the run of commit abfdd44 at tt_0p70v_25c, it read 2.21, 2.69, 2.20, 2.29 and 2.64 ps with offsets of 0, −1.00, −1.30, −1.48 and −1.55 ps (−1.48 ps is the search without mismatch, and −1.55 ps the mean of the samples). The search took 0.24 CPU minutes at tt, and the model run takes under 2 ms.

tests/test_loop_bench.py holds the figure cases. A sine of known amplitude reads its rms with or without a mean and after a start transient, and twice the amplitude reads twice. The difference is taken as a share of the settling run in both orders. Fewer than 64 errors, a missing error, or a figure that is not a finite magnitude fails. tests/test_model.py holds the gear rule's cases: balanced windows keep the last gear, one-sided windows of either sign raise it, the gear clips at both ends, lol comes exactly after the second one-sided window at the first gear, a quiet loop stays at the last gear, and a frequency step of 0.15% raises the gear to the first and lets it return without lol.

## 6. Results

The design as it stands, with the divider's matched fb and fbb stage, the settling run held for 64 edges of lock and the comparison of section 5, gave the figures below from the schematic. Each comes from `signoff sim signoff/neetick.toml loop --corner C -j 1`, with `--at wire_scale=2` for doubled wires, the tt and ss runs with wire_scale 1 at commit a034fb8 and the other four at e95362b, whose loop bench is the same. Every row is met but limit_cycle_agreement at tt and ff, which stands on signoff/pending. The settling run held lock for its 64 edges 96 cycles after the start in every run.

| Figure | Run | tt, wire 1 | ss, wire 1 | ff, wire 1 | tt, wire 2 | ss, wire 2 | ff, wire 2 | Limit |
|---|---|---:|---:|---:|---:|---:|---:|---|
| lock_error_ps | settling run | 9.17 | 5.80 | 8.95 | 8.15 | 9.70 | 8.71 | at most 15 |
| static_error_ps | settling run and flop search | 2.49 | 2.43 | 2.81 | 4.23 | 4.62 | 3.51 | at most 10, with 2 ps of margin |
| code_residual_pct | settling run | 8.98 | 14.31 | 1.48 | 2.98 | 5.46 | 1.69 | at most 50 (project row) |
| settled_code | settling run | 22.91 | 17.27 | 17.56 | 19.30 | 17.16 | 11.34 | |
| power_mw | transistor run | 1.422 | 0.915 | 2.189 | 1.427 | 0.932 | 2.173 | at most 13 (tt) |
| pin_skew_ps | transistor run | −0.78 | −1.67 | −0.13 | −0.53 | −1.84 | −0.03 | |
| model_error_pct | transistor run and model | 15.68 | 8.93 | 10.31 | 8.26 | 18.87 | 12.93 | at most 20 |
| decay_fitted, decay_model | transistor run and model | 0.889, 0.893 | 0.903, 0.911 | 0.883, 0.881 | 0.879, 0.885 | 0.905, 0.883 | 0.883, 0.883 | |
| t_leg (ps) | comparison's transfer | 44.28 | 64.03 | 32.22 | 58.36 | 88.74 | 39.81 | |
| limit_cycle_error_pct | settling run and model | 36.26 | 7.73 | 24.90 | 33.43 | 7.22 | 10.41 | at most 20 (project row, pending) |
| cpu_minutes | whole bench, four at once on a shared machine | 14.75 | 14.85 | 14.65 | 14.55 | 14.39 | 14.66 | |

The results of earlier commits follow.

The results of the loop bench at commit d879d28 are listed below. They come from `signoff sim signoff/neetick.toml loop` at the three corners with `-j 3`, on a machine shared with other runs, from the schematic (ngspice 45, ASAP7 predictive models, pre-layout), and the model figures from the loop model built from that run. That commit measures the transfer at the loop's arrival phase alone (section 5). The fits, the flop search, the settling run and the transistor run repeated every figure of 4d4debf.

| Figure | Run | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c | Limit |
|---|---|---:|---:|---:|---|
| lock_error_ps | settling run | 10.16 | 7.34 | 9.53 | at most 15 |
| static_error_ps | settling run and flop search | 5.81 | 5.41 | 6.15 | at most 10 |
| code_residual_pct | settling run | 5.28 | 6.92 | 15.17 | at most 50 (project row) |
| power_mw | transistor run | 1.422 | 0.915 | 2.188 | at most 13 (tt) |
| arrival phase, where the events landed | transfer runs | 0.206, 0.206 to 0.208 | 0.290, 0.289 to 0.290 | 0.150, 0.150 to 0.152 | within 0.02 |
| slope of D(e) between ±3 ps | transfer runs | 0.1353 | 0.1337 | 0.1237 | |
| model_error_pct | transistor run and model | 9.05 | 12.67 | 14.02 | at most 20 |
| decay of the step that sets model_error_pct, transistor and model | transistor run, model | 0.884, 0.873 (+150 ps) | 0.874, 0.856 (+150 ps) | 0.878, 0.893 (−150 ps) | |
| limit_cycle_ps | settling run | 3.147 | 1.736 | 3.012 | |
| limit_cycle_model_ps | model | 2.935 | 2.622 | 2.552 | |
| limit_cycle_error_pct | settling run and model | 6.71 | 51.0 | 15.3 | at most 20 (project row), missed at ss |
| nominal_flop_offset_ps | flop search without mismatch | −1.48 | −0.95 | −1.49 | |
| cpu_minutes | whole bench | 19.54 | 19.60 | 19.52 | 14 (budget) |

model_error_pct moved from 13.61, 10.90 and 14.05 at 4d4debf to 9.05, 12.67 and 14.02, because D(e) is now measured where the loop's pulses arrive instead of being interpolated between two phases of the eight-phase transfer. The slope about zero rose by 3% at tt, stayed within 0.3% at ss and fell by 6% at ff against the interpolated curve. The response to a 150 ps step rests mostly on the ±40 ps points, whose interpolated values the earlier runs did not print, so their change is not known. The loop-gain difference now sets model_error_pct at every corner. After the +150 ps step the model's 1 − a is 10% larger than the transistor run's at tt and 15% larger at ss, and after the −150 ps step it is 12% smaller at ff. The trajectories of both steps stay within 7% of the step at every corner. The limit-cycle figures moved through the same D(e). limit_cycle_agreement is now met at tt and ff and missed at ss, where it stays on signoff/pending. Because the 64-cycle rms of a noiseless bang-bang loop is not periodic (section 5.1), the ff figure of 15.3% does not show that the row will hold there.

The results of the loop bench at commit 4d4debf are listed below. They come from the whole `signoff run` of `.ci/run` on a clean clone under `taskset -c 0,1` (two cores), from the schematic (ngspice 45, ASAP7 predictive models, pre-layout), and the model figures from the loop model built from that run. That commit adds the limit-cycle pair with the model at the loop's arrival phase (sections 5 and 5.1) and the logic's TRACK gear rule. The fits, the settling run and the transistor run repeated the figures of abfdd44.

| Figure | Run | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c | Limit |
|---|---|---:|---:|---:|---|
| lock_error_ps | settling run | 10.16 | 7.34 | 9.53 | at most 15 |
| static_error_ps | settling run and flop search | 5.81 | 5.41 | 6.15 | at most 10 |
| code_residual_pct | settling run | 5.28 | 6.92 | 15.17 | at most 50 (project row) |
| power_mw | transistor run | 1.422 | 0.915 | 2.188 | at most 13 (tt) |
| model_error_pct | transistor run and model | 13.61 | 10.90 | 14.05 | at most 20 |
| decay of the step that sets model_error_pct, transistor and model | transistor run, model | 0.884, 0.883 (+150 ps) | 0.884, 0.894 (−150 ps) | 0.878, 0.893 (−150 ps) | |
| limit_cycle_ps | settling run | 3.147 | 1.736 | 3.012 | |
| limit_cycle_model_ps | model | 3.126 | 2.775 | 2.265 | |
| limit_cycle_error_pct | settling run and model | 0.66 | 59.8 | 24.8 | at most 20 (project row), missed at ss and ff |
| nominal_flop_offset_ps | flop search without mismatch | −1.48 | −0.95 | −1.49 | |
| cpu_minutes | whole bench | 22.59 | 22.07 | 21.43 | 14 (budget) |

With D(e) at the arrival phase the model's loop gain came within 1.7% of the transistor run's at every corner, and model_error_pct fell from 17.15, 12.05 and 4.75 at abfdd44 to 13.61, 10.90 and 14.05; at ff the trajectory now sets it. limit_cycle_agreement is met at tt and missed at ss and ff. A noiseless bang-bang limit cycle is not periodic over the 64 judged cycles, and in one long model run at ss the 64-cycle figure ranged from 1.56 to 2.78 ps as the window moved, wider than the row's 20%. The three attempts (the steepest phase's D(e), which gave 27.07% at tt at commit f95c258; the arrival phase's D(e); the model started from the settling run's own entry error) are in the failure note "Limit-cycle comparison misses at ss and ff", and the row stands on signoff/pending with its figures.

The results of the loop bench at commit abfdd44 are listed below, with the run that made each figure. They come from the whole `signoff run` of `.ci/run` on a clean clone under `taskset -c 0,1` (two cores), from the schematic (ngspice 45, ASAP7 predictive models, pre-layout). That commit compares the transistor run with a model built from the bench's own fit and a transfer run on the transistor run's settings, takes the loop-gain difference into model_error_pct, and reads every flop sample at its own pin skews. The fits, the settling run and the transistor run are those of d2632b0, and they repeated its time points and figures exactly.

| Figure | Run | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c | Limit |
|---|---|---:|---:|---:|---|
| lock_error_ps | settling run | 10.16 | 7.34 | 9.53 | at most 15 |
| static_error_ps | settling run and flop search | 5.81 | 5.41 | 6.15 | at most 10 |
| flop_offset_ps, \|mean\| + 3σ | flop search | 2.38 (mean −1.55) | 2.54 (mean −1.02) | 2.11 (mean −1.51) | |
| code_residual_pct | settling run | 5.28 | 6.92 | 15.17 | at most 50 (project row) |
| power_mw | transistor run | 1.422 | 0.915 | 2.188 | at most 13 (tt) |
| model_error_pct | transistor run and model | 17.15 | 12.05 | 4.75 | at most 20 |
| decay after +150 ps, transistor and model | transistor run, model | 0.884, 0.861 | 0.874, 0.857 | 0.857, 0.857 | |
| decay after −150 ps, transistor and model | transistor run, model | 0.874, 0.889 | 0.884, 0.897 | 0.878, 0.872 | |
| cpu_minutes | whole bench | 24.83 | 24.79 | 25.19 | 14 (budget) |

Every check of the transistor run held at the three corners, and the pin figures are those of d2632b0 below. The flop offsets rose by 0.04 to 0.08 ps against d2632b0, because every sample is now read at its own pin skews (doc/failures/loop-flop-sample-path.md). model_error_pct is set by the loop gain at tt and ss, where after the +150 ps step the model's 1 − a is 21% and 13% larger than the transistor run's, and by the trajectory at ff. The model's D(e) is the transfer of the steepest of eight arrival phases, while the transistor run's pulses arrive at whatever phase the ring is in.

The results of the loop bench at commit d2632b0 are listed below, with the run that made each figure. They come from the whole `signoff run` of `.ci/run` on a clean clone under `taskset -c 0,1` (two cores), from the schematic (ngspice 45, ASAP7 predictive models, pre-layout). That commit holds the 20 nm DCO, the divider whose fb is high for half the divided period, the tanh reference source, the 2 ps trap step and the logic whose lol takes four one-sided windows.

| Figure | Run | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c | Limit |
|---|---|---:|---:|---:|---|
| lock_error_ps | settling run | 10.16 | 7.34 | 9.53 | at most 15 |
| static_error_ps | settling run and flop search | 5.74 | 5.34 | 6.11 | at most 10 |
| mean error (ps) | settling run | −3.43 | −2.87 | −4.03 | |
| flop_offset_ps, \|mean\| + 3σ | flop search | 2.30 (mean −1.57) | 2.46 (mean −1.03) | 2.07 (mean −1.54) | |
| code_residual_pct | settling run | 5.28 | 6.92 | 15.17 | at most 50 (project row) |
| band, fitted code for 3.2 GHz | fits | 11, 22.71 | 3, 17.20 | 18, 17.39 | |
| settled_code | settling run | 22.73 | 17.23 | 17.47 | |
| kup, kdn | fits | 0.136, 0.111 | 0.131, 0.108 | 0.139, 0.112 | |
| power_mw | transistor run | 1.422 | 0.915 | 2.188 | at most 13 (tt) |
| fb − fbb skew at the flop (ps) | transistor run, settling run | −0.93, −0.96 | −3.17, −3.19 | 0.47, 0.45 | within 1 ps of each other |
| fb rise, 20 to 80% (ps) | transistor run, settling run | 24.47, 24.58 | 40.51, 40.69 | 15.45, 15.59 | within 1 ps of each other |
| fbb fall, 20 to 80% (ps) | transistor run, settling run | 15.40, 15.45 | 24.65, 24.70 | 9.88, 9.91 | within 1 ps of each other |
| model_error_pct | transistor run and model | 6.55 | 5.00 | 3.75 | at most 20 |
| decay_fitted, decay_model | transistor run, model | 0.884, 0.889 | 0.884, 0.897 | 0.878, 0.872 | |
| cpu_minutes | whole bench | 19.58 | 19.47 | 20.72 | 14 (budget) |

Every row and every check of the transistor run held at the three corners.

The earlier results of the loop bench at commit ce00efe, with the first-cut DCO, are listed below, with the run that made each figure. They come from `signoff sim` of the loop bench at one corner at a time, two benches at once on a shared machine, from the schematic (ngspice 45, ASAP7 predictive models, pre-layout). That commit holds the tanh reference source with 40 fF on ref_in, the 2 ps trap step and the flop search with chgtol = 1e-16 C (section 2). The ss_0p665v_125c run was made last, with the machine more heavily loaded, so its CPU minutes read high.

| Figure | Run | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c | Limit |
|---|---|---:|---:|---:|---|
| lock_error_ps | settling run | 10.52 | 8.24 | 8.50 | at most 15 |
| static_error_ps | settling run and flop search | 6.40 | 6.04 | 5.73 | at most 10 |
| mean error (ps) | settling run | −4.10 | −3.58 | −3.65 | |
| flop_offset_ps, \|mean\| + 3σ | flop search | 2.30 (mean −1.57) | 2.46 (mean −1.03) | 2.07 (mean −1.54) | |
| code_residual_pct | settling run | 9.36 | 0.03 | 19.89 | at most 50 (project row) |
| band, fitted code for 3.2 GHz | fits | 9, 13.36 | 1, 10.50 | 16, 16.78 | |
| settled_code | settling run | 13.41 | 10.50 | 16.88 | |
| kup, kdn | fits | 0.136, 0.111 | 0.150, 0.120 | 0.131, 0.108 | |
| power_mw | transistor run | 1.382 | 0.932 | 2.142 | at most 13 (tt) |
| fb − fbb skew at the flop (ps) | transistor run, settling run | −0.75, −0.76 | −2.91, −2.92 | 0.58, 0.56 | within 1 ps of each other |
| fb rise, 20 to 80% (ps) | transistor run, settling run | 24.03, 24.14 | 39.88, 40.05 | 15.11, 15.24 | within 1 ps of each other |
| fbb fall, 20 to 80% (ps) | transistor run, settling run | 15.37, 15.42 | 24.61, 24.62 | 9.85, 9.88 | within 1 ps of each other |
| model_error_pct | transistor run and model | 4.21 | 6.14 | 6.13 | at most 20 |
| decay_fitted, decay_model | transistor run, model | 0.891, 0.890 | 0.870, 0.883 | 0.900, 0.881 | |
| cpu_minutes | whole bench | 20.97 | 26.41 | 21.75 | 14 (budget) |

Every check of the transistor run held at the three corners. At typical the lock error grew from 8.94 to 10.52 ps and the static error from 5.91 to 6.40 ps against the run of commit a97d5f9 below, with the same band and nearly the same fitted code. The cause was not traced.

The earlier results below come from a whole `signoff run` of a clean clone at commit a97d5f9 (.ci/run on eight cores), from the schematic (ngspice 45, ASAP7 predictive models, pre-layout). That commit holds the PFD that clears after six inverters, the UP leg of 19 and 17 fins and the DN leg of 16 and 14.

| Figure | Run | tt_0p70v_25c | ss_0p665v_125c | Limit |
|---|---|---:|---:|---|
| lock_error_ps | settling run | 8.94 | 7.55 | at most 15 |
| static_error_ps | settling run and flop search | 5.91 | 6.14 | at most 10 |
| mean error (ps) | settling run | −3.98 | −3.86 | |
| flop_offset_ps, \|mean\| + 3σ | flop search | 1.94 | 2.28 | |
| code_residual_pct | settling run | 8.56 | 2.28 | at most 50 (project row) |
| band, fitted code for 3.2 GHz | fits | 9, 13.44 | 1, 10.59 | |
| settled_code | settling run | 13.48 | 10.58 | |
| kup, kdn | fits | 0.136, 0.111 | 0.150, 0.120 | |
| power_mw | transistor run | 1.383 | 0.932 | at most 13 (tt) |
| fb − fbb skew at the flop (ps) | transistor run, settling run | −0.72, −0.73 | −2.89, −2.90 | within 1 ps of each other |
| fb rise, 20 to 80% (ps) | transistor run, settling run | 24.10, 24.21 | 39.92, 40.07 | within 1 ps of each other |
| fbb fall, 20 to 80% (ps) | transistor run, settling run | 15.46, 15.49 | 24.66, 24.66 | within 1 ps of each other |
| model_error_pct | transistor run and model | 5.77 | 5.51 | at most 20 |
| decay_fitted, decay_model | transistor run, model | 0.893, 0.890 | 0.873, 0.883 | |
| cpu_minutes | whole bench | 37.5 | 38.4 | 14 (budget) |

Every check of the transistor run held at both corners. At ff_0p735v_m40c the fits passed, the flop search stopped on a collapsed time step at node refs (seed 7, 1.3 ns) and the settling run stopped the same way at 73.8 ns, so the bench failed there after about 5 CPU minutes (section 6.3).

The earlier runs below were made with equal UP and DN legs of 16 and 14 fins (commit f0fa91d, `signoff sim`, one corner at a time). The settling run then settled 0.24 code above the fitted code at tt and 0.28 at ss, and loop_code_settles was missed at ss (doc/failures/loop-code-offset.md).

| Figure | tt_0p70v_25c, f0fa91d | ss_0p665v_125c, f0fa91d |
|---|---:|---:|
| lock_error_ps | 8.03 | 8.40 |
| static_error_ps | 6.05 | 6.50 |
| code_residual_pct | 47.17 | 56.35 |
| model_error_pct | 9.47 | 4.64 |
| power_mw | 1.380 | 0.930 |

The runs before the PFD change, with the first cut's PFD and legs of 19 and 17 fins, are listed in sections 6.1 and 6.2 as they were recorded (commits 31805c4 and ff56c56).

### 6.1 Code residual with the first-cut PFD

At commit 31805c4 the settling run settled 0.42 code above the fitted code for 3.2 GHz, so loop_code_settles read 84.7% against its limit of 50. The code sat at 17 with short dips to 16 while the phase error ran in a sawtooth from −6 to −2 ps. With a mean error of −3.8 ps the DN pulses are wider than the UP pulses, which slows the model DCO, and the integral path makes up for it with a higher code. At the PFD's slope of about 2 near zero that accounts for about 0.2 code, so half of the residual is not explained. The first loop bench, with the same mean error on transistors, read 17.5%. The cause was not traced further.

### 6.2 ss_0p665v_125c with the first-cut PFD

At ss_0p665v_125c the bench ran at commit ff56c56, with the flop search on gear, and every check of the transistor run held. The fits and the settling run gave the figures below. The transistor run gave power_mw = 0.957, an fb − fbb skew at the flop of -2.89 ps against -2.91 ps in the settling run, fb rise times of 39.94 and 40.00 ps and fbb fall times of 24.66 and 24.67 ps. The comparison gave model_error_pct = 17.0, decay_fitted = 0.858 and decay_model = 0.840. The transistor run took 10.72 CPU minutes, the comparison 4.65, and the whole bench 38.20.

| Figure | Run | ss_0p665v_125c | Limit |
|---|---|---:|---|
| lock_error_ps | settling run | 7.16 | at most 15 |
| static_error_ps | settling run and flop search | 6.78 | at most 10 |
| mean error (ps) | settling run | −4.50 | |
| flop_offset_ps, \|mean\| + 3σ | flop search | 2.28 (mean −0.87) | |
| code_residual_pct | settling run | 107.9 | at most 50 (project row) |
| band, fitted code for 3.2 GHz | fits | 2, 17.70 | |
| settled_code | settling run | 18.23 | |
| kup, kdn | fits | 0.1454, 0.1396 | |

The code moved up from the preset of 17.20 past the fitted code to 18.23, so the residual of 107.9% is an overshoot of the same kind as at typical, not a reversed integral path, although the row reads it as one. The CPU minutes were 2.13 for the fits, 7.45 for the flop search and 13.25 for the settling run.

### 6.3 ff_0p735v_m40c

The fits passed at ff (band 17, fitted code 18.51, kup 0.1276, kdn 0.1262, fb delay 45.35 ps), but the flop search stopped on a collapsed time step at three commits in a row (doc/failures/loop-flop-ff-time-step.md). At commit 7f044bd the bench ran on past the failed search, and the settling run then stopped on a collapsed time step at 61.2 ns, just after run rose (doc/failures/loop-settling-time-step.md). At commit a97d5f9 the flop search stopped at seed 7 on node refs at 1.3 ns and the settling run at 73.8 ns. From commit ce00efe on, the bench runs to its end at ff, and its figures there are in the first table of this section.

## 7. CPU time

The bench's share of the sign-off is 18 CPU minutes a corner, and no bench on the critical path may take more than 20. In the two-core `.ci/run` on a clean clone at commit 7cb322c the bench took 14.50, 14.03 and 13.58 CPU minutes at tt, ss and ff, with the settling run stopped once lock has held 64 edges. The parts at tt were fits 1.34, flop search 1.47, settling run 4.31, transistor run 6.21, comparison 1.07 and limit cycle 0.07, so `make loop` holds the 15 minutes on one core asked of the main job.

The CPU minutes of each part in earlier runs, as the bench printed them, are listed below against the earlier budget of 14 minutes a corner (fits 1, flop offset 2, settling run 5, transistor run 6).

| Part | Budget | tt_0p70v_25c, a97d5f9 | ss_0p665v_125c, a97d5f9 | tt_0p70v_25c, ce00efe | ff_0p735v_m40c, ce00efe | tt_0p70v_25c, d2632b0 | ss_0p665v_125c, d2632b0 | ff_0p735v_m40c, d2632b0 | tt_0p70v_25c, abfdd44 | ss_0p665v_125c, abfdd44 | ff_0p735v_m40c, abfdd44 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| fits | 1 | 1.75 | 1.85 | 1.28 | 1.18 | 1.15 | 1.13 | 1.09 | 1.38 | 1.49 | 1.33 |
| flop offset | 2 | 7.39 | 5.95 | 3.40 | 3.94 | 3.08 | 3.18 | 3.20 | 3.91 | 3.87 | 4.52 |
| settling run | 5 | 10.60 | 11.53 | 6.66 | 6.57 | 5.94 | 6.01 | 5.98 | 7.81 | 8.15 | 7.68 |
| transistor run | 6 | 10.85 | 10.94 | 6.74 | 6.27 | 6.32 | 6.27 | 6.81 | 8.19 | 8.21 | 8.06 |
| comparison (the model's blocks, then from abfdd44 the transfer run alone) | | 6.89 | 8.17 | 2.88 | 3.78 | 3.09 | 2.88 | 3.64 | 3.51 | 3.04 | 3.58 |
| whole bench | 14 | 37.49 | 38.44 | 20.97 | 21.75 | 19.58 | 19.47 | 20.72 | 24.83 | 24.79 | 25.19 |

The limit-cycle part, the flop search without mismatch and the model run, adds 0.24 CPU minutes a corner, measured at tt_0p70v_25c at commit f95c258, where the whole bench took 23.71. In the two-core `.ci/run` at commit 4d4debf the bench took 22.59, 22.07 and 21.43 CPU minutes at tt, ss and ff; at tt the parts were fits 1.22, flop search 3.66, settling run 6.96, transistor run 7.67, comparison 2.87 and limit cycle 0.19. That run took 78 minutes of wall time (4691 s) and 138.55 CPU minutes with both planted faults (loop 66.09, dco 38.69, model 24.82 with the fault runs, dco_mismatch 8.35, logic 0.60).

The a97d5f9 figures come from a whole signoff run on eight cores, in which every core was busy. The ce00efe figures come from `signoff sim` with two benches running at once. The d2632b0 figures come from `.ci/run` under `taskset -c 0,1` on a clean clone, which took 75 minutes of wall time (4511 s, from the package install to the pending list) and ended with SIGNOFF OPEN. Its command benches took 131.8 CPU minutes with both planted faults, within the budget of 160 core-minutes: loop 59.8, dco 41.4 (six runs), model 20.4 (three corners and three under fault-up-leg-fins), dco_mismatch 10.0 and logic 0.3. A second run of the same kind at commit 121fa26, after the flop search and the stepped reference came to share one pulse source, took 73 minutes of wall time (4382 s) and 128.9 CPU minutes (loop 65.6), with the same verdict and 22 of 29 items met.

The abfdd44 figures come from `.ci/run` under `taskset -c 0,1` on a clean clone, which took 88 minutes of wall time (5266 s) and 152.9 CPU minutes with both planted faults (loop 74.8, dco 39.7, model 29.3, dco_mismatch 8.3, logic 0.8). Its transistor run took 125,979 iterations at tt, exactly as at d2632b0, in 491 s of analysis against the 6.32 CPU minutes of the whole part there, so the machine was about 30% slower and the figures of the two runs do not compare part by part.

The bench is 1.8 times over its budget of 14 minutes a corner in that run, and `make loop` is over the 15 minutes on one core that the main job is held to. Three cuts were tried. The comparison now takes the bench's own fit and only the transfer run, which leaves out two DCO runs and the divider deck (about 40 CPU seconds). Larger time steps with the truncation error made active stopped on a collapsed step at ff, and a 4 ps step at tt and ss alone stopped the settling run at tt (failure note "Loop bench runs above a 2 ps step stop on a collapsed time step"). A 3 ps step in the flop search ran at every corner and would save about a minute, but 4 ps already stopped one ff deck, so the search keeps 2 ps. The trap runs cannot take a step above 2 ps at ff_0p735v_m40c, the settling run holds 128 cycles after run rises, because lock rises at the end of the second 32-cycle window and 64 cycles must then hold, and the transfer run is most of the comparison.

The transistor run ran two reference cycles past the last judged one until commit 1814fc6, and the comparison's transfer run held a pulse-free run of about 28 ring cycles. At commit 38ddb8f the transistor run ends 0.2 periods after the last judged reference edge, and the pulse-free run holds about 20 cycles. The loop bench was run with `signoff sim signoff/neetick.toml loop --corner tt_0p70v_25c -j 1` at both commits, one run at a time on an otherwise shared machine. The parts are listed below.

| Part | tt_0p70v_25c, 1814fc6 | tt_0p70v_25c, 38ddb8f |
|---|---:|---:|
| fits | 1.15 | 1.19 |
| flop offset | 3.55 | 3.50 |
| settling run | 6.68 | 6.67 |
| transistor run | 6.96 | 6.42 |
| comparison | 2.67 | 2.45 |
| limit cycle | 0.18 | 0.18 |
| whole bench | 21.22 | 20.43 |

Every figure of the settling run, the fits and the flop search was the same in both runs, and the phase steps of the transistor run were equal point for point. power_mw moved from 1.42178 to 1.42207 mW and pin_skew_ps from −0.9263 to −0.9245 ps, because the power and pin figures are taken over two fewer cycles. model_error_pct moved from 13.615 to 13.606% and limit_cycle_error_pct from 0.656 to 0.657%, through the transfer's period. The bench is still 1.5 times over its budget of 14 minutes.

At commit d879d28 the comparison measures the transfer at the arrival phase alone (section 5). Its three runs end at 7.43, 6.84 and 4.97 ns at tt, about 19 ns in all, where the eight-phase transfer's pulse-free run and its run of 32 events end at about 41 ns in all by the same plan. The bench was run with `signoff sim signoff/neetick.toml loop --corner tt_0p70v_25c,ss_0p665v_125c,ff_0p735v_m40c -j 3`, three corners at once on a machine shared with other runs. The parts are listed below.

| Part | tt_0p70v_25c, d879d28 | ss_0p665v_125c, d879d28 | ff_0p735v_m40c, d879d28 |
|---|---:|---:|---:|
| fits | 1.15 | 1.32 | 1.27 |
| flop offset | 3.29 | 3.28 | 3.40 |
| settling run | 6.61 | 6.74 | 6.63 |
| transistor run | 7.13 | 6.83 | 6.85 |
| comparison | 1.15 | 1.21 | 1.18 |
| limit cycle | 0.17 | 0.18 | 0.17 |
| whole bench | 19.54 | 19.60 | 19.52 |

The comparison fell from 2.45 CPU minutes at tt (38ddb8f) to 1.15, and from 2.87 at tt in the two-core `.ci/run` of 4d4debf. Over three corners it saves about 4 CPU minutes of the sign-off. The transistor run read 7.13 at tt against 6.42 at 38ddb8f with the same figures, so the machine was slower in this run, and the whole bench is not compared part by part with the earlier runs. The bench is still 1.4 times over its budget of 14 minutes.

The fits and the flop search were checked for work that the bench already has. Both fit transients are used (the first picks the band, the second gives the period law, leg gains, divider pins and line loads), and the transfer's pulse-free run can't take the fit's periods, because it carries the transfer deck's ph0 load in place of the top level. The limit-cycle part repeats the first flop sample's search of three rounds of four tries within ±4 ps, on a flop without mismatch. Started from the first sample's flip it would need one round, but that saves under 0.1 CPU minutes a corner and coarsens the offset to which the limit cycle is sensitive, so it was not changed.

At commit a034fb8 the settling run stops once lock has held at 64 edges, which ends it after 96 cycles in place of about 160 (section 3). The bench was run with `signoff sim signoff/neetick.toml loop --corner C -j 1` at each corner, one run a core with three more of these runs and other simulations on the eight-core machine (the ff run at e95362b, whose loop bench is the same). The parts are listed below.

| Part | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---:|---:|---:|
| fits | 1.23 | 1.30 | 1.16 |
| flop offset | 1.48 | 1.43 | 1.40 |
| settling run | 4.33 | 4.54 | 4.31 |
| transistor run | 6.51 | 6.46 | 6.61 |
| comparison | 1.10 | 1.01 | 1.06 |
| limit cycle | 0.07 | 0.08 | 0.07 |
| whole bench | 14.75 | 14.85 | 14.65 |

The bench is within the 20 CPU minutes a corner allowed to a bench on the critical path, 0.65 to 0.85 above the budget of 14 given at the top of this section, and the typical corner is within the 15 minutes on one core of the main job. The transistor run, of the same length as in the two-core `.ci/run` at ec25a0b, took 10.75 there, so a run on a busier machine can take up to about 1.6 times these figures. No other part was cut. The transistor run keeps its four cycles before the first step and twelve after each, and no run takes a step above the 2 ps that ff_0p735v_m40c survives.

## 8. Whole transistor loop

`make loop-full CORNER=NAME` runs the first cut's whole transistor loop (benches/loop_full.py) through the loop bench's signoff entry. It fits the DCO, measures the flop on 30 samples by a sweep, and runs one transient of 423 ns with the logic in d_cosim, judging the last 64 cycles. It takes 36 to 41 CPU minutes a corner, so it is a longer study and is not part of sign-off.

Its runs in whole `signoff run`s of clean clones, when it was still the loop bench, are listed below. Commit d8a695a fitted the DCO with the dco bench's inverter load on ph0, and commit ea46bc0 with the loop's own ph0 load (the divider and out_buffer inputs, the PHY load and 25 µm of wire).

| Commit | Corner | Lock held | lock_error_ps | static_error_ps | Mean error (ps) | Code for 3.2 GHz, fit | Mean code | code_residual_pct | power_mw | cpu_minutes |
|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| d8a695a | tt_0p70v_25c | no | nan | nan | −4.17 | 14.66 | 16.66 | 399 | 1.415 | 35.8 |
| d8a695a | ss_0p665v_125c | no | nan | nan | +11.66 | 13.73 | 17.14 | 682 | 0.956 | 36.3 |
| d8a695a | ff_0p735v_m40c | no run | | | | | | | | |
| ea46bc0 | tt_0p70v_25c | yes | 7.02 | 6.38 | −4.26 | 16.74 | 16.66 | 17.5 | 1.415 | 38.4 |
| ea46bc0 | ss_0p665v_125c | yes | 7.65 | 7.26 | −4.84 | 18.12 | 18.16 | 7.2 | 0.957 | 35.5 |
| ea46bc0 | ff_0p735v_m40c | no run | | | | | | | | |

At d8a695a the fitted code was about two codes low at tt and three at ss, because the fit's ph0 load lacked the 25 µm of wire that the loop carries. At ff_0p735v_m40c the flop's second offset sample stopped on a collapsed time step at d8a695a, and at ea46bc0 the DCO fit with the divider on ph0 stopped the same way, so the loop did not run at that corner. The first run at tt had settled 12.9 ps late, because fbb led fb by 19 ps at the flop (doc/failures/loop-fb-fbb-skew.md). The whole loop was not run again after it moved to loop-full.

The transistor loop holds 681 transistors. In the first loop run at tt the 378 ns transient took 1690 s, 4.47 s of CPU a nanosecond over 128,303 time points, and device evaluation took 89% of it.

## 9. Behavioural loop and swaps

The loop was also closed on behavioural DCO, divider, PFD and flop models with the same logic (benches/loop_behavioural.sp, `make behavioural`). It locks at typical, and swapping in the transistor PFD and then the transistor flop kept lock (doc/behavioural.md, section 7).

## 10. Proportional legs and reference spur

The UP leg is 19 N and 17 P fins and the DN leg 16 and 14 (Phase detectors, section 2.2). The model bench's figures with these legs are listed below (`signoff sim signoff/neetick.toml model --corner C -j 1`, commit 5ce66bb, model fitted to schematic runs).

| Figure | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---:|---:|---:|
| kp_up | 0.1424 | 0.1437 | 0.1556 |
| kp_down | 0.1179 | 0.1124 | 0.1189 |
| kp_up / kp_down | 1.208 | 1.278 | 1.309 |
| bandwidth_mhz | 10.153 | 9.340 | 10.874 |
| peaking_db | 0.153 | 0.156 | 0.151 |
| kick at lock (ps, positive when fb comes later) | −0.472 | −0.564 | −0.549 |
| ref_spur_dbc | −56.4 | −54.9 | −55.1 |

The two sides do not match within 5% at any corner. The UP leg was sized to null the shift that the reset pulse pair leaves at zero skew, and a smaller UP leg lowers the ratio faster at ss than at ff, so that with tt within 5% the ratio rises by 0.15 to 0.18 from ss to ff, which neither a whole fin nor a trim of the PFD's pulse widths narrows (failure note "UP and DN leg gains split across corners"). The split costs the loop in two ways.

1. The proportional step is 21 to 31% larger for a late fb than for an early one. The bandwidth and peaking rows carry this, because the model takes D(e) of the steepest phase with both sides in it.
2. The kick at lock holds the reset pulse pair and the legs' difference, and it sets the reference spur. It is −0.47, −0.56 and −0.55 ps a cycle at tt, ss and ff, which puts the reference spur at −54.9 to −56.4 dBc, 19.9 dB or more under the stretch row's −35 dBc. With the 18 and 15 fins below it read −52.7 to −58.3 dBc, so matching the legs does not lower the spur, which is set by the zero-skew shift of the pulse pair rather than by the gains at ±40 ps.

The set of 18 and 15 fins, which gave the smallest worst-corner split, was run through the model and loop benches at commit 7cb94f7 and not taken. Its figures are listed below.

| Figure | Bench | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c | Limit |
|---|---|---:|---:|---:|---|
| kp_up / kp_down | model | 0.985 | 0.924 | 1.101 | |
| bandwidth_mhz | model | 10.150 | 8.843 | 10.586 | 7.5 to 12.5 |
| kick at lock (ps) | model | +0.624 | +0.726 | +0.378 | |
| ref_spur_dbc | model | −54.0 | −52.7 | −58.3 | at most −35 (stretch) |
| lock_error_ps | loop | 7.13 | 6.89 | 8.27 | at most 15 |
| static_error_ps | loop | 1.16 | 3.24 | 2.83 | at most 10 |
| code_residual_pct | loop | 11.94 | 12.06 | 18.49 | at most 50 |
| model_error_pct | loop | 15.53 | 15.16 | 41.56 | at most 20, missed at ff |
| limit_cycle_error_pct | loop | 42.41 | 11.78 | 10.03 | at most 20 (pending) |

At ff the transistor run decayed 0.853 a cycle after the −150 ps step and 0.892 after the +150 ps step, against 0.896 and 0.866 in the model, whose D(e) comes from events of ±40 ps at the loop's arrival phase. An UP leg of 18 and 16 fins, run on a copy of commit 5ce66bb, met every loop row but limit_cycle_agreement at every corner (model_error_pct 7.38, 18.14 and 17.76%, limit_cycle_error_pct 40.97, 31.72 and 10.43%) and read kp_up / kp_down 1.059 and 1.187 in the model bench at tt and ff, with ref_spur_dbc −57.1 and −59.7. At ss that model bench stopped in its random jitter estimate (σe returned as 0.28 s), so the set was not taken. The split stays on signoff/pending as leg-gain-split.

The loop bench's own fit of the legs (kup and kdn in section 6) is the static frequency shift with one leg held on or off at code 16, which the settling run's phase model takes. It leaves out the common pulse and the ring's response to short pulses, so it does not measure the split above.
