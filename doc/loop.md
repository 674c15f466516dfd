# Closed loop

## 1. Design

The loop bench (benches/loop.py, signoff bench loop) judges the closed loop at 3.2 GHz at every corner with two runs, because a whole transistor loop took 36 to 41 CPU minutes a corner. The settling run closes the loop around the real logic with a behavioural DCO and divider fitted at the corner, and gives the lock and static phase error. The transistor run has every block on transistors, starts in lock, and gives the power and the response to two reference phase steps. The bench then compares that response with the loop model, and compares the settling run's limit cycle with the model's closed loop started the same way. Every figure names the run that made it, on stderr and in section 6.

The ring, its banks and its legs run on vdco from the regulator (Regulated DCO supply in the architecture, circuits/regulator.sp), which circuits/neetick.sp holds between its pin vref and the ring. Every run of the bench drives vref with 0.570 V through 10 kΩ (neetick.supply.VREF_V and VREF_SOURCE_OHMS), as the PHY drives it. Every transistor run that holds the regulator checks from its own waveform that vdco has settled before it is measured, and the bench fails where it has not.

The bench runs the parts below in order at each corner. All of them are simulated through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and nothing is kept between corners or runs.

| Part | Simulates | Gives |
|---|---|---|
| fits | regulator and transistor DCO with its ph0 load, divider with the fb and fbb loads of the top level | period against band and code, leg gains, divider delays and edge times, line loads |
| flop offset | transistor flop, 30 seeded samples of 10 mV σ | \|mean\| + 3σ of the decision offset |
| settling run | transistor ref_buffer, PFD, flop and line drivers, logic in d_cosim, phase model | lock_error_ps, static_error_ps, code_residual_pct, settled code |
| transistor run | circuits/neetick.sp with the regulator, out_buffer and the PHY load | power_mw, phase trajectory, fb count, pin skew and edge times, vdco before the first step |
| comparison | transistor PFD driving the transistor DCO on the regulator at the fitted band and code and the loop's arrival phase, and the loop model | model_error_pct, decay_fitted, decay_model |
| limit cycle | transistor flop without mismatch, and the loop model's closed loop | nominal_flop_offset_ps, limit_cycle_model_ps, limit_cycle_error_pct |

## 2. Fits

The first fit transient steps the transistor DCO through code 16 of bands 0, 16 and 31 with the regulator, ring, divider, out_buffer and ph0 and vdco wires of the top level. The band nearest 3.2 GHz in period is taken. The second transient runs codes 8 and 24 of that band, then code 16 with the UP leg held on and with the DN leg held off, on the top level with its line drivers removed and the PFD's outputs parked, so the divider sees the flop, PFD and logic loads on fb and fbb. If the code for 3.2 GHz falls outside 4 to 27, the band steps once and the second transient is run again, three times at most.

run and div_rst_n rise at 0.7 ns in both transients, and the first hold begins neetick.dco.settle_lead(temp) later, as in the dco bench, which is 3 ns at 25 °C and below and 6 ns at 125 °C, linear in between. The ring's current steps when run rises, and vdco must then come back to its loaded value. At 125 °C the stopped ring draws leakage alone and vdco starts 6 to 7 mV above its loaded value, which a wait of 1.5 ns did not cover at ss_0p665v_125c. In each hold's measuring part, the mean of vdco over every whole ring cycle must lie within 0.2 mV of the hold's own mean (neetick.supply.settled), otherwise the bench fails. The loaded value moves a little from hold to hold with the ring's current, so each hold is judged on its own. The bench prints the largest deviation over both transients as fit_vdco_moved_mv. Every code, band, leg and control line is a tanh source with a 20 ps edge behind its 1 kΩ, which sets no breakpoint, because a PWL corner at a band change collapsed the band run's time step on a bank plate at tt_0p70v_25c (failure note "Band run of the loop fit collapses on a bank plate").

The divider's delays and edge times are medians over the fb edges of the second transient. The loads of the up, upb, dn, dnb, fn and fpb lines are the charge each draws through its 1 kΩ source at its step, divided by the supply, and the band lines take the charge of b4 at the first band change. The settling run places these loads on the lines in place of the DCO and divider inputs.

