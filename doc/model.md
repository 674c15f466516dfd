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

t_leg is read from the comparison's transfer runs, as the delay from ref at the PFD pin to the rise of UP at the legs, averaged over the events with fb late. It was 44.3, 64.0 and 32.2 ps at tt, ss and ff with wire_scale 1, and 58.4, 88.7 and 39.8 ps with wire_scale 2 (loop bench at commits a034fb8 and e95362b, schematic). The closed-loop plant (class Plant) keeps the plain map. Its limit cycle stays within about ±10 ps, far inside d + t_leg, but the errors of an acquisition can reach further, and the lock-time runs do not carry the coupling yet.

tests/test_model.py holds the cases of the step map. A pulse longer than d decays at 1/(1 + k), one within d at 1 − k, a −150 ps step keeps 1 − k, a long pulse crosses from the coupled map into the plain one, t_leg holds the coupling off, and kicks add to the phase of their own cycle.

## 2. Jitter transfer

The linear model runs at the reference rate. The proportional path acts within the cycle with the gain K_p(σe) = E[D(e)·e]/σe², taken over a Gaussian error of σe rms, which is the mean slope of D over the error's spread. The flop is linearised as sqrt(2/π)/σe, and the integral path moves the divided period by N·ΔT per code, where ΔT is the period step of one fine code at the lock point. The open loop and the jitter transfer are

L(z) = z⁻¹/(1 − z⁻¹) · (K_p(σe) + N·ΔT·Ki·sqrt(2/π)/σe · z⁻²/(1 − z⁻¹)),    H(z) = L/(1 + L),

with Ki = 2^-12, the tracking gear. bandwidth_mhz is the −3 dB frequency of H, and peaking_db its largest gain over the DC gain. Both are taken at the corner's σe from the random jitter estimate (Random jitter estimate, section 1.5). The bench still lists both figures over σe from 0.5 to 3 ps in 11 steps on stderr.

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
| fit_supply_low, fit_supply_high | the DCO at the lock band and integer code with the loop's ph0 load, the whole deck at the corner's supply less and plus 10 mV | the header sets vdd once to the corner's supply, and both frequencies are finite and positive |

Each run takes the integration method and maximum step below, and none falls back to another method. A run whose time step collapses, or a transfer run that reports another method, raises FitError, so the bench fails and prints no figure (failure note "Time step collapse in the band run").

| Run | Method | Maximum step |
|---|---|---|
| fit_map, fit_bandB, fit_supply_low, fit_supply_high | trap | 2 ps, as the loop bench's fits |
| divider | trap | 4 ps |
| transfer | trap | 2 ps, as the loop bench's comparison |
| flop | trap, chgtol 1e-16 C | 5 ps, as the loop bench's search |

The ring's period is the product of a band term (the node capacitance) and a code term (the stage resistance). The map therefore takes the staircase of the 3.2 GHz band, scales it by each band's code-16 period, and scales every band by the ratio of the loop's load to the inverter load at that band. The loop's ph0 load is the divider's clock buffer with an inverter for its clocked fins, the out_buffer with the PHY input, and 25 µm of wire. The divider itself is left out of the DCO runs, because its switching nearly doubled their cost. fb and fbb in the divider deck carry the flop, the PFD, a line driver for the logic input, the three fbb dummies and 40 µm of wire each, as in circuits/neetick.sp.

The transfer run is the bench's largest cost, three DCO cycles an event at a maximum time step of 2 ps, so the bench uses four skews (±3 and ±40 ps) at 8 phases. The curve between 3 and 40 ps is then a straight line. An earlier run with ±2, ±10 and ±100 ps at tt_0p70v_25c (commit 2956b84, before the PFD was changed) showed the line from 3 to 100 ps about 1.2 ps weak at 10 ps, and ±100 ps was dropped when events that large moved the ring too far for the transfer run to resample their arrival phases. The transfer run refuses zero skew and skews over 100 ps, and the model carries D(e) on beyond the ends by their end segments, where the PFD's slope is close to constant. The flop offset comes from the loop bench's offset search (neetick.bbpd.bisect_offsets) run on one sample with no mismatch: three rounds of four skews within ±4 ps, which end on an interval of 0.13 ps, in about 10 CPU seconds. At tt_0p70v_25c it gave −1.50 ps (signoff sim at commit 96cb651, schematic), against the −1.30 ps of the bbpd bench's sweep that the bench used to take as typed in.

## 5. Model bench

The model bench runs measure_blocks, builds the parameters, runs the logic against the fitted plant and prints the figures below. Everything else it found (the parameters as Python, the lock point, the figures at each σe and the worst seed at each ratio) goes to stderr.

| Figure | Meaning |
|---|---|
| bandwidth_mhz | −3 dB bandwidth of the jitter transfer at the corner's σe |
| peaking_db | jitter-transfer peaking at the same σe |
| sigma_e_ps, quantization_ps, jitter_ps | the corner's σe, the noiseless loop's in-band error and, at ss_0p665v_125c only, the random jitter estimate (Random jitter estimate, section 4) |
| lock_time_us | release of rst_n to the rise of the lock that holds, band search included, worst over 16 seeds at each of ratios 6, 7 and 8 with the corner's estimated ring walk, the worse of the fb-edge noise at its bound and at zero |
| lock_time_edge_bound_us, lock_time_edge_zero_us | the same for each fb-edge noise set alone |
| lock_time_stress_us | the same with 1.5 ps rms a cycle of ring walk and no fb-edge noise |
| track_rms_ps | rms phase error about its mean in TRACK at the reset value of GAIN, worst over 16 seeds, with the fb-edge noise at its bound |
| track_above_last_gear_pct, track_highest_gear | share of the judged TRACK cycles whose integral gear is faster than GAIN's last gear, and the smallest shift reached (Ki = 2^-shift), worst over 16 seeds, with the ring walk and no fb-edge noise |
| track_above_last_gear_half_pct, track_highest_gear_half | the same with 0.5 ps rms of fb-edge noise |
| track_above_last_gear_bound_pct, track_highest_gear_bound | the same with the fb-edge noise at its bound |
| monitor_freq_err_pct | largest difference between MON_COUNT and the count that the mean fb frequency held before the request would give, worst over ratios and fractions |
| monitor_gain_err_pct | largest difference between MON_GAIN and the count difference that the ring on transistors gives over the same 16 codes, worst over ratios and fractions |
| kp_up, kp_down | large-signal gain of the legs at +40 ps and −40 ps, worst phase |
| de_slope | K_p(σe) at σe = 0.5 ps, the small-signal slope of D(e) near lock |
| supply_pct_per_mv | the ring's frequency change with its supply at the lock band (section 8) |
| supply_jitter_ps | worst rms phase error of the loop model under 10 mV of supply ripple (section 8) |
| ref_spur_dbc | first reference sideband of the 3.2 GHz output from the PFD's kick at lock (section 5.4) |
| cpu_minutes | CPU time of the whole bench, simulations included |

