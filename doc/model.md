# Loop model

## 1. Design

The loop model (neetick/model.py) is a sampled model of the PLL, advanced one reference cycle at a time. It is fitted at each corner from short transistor runs of the blocks (neetick/fit.py), and it gives the bandwidth, peaking and lock-time rows through the model bench (benches/model.py, signoff bench model). The logic bench and the model bench close the loop with the real logic in cocotb on Icarus around the model's plant, and the loop bench compares the model's step response with the transistors'.

The model has the parts below, in the order the signal passes them.

| Part | Equation or rule |
|---|---|
| DCO | period T(b, k) at band b and real fine code k, from the fitted map, times period_scale |
| Divider | fb rises t_div after every N-th rising ph0 edge (N = 6, 7 or 8), and first rises one divided period plus t_div after run and div_rst_n rise |
| PFD and proportional legs | e[n+1] = e[n] − D(e[n]) + c, where e is fb minus ref and c the drift of the code in use |
| Bang-bang flop | early at edge n when −⌊N/2⌋·T < e[n] < e_off |
| Accumulator | a[n+1] = a[n] ∓ Ki, 5 integer and 14 fraction bits, integer held from 0 to 30 |
| Gears | Ki = 2^-4, 2^-6, 2^-8, 2^-10 and 2^-12 code per cycle |
| Modulator | s[n+1] = (s[n] + f[n]) mod 2^14, and the carry adds one to the fine code |
| Latency | a decision at edge n reaches the accumulator at edge n+1 and the fine code at edge n+2 |

D(e) is the measured transfer of the PFD driving the DCO, the amount by which the next fb edge comes earlier for a phase error e. It is taken as measured rather than as Kp times the error, because the pulse widths, their offset at zero skew and their effect on the ring all depend on the skew and on the phase of the ring at which the pulses arrive (Phase detectors, section 1). The flop reads early only while fb is high at the reference edge. The divider holds fb high for ⌊N/2⌋ DCO periods after it rises (3, 3 and 4 at N = 6, 7 and 8, Clock blocks, section 1.1), so an fb edge more than that many periods early is read as late. The window is given by fb_high_cycles(ratio).

The plant (class Plant) is the DCO, the divider, the proportional path and the flop. Each call of step(band, code, run, pfd_en, div_running) stands for one reference edge n and the levels the logic drives after it. The call advances the DCO to edge n+1 and returns the fb rises in that interval, the flop's decision at edge n+1 and the error there. The DCO phase is continuous across a code change, and a code takes effect at the edge after which it is driven. The shift that the PFD decides at an edge moves every ph0 edge after the fb edge it compared. While run is low the DCO stands still and fb does not rise. The optional jitter_s adds white Gaussian noise of that rms to every fb edge and does not accumulate. The accumulator, modulator and latency are in the logic, so the model carries them as Accumulator, Modulator and closed_loop only for its own tests.

step_response(parameters, steps_s, cycles, drift_s, start_error_s) iterates the proportional equation alone. A positive reference phase step moves the reference edge earlier, so it adds to e before the cycle it is keyed to.

## 2. Jitter transfer

The linear model runs at the reference rate. The proportional path acts within the cycle with the gain K_p(σe) = E[D(e)·e]/σe², taken over a Gaussian error of σe rms, which is the mean slope of D over the error's spread. The flop is linearised as sqrt(2/π)/σe, and the integral path moves the divided period by N·ΔT per code, where ΔT is the period step of one fine code at the lock point. The open loop and the jitter transfer are

L(z) = z⁻¹/(1 − z⁻¹) · (K_p(σe) + N·ΔT·Ki·sqrt(2/π)/σe · z⁻²/(1 − z⁻¹)),    H(z) = L/(1 + L),

with Ki = 2^-12, the tracking gear. bandwidth_mhz is the −3 dB frequency of H, and peaking_db its largest gain over the DC gain. The noise estimate that sets σe at each corner does not exist yet, so both figures are taken over σe from 0.5 to 3 ps in 11 steps. The bandwidth figure is the value farthest from 10 MHz, and the peaking figure is the largest.

With a straight D of slope 0.13 in place of the measured one and the tt_0p70v_25c map fitted at commit 2956b84, the transfer gives 9.0 to 9.6 MHz and 0.13 to 0.68 dB from σe = 3 ps down to 0.5 ps, as the plan expects (a check of the model run by hand, not a bench figure).

## 3. Parameters

The parameters of one corner are held in the dataclass Parameters. Each is listed below with the run it comes from in measure_blocks.

| Parameter | Meaning | Source |
|---|---|---|
| period_points | (band, code, period) of the DCO, interpolated in code and in band | two DCO transients (section 4) |
| transfer_skews_s, transfer_shift_s | D(e) of the steepest arrival phase, as the fb shift (negative when fb comes earlier) | neetick.transfer.measure at the 3.2 GHz band and code, 8 phases |
| kp_up, kp_down | largest −shift/skew over the phases at +40 ps and −40 ps | the same run |
| divider_delay_s | rising clk to rising fb at half supply, dividing by 8 | divider deck (section 4) |
| flop_offset_s | skew (fb − ref) at which the flop's decision flips, without mismatch | flop search (section 4) |
| latency_cycles | decision to fine code | the logic, 2 cycles |
| reference_hz | reference frequency | 400 MHz |