The fits and the settling run both use trap with a 2 ps maximum step and reltol 1e-3. With 3 ps every trap run of the bench stopped on a collapsed step at ff_0p735v_m40c. A collapsed step stops the bench, because no fit falls back to another method or step (failure note "Settling run and fits stopped on a collapsed time step").

Every run drives ref_in through 50 Ω from a B source with tanh edges, whose 10 to 90% time (40 ps) is that of a 50 ps ramp, and 40 fF of source capacitance sits on ref_in. The source sets no breakpoints. With an ideal PWL source and only the buffer's gate on ref_in, the transistor run stopped on ref_in at ff_0p735v_m40c.

## 3. Settling run

The settling run is the top level with the regulator, DCO, divider and out_buffer taken out and circuits/behavioural/phase_model.sp in their place (doc/behavioural.md, section 2). The regulator supplies only the ring, which the phase model stands for, and the model's period law comes from the fits on the regulator. The reference is the 400 MHz tanh source of section 2, written as one periodic expression. The logic wrapper, benches/cosim/loop_logic.sv, is compiled with PRESET at the fitted band and half a code below the fitted code for 3.2 GHz, a start in TRACK, GAIN's first gear at 2^-4 and last gear at 2^-5, and divide by 8. It writes the registers during RESET as a host would.

The wrapper also drives held, which rises once lock has been high at 64 successive reference edges, and the transient stops there (700 ns at most, and the bench fails if held never rises). Those 64 reference edges are judged. Lock rises on the first TRACK window that is not one-sided (Logic record, section 4), which at the fastest gear comes 32 cycles after the start, so the run ends after 96 cycles at every corner and wire scale. The comparison replays the codes of the transistor run (section 5), so its figure no longer moves with the settled code that a shorter run gives (failure note "Model agreement moved with the settled code when lock came sooner"). The figures are listed below.

| Figure | Meaning |
|---|---|
| lock_error_ps | largest \|fb − ref\| at half supply at the flop's inputs over the judged cycles, nan unless lock was high at every one |
| static_error_ps | \|mean fb − ref\| over the same cycles plus the flop's \|mean\| + 3σ offset, under the same condition |
| code_residual_pct | distance of the mean fine code from the fitted code for 3.2 GHz, as a share of the half-code preset offset |
| settled_code | mean fine code over the judged cycles, which the transistor run starts from |
| limit_cycle_ps | rms of fb − ref about its mean over the judged cycles, under the same condition as lock_error_ps (section 5.1) |

A reversed flop or accumulator sign drives the code away from the fitted code, so code_residual_pct reads over 100, and the project row loop_code_settles holds it at 50 or less.

The lock rows lock_typical, lock_corners and static_phase_error are therefore taken at a last gear of 2^-5, a legal GAIN setting and the worst for the limit cycle. At that gear the bang-bang integral path drives a limit cycle of about Ki·N·step/Kp², which with the mean error makes up most of the lock error. The product resets GAIN to gears of 2^-4 and 2^-12, where no transistor run looks. The error at the reset GAIN is given by the model bench as model.track_rms_ps, the rms phase error of the loop model in TRACK. The two settings are listed below.

| GAIN gears | Run | Figures | Values |
|---|---|---|---|
| 2^-4 and 2^-5, written by the loop bench | settling run | lock_error_ps, static_error_ps, limit_cycle_ps | section 6, and limit_cycle_ps with doubled wires in the margins record (section 2.4) |
| 2^-4 and 2^-12, the reset value | loop model in the model bench | model.track_rms_ps | see the model bench |

The flop's offset comes from a search on each of 30 samples, each with a normal draw of delvtrand (σ 10 mV, seeds 1 to 30) on every device of the cell. Each round of the search is one transient of an early lead-in cycle and a few skews inside the sample's interval, which shrinks to the two skews around the flip. The first sample searches ±4 ps in three rounds of four skews, and the others search ±1.5 ps about its flip in one round of nine (doc/failures/loop-flop-shared-transient.md). The tries are placed with the first sample's difference between source and pin skew, and every sample's decisions are read against its own measured pin skews (doc/failures/loop-flop-sample-path.md). The search decks drive refs, fbs and fbbs through 100 Ω from tanh sources with the 10 to 90% time of a 15 ps ramp, with 5 fF on each of the three nodes, and run with trap, a 5 ps maximum step and chgtol = 1e-16 C. The default chgtol of 1e-14 C let the step collapse at ff_0p735v_m40c (failure notes "Flop search stops on the reference source node at ff" and "Loop bench runs above a 2 ps step stop on a collapsed time step").

