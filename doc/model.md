# Loop model

## 1. Design

The loop model (neetick/model.py) is a sampled model of the PLL, advanced one reference cycle at a time. It is fitted at each corner from short transistor runs of the blocks (neetick/fit.py), and it gives the bandwidth, peaking and lock-time rows and the supply_jitter stretch row through the model bench (benches/model.py, signoff bench model). The short bandwidth bench of the same script gives the project row fitted_bandwidth (section 5.2). The logic bench and the model bench close the loop with the real logic in cocotb on Icarus around the model's plant, and the loop bench compares the model's step response with the transistors'.

The model has the parts below, in the order the signal passes them.

| Part | Equation or rule |
|---|---|
| DCO | period T(b, k) at band b and real fine code k, from the fitted map, times period_scale |
| Divider | fb rises t_div after every N-th rising ph0 edge (N = 6, 7 or 8), and first rises one divided period plus t_div after run and div_rst_n rise |
| PFD and proportional legs | e[n+1] = e[n] − D(e[n]) + c, where e is fb minus ref and c the drift of the code in use, and the in-cycle coupling of section 1.1 where e exceeds d + t_leg |
| Bang-bang flop | early at edge n when −⌊N/2⌋·T < e[n] < e_off |
| Accumulator | a[n+1] = a[n] ∓ Ki, 5 integer and 14 fraction bits, integer held from 0 to 30 |
| Gears | Ki = 2^-4, 2^-6, 2^-8, 2^-10 and 2^-12 code per cycle |
| Modulator | s[n+1] = (s[n] + f[n]) mod 2^14, and the carry adds one to the fine code |
| Latency | a decision at edge n reaches the accumulator at edge n+1 and the fine code at edge n+2 |

D(e) is the measured transfer of the PFD driving the DCO, the amount by which the next fb edge comes earlier for a phase error e. It is taken as measured rather than as Kp times the error, because the pulse widths, their offset at zero skew and their effect on the ring all depend on the skew and on the phase of the ring at which the pulses arrive (Phase detectors, section 1). The flop reads early only while fb is high at the reference edge. The divider holds fb high for ⌊N/2⌋ DCO periods after it rises (3, 3 and 4 at N = 6, 7 and 8, Clock blocks, section 1.1), so an fb edge more than that many periods early is read as late. The window is given by fb_high_cycles(ratio).

The plant (class Plant) is the DCO, the divider, the proportional path and the flop. Each call of step(band, code, run, pfd_en, div_running) stands for one reference edge n and the levels the logic drives after it. The call advances the DCO to edge n+1 and returns the fb rises in that interval, the flop's decision at edge n+1 and the error there. The DCO phase is continuous across a code change, and a code takes effect at the edge after which it is driven. The shift that the PFD decides at an edge moves every ph0 edge after the fb edge it compared. While run is low the DCO stands still and fb does not rise. The optional jitter_s adds white Gaussian noise of that rms to every fb edge and does not accumulate. The optional period_jitter_s is the DCO's own noise. Every reference cycle it moves the ring's phase by a fresh Gaussian draw of that rms, and the moves add up from cycle to cycle as a free-running ring's do until the loop takes them out. The accumulator, modulator and latency are in the logic, so the model carries them as Accumulator, Modulator and closed_loop only for its own tests.

step_response(parameters, steps_s, cycles, drift_s, start_error_s, kicks_s) iterates the proportional path alone, as section 1.1 describes. A positive reference phase step moves the reference edge earlier, so it adds to e before the cycle it is keyed to.

### 1.1 Step map

D(e) is measured with fb from a source, so a pulse of width e moves the ring by D(e) and leaves that fb edge where it was. In the loop fb comes from the ring through the divider, d after the ph0 edge that makes it (d is the fitted fb delay). UP rises on ref and reaches the legs t_leg later. When UP reaches the legs before that ph0 edge, the faster ring brings the ph0 edge, and with it the fb edge that ends the pulse, earlier within the same cycle. The step map therefore runs on the phase p that fb would have with no pulse in its own cycle.

| Quantity | Rule |
|---|---|
| next phase | p[n+1] = p[n] − D(e[n]) + c + k[n+1] |
| measured error, p ≤ d + t_leg | e = p |
| measured error, p > d + t_leg | e solves e + A(e − d − t_leg) = p |
| early advance | A(x) = D(x) − D(0) for x > 0, held at zero or above |

For a straight D of slope k this gives e = (p + k·(d + t_leg))/(1 + k), and while the error stays above d + t_leg the decay is 1/(1 + k) per cycle instead of 1 − k. A DN pulse starts at fb and cannot move it, so the negative side keeps the plain map. The kicks k[n] are optional and stand for the fine code of each cycle beyond the mean that c already holds. The loop bench fills them from the codes that its transistor run replays (Closed loop, section 5).

t_leg is read from the comparison's transfer runs, as the delay from ref at the PFD pin to the rise of UP at the legs, averaged over the events with fb late. It was 44.2, 63.9 and 32.2 ps at tt, ss and ff in `.ci/run` at commit 9cc33fa (loop bench, schematic). The closed-loop plant (class Plant) keeps the plain map. Its limit cycle stays within about ±10 ps, far inside d + t_leg, but the errors of an acquisition can reach further, and the lock-time runs do not carry the coupling yet.

tests/test_model.py holds the cases of the step map. A pulse longer than d decays at 1/(1 + k), one within d at 1 − k, a −150 ps step keeps 1 − k, a long pulse crosses from the coupled map into the plain one, t_leg holds the coupling off, and kicks add to the phase of their own cycle.

## 2. Jitter transfer

The linear model runs at the reference rate. The proportional path acts within the cycle with the gain K_p(σe) = E[D(e)·e]/σe², taken over a Gaussian error of σe rms, which is the mean slope of D over the error's spread. The flop is linearised as sqrt(2/π)/σe, and the integral path moves the divided period by N·ΔT per code, where ΔT is the period step of one fine code at the lock point. The open loop and the jitter transfer are

L(z) = z⁻¹/(1 − z⁻¹) · (K_p(σe) + N·ΔT·Ki·sqrt(2/π)/σe · z⁻²/(1 − z⁻¹)),    H(z) = L/(1 + L),

with Ki = 2^-12, the tracking gear. bandwidth_mhz is the −3 dB frequency of H, and peaking_db its largest gain over the DC gain. Both are taken with D(e) at the loop's own arrival phase (section 3) and at the corner's σe from the random jitter estimate (Random jitter estimate, section 1.5). The bench still lists both figures over σe from 0.5 to 3 ps in 11 steps on stderr.

## 3. Parameters