parameters_for(corner) returns parameters typed in from model bench runs, for the tests and the logic bench. Each corner's entry names its run.

## 4. Block runs

Every run goes through $SIGNOFF_HEADER and $SIGNOFF_NETLIST at the corner that signoff sets, and every fit checks its own run and fails on a bad one. The runs are listed below in their order.

| Run | Deck | Check |
|---|---|---|
| fit_map | the DCO at code 16 in bands 0, 16 and 31, with the dco bench's inverter on ph0 | the period rises with band |
| fit_bandB | the DCO at codes 0, 31 and 16 of the band nearest 3.2 GHz, with the loop's ph0 load | the period falls with code, and 3.2 GHz lies between codes 2 and 29, else the next band is run (three tries) |
| divider | the divider dividing by 8, clocked at 3.2 GHz through 400 Ω with 40 ps edges, fb and fbb loaded as in the top level | fb first rises after exactly 8 clock rises and then every 8, with one delay shorter than a period |
| transfer | neetick.transfer.measure at that band and code with the loop's ph0 load, skews of ±3 and ±40 ps at 8 phases | the steepest phase moves fb against the skew through zero, and both gains are finite and below 1 |
| flop | the loop bench's offset search on the bbpd cell with no mismatch, fb and fbb from line drivers | the decision flips once within ±4 ps |

The ring's period is the product of a band term (the node capacitance) and a code term (the stage resistance). The map therefore takes the staircase of the 3.2 GHz band, scales it by each band's code-16 period, and scales every band by the ratio of the loop's load to the inverter load at that band. The loop's ph0 load is the divider's clock buffer with an inverter for its clocked fins, the out_buffer with the PHY input, and 25 µm of wire. The divider itself is left out of the DCO runs, because its switching nearly doubled their cost. fb and fbb in the divider deck carry the flop, the PFD, a line driver for the logic input, the three fbb dummies and 40 µm of wire each, as in circuits/neetick.sp.

The transfer run is the bench's largest cost, three DCO cycles an event at a maximum time step of 2 ps, so the bench uses four skews (±3 and ±40 ps) at 8 phases. The curve between 3 and 40 ps is then a straight line. An earlier run with ±2, ±10 and ±100 ps at tt_0p70v_25c (commit 2956b84, before the PFD was changed) showed the line from 3 to 100 ps about 1.2 ps weak at 10 ps, and ±100 ps was dropped when events that large moved the ring too far for the transfer run to resample their arrival phases. The transfer run refuses zero skew and skews over 100 ps, and the model carries D(e) on beyond the ends by their end segments, where the PFD's slope is close to constant. The flop offset comes from the loop bench's offset search (neetick.bbpd.bisect_offsets) run on one sample with no mismatch: three rounds of four skews within ±4 ps, which end on an interval of 0.13 ps, in about 10 CPU seconds. At tt_0p70v_25c it gave −1.50 ps (signoff sim at commit 96cb651, schematic), against the −1.30 ps of the bbpd bench's sweep that the bench used to take as typed in.

## 5. Model bench

The model bench runs measure_blocks, builds the parameters and prints the figures below. Everything else it found (the parameters as Python, the lock point, the figures at each σe and the lock time at each ratio) goes to stderr.

| Figure | Meaning |
|---|---|
| bandwidth_mhz | −3 dB bandwidth of the jitter transfer, the value farthest from 10 MHz over σe from 0.5 to 3 ps |
| peaking_db | largest jitter-transfer peaking over the same σe |
| lock_time_us | reset to the lock that holds, band search included, worst of ratios 6, 7 and 8 (neetick.logic_loop.lock_time_us, seed 1) |
| kp_up, kp_down | large-signal gain of the legs at +40 ps and −40 ps, worst phase |
| de_slope | K_p(σe) at σe = 0.5 ps, the small-signal slope of D(e) near lock |
| cpu_minutes | CPU time of the whole bench, simulations included |

The specification holds bandwidth_mhz from 7.5 to 12.5, peaking_db at 2 or less and lock_time_us at 3 or less at every corner. The bench exits non-zero when any run, fit or lock fails.

## 6. Results

The figures below come from the model fitted to schematic runs, printed by the model bench in `signoff sim` at each corner at commit 0152bae. That commit holds the 20 nm DCO (DCO design record, section 3), the divider whose fb is high for half the divided period, the PFD that clears after six inverters, the UP leg of 19 and 17 fins and the DN leg of 16 and 14.