The 3σ term of static_error_ps is therefore the flop's own mismatch with 15 ps input ramps. The edges of the reference buffer and divider, and mismatch in the divider's fb and fbb drivers, make the offset larger.

## 4. Transistor run

The transistor run simulates circuits/neetick.sp with every block on transistors, the regulator among them, and 20 fF on clk_out for the PHY's clock input, with trap, a 2 ps maximum step and reltol 1e-3. The code lines start at the settled code, and run, pfd_en and div_rst_n rise 40 ps after the second reference edge, so the loop starts in lock after a start of one cycle. The regulator and the ring sit at their operating point with run low until then, and a second such cycle would add 3% to the run's simulated time. Over the 29 cycles of the run the integral path at the tracking gear of 2^-12 could move the code by less than 0.01, so the logic is not simulated here. Its line inputs are driven by tanh sources that replay the first-order modulator's code sequence for the settled code, each change 40 ps after a reference edge with the 10 to 90% time of a 20 ps ramp.

Four cycles after run rises, the reference source moves its edges 150 ps earlier, and twelve cycles later back. The step is made in the bench's own source, never inside the IP. The run stops 12 cycles after the second step. The bench fails unless every check below holds.

| Check | Condition |
|---|---|
| count | every fb period holds exactly 8 rising ph0 edges |
| correction | after each step the error starts on the side of the step by at least half of it, and each of the next three cycles brings it closer to zero without crossing |
| pins | the fb − fbb skew (fbb falling minus fb rising) and the 20 to 80% times of fb rising and fbb falling at the flop's inputs lie within 1 ps of the settling run's |
| vdco | over the two reference cycles before the first step, the mean of vdco over every whole ring cycle lies within 0.2 mV of their common mean |

The vdco check stands for the loaded value at the step, a fifth of a fine step at the slow corner. A regulator that settled only to 1% would leave a drift in the step's decay that the constant-drift fit of section 5 can't take out (Design review, DR35). The bench prints the mean as vdco_v and the largest deviation as vdco_moved_mv.

power_mw is the supply power of every block and line driver from the first fb edge to the end of the run. The regulator draws its bias, its amplifier's tail and the ring's current from vdd, so they are all in it.

## 5. Comparison with the model

For each step the bench fits e[n+1] = a·e[n] + c to the errors from the first stepped cycle on (neetick.agreement.fit_decay). The loop model is built from the bench's own fit at the corner and one more block measurement, the transfer of the transistor PFD driving the transistor DCO on the regulator (neetick.transfer.measure_at through neetick.fit.transfer_at) at the fitted band and whole code, with skews of −120, −40, −3, +3, +40 and +150 ps. They span the errors that the steps reach, about −118 ps and up to +154 ps in the first cycle after each, because on vdco the DN side bends beyond 40 ps and its end segment no longer stands for it (failure note "Model agreement misses once the ring runs on vdco"). Every run of the transfer uses the transistor run's method, options and 2 ps step, and a collapsed time step there fails the bench, as it does in every other run of the bench. The proportional path alone acts over the dozen cycles after a step, so the model's response needs only D(e), and the period map comes from the two codes of the fit.

D(e) is measured at the loop's own arrival phase alone. In the running loop every PFD pulse starts one divider delay after the ph0 edge that made fb, so the pulse always meets the ring at the phase fb_delay / T modulo one period (neetick.fit.arrival_phase). fb_delay comes from the fits and T from the transfer's pulse-free run, so both are known before any pulse is fired. The model bench measures D(e) at its own fits' arrival phase in the same way for the bandwidth and peaking rows (Loop model, section 3).

The transfer is made of the three runs listed below, all on the transfer deck of neetick.transfer with the loop's ph0 load.

| Run | Events | Gives |
|---|---|---|
| pulse-free | none, and one ref and fb edge at 0.15 ns while run is low and the PFD is held in reset | T, the ph0 edges that the events are planned on, the delay of the input buffers from source to PFD pin, and the vdco check |
| first pulsed | −3, +3 and −40 ps, three ring cycles apart | shifts at those skews |
| second pulsed | +40, −120 and +150 ps | shifts at those skews |