The specification holds bandwidth_mhz from 7.5 to 12.5, peaking_db at 2 or less, lock_time_us at 3 or less, monitor_freq_err_pct at 0.05 or less and monitor_gain_err_pct at 10 or less at every corner, supply_jitter_ps is a stretch row that gates nothing, and the project row track_quiet holds track_above_last_gear_pct at 1 % or less at every corner, because the bandwidth and peaking rows are taken at the last gear. The other figures have no row. The bench exits non-zero when any run, fit or lock fails, and a logic run that never holds lock, or a trace that is missing, short or holds a value that is not a number, fails the bench and leaves its figure unprinted.

### 5.1 Logic runs

The logic runs use the fitted parameters of the corner, with the plant's period_jitter_s and white jitter_s as listed. Walk is the ring's walk a reference cycle from the random jitter estimate, and edge the root sum of squares of its fb-edge bounds (0.307 and 2.005 ps at ss_0p665v_125c, 0.225 and 1.735 ps at tt_0p70v_25c, 0.168 and 1.534 ps at ff_0p735v_m40c). They are listed below, and every run is made in one Icarus session (neetick.logic_loop.run_cases), because a session costs about 10 s to start.

| Runs | Ratios | Seeds | Period jitter (ps rms a cycle) | fb-edge jitter (ps rms) | Start | End |
|---|---|---|---|---|---|---|
| lock_bound_ratioN_seedS | 6, 7, 8 | 1 to 16 | walk | edge | reset, band search | 256 cycles of held lock, or 4000 cycles |
| lock_zero_ratioN_seedS | 6, 7, 8 | 1 to 16 | walk | 0 | reset, band search | 256 cycles of held lock, or 4000 cycles |
| stress_ratioN_seedS | 6, 7, 8 | 1 to 16 | 1.5 | 0 | reset, band search | 256 cycles of held lock, or 4000 cycles |
| track_zero_seedS, track_half_seedS, track_bound_seedS | 8 | 1 to 16 | walk | 0, 0.5 and edge | PRESET into TRACK at the lock point, GAIN at reset | 2048 cycles |
| monitor_ratioN_fractionF | 6, 7, 8 | 1 | 0 | 0 | reset, band search, target at 0.03, 0.5 or 0.97 of a code above the whole code below model.lock_point | 256 cycles of held lock after the counts, or 20000 cycles |

The lock time of a run is held_lock_us, the first cycle of the lock that stays high for 256 cycles to the end of the trace, times 2.5 ns. A lock that rises and falls again does not count, and a run that ends without a held lock raises LogicLoopError. The bench takes the worst seed at each ratio and then the worst ratio (neetick.logic_loop.worst), and prints the cycles that the worst seed of each ratio spent in each state on stderr. The edge blocks' noise is a bound, so the lock time must hold with it at zero as well, where nothing but the ring's walk breaks up the modulator's rests.

The TRACK runs write PRESET with the band of model.lock_point at ratio 8, the integer part of its real code and the remainder as a 14-bit fraction. GAIN keeps its reset value, whose last gear is shift 12 (2^-12 code a cycle). The first 1024 cycles hold the entry from the divider's release and the phase capture, so only the last 1024 cycles are judged. track_rms_ps (neetick.logic_loop.track_rms_ps) is the rms of error_ps about its mean over those cycles. The mean is the static phase error, mostly the flop's decision offset (−1.2 to −1.5 ps over the seeds at tt), which the static phase error row and its budget already carry, and the bang-bang gain depends on the spread about the point where the loop settles. The rms about the mean is therefore the σe of section 2. track_above_last_gear_pct (neetick.logic_loop.above_gear_pct) counts the judged cycles whose STATUS[15:12] is below 12, and track_highest_gear (neetick.logic_loop.highest_gear_shift) is the smallest STATUS[15:12] among them. A return to ACQUIRE after lol restarts at the first gear, so it counts as well. Neither figure reads how the logic chooses its gear.

### 5.2 Bandwidth bench

The bandwidth bench (signoff bench bandwidth, `PYTHONPATH=. python3 benches/model.py --fits`) makes only the runs that the jitter transfer needs. These are fit_map, fit_bandB and the transfer run, with the decks, method and step of the model bench (neetick.fit.measure_gain_blocks). The divider deck, the flop search, the jitter estimate, the supply runs and the logic runs are left out. The parameters then keep the model's default divider delay and flop offset, which the transfer does not use, so they must not be taken for anything that times an edge. σe is the corner's recorded value in neetick.jitter at every corner. At ss_0p665v_125c that is the model bench's own estimate at commit 9db2432, typed in, while the model bench itself estimates σe anew there. The bench prints bandwidth_mhz, peaking_db, kp_up, kp_down, de_slope and cpu_minutes.