| Corner | bandwidth_mhz | peaking_db | lock_time_us | kp_up | kp_down | de_slope | cpu_minutes |
|---|---:|---:|---:|---:|---:|---:|---:|
| tt_0p70v_25c | 11.275 | 0.639 | 2.348 | 0.142 | 0.118 | 0.152 | 4.44 |
| ss_0p665v_125c | 9.275 | 0.668 | 2.428 | 0.143 | 0.112 | 0.138 | 4.40 |
| ff_0p735v_m40c | 11.911 | 0.609 | 2.588 | 0.155 | 0.119 | 0.161 | 5.07 |

The block fits of the same runs are listed below. The lock time at each ratio is from seed 1.

| Corner | 3.2 GHz at | Code step (ps) | Divider delay (ps) | Transfer method | Lock time at ratio 6, 7, 8 (µs) |
|---|---|---:|---:|---|---|
| tt_0p70v_25c | band 10, code 10.72 | 0.736 | 60.82 | trap | 1.640, 2.347, 1.720 |
| ss_0p665v_125c | band 3, code 17.59 | 0.648 | 85.53 | trap | 2.427, 1.880, 1.880 |
| ff_0p735v_m40c | band 18, code 18.03 | 0.775 | 45.36 | trap | 2.507, 1.800, 2.587 |

In the whole two-core `.ci/run` at commit abfdd44 (schematic), where the bench searches the flop offset itself, the offsets came out at −1.48, −0.95 and −1.49 ps at tt, ss and ff, against the −1.30, −1.00 and −1.55 ps typed in before. The bandwidth, peaking, gains and block fits were as above. The lock time moved to 2.428, 2.507 and 2.748 µs (ratio 7 at tt, 6 at ss and 8 at ff), so its least margin is now 0.25 µs at ff. The bench took 4.77, 4.38 and 5.40 CPU minutes.

Every row holds at every corner. The bandwidth runs from 11.28 MHz at σe = 0.5 ps down to 10.03 MHz at 3 ps at tt (10.26 to 9.27 MHz at ss, 11.91 to 10.71 MHz at ff), and the peaking from 0.64 dB down to 0.14 dB (0.67 to 0.14 dB at ss, 0.61 to 0.13 dB at ff). The row takes the σe of least margin, which is 3 ps at ss and 0.5 ps at tt and ff. The least margin is the bandwidth at ff, 0.59 MHz below the limit of 12.5, and the lock time at ff, 0.41 µs under 3 µs. At ff the loop at 3.2 GHz rests at code 18 for a target at 18.03, and before lol took four one-sided windows it never held lock there (doc/failures/logic-gears-noiseless-idle.md).

With the UP leg doubled (tests/faults/fault-up-leg-fins.patch applied to a copy) the bench gave 16.57 MHz at tt on a copy of commit 0152bae (signoff sim, schematic). Earlier it gave 16.06 MHz at tt (signoff sim, commit 085a264 with equal legs before the fault, so the UP leg was 32 and 28 fins), so the bandwidth row fails as the fault requires. After the fit was changed to take the steepest phase's curve as measured, ends included, and to require only that it corrects near zero skew, the model bench on a patched copy (signoff sim, schematic, fit of commit 49af5b7) gave 18.48, 19.59 and 16.47 MHz at tt, ss and ff. Before that change the fit stopped at its end-point sign check under the fault, so the row had no figure.

The bench took 4.4 to 5.1 CPU minutes a corner in these runs, made four at a time on eight cores, against the 4 minutes that the budget allows. The earlier whole run at commit a97d5f9 took 6.6 to 7.2 a corner with every bench running at once. The two DCO runs and the divider deck take about 1.2 minutes and the three lock-time runs about 0.3, and the transfer run takes the rest.

The earlier runs of the same bench are kept below for the record. At commit a97d5f9, with the first-cut DCO and the one-period fb, it gave 10.97, 11.59 and 11.03 MHz, 0.56, 0.47 and 0.60 dB and 2.43, 2.35 and 2.59 µs at tt, ss and ff. At commit 5ff8556, with the 20 nm DCO attempt (doc/failures/dco-20nm-stacks.md) and equal legs of 16 and 14 fins, it gave 8.14, 8.15 and 8.46 MHz at tt, ss and ff. Before the PFD and legs were changed, at commit 2956b84, it gave 41.1 MHz at tt and 52.0 MHz at ss (doc/failures/model-bandwidth-over-limit.md).

parameters_for holds the fits of these runs, typed in from the bench's stderr at commit 2d0594a. With them legs at 60% stayed 18.9% of the step from the model over the twelve cycles after each step, under the 20% limit, so the comparison now also takes the difference of the fitted loop gain 1 − a (Closed loop, section 5), and such legs read 40%.

## 7. Open items

- The bench exceeds its CPU budget of 4 minutes a corner, because of the transfer run (section 6).
- The transfer is fitted from four skews (section 4).
- The DCO runs and the transfer run rerun with gear where a trap run's time step collapses, and the bench does not fail on that.
- random_jitter, monitor_frequency, monitor_gain, reference_spur and supply_jitter are model rows that this bench does not print.