Each event is planned so that the earlier input reaches its PFD pin at the arrival phase after a ph0 edge of the pulse-free run. An event moves the ring by about the gain times its skew (about 5 ps for 40 ps and 18 ps for 150 ps), and every later event of the same run would land that much off its planned phase. The first run therefore fires no event after more than 10 ps of summed skew. The second run's events are planned on edges moved by the shifts they are expected to leave, each read off the straight line through the two events of the first run nearest in skew (neetick.transfer.predicted_shift), so that the shift which the pulses' common part leaves at zero skew is carried once (failure note "Arrival-phase transfer events land off their phase"). In `.ci/run` at commit 68d98e8 the events landed within 0.007 of a period of the arrival phase at every corner, the +150 ps event at tt the furthest. The pulse-free run leads 20 ring cycles before the first event (neetick.transfer.LEAD_CYCLES), so that vdco has settled at 125 °C, and vdco must lie within 0.2 mV of its mean from the cycle before the first event to the end of the run. Each event is read from the pulsed ring's own edges, as in the eight-phase transfer, and the shifts are taken as measured, with no fit or interpolation across phases. The PFD takes UP and DN from its flops' set nodes, which return high when their clock falls (Phase detectors, section 1), so each input of an event is held high for 1.5 ring cycles (neetick.transfer.LONG_HIGH_TIME), as ref and fb stay high in the loop until long after the clear. The eight-phase transfer's 0.55 cycle cut the +150 ps UP pulse at ss by 20 ps, which read a gain of 0.106 where the whole pulse gives 0.124 (failure note "Model agreement missed at the slow corner on vdco"). The bench fails unless vdco has settled, every event lands within 0.02 of a period of the arrival phase, the skew at the PFD pins lies within 0.3 ps of the asked skew, both inputs of every event fall after its UP and DN pulses have ended at the legs, no UP or DN pulse appears in the pulse-free run, and fb moves against the skew through zero.

tests/test_transfer.py holds the cases of the one-phase transfer. A known gain is read back at arrival phases of 0.2 and 0.9, and a doubled UP gain shows on the UP side alone. Events planned 12 ps early or late, or fired after a large skew in the same run, fail, and so do swapped inputs, a missing ring edge, a missing or repeated run, a garbled arrival phase and a buffer-delay edge that is missing, doubled or unequal on ref and fb. Skews of −120 and +150 ps on a DN side that weakens with the skew land on their phase when planned on the predicted drift, read back their gains, and fail when planned without it. Skews of ±3, ±6 and ±40 ps on a ring that every event kicks by 1.2 ps land when the drift follows the line through the nearest two events and fail when it is scaled through zero, and with a kick of 3.4 ps they land only when −3 and +3 ps fire alone first. A pulse-free run whose vdco still moves after the first event's cycle fails. The same skews on inputs high for 0.55 cycle, whose synthetic PFD ends the +150 ps UP pulse 10 ps after ref falls, fail, and on inputs held for 1.5 cycles the UP and DN widths read back the skew plus the reset width. Input times are read back for a +150 and a −150 ps event, and an input high time that runs into the next event or is not a positive number fails.

D(e) at the arrival phase is measured there, not interpolated between phases of the eight-phase transfer.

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

The settling run's flop has no mismatch, so the model takes the offset of that flop and not the mean of the 30 samples of section 3, which differs from it by a few tenths of a picosecond. The 64-cycle rms is sensitive to the offset, because the offset sets where the dither sits on D(e) and where the judged cycles fall in a limit cycle of about 32 cycles (failure note "Limit-cycle comparison misses at ss and ff"). The search and the model run took 0.08 CPU minutes at tt and at ff in the runs of section 6.

tests/test_loop_bench.py holds the figure cases. A sine of known amplitude reads its rms with or without a mean and after a start transient, and twice the amplitude reads twice. The difference is taken as a share of the settling run in both orders. Fewer than 64 errors, a missing error, or a figure that is not a finite magnitude fails. tests/test_model.py holds the gear rule's cases: balanced windows keep the last gear, one-sided windows of either sign raise it, the gear clips at both ends, lol comes exactly after the second one-sided window at the first gear, a quiet loop stays at the last gear, and a frequency step of 0.15% raises the gear to the first and lets it return without lol.