The project row fitted_bandwidth holds the bench's bandwidth_mhz from 7.5 to 12.5 MHz, the limits of the specification's bandwidth row, at ff_0p735v_m40c alone. The proportional gain and the bandwidth are highest there, so a leg that grew fails there first, and one corner keeps the fault's reruns to about 3 CPU minutes. The specification's bandwidth row still holds every corner through the model bench. The planted fault fault-up-leg-fins, which doubles the UP leg's fins in every stage, is aimed at this row, because the model bench costs 5 to 8 CPU minutes a corner and a fault reruns its bench at every corner that its row holds.

The figures below come from `signoff sim signoff/neetick.toml bandwidth --corner C -j 1` at each corner (model fitted to schematic runs), one run at a time on one core. The clean runs were made in the worktree at commits a985d94 to 55b50e8, whose bench code differs only in an argument's name. The fault runs were made in a copy of commit a985d94 with tests/faults/fault-up-leg-fins.patch applied by `patch -p1`. The whole unit test suite ran at the lowest priority on the same core through these runs, so the CPU figures may read a little high.

| Corner | bandwidth_mhz | kp_up | kp_down | cpu_minutes | bandwidth_mhz with the fault | kp_up with the fault | kp_down with the fault | cpu_minutes with the fault |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| tt_0p70v_25c | 10.153 | 0.142 | 0.118 | 2.82 | 15.535 | 0.401 | 0.005 | 3.21 |
| ss_0p665v_125c | 9.340 | 0.144 | 0.112 | 3.14 | 15.584 | 0.439 | −0.039 | 3.30 |
| ff_0p735v_m40c | 10.874 | 0.156 | 0.119 | 3.31 | 17.253 | 0.409 | 0.030 | 3.06 |

The clean figures equal the model bench's own bandwidth_mhz at each corner (10.153, 9.340 and 10.874 MHz), since the fits and σe are the same. With the fault the row fails at every corner. The doubled UP leg also takes kp_down, the gain at −40 ps, to near zero (−0.039 to 0.030). The bench took 2.82 to 3.31 CPU minutes a corner, against 4.83 to 7.39 for the model bench in section 8.

### 5.3 Monitor runs

The monitor runs are made in an Icarus session of their own, with registers at their reset values (MON_TARGET 4096, MON_TOL 2, MON_CODE 8). Each run requests the monitor once lock has held 256 cycles and reads MON_COUNT and MON_GAIN when STATUS shows the counts done. The plant carries no noise. The ring's walk of about 0.3 ps a reference cycle adds about 19 ps (0.3 ps × √4096) over a 4096-cycle count, against the 2.5 ns of one count, and 16 seeds of nine runs of 13,000 cycles would cost about 6 CPU minutes a corner.