The parameters of one corner are held in the dataclass Parameters. measure_blocks returns two sets, which differ only in D(e) and the two gains. The loop's own set takes D(e) at the phase at which the running loop's pulses meet the ring, φ = t_div/T modulo one, where t_div is the divider delay and T the period (the loop bench measures its comparison's D(e) the same way, Closed loop, section 5). The slope of D(e) near lock moves about threefold over the ring's period, so the loop's phase, not the steepest, sets the loop's gain. The other set takes the phase of the eight-phase transfer that is steepest about zero skew. Another divider delay or ratio moves φ, and the project row bandwidth_steepest_phase holds the upper bandwidth limit with that set, where the proportional path is fastest near lock. That transfer has no 6 ps points, so it misses the bend of D(e) beyond 3 ps and is not a strict bound: at ss, where φ lies near the steepest phase, it reads 0.20 MHz below bandwidth_mhz (section 7). Each parameter is listed below with the run it comes from.

| Parameter | Meaning | Source |
|---|---|---|
| period_points | (band, code, period) of the DCO, interpolated in code and in band | two DCO transients (section 4) |
| transfer_skews_s, transfer_shift_s | D(e) as the fb shift (negative when fb comes earlier), at the loop's own arrival phase φ, or of the steepest of eight phases | arrival transfer, or eight-phase transfer (section 4) |
| kp_up, kp_down | −shift/skew at +40 ps and −40 ps at φ, or the largest over the eight phases | the same runs |
| divider_delay_s | rising ph0 to rising fb at half supply, the ring driving the divider by 8 | divider run (section 4) |
| flop_offset_s | skew (fb − ref) at which the flop's decision flips, without mismatch | flop search (section 4) |
| latency_cycles | decision to fine code | the logic, 2 cycles |
| reference_hz | reference frequency | 400 MHz |

parameters_for(corner) returns parameters typed in from model bench runs, for the tests and the logic bench. Each corner's entry names its run, made on the 20 nm DCO with the first fine ladders before the DCO runs took trap at 2 ps, and the ff entry comes from a gear rerun (signoff/pending, typed-in-model-parameters). Their lock points are listed below.

| Corner | 3.2 GHz at | Code step (ps) | Divider delay (ps) |
|---|---|---:|---:|
| tt_0p70v_25c | band 10, code 10.72 | 0.736 | 60.82 |
| ss_0p665v_125c | band 3, code 17.59 | 0.648 | 85.53 |
| ff_0p735v_m40c | band 18, code 18.03 | 0.775 | 45.36 |

## 4. Block runs

Every run goes through $SIGNOFF_HEADER and $SIGNOFF_NETLIST at the corner that signoff sets, and every fit checks its own run and fails on a bad one. The runs are listed below in their order.

| Run | Deck | Check |
|---|---|---|
| fit_map | the DCO at code 16 in bands 0, 16 and 31, with the dco bench's inverter on ph0 | the period rises with band |
| fit_bandB | the DCO at codes 0, 31 and 16 of the band nearest 3.2 GHz, with the loop's ph0 load | the period falls with code, and 3.2 GHz lies between codes 2 and 29, else the next band is run (three tries) |
| fit_lock_bandB | the DCO at codes 0 and 31 of every band within one of a ratio's lock band that fit_bandB did not run, with the loop's ph0 load | the period falls with code at every band, and those bands have all been run after three rounds |
| eight-phase transfer | neetick.transfer.measure at that band and code with the loop's ph0 load, skews of ±3 and ±40 ps at 8 phases | the steepest phase moves fb against the skew through zero, and both gains are finite and below 1 |
| divider | the DCO at that band and whole code driving the divider by 8, with the divider's reset released as run rises, fb and fbb loaded as in the top level, and vdco held at 0.570 V | fb rises before the hold, then twice in it, each after exactly 8 ph0 rises, with one delay shorter than a period |
| flop | the loop bench's offset search on the bbpd cell with no mismatch, fb and fbb from line drivers | the decision flips once within ±4 ps |
| arrival transfer | neetick.transfer.measure_at at that band and code with the loop's ph0 load, at φ = t_div/T, skews of ±3, ±6 and ±40 ps | every event lands within 0.02 of a period of φ, both inputs stay high until the pulses have ended, fb moves against the skew through zero, and both gains are finite and below 1 |
| regulated supply | neetick.regulator's ring, .op, .ac and .noise runs at the lock band and integer code (section 8.1) | every run ends and gives a finite figure, and the offset σ lies between 0 and 50 mV |
| edges | the divider, reference buffer and out_buffer, each twice, on the corner's vdd less and plus 10 mV (section 8.2) | fb follows every 8th clock edge with one delay, and every delay is shorter than a period |

Every DCO and transfer run holds the regulator with vref at 0.570 V through 10 kΩ. run rises neetick.dco.settle_lead(temp) before a DCO run's first hold, as in the dco bench (3 ns at 25 °C and below, 6 ns at 125 °C, linear in between), and the transfer's pulse-free run leads 20 ring cycles before its first event (neetick.transfer.LEAD_CYCLES). At 125 °C the stopped ring draws leakage alone and vdco starts 6 to 7 mV above its loaded value, which a wait of 1.5 ns did not cover at ss_0p665v_125c. In each hold's measuring part, and in the transfer's pulse-free run from the cycle before the first event to its end, the mean of vdco over every whole ring cycle must lie within 0.2 mV of the mean there (neetick.supply.settled), otherwise the fit raises FitError or TransferError and the bench fails.

Each run takes the integration method and maximum step below, and none falls back to another method. A run whose time step collapses, or a transfer run that reports another method, raises FitError, so the bench fails and prints no figure (failure note "Time step collapse in the band run").

| Run | Method | Maximum step |
|---|---|---|
| fit_map, fit_bandB, fit_lock_bandB, monitor_gain | trap | 2 ps, as the loop bench's fits |
| edges | trap | 1 ps |
| divider | trap | 2 ps, as the fits |
| eight-phase transfer, arrival transfer | trap | 2 ps, as the loop bench's comparison |
| flop | trap, chgtol 1e-16 C | 5 ps, as the loop bench's search |

The ring's period is close to the product of a band term (the node capacitance) and a code term (the stage resistance). The map therefore takes the staircase of the 3.2 GHz band, scales it by each band's code-16 period, and scales every band by the ratio of the loop's load to the inverter load at that band. The product rule does not hold for the fine step, which takes a larger share of the period at higher bands, so the staircase it gives falls short of the ring's at the lock bands of ratios 6 and 7. Codes 0 to 31 span 6.51 % of their mean period at the fit band at tt_0p70v_25c (band 9) and 6.85 % at band 20, and 5.84 % at the fit band at ss_0p665v_125c (band 2) and 6.45 % at band 12 (fit_bandB and fit_lock_bandB in the model bench runs at commits 9ec0502 and 75c18ac). The logic's band search can end one band either side of model.lock_point, so every band within one of a ratio's lock band is run at codes 0 and 31 with the loop's ph0 load (fit_lock_bandB), and the run's points replace the map's at that band. The ring's staircase lies within 0.06 ps of a straight line at code 16 at the fit band of every corner in those runs, so two codes a band are enough. A new row can move a lock point by a band, so model.lock_point is taken again after each run, and the bench fails if a band is still missing after three runs. The loop's ph0 load is the divider's clock buffer with an inverter for its clocked fins, the out_buffer with the PHY input, and 25 µm of wire. The divider itself is left out of the DCO runs, because its switching nearly doubled their cost. The divider run puts it on the ring in place of that stand-in, and its fb and fbb carry the flop, the PFD, a line driver for the logic input, the three fbb dummies and 40 µm of wire each, as in circuits/neetick.sp. ph0 swings to vdco, so a clock from a source that swung the whole supply read the delay 2 to 6 ps short of the loop bench's fits. The ring in the divider run sits on vdco held at vref's level, 1 mV from its loaded value, because the regulator's settling wait doubled the run. Its delay lay within 0.03 ps of the same run on the regulator at every corner.

The transfer run is the bench's largest cost, three DCO cycles an event at a maximum time step of 2 ps, so the bench uses four skews (±3 and ±40 ps) at 8 phases. The curve between 3 and 40 ps is then a straight line. An earlier run with ±2, ±10 and ±100 ps at tt_0p70v_25c (commit 2956b84, before the PFD was changed) showed the line from 3 to 100 ps about 1.2 ps weak at 10 ps, and ±100 ps was dropped when events that large moved the ring too far for the transfer run to resample their arrival phases. The transfer run refuses zero skew and skews over 100 ps, and the model carries D(e) on beyond the ends by their end segments, where the PFD's slope is close to constant. The arrival transfer runs at one phase, so it has room for ±6 ps beside ±3 and ±40 ps, which resolves the slope of D(e) within σe (2.5 to 2.9 ps). Its pulsed runs fire −3 and +3 ps, then −6, +6 and −40 ps, then +40 ps, and each later event is planned on the drift that the straight line through the two measured events nearest in skew predicts (Closed loop, section 5). The first run holds the smallest pair alone, because with the UP leg doubled every event kicked the ring by about 3 ps and −6 ps fired after both landed 0.022 of a period off φ (failure note "Arrival-phase transfer events land off their phase"). The flop offset comes from the loop bench's offset search (neetick.bbpd.bisect_offsets) run on one sample with no mismatch: three rounds of four skews within ±4 ps, which end on an interval of 0.13 ps, in about 10 CPU seconds.

## 5. Model bench

The model bench runs measure_blocks, builds the parameters, runs the logic against the fitted plant and prints the figures below. Everything else it found (the parameters as Python, the lock point, the figures at each σe and the worst seed at each ratio) goes to stderr.

| Figure | Meaning |
|---|---|
| bandwidth_mhz | −3 dB bandwidth of the jitter transfer at the corner's σe, with D(e) at the loop's own arrival phase |
| peaking_db | jitter-transfer peaking at the same σe and D(e) |
| bandwidth_steepest_mhz, peaking_steepest_db | the same with D(e) of the eight-phase transfer's steepest phase (project row bandwidth_steepest_phase) |
| arrival_phase, divider_delay_ps | the loop's arrival phase, the divider delay over the period, and that delay from the divider run |
| sigma_e_ps, quantization_ps, jitter_ps | the corner's σe, the noiseless loop's in-band error and, at ss_0p665v_125c only, the random jitter estimate (Random jitter estimate, section 4) |
| lock_time_us | release of rst_n to the rise of the lock that holds, band search included, worst over 16 seeds at each of ratios 6, 7 and 8 with the corner's estimated ring walk, the worse of the fb-edge noise at its bound and at zero |
| lock_time_edge_bound_us, lock_time_edge_zero_us | the same for each fb-edge noise set alone |
| lock_time_stress_us | the same with 1.5 ps rms a cycle of ring walk and no fb-edge noise |
| track_rms_ps | rms phase error about its mean in TRACK at the reset value of GAIN, worst over 16 seeds, with the fb-edge noise at its bound |
| track_above_last_gear_pct, track_highest_gear | share of the judged TRACK cycles whose integral gear is faster than GAIN's last gear, and the smallest shift reached (Ki = 2^-shift), worst over 16 seeds, with the ring walk and no fb-edge noise |
| track_above_last_gear_half_pct, track_highest_gear_half | the same with 0.5 ps rms of fb-edge noise |
| track_above_last_gear_bound_pct, track_highest_gear_bound | the same with the fb-edge noise at its bound |
| monitor_freq_err_pct | largest difference between MON_COUNT and the count that the mean fb frequency over its own counting window gives, worst over the 105 monitor runs |
| monitor_gain_err_pct | largest difference between MON_GAIN and the count difference that the ring on transistors gives over the same 16 codes, worst over the 105 monitor runs |
| kp_up, kp_down | large-signal gain of the legs at +40 ps and −40 ps, largest over the eight phases |
| kp_up_arrival, kp_down_arrival | the same at the loop's own arrival phase |
| de_slope, de_slope_steepest | K_p(σe) at σe = 0.5 ps, the small-signal slope of D(e) near lock, at the loop's own arrival phase and at the steepest phase |
| vdco_v, vdco_3sigma_v | loaded vdco at nominal and with vref 3σ of the offset high and vdd at 0.655 V (section 8.1) |
| regulator_offset_sigma_mv | σ of vdco over 32 seeds of 10 mV delvtrand on every regulator device |
| ring_vdco_pct_per_mv, ring_vdco_3sigma_pct_per_mv | the ring's frequency change against vdco at the lock band, at both settings |
| direct_pct_per_mv, direct_3sigma_pct_per_mv | the ring's frequency change against vdd with vdco held, at both settings |
| regulated_pct_per_mv, regulated_3sigma_pct_per_mv | largest magnitude of the regulated sensitivity over the 14 ripple frequencies, at both settings |
| divider_ps_per_mv, ref_buffer_ps_per_mv, out_buffer_ps_per_mv | delay change of the fb, ref and output edges a millivolt of vdd (section 8.2) |
| supply_jitter_ps | worst rms phase error of the loop model under 10 mV of supply ripple, over both settings (section 8) |
| supply_output_jitter_ps | the same for the output edge, with the out_buffer's delay change in it |
| ripple_lol_events | largest lol count under 10 mV of ripple over every frequency, both settings and every seed (project row ripple_lol) |
| ref_spur_dbc | first reference sideband of the 3.2 GHz output from the PFD's kick at lock (section 5.4) |
| cpu_minutes | CPU time of the whole bench, simulations included |

The specification holds bandwidth_mhz from 7.5 to 12.5, peaking_db at 2 or less, lock_time_us at 3 or less, monitor_freq_err_pct at 0.05 or less and monitor_gain_err_pct at 10 or less at every corner, supply_jitter_ps is a stretch row that gates nothing, and the project row track_quiet holds track_above_last_gear_pct at 1 % or less at every corner, because the bandwidth and peaking rows are taken at the last gear. The project row bandwidth_steepest_phase holds bandwidth_steepest_mhz at 12.5 or less. The other figures have no row. The bench exits non-zero when any run, fit or lock fails, and a logic run that never holds lock, or a trace that is missing, short or holds a value that is not a number, fails the bench and leaves its figure unprinted.

### 5.1 Logic runs

The logic runs use the fitted parameters of the corner, with the plant's period_jitter_s and white jitter_s as listed. Walk is the ring's walk a reference cycle from the random jitter estimate, and edge the root sum of squares of its fb-edge bounds (0.375 and 2.005 ps at ss_0p665v_125c from the bench's own estimate in the run at commit 75c18ac, 0.230 and 1.735 ps at tt_0p70v_25c and 0.174 and 1.534 ps at ff_0p735v_m40c as recorded). They are listed below, and every run is made in one Icarus session (neetick.logic_loop.run_cases), because a session costs about 10 s to start.

| Runs | Ratios | Seeds | Period jitter (ps rms a cycle) | fb-edge jitter (ps rms) | Start | End |
|---|---|---|---|---|---|---|
| lock_bound_ratioN_seedS | 6, 7, 8 | 1 to 16 | walk | edge | reset, band search | 256 cycles of held lock, or 4000 cycles |
| lock_zero_ratioN_seedS | 6, 7, 8 | 1 to 16 | walk | 0 | reset, band search | 256 cycles of held lock, or 4000 cycles |
| stress_ratioN_seedS | 6, 7, 8 | 1 to 16 | 1.5 | 0 | reset, band search | 256 cycles of held lock, or 4000 cycles |
| track_zero_seedS, track_half_seedS, track_bound_seedS | 8 | 1 to 16 | walk | 0, 0.5 and edge | PRESET into TRACK at the lock point, GAIN at reset | 2048 cycles |
| monitor_ratioN_fractionF | 6, 7, 8 | 1 | 0 | 0 | reset, band search, target at 0.03, 0.5 or 0.97 of a code above the whole code below model.lock_point | 256 cycles of held lock after the counts, or 20000 cycles |
| monitor_bound_ratioN_seedS | 6, 7, 8 | 1 to 16 | walk | edge | as monitor_ratioN_fractionF, at fraction 0.03, 0.5 or 0.97 for S − 1 modulo 3 equal to 0, 1 or 2 | 256 cycles of held lock after the counts, or 20000 cycles |
| monitor_zero_ratioN_seedS | 6, 7, 8 | 1 to 16 | walk | 0 | as monitor_bound_ratioN_seedS | 256 cycles of held lock after the counts, or 20000 cycles |

The lock time of a run is held_lock_us, the first cycle of the lock that stays high for 256 cycles to the end of the trace, times 2.5 ns. A lock that rises and falls again does not count, and a run that ends without a held lock raises LogicLoopError. The bench takes the worst seed at each ratio and then the worst ratio (neetick.logic_loop.worst), and prints the cycles that the worst seed of each ratio spent in each state on stderr. The edge blocks' noise is a bound, so the lock time must hold with it at zero as well, where nothing but the ring's walk breaks up the modulator's rests.

The TRACK runs write PRESET with the band of model.lock_point at ratio 8, the integer part of its real code and the remainder as a 14-bit fraction. GAIN keeps its reset value, whose last gear is shift 12 (2^-12 code a cycle). The first 1024 cycles hold the entry from the divider's release and the phase capture, so only the last 1024 cycles are judged. track_rms_ps (neetick.logic_loop.track_rms_ps) is the rms of error_ps about its mean over those cycles. The mean is the static phase error, mostly the flop's decision offset (−1.2 to −1.5 ps over the seeds at tt), which the static phase error row and its budget already carry, and the bang-bang gain depends on the spread about the point where the loop settles. The rms about the mean is therefore the σe of section 2. track_above_last_gear_pct (neetick.logic_loop.above_gear_pct) counts the judged cycles whose STATUS[15:12] is below 12, and track_highest_gear (neetick.logic_loop.highest_gear_shift) is the smallest STATUS[15:12] among them. A return to ACQUIRE after lol restarts at the first gear, so it counts as well. Neither figure reads how the logic chooses its gear.

### 5.2 Bandwidth bench

The bandwidth bench (signoff bench bandwidth, `PYTHONPATH=. python3 benches/model.py --fits`) makes only the runs that the jitter transfer needs. These are fit_map, fit_bandB, the divider run and the arrival transfer, with the decks, method and step of the model bench (neetick.fit.measure_gain_blocks). The eight-phase transfer, the lock band runs, the flop search, the jitter estimate, the supply runs and the logic runs are left out. The parameters then keep the model's default flop offset, which the transfer does not use, so they must not be taken for anything that times the flop. σe is the corner's recorded value in neetick.jitter at every corner. At ss_0p665v_125c that is the model bench's own estimate at commit 9db2432, typed in, while the model bench itself estimates σe anew there. The bench prints bandwidth_mhz, peaking_db, kp_up, kp_down, de_slope, arrival_phase, divider_delay_ps and cpu_minutes, every one at the loop's own arrival phase.

The project row fitted_bandwidth holds the bench's bandwidth_mhz from 7.5 to 12.5 MHz, the limits of the specification's bandwidth row, at ff_0p735v_m40c alone. At the loop's own phase the bandwidth is lowest there, so the lower limit binds there, and one corner keeps the fault's reruns to one run of the bench. The specification's bandwidth row still holds every corner through the model bench. The planted fault fault-up-leg-fins, which doubles the UP leg's fins in every stage, is aimed at this row, because the model bench costs 28 to 34 CPU minutes a corner and a fault reruns its bench at every corner that its row holds.

In `.ci/run` at commit 68d98e8 the bench read 7.689 MHz at ff_0p735v_m40c in 8.55 CPU minutes, against the model bench's 7.686 MHz there. Under the fault its rerun in the same run read 13.66 MHz in 7.97 CPU minutes, and the row failed as it must. The fault also takes kp_down at the loop's phase, the gain at −40 ps, to 0.006 (kp_up 0.328).

The bench was also run at the crossings of supply and temperature of `make crossings` (Margins, section 3.4).

### 5.3 Monitor runs

The monitor runs are made in an Icarus session of their own, with registers at their reset values (MON_TARGET 4096, MON_TOL 2, MON_CODE 8). Each run starts from reset with period_scale set so that the target lies at a fraction of a code in the lock band of model.lock_point. It requests the monitor once lock has held 256 cycles and reads MON_COUNT and MON_GAIN when STATUS shows the counts done. Nine runs carry no noise. The other 96 carry the ring's walk of the lock-time runs, with the fb-edge noise at its bound or at zero, over seeds 1 to 16 at each ratio (section 5.1). Each figure is the worst over all 105 runs.

The frequency reading is judged against the mean fb frequency over its own counting window, taken from the fb rise times, as a count over 4096 reference cycles. The window starts 8 cycles after the state trace first shows MONITOR after the request, and a run whose sequencer leaves MONITOR before the window ends fails the bench (neetick.monitor.frequency_window). The locked stretch before the request is not used, because pfd_en is low in MONITOR. The ring then runs at the frozen code without the proportional kick that it carries in lock, and the mean frequency of the 256 locked cycles before the request lies up to 1.03 counts from that of the window (section 7.2).

The gain reading is judged against one transistor run of the ring (neetick.fit.dco_run, trap at 2 ps with the loop's ph0 load, as the fits) at codes 8 and 24 of every band that the runs locked at. The count difference that those periods give at the run's ratio, with the periods scaled by the run's period_scale as the plant's are, is the expected MON_GAIN. The plant's staircase at those bands also comes from the ring on transistors, but from other codes (0 and 31 in fit_lock_bandB, or 0, 16 and 31 at the fit band, section 4). The row therefore judges the monitor's counting and its drive of codes 8 and 24, together with the straight line that the plant draws between its own ring points, against the ring's step at codes 8 and 24 of that band. The readers are neetick/monitor.py, and a reading that is missing, is not a 16-bit word, or lies more than 50 % from its expected value fails the bench with no figure.

### 5.4 Reference spur

In lock the PFD still fires a pair of reset pulses every reference cycle, and the proportional legs leave a small shift on the ring each time. The shift is read from the bench's own eight-phase transfer (section 4) at zero skew and at the flop offset, where the model holds the loop, each interpolated between the −3 and +3 ps events. The largest of these 16 values in size is the kick (neetick.spur.lock_kick_s). The reset pulse pair and any difference between the UP and DN legs are both in it.

The ring integrates each kick into a step of phase, and the integral path holds the mean phase by pulling the frequency back over the rest of the cycle. The output therefore carries a sawtooth of phase whose step is the kick, whatever the loop's gains. Its fundamental at 400 MHz has an amplitude of kick/π in time, and the first sideband of the 3.2 GHz carrier lies 20·log10(3.2 GHz × kick) below it (neetick.spur.sideband_dbc), −49.9 dBc for a kick of 1 ps. The closed form reads up to 0.1 dB above an FFT of the sawtooth-modulated carrier for kicks up to 3 ps (tests/test_spur.py). The bench prints the level as ref_spur_dbc and the kick on stderr. The specification's stretch row holds it at −35 dBc or less, and gates nothing.

## 6. Lock time and tracking

The figures below come from the logic on Icarus driving the model fitted at each corner, printed by the model bench in the runs of section 7 (model fitted to schematic runs). The logic raises its TRACK gear only on two one-sided windows of one sign and sets lock on any TRACK window that is not one-sided (Logic record, section 4). The ring's walk and the edge bound are those of section 5.1.

| Corner | lock_time_us | lock_time_edge_bound_us, lock_time_edge_zero_us, lock_time_stress_us | track_rms_ps | track_above_last_gear_pct (zero, 0.5 ps, bound) |
|---|---:|---|---:|---|
| tt_0p70v_25c | 2.588 | 2.588, 2.588, 2.668 | 2.76 | 0, 0, 0 |
| ss_0p665v_125c | 2.348 | 2.268, 2.348, 2.588 | 3.00 | 0, 0, 0 |
| ff_0p735v_m40c | 2.268 | 2.268, 2.268, 2.428 | 2.68 | 0, 0, 0 |

lock_time is met at every corner, with a margin of 0.41 µs at tt, 0.65 µs at ss and 0.73 µs at ff. The worst run at tt is ratio 7, seed 1, with the fb-edge noise at its bound and at zero alike, which spent 288 cycles in ACQUIRE. No quiet TRACK run left the last gear with the edge noise at zero, at 0.5 ps or at its bound, so the project row track_quiet reads 0 % at every corner. Lock rises on the first window in TRACK, so the spread of the lock time lies in the recount of FINE_PRESET and the windows of ACQUIRE. The cycles that the worst seed of each ratio spent in each state are listed in the logic record (section 11.4) for the model bench at commit 43ccaea, which ran the same logic.

## 7. Results

The figures below come from the model bench in `.ci/run` on a clean clone at commit 68d98e8, one run a corner, with the model fitted to schematic runs and the logic in Icarus. Every row of the bench is met at every corner where it is judged, and the two stretch rows are printed. The leg gains and the kick at lock are given in the closed-loop record (section 10). Doubled wires were not run.

| Figure | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c | Limit |
|---|---:|---:|---:|---|
| divider_delay_ps | 67.87 | 95.35 | 49.95 | |
| arrival_phase | 0.217 | 0.305 | 0.160 | |
| bandwidth_mhz | 8.641 | 8.874 | 7.686 | 7.5 to 12.5 |
| peaking_db | 0.227 | 0.186 | 0.293 | at most 2 |
| bandwidth_steepest_mhz | 9.874 | 8.676 | 10.13 | at most 12.5 (project row bandwidth_steepest_phase) |
| peaking_steepest_db | 0.179 | 0.193 | 0.179 | |
| sigma_e_ps | 2.582 (recorded) | 2.897 | 2.516 (recorded) | |
| lock_time_us | 2.588 | 2.348 | 2.268 | at most 3 |
| track_above_last_gear_pct | 0 | 0 | 0 | at most 1 (project row track_quiet) |
| jitter_ps (estimate) | | 2.107 | | at most 5, at ss |
| regulator_jitter_ps (estimate) | | 0.332 | | |
| monitor_freq_err_pct | 0.0241 | 0.0242 | 0.0203 | at most 0.05 |
| monitor_gain_err_pct | 1.13 | 1.34 | 0.62 | at most 10 |
| ref_spur_dbc | −53.84 | −56.60 | −58.36 | at most −35 (stretch) |
| supply_jitter_ps (estimate) | 9.74 | 13.32 | 10.16 | none (stretch) |
| ripple_lol_events | 0 | 0 | 0 | at most 0 (project row ripple_lol) |
| cpu_minutes | 28.03 | 33.92 | 29.37 | |

The bandwidth at the loop's own phase is least at ff, 0.19 MHz inside the limit, where the slope of D(e) at the loop's phase falls furthest below the steepest phase's (0.108 against 0.149). At ss the steepest phase reads 0.20 MHz below the loop's own (section 3).

The lock point of ratio 8, where the bandwidth, peaking, TRACK and supply ripple figures are taken, lies at band 8, code 10.74 at tt, band 2, code 13.54 at ss and band 14, code 11.73 at ff. At tt and ff it lies one band below the fit band for 3.2 GHz (bands 9 and 15), on the ring's own rows of fit_lock_bandB (section 4). The arrival transfer is made at the fit band and whole code (band 9, code 22 at tt, band 3, code 27 at ss and band 15, code 22 at ff), where the period is within half a code step of 312.5 ps.

### 7.1 Integration method and CPU time

The model bench took 91.32 CPU minutes over the three corners in that run, against its share of 22, with eight benches on the machine's eight cores at once for most of it. The parts are listed below.

| Part | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---:|---:|---:|
| block fits (section 4) | 19.93 | 21.05 | 20.99 |
| regulated supply runs (section 8.1) | 0.96 | 0.88 | 0.91 |
| jitter estimate with the regulator's noise run | | 4.69 | |
| edge delay runs (section 8.2) | 0.25 | 0.26 | 0.24 |
| supply ripple runs (section 8.3) | 0.75 | 0.73 | 0.71 |
| logic runs | 0.79 | 0.79 | 0.82 |
| monitor runs with their ring runs (Icarus alone) | 5.32 (3.86) | 5.51 (3.92) | 5.67 (3.77) |
| whole bench | 28.03 | 33.92 | 29.37 |

The block fits are most of the bench. Every DCO and transfer run among them but the divider run holds the regulator and waits 3 to 6 ns for vdco after run rises, the lock band runs add 16 to 20 ring points a corner, and the divider run and the arrival transfer, added for the bandwidth and peaking rows, cost about 1.5 and 4 CPU minutes of them. Every DCO and transfer run takes trap at 2 ps and none falls back to another method, because gear read the ring's periods about 0.6 ps long and put the fitted code at ff about 0.7 code high (failure note "Time step collapse in the band run"). Both transfers take the loop bench's reltol of 1e-3, because with the header's 1e-4 the ff transfer with doubled wires collapsed its time step (failure note "Model bench's PFD transfer collapses at ff with doubled wires").

### 7.2 Monitor

The monitor figures of section 7 are each the worst of the 105 runs of section 5.3. The worst run of each figure is listed below with the largest difference between the count over the window and the count over the 256 locked cycles before the request, over the seeded runs.

| Corner | Worst frequency run | Worst gain run | Window against held count (counts) | Monitor CPU minutes (Icarus) |
|---|---|---|---:|---:|
| tt_0p70v_25c | monitor_zero_ratio6_seed15, 0.0241 % | monitor_ratio6_fraction0.50, 1.13 % | 1.03 | 5.32 (3.86) |
| ss_0p665v_125c | monitor_ratio7_fraction0.50, 0.0242 % | monitor_ratio7_fraction0.50, 1.34 % | 0.46 | 5.51 (3.92) |
| ff_0p735v_m40c | monitor_zero_ratio6_seed8, 0.0203 % | monitor_ratio6_fraction0.03, 0.62 % | 0.47 | 5.67 (3.77) |

Every frequency reading lay within one count of the count over its window, which is the counter's own resolution of 0.024 %, with the ring's walk and the fb-edge noise as with none. The loop returned to ACQUIRE after the counts and locked again in every run. At tt the frozen code runs up to 1.03 counts (0.025 %) away from the locked frequency before the request, and a reading judged against the locked stretch would carry that offset of the ring as an error of the monitor.

The noiseless runs locked at the bands listed below, and every one of those bands holds ring rows in the plant. MON_GAIN read within 2.3 counts of the ring's own difference at codes 8 and 24 at every ratio and corner.

| Corner | Ratio 6: band, MON_GAIN read, from the ring | Ratio 7 | Ratio 8 |
|---|---|---|---|
| tt_0p70v_25c | 20, 179 to 180, 180.82 to 181.29 | 14, 172 to 173, 172.65 to 173.08 | 9, 170 to 171, 170.64 to 171.06 |
| ss_0p665v_125c | 12, 175 to 177, 176.27 to 176.71 | 6, 170 to 172, 172.09 to 172.51 | 2, 165 to 166, 165.23 to 165.62 |
| ff_0p735v_m40c | 27 and 28, 179 to 182, 179.23 to 183.14 | 21, 177, 177.21 to 177.66 | 15, 174, 173.61 to 174.04 |

## 8. Supply ripple

The ring runs on vdco from the regulator, while its code, band, leg and run lines, the divider, the reference buffer and the output buffer stay on vdd. Ripple on vdd therefore reaches the ring's frequency through the regulator, as the ring's gain against vdco K_v times the regulator's vdd-to-vdco transfer H(f), and through the switch gates of the vdd-level lines as the direct path K_d. The regulated sensitivity

S(f) = K_v·H(f) + K_d

is complex, in percent a millivolt of vdd, and it moves the DCO period in the loop model. The blocks on vdd move the edges that they time. A change of the divider's delay moves fb at the flop and the PFD, a change of the reference buffer's moves ref there, and a change of the output buffer's moves the output edge, which is outside the loop.

### 8.1 Regulated sensitivity

The bench takes S(f) at its own lock band and whole code through neetick.regulator, at two settings. Nominal has vref at 0.570 V and vdd at the corner's supply. The raised setting puts vref 3σ of vdco's offset high with vdd at 0.655 V, the least headroom of the pass device. σ comes from .op runs of the regulator at the nominal load over seeds 1 to 32, every device with its own normal draw of delvtrand at 10 mV σ. At each setting the runs are listed below, and the raised setting's runs take a copy of the corner header with vdd at 0.655 V.

| Run | Gives |
|---|---|
| ring_load | the ring's mean current and its slope against vdco, and K_v, from two ring runs with vdco held 10 mV either side of vref's level |
| loaded_vdco | vdco from .op with that load in place of the ring |
| direct_path_pct_per_mv | K_d from two ring runs at vdd less and plus 10 mV with vdco held at the loaded level |
| supply_transfer | H(f) from .ac of the regulator with the ring's load, at the 14 ripple frequencies |
| offset_sigma_v | σ of vdco, nominal setting only |

The ring's load and K_v are taken with vdco held at vref's level, which lies within a few millivolts of the loaded level. The lock band and code of the nominal fits serve the raised setting as well, where the ring runs about 2 % faster.

### 8.2 Edge delays

One deck holds the divider, the reference buffer and the output buffer twice each, one copy on the corner's vdd less 10 mV and one on vdd plus 10 mV, each driven from the same input and loaded as in its block testbench (two 2-fin inverters on fb and one on fbb, the 20 fF PHY input on the output, the 8, 2 and 2-fin inverters and 3 fF on ref). The divider and output buffer take ph0 as a 3.2 GHz pulse through 400 Ω with 40 ps ramps, swinging to the loaded vdco as the ring does, and the reference buffer takes the 400 MHz reference from 50 Ω with 100 ps edges at the corner's vdd. Each delay is read at half the copy's own supply, because the blocks that take its edge share that supply, and the sensitivity is the change over the 20 mV. The output buffer's figure is that of its rising or falling edge, whichever moves more. The deck runs trap at 1 ps.

### 8.3 Closed-loop runs

The bench runs neetick.model.run_loop in TRACK at GAIN's reset gears (last gear 2^-12, first gear 2^-4) from the lock point at divide by 8. The ring's period is scaled every reference cycle by the mean over that cycle of |S|·sin(ωt + arg S) (neetick.ripple.period_scales), and the error at each reference edge is moved by (k_div − k_ref)·v, where v is the ripple at that edge and k_div and k_ref are the divider's and reference buffer's delay sensitivities (the plant's error_offset_s). The output edge's error is the ring's own error against the reference, e − (k_div − k_ref)·v, plus k_out·v. A run lasts 5000 cycles and the last 4000 are judged, which hold a whole number of periods at each of the 14 ripple frequencies from 0.1 to 100 MHz.

Each frequency, amplitude (1 and 10 mV) and setting gets 17 runs. One is noiseless, and seeds 1 to 16 carry the corner's ring walk and its fb-edge noise at the bound, those of the logic runs (section 5.1). The worst rms of the 17 is taken, with the largest peak, output rms and lol count among them, and lol events are counted within the judged cycles only. The figures are listed below. The bench prints every frequency's figures at both amplitudes and settings on stderr.

| Figure | Meaning |
|---|---|
| supply_jitter_ps | worst rms error at the flop under 10 mV over every frequency and both settings (stretch row supply_jitter) |
| supply_output_jitter_ps | the same for the output edge |
| ripple_lol_events | largest lol count under 10 mV over every frequency, both settings and every seed (project row ripple_lol, at most 0 at every corner) |

The figures are estimates from the loop model fitted to schematic runs, not transistor runs. The linear jitter transfer of section 2 is not used for them, because that transfer holds the flop at σe and the gear at the last one, while 10 mV of ripple on the bare ring took the error about a hundred σe from lock (Design review, DR29).

### 8.4 Results

The regulated supply figures are listed below from the model bench runs at commit 9ec0502 at tt and ff and 75c18ac at ss. The regulator runs are schematic runs, and the jitter figures are estimates from the loop model fitted to schematic runs, not transistor runs.

| Figure | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---|---|---|
| lock band, whole code | 8, 12 | 2, 14 | 14, 14 |
| vdco_v, vdco_3sigma_v (V) | 0.56988, 0.58086 | 0.57020, 0.58176 | 0.56975, 0.58070 |
| regulator_offset_sigma_mv | 3.839 | 4.020 | 3.910 |
| ring_vdco_pct_per_mv, at + 3σ | 0.2423, 0.2298 | 0.2175, 0.2073 | 0.2380, 0.2236 |
| direct_pct_per_mv, at + 3σ | 0.00146, 0.00183 | 0.00239, 0.00255 | 0.00105, 0.00169 |
| regulated_pct_per_mv, at + 3σ | 0.00291, 0.00628 | 0.00552, 0.00828 | 0.00223, 0.00702 |
| divider_ps_per_mv | −0.0279 | −0.0510 | −0.0070 |
| ref_buffer_ps_per_mv | +0.0321 | +0.0284 | +0.0373 |
| out_buffer_ps_per_mv | −0.0763 | −0.0936 | −0.0641 |
| supply_jitter_ps | 9.28 | 12.16 | 9.84 |
| supply_output_jitter_ps | 9.38 | 12.25 | 9.96 |
| ripple_lol_events | 0 | 0 | 0 |

The magnitude of the regulated sensitivity is 0.0021 to 0.0083 %/mV over the corners, settings and ripple frequencies. It is flat to within 0.5% up to 20 MHz and rises by up to 8% at 100 MHz at nominal vref. The ripple runs at 10 mV gave the figures below at each frequency, as peak error (ps), rms error (ps) and lol events in the 4000 judged cycles, each the worst of the 17 runs.

| Ripple (MHz) | tt, nominal | tt, + 3σ | ss, nominal | ss, + 3σ | ff, nominal | ff, + 3σ |
|---:|---|---|---|---|---|---|
| 0.1 | 11, 2.8, 0 | 12, 3.2, 0 | 13, 3.4, 0 | 16, 3.5, 0 | 10, 2.7, 0 | 11, 3.0, 0 |
| 0.2 | 12, 2.9, 0 | 14, 3.5, 0 | 15, 3.7, 0 | 14, 4.0, 0 | 10, 2.9, 0 | 14, 3.4, 0 |
| 0.5 | 16, 3.7, 0 | 20, 5.5, 0 | 19, 5.6, 0 | 25, 6.9, 0 | 11, 3.3, 0 | 18, 5.7, 0 |
| 0.8 | 15, 4.3, 0 | 27, 7.1, 0 | 28, 7.0, 0 | 36, 8.6, 0 | 14, 3.6, 0 | 25, 7.2, 0 |
| 1 | 17, 4.5, 0 | 28, 7.1, 0 | 29, 7.4, 0 | 36, 9.1, 0 | 13, 3.7, 0 | 28, 7.9, 0 |
| 1.6 | 18, 4.8, 0 | 30, 8.0, 0 | 28, 7.8, 0 | 39, 10.9, 0 | 14, 3.9, 0 | 28, 9.1, 0 |
| 2 | 16, 4.6, 0 | 28, 8.3, 0 | 27, 8.2, 0 | 42, 10.5, 0 | 13, 3.7, 0 | 28, 8.2, 0 |
| 3.2 | 14, 4.2, 0 | 25, 9.3, 0 | 23, 8.5, 0 | 33, 12.2, 0 | 13, 3.5, 0 | 24, 9.8, 0 |
| 5 | 13, 4.0, 0 | 19, 7.8, 0 | 20, 7.4, 0 | 24, 10.7, 0 | 12, 3.4, 0 | 19, 8.5, 0 |
| 8 | 13, 3.6, 0 | 19, 6.8, 0 | 18, 6.3, 0 | 24, 9.1, 0 | 11, 3.1, 0 | 18, 7.4, 0 |
| 10 | 13, 3.5, 0 | 16, 6.2, 0 | 18, 5.8, 0 | 21, 8.2, 0 | 11, 3.0, 0 | 17, 6.7, 0 |
| 20 | 12, 2.9, 0 | 13, 4.3, 0 | 15, 4.1, 0 | 17, 5.4, 0 | 11, 2.7, 0 | 14, 4.6, 0 |
| 50 | 12, 2.6, 0 | 11, 2.9, 0 | 12, 3.1, 0 | 13, 3.4, 0 | 9, 2.5, 0 | 10, 2.9, 0 |
| 100 | 10, 2.5, 0 | 13, 2.6, 0 | 12, 2.8, 0 | 12, 2.9, 0 | 9, 2.4, 0 | 9, 2.5, 0 |

The same runs at 1 mV are listed below in the same form.

| Ripple (MHz) | tt, nominal | tt, + 3σ | ss, nominal | ss, + 3σ | ff, nominal | ff, + 3σ |
|---:|---|---|---|---|---|---|
| 0.1 | 10, 2.5, 0 | 12, 2.5, 0 | 13, 2.7, 0 | 12, 2.8, 0 | 9, 2.4, 0 | 9, 2.4, 0 |
| 0.2 | 10, 2.5, 0 | 11, 2.5, 0 | 12, 2.8, 0 | 12, 2.9, 0 | 9, 2.4, 0 | 9, 2.5, 0 |
| 0.5 | 10, 2.5, 0 | 11, 2.6, 0 | 11, 2.8, 0 | 12, 2.9, 0 | 10, 2.4, 0 | 10, 2.5, 0 |
| 0.8 | 11, 2.5, 0 | 11, 2.6, 0 | 12, 2.8, 0 | 13, 3.0, 0 | 9, 2.4, 0 | 9, 2.5, 0 |
| 1 | 10, 2.5, 0 | 11, 2.6, 0 | 12, 2.8, 0 | 12, 2.9, 0 | 9, 2.4, 0 | 10, 2.5, 0 |
| 1.6 | 10, 2.5, 0 | 11, 2.6, 0 | 12, 2.9, 0 | 13, 3.0, 0 | 9, 2.4, 0 | 10, 2.5, 0 |
| 2 | 11, 2.5, 0 | 11, 2.6, 0 | 14, 2.8, 0 | 13, 2.9, 0 | 9, 2.4, 0 | 10, 2.6, 0 |
| 3.2 | 11, 2.5, 0 | 9, 2.6, 0 | 11, 2.8, 0 | 12, 2.9, 0 | 10, 2.4, 0 | 9, 2.5, 0 |
| 5 | 9, 2.5, 0 | 10, 2.6, 0 | 13, 2.8, 0 | 11, 2.9, 0 | 10, 2.4, 0 | 10, 2.5, 0 |
| 8 | 10, 2.5, 0 | 12, 2.5, 0 | 12, 2.8, 0 | 11, 2.9, 0 | 9, 2.4, 0 | 10, 2.5, 0 |
| 10 | 10, 2.5, 0 | 10, 2.5, 0 | 13, 2.8, 0 | 12, 2.8, 0 | 9, 2.4, 0 | 10, 2.5, 0 |
| 20 | 10, 2.4, 0 | 10, 2.5, 0 | 13, 2.7, 0 | 12, 2.8, 0 | 9, 2.4, 0 | 10, 2.4, 0 |
| 50 | 11, 2.5, 0 | 11, 2.5, 0 | 12, 2.7, 0 | 11, 2.7, 0 | 9, 2.4, 0 | 9, 2.4, 0 |
| 100 | 10, 2.4, 0 | 10, 2.5, 0 | 11, 2.7, 0 | 11, 2.7, 0 | 9, 2.4, 0 | 9, 2.4, 0 |

No run at 10 mV or 1 mV set lol at any frequency, corner or setting, so ripple_lol reads 0 events at every corner. Under 10 mV the error is largest at + 3σ with vdd at 0.655 V, 9.3 to 12.2 ps rms at 3.2 MHz, which is 3.6 to 4.6 times σe. At nominal vref it peaks at 4.8, 8.5 and 3.9 ps rms at tt, ss and ff, near 1.6 to 3.2 MHz. Under 1 mV the rms stays between 2.4 and 3.0 ps at every frequency, close to σe. The output edge's rms lies within 0.12 ps of the error at the flop, because the out_buffer moves the output edge by under 0.1 ps a millivolt. The supply ripple runs cost 0.60 to 0.64 CPU minutes a corner, and the regulated supply runs 0.67 to 0.77.

Before the regulator the ring ran on vdd at 0.10 to 0.15 %/mV, and in the model bench at 5bf1e96 10 mV of ripple set lol from 0.5 to 2 MHz at every corner, with supply_jitter_ps of 174.3 to 356.5 ps.

## 9. Open items

- The eight-phase transfer is fitted from four skews (section 4), and its steepest phase reads below the loop's own at ss, where it misses the bend of D(e) beyond 3 ps.
- The plant of the logic, monitor and ripple runs, the jitter estimate and the reference spur take D(e) of the steepest phase, not the loop's own arrival phase, whose slope near lock is 0.003 to 0.041 less (section 7). The bandwidth and peaking rows alone take the loop's own phase.
- The noise of tt_0p70v_25c and ff_0p735v_m40c is typed in from recorded estimates (Random jitter estimate, section 3), and is not recomputed when the blocks change. The bandwidth bench takes the recorded noise at every corner, ss_0p665v_125c included.
- The closed-loop plant does not carry the in-cycle coupling of section 1.1, so lock-time runs whose errors pass d + t_leg see the plain map.
- The model bench takes 91.32 CPU minutes over the three corners against its share of 22 (section 7.1).
- The plant's staircase and the monitor's gain reference both come from the ring on transistors at the same bands, at codes 0 and 31 and at codes 8 and 24 (section 5.3), so monitor_gain_err_pct does not judge the ring's step against any other source.