## 6. Results

The figures below come from the schematic at commit f12fd27, in `signoff sim signoff/neetick.toml loop --corner ss_0p665v_125c` and `signoff sim signoff/neetick.toml loop --corner tt_0p70v_25c,ff_0p735v_m40c -j 2` on a clone of that commit. `signoff sim signoff/neetick.toml loop --corner tt_0p70v_25c,ss_0p665v_125c,ff_0p735v_m40c -j 3` at commit aa62805, which drops an unused helper of the transfer, gave every figure the same, in 18.96, 19.53 and 19.23 CPU minutes. Every row is met at every corner but limit_cycle_agreement, which stands on signoff/pending and is met at ss alone. The settling run held lock for its 64 edges 96 cycles after the start at every corner. Doubled wires were not run.

| Figure | Run | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c | Limit |
|---|---|---:|---:|---:|---|
| lock_error_ps | settling run | 7.87 | 6.72 | 9.10 | at most 15 |
| static_error_ps | settling run and flop search | 2.19 | 2.68 | 2.53 | at most 10, with 2 ps of margin |
| flop_offset_ps | flop search | 0.75 | 1.49 | 1.03 | |
| code_residual_pct | settling run | 7.88 | 8.59 | 2.63 | at most 50 (project row) |
| band, target code | fits | 8, 11.914 | 2, 14.230 | 15, 25.768 | |
| settled_code | settling run | 11.875 | 14.188 | 25.781 | |
| kup, kdn | fits | 0.1277, 0.1070 | 0.1254, 0.1058 | 0.1273, 0.1067 | |
| fit_vdco_moved_mv | fits | 0.098 | 0.140 | 0.022 | at most 0.2 (bench check) |
| power_mw | transistor run | 1.810 | 1.443 | 2.440 | at most 13 (tt) |
| vdco_v before the first step | transistor run | 0.56873 | 0.56885 | 0.56878 | |
| vdco_moved_mv | transistor run | 0.0030 | 0.0095 | 0.0037 | at most 0.2 (bench check) |
| pin_skew_ps, settling run's | transistor run | −0.78, −0.79 | −1.68, −1.69 | −0.13, −0.14 | within 1 ps (bench check) |
| model_error_pct | transistor run and model | 7.58 | 7.41 | 2.85 | at most 20 |
| decay_fitted, decay_model | transistor run and model | 0.911, 0.905 | 0.875, 0.879 | 0.890, 0.890 | |
| t_leg (ps) | comparison's transfer | 44.19 | 63.89 | 32.15 | |
| limit_cycle_ps, limit_cycle_model_ps | settling run and model | 2.70, 3.80 | 3.03, 2.92 | 3.53, 2.44 | |
| nominal_flop_offset_ps | flop search without mismatch | 0.10 | 0.58 | −0.38 | |
| limit_cycle_error_pct | settling run and model | 40.54 | 3.61 | 30.99 | at most 20 (project row, pending) |
| cpu_minutes | whole bench | 21.06 | 21.19 | 21.31 | |

power_mw holds the regulator's own current, 1.38 mA at tt with the ring's load in its .op (DCO supply regulator, section 5.1), besides the ring and the other blocks.

### 6.1 Slow corner

At ss the +150 ps step sets model_error_pct. Its transistor trajectory starts at 171.8 ps and decays at 0.8750 a cycle, and the model follows it within 1 ps at every cycle (0.8788). Before f12fd27 the transfer's inputs fell 0.55 ring cycles after each event, which cut the +150 ps UP pulse by 20 ps, and the model decayed at 0.9039 (30.01% at 485eb77, failure note "Model agreement missed at the slow corner on vdco"). The error before the first step is still 26 ps, because the ring runs fast while vdco comes down from its run-low level in the first two reference cycles. The constant-drift fit takes that in, and the bench's vdco check holds over the two cycles before the step.

limit_cycle_model_ps at tt moved from 3.53 ps at 9ec0502 to 3.80 ps at f12fd27. The transfer's ±3 ps points moved by hundredths of a picosecond with the inputs' later fall. In the model run on the kept comparison inputs of tt, a change of 0.05 ps in either point moves the figure between 3.52 and 4.36 ps, and a change of 0.05 ps in the flop offset moves it to 3.54 ps, the sensitivity that signoff/pending records for that row.