The frequency reading is judged against the mean fb frequency over the 256 locked cycles before the request, taken from the fb rise times, as a count over 4096 reference cycles. The gain reading is judged against one transistor run of the ring (neetick.fit.dco_run, trap at 2 ps with the loop's ph0 load, as the fits) at codes 8 and 24 of every band that the runs locked at. The count difference that those periods give at the run's ratio, with the periods scaled by the run's period_scale as the plant's are, is the expected MON_GAIN. The readers are neetick/monitor.py, and a reading that is missing, is not a 16-bit word, or lies more than 50 % from its expected value fails the bench with no figure.

### 5.4 Reference spur

In lock the PFD still fires a pair of reset pulses every reference cycle, and the proportional legs leave a small shift on the ring each time. The shift is read from the bench's own eight-phase transfer (section 4) at zero skew and at the flop offset, where the model holds the loop, each interpolated between the −3 and +3 ps events. The largest of these 16 values in size is the kick (neetick.spur.lock_kick_s). The reset pulse pair and any difference between the UP and DN legs are both in it.

The ring integrates each kick into a step of phase, and the integral path holds the mean phase by pulling the frequency back over the rest of the cycle. The output therefore carries a sawtooth of phase whose step is the kick, whatever the loop's gains. Its fundamental at 400 MHz has an amplitude of kick/π in time, and the first sideband of the 3.2 GHz carrier lies 20·log10(3.2 GHz × kick) below it (neetick.spur.sideband_dbc), −49.9 dBc for a kick of 1 ps. The closed form reads up to 0.1 dB above an FFT of the sawtooth-modulated carrier for kicks up to 3 ps (tests/test_spur.py). The bench prints the level as ref_spur_dbc and the kick on stderr. The specification's stretch row holds it at −35 dBc or less, and gates nothing.

## 6. Lock time and tracking

The figures below come from the logic on Icarus driving the model fitted at each corner, printed by the model bench at commit 43ccaea (model fitted to schematic runs) with `signoff sim signoff/neetick.toml model --corner C -j 1` at each corner. The logic raises its TRACK gear only on two one-sided windows of one sign and sets lock on any TRACK window that is not one-sided (Logic record, section 4). The ring's walk and the edge bound are those of the corrected jitter estimate (walk 0.230, 0.311 and 0.174 ps a cycle and σe 2.58, 2.67 and 2.52 ps at tt, ss and ff).

| Corner | lock_time_edge_bound_us | lock_time_edge_zero_us | lock_time_us | lock_time_stress_us | track_rms_ps | track_above_last_gear_pct (zero, 0.5 ps, bound) | track_highest_gear | cpu_minutes |
|---|---:|---:|---:|---:|---:|---|---:|---:|
| tt_0p70v_25c | 2.428 | 2.348 | 2.428 | 2.508 | 2.70 | 0, 0, 0 | 12 | 4.68 |
| ss_0p665v_125c | 2.508 | 2.588 | 2.588 | 2.588 | 2.78 | 0, 0, 0 | 12 | 10.77 |
| ff_0p735v_m40c | 2.428 | 2.508 | 2.508 | 2.588 | 2.54 | 0, 0, 0 | 12 | 4.87 |

lock_time is met at every corner with both edge-noise sets, its least margin 0.41 µs at ss with the edge noise at zero, and no seed of either set passed 3 µs. No quiet TRACK run left the last gear with the edge noise at zero, at 0.5 ps or at its bound, so the project row track_quiet reads 0 % at every corner. The cycles that the worst seed of each ratio spent in each state, with the edge noise at its bound and at zero, are listed in the logic record (section 10.4). Lock now rises on the first window in TRACK, so the spread lies in the recount of FINE_PRESET and the windows of ACQUIRE. The logic runs took 0.82 to 0.88 CPU minutes a corner for their 192 cases. The earlier figures below are kept for the record.

The figures below come from the logic on Icarus driving the model fitted at each corner, printed by the model bench at commit eb81634 (schematic) with `signoff sim signoff/neetick.toml model --corner tt_0p70v_25c -j 1` and the same command at ss_0p665v_125c and ff_0p735v_m40c. The logic is that of commit 473218b, whose TRACK state keeps GAIN's last gear. The plant's period jitter is 0.75 ps rms a cycle (1.5 ps for the stress figure) with seeds 1 to 16 at every ratio. This level stands in for each corner's own σe until the noise estimate of the random_jitter row exists.

| Corner | lock_time_us | lock_time_stress_us | track_rms_ps | track_above_last_gear_pct | cpu_minutes |
|---|---:|---:|---:|---:|---:|
| tt_0p70v_25c | 3.308 | 3.080 | 2.411 | 0 | 4.57 |
| ss_0p665v_125c | 3.228 | 3.228 | 2.236 | 0 | 5.08 |
| ff_0p735v_m40c | 2.908 | 3.308 | 1.895 | 0 | 5.77 |

The lock_time row is missed at tt and ss. The worst seed at each ratio is given below as the bench printed it on stderr, with the number of the 16 seeds over 3 µs in parentheses.

| Corner | Jitter (ps a cycle) | Ratio 6 (µs) | Ratio 7 (µs) | Ratio 8 (µs) |
|---|---:|---|---|---|
| tt_0p70v_25c | 0.75 | 1.960, seed 8 (0) | 3.307, seed 13 (1) | 2.200, seed 8 (0) |
| ss_0p665v_125c | 0.75 | 3.228, seed 3 (1) | 2.360, seed 3 (0) | 2.360, seed 8 (0) |
| ff_0p735v_m40c | 0.75 | 2.907, seed 11 (0) | 2.120, seed 15 (0) | 2.907, seed 10 (0) |
| tt_0p70v_25c | 1.5 | 2.587, seed 5 (0) | 3.067, seed 12 (2) | 3.080, seed 8 (1) |
| ss_0p665v_125c | 1.5 | 3.228, seed 13 (2) | 2.520, seed 12 (0) | 2.600, seed 14 (0) |
| ff_0p735v_m40c | 1.5 | 3.307, seed 13 (2) | 2.840, seed 3 (0) | 3.147, seed 9 (2) |

The worst run at tt (ratio 7, seed 13) spent 18 cycles in RESET, 436 in BAND_SEARCH, 261 in FINE_PRESET, which recounted, and 416 in ACQUIRE, and its lock rose 192 cycles after it entered TRACK. The search and the preset take what the lock-time budget allows, but the gear steps and the windows up to the lock in TRACK take 608 cycles where the budget has 160. Every lock run at every corner spent 436 cycles in the search and 42 in FINE_PRESET, or 261 where it recounted, so the rest of the spread comes from the closed-loop states. Note that a lock time is quantised by the 32-cycle windows of the lock detector.

In the TRACK runs lock rose 50 to 370 cycles after the release, every judged cycle was in TRACK, and no run of the bench set lol. The mean error over the judged cycles was −1.2 to −1.5 ps at tt, −0.8 to −1.1 ps at ss and −1.2 to −1.7 ps at ff. track_above_last_gear_pct reads 0 at every corner because this logic never leaves the last gear in TRACK, so the figure means something only once a gear rule acts there.

The same figures at commit 4d4debf, whose logic carries the TRACK gear rule and an ACQUIRE that steps its gear down on any window that is not one-sided (Logic record), are listed below. They were printed by the model bench in the two-core `.ci/run` on a clean clone at that commit (model fitted to schematic runs, the same noise and seeds).

| Corner | lock_time_us | lock_time_stress_us | track_rms_ps | track_above_last_gear_pct | cpu_minutes |
|---|---:|---:|---:|---:|---:|
| tt_0p70v_25c | 2.67 | 2.75 | 2.41 | 3.1 | 3.90 |
| ss_0p665v_125c | 2.59 | 2.59 | 2.24 | 15.6 | 4.45 |
| ff_0p735v_m40c | 2.75 | 2.99 | 2.07 | 43.75 | 4.42 |

lock_time is met at every corner, with its least margin 0.25 µs at ff. track_above_last_gear_pct is not near zero, as was expected of a quiet loop. Near lock the decisions are correlated by the proportional path's decay of about 0.87 a cycle, so a window of 32 decisions holds about two independent samples, and about one window in ten comes out one-sided (28 or more of one sign) in a loop that has no step at all. Each such window raises the gear by one step for at least one window. The cost is small: the raised gear adds a dither of the integral path of a fraction of a fine code, track_rms_ps stays within 2.1 to 2.4 ps, and no run set lol. A rule that raises the gear only on two one-sided windows of one sign took the figure to 0 at every corner (above, and doc/failures/logic-track-correlated-raise.md).

With every case in one session the logic runs take 0.55 to 0.62 CPU minutes at tt (typed-in parameters, measured alone), against 0.50 for the three single runs of seed 1 that the bench made before, which each ran the whole 4000 cycles in a session of its own. The whole bench took 4.56 CPU minutes at tt before the change and 4.57 after, both runs made at the same time on this machine.

## 7. Results

The figures below come from the model fitted to schematic runs, printed by the model bench with `signoff sim signoff/neetick.toml model --corner C -j 1` at each corner at commit 5ce66bb, which prints ref_spur_dbc. The legs are those of commit 0152bae below. Two benches ran at once on a shared machine. The rows bandwidth, peaking, lock_time, track_quiet and reference_spur are met at every corner and random_jitter at ss (1.79 ps), and track_above_last_gear_pct reads 0 at every corner with every edge-noise set.

| Corner | bandwidth_mhz | peaking_db | lock_time_us | lock_time_stress_us | track_rms_ps | kp_up | kp_down | de_slope | Kick at lock (ps) | ref_spur_dbc | cpu_minutes |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt_0p70v_25c | 10.153 | 0.153 | 2.428 | 2.587 | 2.55 | 0.142 | 0.118 | 0.152 | −0.472 | −56.4 | 3.60 |
| ss_0p665v_125c | 9.340 | 0.156 | 2.348 | 2.507 | 2.72 | 0.144 | 0.112 | 0.138 | −0.564 | −54.9 | 6.39 |
| ff_0p735v_m40c | 10.874 | 0.151 | 2.348 | 2.667 | 2.60 | 0.156 | 0.119 | 0.161 | −0.549 | −55.1 | 3.63 |

The kick is taken at the flop offset at tt and ss and at zero skew at ff. With the present UP leg doubled to 38 and 34 fins (tests/faults/fault-up-leg-fins.patch applied to a copy of commit 369a3c0) the bench at ff_0p735v_m40c read kp_up 0.409, kp_down 0.030 and a bandwidth of 17.25 MHz, past the row. The model bench with the UP leg at 18 and 15 fins (commit 7cb94f7) read kp_up / kp_down 0.985, 0.924 and 1.101 and ref_spur_dbc −54.0, −52.7 and −58.3 dBc, and with that leg doubled (the fault patch applied to a copy) it read a bandwidth of 18.42 MHz at ff_0p735v_m40c, past the row (Closed loop, section 10).

The earlier results follow.

The figures below come from the model fitted to schematic runs, printed by the model bench in `signoff sim` at each corner at commit 0152bae. That commit holds the 20 nm DCO (DCO design record, section 3), the divider whose fb is high for half the divided period, the PFD that clears after six inverters, the UP leg of 19 and 17 fins and the DN leg of 16 and 14.

| Corner | bandwidth_mhz | peaking_db | lock_time_us | kp_up | kp_down | de_slope | cpu_minutes |
|---|---:|---:|---:|---:|---:|---:|---:|
| tt_0p70v_25c | 11.275 | 0.639 | 2.348 | 0.142 | 0.118 | 0.152 | 4.44 |
| ss_0p665v_125c | 9.275 | 0.668 | 2.428 | 0.143 | 0.112 | 0.138 | 4.40 |
| ff_0p735v_m40c | 11.911 | 0.609 | 2.588 | 0.155 | 0.119 | 0.161 | 5.07 |

The block fits of the same runs are listed below. The lock time at each ratio is from seed 1 with a noiseless plant, as the bench measured it then.

| Corner | 3.2 GHz at | Code step (ps) | Divider delay (ps) | Transfer method | Lock time at ratio 6, 7, 8 (µs) |
|---|---|---:|---:|---|---|
| tt_0p70v_25c | band 10, code 10.72 | 0.736 | 60.82 | trap | 1.640, 2.347, 1.720 |
| ss_0p665v_125c | band 3, code 17.59 | 0.648 | 85.53 | trap | 2.427, 1.880, 1.880 |
| ff_0p735v_m40c | band 18, code 18.03 | 0.775 | 45.36 | trap | 2.507, 1.800, 2.587 |

In the whole two-core `.ci/run` at commit abfdd44 (schematic), where the bench searches the flop offset itself, the offsets came out at −1.48, −0.95 and −1.49 ps at tt, ss and ff, against the −1.30, −1.00 and −1.55 ps typed in before. The bandwidth, peaking, gains and block fits were as above. The lock time moved to 2.428, 2.507 and 2.748 µs (ratio 7 at tt, 6 at ss and 8 at ff), so its least margin is now 0.25 µs at ff. The bench took 4.77, 4.38 and 5.40 CPU minutes.

Every row holds at every corner. The bandwidth runs from 11.28 MHz at σe = 0.5 ps down to 10.03 MHz at 3 ps at tt (10.26 to 9.27 MHz at ss, 11.91 to 10.71 MHz at ff), and the peaking from 0.64 dB down to 0.14 dB (0.67 to 0.14 dB at ss, 0.61 to 0.13 dB at ff). The row takes the σe of least margin, which is 3 ps at ss and 0.5 ps at tt and ff. The least margin is the bandwidth at ff, 0.59 MHz below the limit of 12.5, and the lock time at ff, 0.41 µs under 3 µs. At ff the loop at 3.2 GHz rests at code 18 for a target at 18.03, and before lol took four one-sided windows it never held lock there (doc/failures/logic-gears-noiseless-idle.md).

With the UP leg doubled (tests/faults/fault-up-leg-fins.patch applied to a copy) the bench gave 16.57 MHz at tt on a copy of commit 0152bae (signoff sim, schematic). Earlier it gave 16.06 MHz at tt (signoff sim, commit 085a264 with equal legs before the fault, so the UP leg was 32 and 28 fins), so the bandwidth row fails as the fault requires. After the fit was changed to take the steepest phase's curve as measured, ends included, and to require only that it corrects near zero skew, the model bench on a patched copy (signoff sim, schematic, fit of commit 49af5b7) gave 18.48, 19.59 and 16.47 MHz at tt, ss and ff. Before that change the fit stopped at its end-point sign check under the fault, so the row had no figure. The fault is now aimed at the project row fitted_bandwidth of the shorter bandwidth bench (section 5.2).

The bench took 4.4 to 5.1 CPU minutes a corner in these runs, made four at a time on eight cores, against the 4 minutes that the budget allows. The earlier whole run at commit a97d5f9 took 6.6 to 7.2 a corner with every bench running at once. The two DCO runs and the divider deck take about 1.2 minutes and the logic runs about 0.6 (section 6), and the transfer run takes the rest.

The figures below come from the model bench with each corner's σe, ring walk and fb-edge noise from the random jitter estimate (Random jitter estimate, sections 2 and 3), `signoff sim signoff/neetick.toml model --corner NAME -j 1`, at commit fe5a429 for ss_0p665v_125c and 032596b for tt_0p70v_25c and ff_0p735v_m40c (model fitted to schematic runs). At ss the bench estimated the noise itself, and at tt and ff it took the recorded estimates. The lock and TRACK figures are the worst of 16 seeds.

| Corner | σe (ps) | bandwidth_mhz | peaking_db | lock_time_us | lock_time_stress_us | track_rms_ps | track_above_last_gear_pct | cpu_minutes |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| tt_0p70v_25c | 2.580 | 10.170 | 0.155 | 2.428 | 2.748 | 2.693 | 0 | 3.73 |
| ss_0p665v_125c | 2.667 | 9.345 | 0.155 | 2.428 | 2.588 | 2.712 | 0 | 8.52 |
| ff_0p735v_m40c | 2.515 | 10.868 | 0.149 | 2.508 | 2.988 | 2.093 | 0 | 4.51 |

The same commands at commit 737ce86 printed the same figures at every corner, in 8.58, 3.98 and 4.62 CPU minutes at ss, tt and ff. Every row holds at every corner. The bandwidth row's least margin is now 1.63 MHz at ff, and the lock_time row's is 0.49 µs at ff. The bench at ss took 8.52 CPU minutes, of which 4.66 were the jitter estimate. track_above_last_gear_pct is 0 at every corner with the white fb-edge noise in the plant, where it read 3.1 to 43.75% with 0.75 ps a cycle of walk alone.

The earlier runs of the same bench are kept below for the record. At commit a97d5f9, with the first-cut DCO and the one-period fb, it gave 10.97, 11.59 and 11.03 MHz, 0.56, 0.47 and 0.60 dB and 2.43, 2.35 and 2.59 µs at tt, ss and ff. At commit 5ff8556, with the 20 nm DCO attempt (doc/failures/dco-20nm-stacks.md) and equal legs of 16 and 14 fins, it gave 8.14, 8.15 and 8.46 MHz at tt, ss and ff. Before the PFD and legs were changed, at commit 2956b84, it gave 41.1 MHz at tt and 52.0 MHz at ss (doc/failures/model-bandwidth-over-limit.md).

parameters_for holds the fits of these runs, typed in from the bench's stderr at commit 2d0594a. With them legs at 60% stayed 18.9% of the step from the model over the twelve cycles after each step, under the 20% limit, so the comparison now also takes the difference of the fitted loop gain 1 − a (Closed loop, section 5), and such legs read 40%.

### 7.1 Integration method and CPU time

In the two-core `.ci/run` on a clean clone at commit 7cb322c the model bench took 5.45, 7.78 and 5.59 CPU minutes at tt, ss and ff, 18.82 over the three corners against the plan's share of 22, with the jitter estimate at ss, the supply runs and the monitor runs. The bandwidth bench took 3.17 at ff and 2.94 under the UP-leg fault. Every DCO and transfer run takes trap at 2 ps and none falls back to another method.

Until commit 1814fc6 the DCO runs took the dco bench's step (a fortieth of the fastest band's period, at most 6 ps) and were rerun with gear where trap collapsed, and the transfer run could fall back to gear as well. The model bench at that commit, run with `signoff sim signoff/neetick.toml model --corner C -j 1` at each corner, reran one run with gear, fit_band18 at ff_0p735v_m40c, whose gear run read the periods about 0.6 ps long. At commit 38ddb8f the DCO runs take trap at 2 ps, the pulse-free transfer run holds 8 free cycles in place of 12, and no run falls back. The same command gave the figures below (model fitted to schematic runs). No run collapsed.

| Corner | Commit | 3.2 GHz at | bandwidth_mhz | peaking_db | lock_time_us | track_rms_ps | de_slope | cpu_minutes |
|---|---|---|---:|---:|---:|---:|---:|---:|
| tt_0p70v_25c | 1814fc6 | band 11, code 23.152 | 11.275 | 0.639 | 2.668 | 2.411 | 0.1520 | 3.74 |
| tt_0p70v_25c | 38ddb8f | band 11, code 22.752 | 11.264 | 0.641 | 2.588 | 2.359 | 0.1518 | 4.01 |
| ss_0p665v_125c | 1814fc6 | band 3, code 17.59 | 9.275 | 0.668 | 2.588 | 2.242 | 0.1385 | 3.78 |
| ss_0p665v_125c | 38ddb8f | band 3, code 17.084 | 9.252 | 0.674 | 2.588 | 2.281 | 0.1379 | 4.09 |
| ff_0p735v_m40c | 1814fc6 (gear rerun) | band 18, code 18.03 | 11.911 | 0.609 | 2.748 | 2.068 | 0.1606 | 4.47 |
| ff_0p735v_m40c | 38ddb8f | band 18, code 17.330 | 11.947 | 0.605 | 2.588 | 2.420 | 0.1611 | 4.29 |