## 7. CPU time

The bench's share of the sign-off is 18 CPU minutes a corner, and no bench on the critical path may take more than 20. In the runs of section 6 the bench took 21.06, 21.19 and 21.31 CPU minutes at tt, ss and ff, over both, with three benches on the machine at once. The parts are listed below.

| Part | tt_0p70v_25c (CPU minutes) | ss_0p665v_125c (CPU minutes) | ff_0p735v_m40c (CPU minutes) |
|---|---:|---:|---:|
| fits | 2.81 | 3.32 | 2.98 |
| flop search | 1.52 | 1.53 | 1.74 |
| settling run | 4.90 | 4.78 | 4.94 |
| transistor run | 8.29 | 8.80 | 8.71 |
| comparison | 3.43 | 2.65 | 2.84 |
| limit cycle | 0.08 | 0.08 | 0.08 |
| whole bench | 21.06 | 21.19 | 21.31 |

The comparison takes the bench's own fit and the transfer at the arrival phase alone, the transistor run ends 0.2 periods after its last judged reference edge, and the settling run stops once lock has held 64 edges. The transistor run keeps its four cycles before the first step and twelve after each. No run takes a step above 2 ps, which is the most that the trap runs survive at ff_0p735v_m40c (failure note "Loop bench runs above a 2 ps step stop on a collapsed time step").

The fits and the flop search were checked for work that the bench already has. Both fit transients are used (the first picks the band, the second gives the period law, leg gains, divider pins and line loads), and the transfer's pulse-free run can't take the fit's periods, because it carries the transfer deck's ph0 load in place of the top level. The limit-cycle part repeats the first flop sample's search of three rounds of four tries within ±4 ps, on a flop without mismatch. Started from the first sample's flip it would need one round, but that saves under 0.1 CPU minutes a corner and coarsens the offset to which the limit cycle is sensitive, so it was not changed.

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

The UP leg is 19 N and 17 P fins and the DN leg 16 and 14 (Phase detectors, section 2.2). The figures below come from the model bench in `.ci/run` at commit 68d98e8, with the model fitted to schematic runs.

| Figure | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---:|---:|---:|
| kp_up, largest of eight phases | 0.1330 | 0.1302 | 0.1374 |
| kp_down, largest of eight phases | 0.1262 | 0.1187 | 0.1264 |
| kp_up / kp_down, largest of eight phases | 1.054 | 1.097 | 1.087 |
| kp_up, kp_down at the loop's arrival phase | 0.1201, 0.1255 | 0.1215, 0.1032 | 0.1257, 0.0945 |
| kick at lock (ps, positive when fb comes later) | +0.635 | +0.462 | +0.377 |
| bandwidth_mhz, at the loop's arrival phase | 8.641 | 8.874 | 7.686 |
| peaking_db, at the loop's arrival phase | 0.227 | 0.186 | 0.293 |
| ref_spur_dbc | −53.84 | −56.60 | −58.36 |

The two sides match within 5% only at tt at the loop's own arrival phase, and the split costs the loop in two ways.

1. The proportional step is 5 to 10% larger for a late fb than for an early one over the eight phases, and at the loop's own arrival phase the UP gain is 0.956, 1.178 and 1.331 times the DN gain at tt, ss and ff. The bandwidth and peaking rows carry this, because the model takes D(e) at that phase with both sides in it.
2. The kick at lock holds the reset pulse pair and the legs' difference, and it sets the reference spur at −53.84 to −58.36 dBc, 18.84 dB or more under the stretch row's −35 dBc. Matching the legs does not lower the spur, which is set by the zero-skew shift of the pulse pair rather than by the gains at ±40 ps.

UP legs of 18 and 15 fins and of 18 and 16 fins were run through the model and loop benches on the ring before it ran on vdco and not taken (failure note "UP and DN leg gains split across corners"). The split stays on signoff/pending as leg-gain-split.

The loop bench's own fit of the legs (kup and kdn of the fits) is the static frequency shift with one leg held on or off at code 16, which the settling run's phase model takes. It leaves out the common pulse and the ring's response to short pulses, so it does not measure the split above.