The 2 ps step moved the fitted code down by 0.4 to 0.7 code, because trap at 6 ps and gear both read the period long. The transfer run then took code 17 in place of 18 at ss and ff, which moved the bandwidth by under 0.4%. At tt the transfer stayed at code 23, and the shorter pulse-free run moved its shifts by at most 0.001 ps (de_slope 0.1520 to 0.1518). The lock-time and tracking figures follow the new lock point through the logic runs. The 2 ps DCO runs cost about 0.3 CPU minutes a corner more than the 6 ps ones, and the shorter pulse-free run saves about 0.1, so the bench is now over its budget of 4 minutes at every corner on this machine. Cutting the transfer run's reltol to the loop bench's 1e-3 was tried on the tt transfer alone and saved 2% of its time while moving de_slope by 0.1%. It was taken at commit e95362b, because with the header's 1e-4 the ff transfer with doubled wires collapsed its time step (failure note "Model bench's PFD transfer collapses at ff with doubled wires"). With it the bench gave the figures below (`signoff sim signoff/neetick.toml model --corner C -j 1`, with `--at wire_scale=2` for doubled wires, schematic, one run a core with other simulations on the machine).

| Corner, wire scale | bandwidth_mhz | peaking_db | lock_time_us | track_above_last_gear_pct | de_slope | cpu_minutes |
|---|---:|---:|---:|---:|---:|---:|
| tt_0p70v_25c, 1 | 10.156 | 0.153 | 2.428 | 0 | 0.1517 | 4.11 |
| ss_0p665v_125c, 1 | 9.335 | 0.157 | 2.348 | 0 | 0.1382 | 6.54 |
| ff_0p735v_m40c, 1 | 10.871 | 0.151 | 2.348 | 0 | 0.1605 | 3.72 |
| tt_0p70v_25c, 2 | 10.106 | 0.145 | 2.428 | 0 | 0.1506 | 3.65 |
| ss_0p665v_125c, 2 | 10.005 | 0.122 | 2.508 | 0 | 0.1493 | 5.70 |
| ff_0p735v_m40c, 2 | 11.185 | 0.134 | 2.508 | 0 | 0.1681 | 4.04 |

### 7.2 Monitor

The figures below come from `signoff sim signoff/neetick.toml model --corner NAME -j 1` at commit 073b48c, the logic in Icarus driving the model fitted to schematic runs, with the gain judged against transistor runs of the ring (section 5.3). Each is the worst of nine noiseless runs at ratios 6, 7 and 8 and fractions 0.03, 0.5 and 0.97.

| Corner | monitor_freq_err_pct | monitor_gain_err_pct | Worst gain run | MON_GAIN at ratio 8, read and from the ring | Monitor CPU minutes | cpu_minutes |
|---|---:|---:|---|---|---:|---:|
| tt_0p70v_25c | 0.0251 | 5.54 | ratio 6, band 21, 153 against 161.98 | 151 to 152 against 150.92 to 151.25 | 0.90 | 4.98 |
| ss_0p665v_125c | 0.0247 | 8.43 | ratio 6, band 12, 137 against 149.61 | 137 against 136.73 to 137.00 | 0.96 | 7.32 |
| ff_0p735v_m40c | 0.0248 | 1.43 | ratio 7, band 23, 165 against 162.67 | 163 to 165 against 162.34 to 162.73 | 0.92 | 5.26 |

Every frequency reading lay within one count of the held frequency (4095 to 4097 against 4095.97 to 4096.04), which is the counter's own resolution of 0.024 %. The loop returned to ACQUIRE after the counts and locked again in every run.

At ratio 8 the gain reading lies within the 2 counts of quantization of the ring's own difference, because the lock band is the band that the fits run at all three codes. At ratios 6 and 7 the plant's staircase is the fit band's, scaled by each band's code-16 period (section 4), while the ring's own step at those bands is larger at tt and ss, by 5.5 % at band 21 at tt and 9.2 % at band 12 at ss. monitor_gain_err_pct therefore measures the plant's period map at bands away from the fit band as much as the monitor, and its least margin is 1.57 % at ss.

The monitor runs and the ring run at two codes of each lock band add 0.90 to 0.96 CPU minutes a corner, of which the Icarus session takes 0.34 to 0.39. The same command at commit 76f1b6d, before the monitor, took 4.24, 6.57 and 4.21 CPU minutes at tt, ss and ff on the same machine, against 4.98, 7.32 and 5.26 here.

## 8. Supply ripple

The ring's frequency follows its supply, so ripple on the supply modulates the DCO period and the loop must track it out. The model bench measures that sensitivity at its own lock band and integer code with two ring runs, fit_supply_low and fit_supply_high, at the corner's supply less and plus 10 mV. They take the DCO fit's trap at 2 ps and the loop's ph0 load, with three cycles to settle and six to measure as in the dco bench's supply runs. The bench then runs neetick.model.run_loop in TRACK at GAIN's reset gears (last gear 2^-12, first gear 2^-4) from the lock point at divide by 8, with the ring's period scaled every reference cycle by the mean of the ripple's sine over that cycle (neetick.ripple). A run lasts 5000 cycles and the last 4000 are judged, which hold a whole number of periods at each of the 14 ripple frequencies from 0.1 to 100 MHz.

Each frequency and amplitude gets 17 runs. One is noiseless, and seeds 1 to 16 carry the corner's ring walk and its fb-edge noise at the bound, those of the logic runs (section 5.1). The worst rms of the 17 is taken, with the largest peak and the largest lol count among them, and lol events are counted within the judged cycles only. supply_jitter_ps is the worst of those rms errors over the frequencies at 10 mV. The bench prints the same three figures at 1 and 10 mV for every frequency on stderr. The figure is an estimate from the loop model fitted to schematic runs, not a transistor run, and the stretch row supply_jitter gates nothing. The linear jitter transfer of section 2 is not used for it, because that transfer holds the flop at σe and the gear at the last one, while 10 mV of ripple takes the error about a hundred σe from lock (Design review, DR29).

The figures below come from the model bench, `signoff sim signoff/neetick.toml model --corner C -j 1`, at commit 9db2432 for ss_0p665v_125c, c532966 for tt_0p70v_25c and a985d94 for ff_0p735v_m40c, whose model bench code is the same. They are estimates from the loop model fitted to schematic runs. The ring walk and fb-edge noise of the noisy runs were the bench's own estimate at ss (0.305 and 2.005 ps) and the recorded values at tt and ff (0.230 and 1.735 ps, 0.174 and 1.534 ps).

| Corner | Lock band, code | supply_pct_per_mv (%/mV) | supply_jitter_ps | Worst ripple frequency (MHz) | Ripple band that sets lol at 10 mV (MHz) | Ripple runs (CPU minutes) | Bench (CPU minutes) |
|---|---|---:|---:|---:|---|---:|---:|
| tt_0p70v_25c | 10, 11 | 0.1347 | 222.0 | 0.8 | 0.5 to 2 | 0.84 | 4.88 |
| ss_0p665v_125c | 3, 17 | 0.1539 | 356.7 | 0.2 | 0.2 to 3.2 | 0.98 | 7.39 |
| ff_0p735v_m40c | 18, 18 | 0.1036 | 174.4 | 1 | 0.5 to 2 | 0.90 | 4.83 |

The ripple runs at 10 mV gave the figures below at each frequency, as peak error (ps), rms error (ps) and lol events in the 4000 judged cycles, each the worst of the 17 runs.

| Ripple frequency (MHz) | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---:|---|---|---|
| 0.1 | 28, 6.3, 0 | 35, 7.7, 0 | 21, 5.6, 0 |
| 0.2 | 456, 185.2, 0 | 690, 356.7, 1 | 41, 11.4, 0 |
| 0.5 | 422, 209.8, 2 | 708, 292.6, 3 | 385, 166.6, 3 |
| 0.8 | 484, 222.0, 4 | 556, 254.8, 3 | 360, 164.4, 4 |
| 1 | 443, 189.9, 3 | 562, 255.1, 3 | 368, 174.4, 4 |
| 1.6 | 470, 220.4, 4 | 506, 243.4, 5 | 317, 144.4, 4 |
| 2 | 418, 200.0, 4 | 494, 232.7, 4 | 296, 146.2, 5 |
| 3.2 | 404, 200.2, 0 | 478, 229.3, 1 | 263, 134.4, 0 |
| 5 | 256, 165.3, 0 | 307, 193.5, 0 | 184, 119.4, 0 |
| 8 | 216, 139.3, 0 | 256, 162.1, 0 | 159, 102.7, 0 |
| 10 | 193, 124.0, 0 | 228, 143.5, 0 | 144, 92.2, 0 |
| 20 | 118, 74.7, 0 | 138, 85.7, 0 | 93, 57.2, 0 |
| 50 | 54, 31.9, 0 | 63, 36.4, 0 | 46, 24.8, 0 |
| 100 | 32, 16.0, 0 | 37, 18.1, 0 | 27, 12.6, 0 |

The same runs at 1 mV are listed below in the same form. No run at 1 mV set lol.

| Ripple frequency (MHz) | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---:|---|---|---|
| 0.1 | 13, 3.4, 0 | 14, 3.8, 0 | 12, 3.4, 0 |
| 0.2 | 14, 3.9, 0 | 16, 4.4, 0 | 15, 3.9, 0 |
| 0.5 | 31, 9.0, 0 | 38, 9.7, 0 | 23, 7.1, 0 |
| 0.8 | 42, 12.5, 0 | 52, 13.4, 0 | 34, 9.7, 0 |
| 1 | 48, 12.4, 0 | 59, 14.8, 0 | 35, 9.0, 0 |
| 1.6 | 52, 14.0, 0 | 53, 16.1, 0 | 39, 11.7, 0 |
| 2 | 52, 16.1, 0 | 60, 20.4, 0 | 38, 11.3, 0 |
| 3.2 | 47, 19.0, 0 | 53, 22.3, 0 | 34, 13.8, 0 |
| 5 | 32, 16.4, 0 | 38, 19.2, 0 | 26, 12.1, 0 |
| 8 | 28, 13.9, 0 | 33, 16.2, 0 | 25, 10.5, 0 |
| 10 | 26, 12.4, 0 | 30, 14.4, 0 | 22, 9.5, 0 |
| 20 | 20, 7.8, 0 | 23, 8.9, 0 | 16, 6.3, 0 |
| 50 | 13, 4.1, 0 | 15, 4.6, 0 | 12, 3.6, 0 |
| 100 | 11, 3.0, 0 | 14, 3.3, 0 | 11, 2.9, 0 |

Lol occurs from 0.5 to 2 MHz at every corner and reaches 0.2 and 3.2 MHz at ss, the corner with the most sensitive ring. Over that band the rms error is 55 to 110 times σe. At 0.2 MHz the outcome depends on the run. At ss the noiseless run lost lock there (292 ps rms), and at tt the worst run reached 185 ps with no lol event inside the judged cycles, while at ff every run held lock (11.4 ps). Ripple at 0.1 MHz is slow enough for the integral path to track, and above the bandwidth the error falls with frequency to 13 to 18 ps rms at 100 MHz. With 1 mV the loop holds lock at every frequency and corner, but the error still peaks at 14 to 22 ps rms near 3.2 MHz, five to eight times σe. The review's own case (typed-in ss fits, 0.153 %/mV, noiseless, 5000 judged cycles) gave 231 to 237 ps rms with 4 to 5 lol events at 0.5 to 2 MHz and 16 to 19 ps at 1 mV and 2 to 5 MHz. The bench's ss runs give 233 to 293 ps with 3 to 5 events and 19 to 22 ps over the same bands. The supply ripple runs cost 0.84 to 0.98 CPU minutes a corner, the two ring runs included.

## 9. Open items

- The transfer is fitted from four skews (section 4).
- The noise of tt_0p70v_25c and ff_0p735v_m40c is typed in from recorded estimates (Random jitter estimate, section 3), and is not recomputed when the blocks change. The bandwidth bench takes the recorded noise at every corner, ss_0p665v_125c included.
- The closed-loop plant does not carry the in-cycle coupling of section 1.1, so lock-time runs whose errors pass d + t_leg see the plain map.
- In the loop model 10 mV of supply ripple near the loop bandwidth sets lol at every corner (section 8). A supply-regulated or supply-compensated ring is the first design step once the specification stands.
- The monitor figures are taken with a noiseless plant, not over 16 seeds (section 5.3).
- monitor_gain_err_pct carries the plant's staircase error at the bands of ratios 6 and 7, up to 8.43 % at ss (section 7.2).
