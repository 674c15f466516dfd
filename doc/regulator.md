# DCO supply regulator

## 1. Design

The regulator is a low-dropout regulator on the 0.70 V supply that feeds vdco, the supply of the DCO's ring, its banks and its legs. An error amplifier compares vdco with vref, filtered on chip, and drives the gate of a PMOS pass device from vdd to vdco. The MOS capacitance on vdco is the loop's dominant pole and the ring's decoupling. The amplifier's own pole sits at the pass gate, above the unity-gain frequency. A bleeder holds the loop in regulation while run is low and the stopped ring draws little.

vref comes from the PHY's reference through its source resistance (10 kΩ in every bench). The filter of 2 MΩ and 18 pF keeps that resistance's noise off vdco. Its R·C² is 6.5·10⁻¹⁶ Ω·F² with typical passives and 3.3·10⁻¹⁶ Ω·F² with the fast corner's passives (0.8 of each), above the 2.5·10⁻¹⁶ Ω·F² that the random-jitter budget needs. A follower from the filtered vref puts about 100 µA through 2.4 kΩ, so the bias does not move with vdd. A 1:1 PMOS mirror and a 24-fin reference set a 288-fin tail of 1.2 mA, which sets the output noise.

The amplifier is a five-transistor stage. vdco drives the input on the diode side, so the output rises with vdco and turns the pass device down. Each input device and each load is 32 unit instances with their own threshold draws, so the offset averages over 32 devices a side. The loads run at about the pass device's current density, so the balanced output sits where the pass device carries the ring's current. The pass device is wide enough to stay in weak inversion at the slow corner, where its gm/gds is still about 4 across the dropout.

Where no mismatch is drawn, the benches include the netlist with each family of units as one instance whose m is its count (neetick.supply.unit_netlist), which gives the same operating point to 1e-10 V and takes about a fifth off the CPU time of the ring's transients. The offset runs build their seeded copies from the netlist itself, so every unit keeps its own draw there (failure note "Regulator's unit devices in every ring deck").

All figures in this record come from schematic simulation (ngspice 45, ASAP7 BSIM-CMG models, pre-layout, estimated wire loads). No block of the IP is laid out.

## 2. Ports

The ports are listed below.

| Port | Direction | Function |
|---|---|---|
| vref | in | reference level, 0.570 V ± 1% through the PHY's source resistance |
| vdco | out | regulated supply of the DCO |
| run | in | high while the ring runs; low switches the bleeder on |
| vdd, vss | supply | |

vref must be settled before rst_n is released. The filter's time constant is 36 µs with typical passives and 52 µs with the slow corner's (1.2 of each), so five time constants take 180 µs and 259 µs. To come within 0.2 mV of a 0.570 V step takes eight time constants, 288 µs and 415 µs.

## 3. Sizes

Every device is 20 nm long with whole fins. The sizes and their reasons are listed below.

| Device | Size | Reason |
|---|---|---|
| rf, cf | 2 MΩ, 18 pF | R·C² above 2.5·10⁻¹⁶ Ω·F² at every corner's passives |
| Nbf, rs | 20 fins, 2.4 kΩ | follower from the filtered vref, about 100 µA |
| Nbp, Nbm | 40 fins each | 1:1 mirror of the follower's current |
| Nbd, Ntail | 24 and 288 fins | tail at 12 times the reference, 1.2 mA |
| Nina0 to 31, Ninb0 to 31 | 20 fins each | input pair, 32 instances a side for the offset |
| Nlda0 to 31, Nldb0 to 31 | 95 fins each | mirror loads at the pass device's current density |
| Npass | 6000 fins | weak inversion and gm/gds about 4 at the slow corner's dropout |
| Ndecap | 3.7 million fins | dominant pole, and the ring's decoupling |
| Nbleed | 8 fins | about 240 µA at the slow corner, above the pass device's 100 µA leakage at 125 °C |
| Nrbn, Nrbp | 1 fin each | inverter of run for the bleeder |

Wider pass devices and denser loads were tried for the rejection row and not taken (failure note "Regulated sensitivity over its limit from the ring's direct path").

The output capacitance and its area are listed below, from the regulator bench's .ac of Ndecap alone at 10 MHz biased at the loaded vdco, in the runs of section 5.1. The area is the fins times the fin pitch (27 nm) and the gate pitch (54 nm).

| Corner | Capacitance (pF) | Fins | Area (µm²) |
|---|---:|---:|---:|
| tt_0p70v_25c | 237.0 | 3,700,000 | 5,395 |
| ss_0p665v_125c | 196.8 | 3,700,000 | 5,395 |
| ff_0p735v_m40c | 297.8 | 3,700,000 | 5,395 |

The budget allows at most 300 pF of MOS capacitance on vdco. The fast corner uses 297.8 pF of it.

## 4. The ring as the load

The ring's mean current from vdco and its slope against vdco come from two ring runs with vdco held at 0.560 and 0.580 V (neetick.regulator.ring_load). The same runs give the ring's gain against vdco. Two more runs with vdco held at 0.570 V and vdd 10 mV either side of the corner's give the direct path from vdd with vdco held (neetick.regulator.direct_path_pct_per_mv), and at + 3σ the pair is run again with vdco held at vref + 3σ and vdd at 0.655 V less and plus 10 mV. The regulator bench takes code 0 at band 0 and code 31 at band 31, and its figures are listed below from the runs of section 5.1.

| Corner | Band, code | Current (mA) | Slope (mS) | Gain (%/mV) | Direct path (%/mV) | Direct path at + 3σ (%/mV) |
|---|---|---:|---:|---:|---:|---:|
| tt_0p70v_25c | 0, 0 | 1.0879 | 5.410 | 0.2414 | +0.00167 | +0.00218 |
| tt_0p70v_25c | 31, 31 | 1.1808 | 5.925 | 0.2409 | +0.00115 | +0.00138 |
| ss_0p665v_125c | 0, 0 | 0.8555 | 3.930 | 0.2180 | +0.00215 | +0.00229 |
| ss_0p665v_125c | 31, 31 | 0.9290 | 4.309 | 0.2184 | +0.00127 | +0.00128 |
| ff_0p735v_m40c | 0, 0 | 1.4376 | 7.406 | 0.2404 | +0.00084 | +0.00194 |
| ff_0p735v_m40c | 31, 31 | 1.5594 | 8.097 | 0.2384 | +0.00086 | +0.00126 |

Code 31 at band 31 draws about 8.5% more current than code 0 at band 0, with about 9.5% more slope, at every corner. The gain against vdco is nearly the same at both points. Every switch gate of the banks and stage 0's run devices are driven from local inverters on vdco, and only the gates on the fine and proportional lines still swing to vdd, so the direct path is small and positive at both points.

In the phase-margin runs the stopped ring is on transistors, and its .op is a real DC point.

## 5. Results

### 5.1 Regulator bench

The figures below come from the regulator bench in the whole sign-off run `signoff run signoff/neetick.toml -j 8` at commit c066662, from the schematic. The tree moved to 75c18ac while the run went on, which changes no file that the regulator benches use. Every row of the bench is met at every corner where it is judged.

| Figure | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c | Limit |
|---|---:|---:|---:|---|
| vdco_v, loaded at band 31, code 31 | 0.56979 | 0.56999 | 0.56969 | |
| vdco_sigma_mv | 3.838 | 4.011 | 3.909 | |
| vdco_3sigma_mv | 11.513 | 12.033 | 11.727 | |
| dropout_mv | 74.29 | 73.50 | 74.42 | |
| regulator_current_ma | 1.3789 | 1.1967 | 1.7080 | |
| regulator_settle_mv | 0.00366 | 0.01241 | 0.00856 | at most 0.2 (regulator_settle) |
| regulated_sensitivity_pct_per_mv | 0.00658 | 0.00815 | 0.00736 | at most 0.015 (regulated_sensitivity) |
| regulated_sensitivity_nominal_pct_per_mv | 0.00310 | 0.00521 | 0.00208 | |
| regulated_sensitivity_3sigma_pct_per_mv | 0.00658 | 0.00815 | 0.00736 | |
| supply_rejection_db | 33.57 | 30.78 | 31.84 | |
| vdco_noise_1mhz_nv (nV/√Hz) | 1.806 | 2.359 | 1.557 | |
| vdco_noise_10mhz_nv (nV/√Hz) | 1.568 | 2.174 | 1.175 | |
| output_capacitance_pf | 237.0 | 196.8 | 297.8 | |
| phase_margin_deg, running and stopped ring | 65.14 | 78.55 | 65.06 | |
| unity_gain_mhz | 324.5 | 168.6 | 431.3 | |
| ring_loads_outside_grid | 0 | 0 | 0 | at most 0 (regulator_load_bound) |
| ripple_check_db | | 0.015 | | at most 3 (ripple_check, at ss) |
| cpu_minutes | 2.20 | 2.85 | 2.21 | |

The 3σ offset is three times the standard deviation of vdco over 32 seeds, every regulator device with its own normal delvtrand draw of 10 mV σ, from .op with the ring's load at band 31, code 31. The dropout is vdd less vdco at vdd 0.655 V with vref at + 3σ. The settle is the largest deviation of the ring-cycle mean of vdco from the .op with the ring's load, over the cycles from 20 ns after run rises to the end of the window (3, 2 and 3 cycles at tt, ss and ff), with the ring on transistors at band 31, code 31. The ring's cycle means over that window lie within 0.0001 mV of each other at every corner, so the figure is the difference between the transient and the .op with the ring's load.

The top of vdco is its loaded value plus the 3σ offset, vref's tolerance of ±1% and 10 mV of ripple. It must stay under 0.600 V, which leaves 65 mV across the pass device at the slow corner's 0.665 V. The budget as built is listed below, from the same runs.

| Corner | vdco (V) | 3σ offset (mV) | vref tolerance (mV) | Ripple (mV) | Left under 0.600 V (mV) |
|---|---:|---:|---:|---:|---:|
| tt_0p70v_25c | 0.56979 | 11.51 | 5.7 | 10 | 3.00 |
| ss_0p665v_125c | 0.56999 | 12.03 | 5.7 | 10 | 2.28 |
| ff_0p735v_m40c | 0.56969 | 11.73 | 5.7 | 10 | 2.89 |

### 5.2 Loop gain

The loop is broken at the error amplifier's output, at the gates of the pass device, by Tian's double injection: a voltage source in series with the pass gate and a current source into it, each driven in turn in two .ac runs of the same operating point. The break does not change the loading at the pass gate, because the combination of the two runs returns the loop gain of the closed loop. The phase margin and unity-gain frequency of each load are listed below, from the regulator bench's runs of section 5.1.

| Load | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---|---|---|
| band 0, code 0, running | 66.36° at 307.4 MHz | 79.75° at 155.7 MHz | 66.34° at 408.6 MHz |
| band 31, code 31, running | 65.14° at 324.5 MHz | 78.55° at 168.6 MHz | 65.06° at 431.3 MHz |
| band 0, code 0, stopped | 80.57° at 118.5 MHz | 89.98° at 28.1 MHz | 79.75° at 173.9 MHz |
| band 31, code 31, stopped | 80.58° at 118.5 MHz | 90.08° at 26.8 MHz | 79.76° at 173.8 MHz |

The phase-margin row is judged on the regulator_ac bench (section 6.2), over the stopped ring at both points and a grid of loads. Its figures are listed below from the same sign-off run at commit c066662. The fault columns come from that run's rerun of the bench with the planted compensation fault (fault-regulator-compensation) applied to a copy of the tree at a84243a, whose regulator code and circuits are those of c066662.

| Corner | Least margin (°) | Its load | Unity gain (MHz) | Stopped ring (°) | Least margin under the fault (°) | Unity gain under the fault (MHz) |
|---|---:|---|---:|---|---:|---:|
| tt_0p70v_25c | 61.04 | 1.52 mA, 4.2 mS | 379.9 | 80.57, 80.58 | 22.89 | 1643.4 |
| ss_0p665v_125c | 74.25 | 1.19 mA, 3.0 mS | 209.4 | 89.98, 90.08 | 33.10 | 1126.8 |
| ff_0p735v_m40c | 60.65 | 2.01 mA, 5.7 mS | 506.2 | 79.75, 79.76 | 22.50 | 2183.1 |

The row (at least 45°) is met at every corner without the fault and fails at every corner with it. The margin falls as the current grows, because the pass device's gm rises with it, and moves by under 0.8° with the slope. With a tenth of the output capacitance the unity-gain frequency of the least margin rises 4.3 to 5.4 times toward the pass gate's pole.

### 5.3 Rejection and regulated sensitivity

The transfer from vdd to vdco comes from .ac with the ring's load in place of the ring. The regulated sensitivity is |H(f)| times the ring's gain against vdco plus the magnitude of the direct path, the worst over 1 Hz (static) and 61 frequencies from 0.1 to 100 MHz, at both points. It is taken at vref 0.570 V with the corner's vdd, and at vref + 3σ with vdd 0.655 V, with the direct path measured again there. The gain at + 3σ is the nominal pair's, which spans 0.560 to 0.580 V. The parts at the worst frequency of each case are listed below, from the runs of section 5.1.

| Corner | Setting | Band, code | Worst at | \|H\| (dB) | Gain (%/mV) | \|Direct path\| (%/mV) | Sensitivity (%/mV) |
|---|---|---|---|---:|---:|---:|---:|
| tt_0p70v_25c | nominal | 0, 0 | 100 MHz | −44.51 | 0.2414 | 0.00167 | 0.00310 |
| tt_0p70v_25c | nominal | 31, 31 | 100 MHz | −43.93 | 0.2409 | 0.00115 | 0.00269 |
| tt_0p70v_25c | + 3σ | 0, 0 | 1 MHz | −34.79 | 0.2414 | 0.00218 | 0.00658 |
| tt_0p70v_25c | + 3σ | 31, 31 | 0.891 MHz | −33.57 | 0.2409 | 0.00138 | 0.00643 |
| ss_0p665v_125c | nominal | 0, 0 | 0.562 MHz | −37.07 | 0.2180 | 0.00215 | 0.00521 |
| ss_0p665v_125c | nominal | 31, 31 | 0.708 MHz | −36.50 | 0.2184 | 0.00127 | 0.00454 |
| ss_0p665v_125c | + 3σ | 0, 0 | 0.316 MHz | −31.41 | 0.2180 | 0.00229 | 0.00815 |
| ss_0p665v_125c | + 3σ | 31, 31 | 0.355 MHz | −30.78 | 0.2184 | 0.00128 | 0.00759 |
| ff_0p735v_m40c | nominal | 0, 0 | 100 MHz | −46.11 | 0.2404 | 0.00084 | 0.00203 |
| ff_0p735v_m40c | nominal | 31, 31 | 100 MHz | −45.80 | 0.2384 | 0.00086 | 0.00208 |
| ff_0p735v_m40c | + 3σ | 0, 0 | 0.891 MHz | −33.10 | 0.2404 | 0.00194 | 0.00726 |
| ff_0p735v_m40c | + 3σ | 31, 31 | 0.794 MHz | −31.84 | 0.2384 | 0.00126 | 0.00736 |

The row (at most 0.015 %/mV) is met at every corner, both points and both settings. The worst case lies at vref + 3σ with vdd at 0.655 V, where the pass device has the least headroom and the static rejection is 30.9 to 35.0 dB, and reads 0.00658, 0.00815 and 0.00736 %/mV at tt, ss and ff, 0.54 of the limit at most. The regulator's own share there, |H| times the gain, is 0.0044 to 0.0063 %/mV, and the direct path adds 0.0013 to 0.0023 %/mV. At nominal vref the static rejection is 36.6 to 48.4 dB, and at tt and ff the worst frequency is 100 MHz, where |H| has risen by 2.1 to 2.4 dB from its static value.

### 5.4 Ripple check

At ss_0p665v_125c the regulator bench continues the settle run with one period of 10 mV at 10 MHz on vdd, with the regulator and ring on transistors and every code, band, run and proportional line at vdd following it. The ring's frequency is demodulated at 10 MHz from its cycle-by-cycle periods and held against the .ac prediction gain × H(10 MHz) + direct path, with H complex and the gain and direct path signed (failure note "Ripple check against the sum of magnitudes"). The run takes trap at the band's estimated period over 40 (19.8 ps). Its figures at band 31, code 31 are listed below, from the run of section 5.1.

| Figure | Value |
|---|---|
| measured modulation | 0.00454 %/mV at −0.3° |
| prediction, gain × H + direct path | 0.00454 %/mV at −0.7° (0.00327 − 0.00005j and +0.00127) |
| bound, \|H\| × gain + \|direct path\| | 0.00454 %/mV |
| ripple_check_db | 0.015 (at most 3) |
| period, modulation of the period | 611.375 ps, 0.2778 ps |
| cycles fitted, fit residual | 163, 9.31 fs rms |
| standard error of the amplitude | 0.37% |

At 10 MHz H is nearly real and positive, and the direct path is positive at band 31, so the two paths add in phase and the bound equals the prediction. In scratch runs of the same check at commits 13341a2 and earlier, on the ring before its switch gates moved to vdco, maximum steps of 10, 8.6 and 6 ps moved the demodulated amplitude by at most 0.3% and the period by 1 ps against the estimated period over 40, at 1.5 to 2.4 times the CPU time.

`make ripple-points` runs the same check at 1 and 3.2 MHz, two ripple periods each, at band 31, code 31. Its results are listed below, from the run at commit b6e7c15 (studies/ripple.toml, ss_0p665v_125c, schematic), whose circuits and regulator code are those of c066662.

| Ripple (MHz) | Measured (%/mV) | Predicted (%/mV) | Difference (dB) | Cycles fitted | Standard error | CPU minutes |
|---:|---|---|---:|---:|---:|---:|
| 1 | 0.00455 at −0.0° | 0.00454 at −0.1° | 0.030 | 3271 | 0.08% | 23.53 |
| 3.2 | 0.00455 at −0.1° | 0.00454 at −0.2° | 0.029 | 1022 | 0.15% | 8.14 |

The measured modulation agrees with the .ac prediction within 0.03 dB at 1, 3.2 and 10 MHz, and the period modulation is 0.278 ps at every frequency. The settle at the start of both runs read 0.01241 mV, as in the bench.

### 5.5 Noise

The output noise comes from .noise at the regulator's bias with the ring's load, with vref driven through 10 kΩ, so the source resistance is in the run. The density at 1 and 10 MHz is the larger of the two points' and is listed in section 5.1. The random-jitter estimate takes the same run at its own lock band as a source of its own (Random jitter estimate, section 1.7).

### 5.6 CPU time

The CPU minutes of each part of the bench runs are listed below, from the runs of sections 5.1 and 5.2.

| Part | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---:|---:|---:|
| eight ring runs at nominal vref | 0.784 | 0.802 | 0.782 |
| offset over 32 seeds | 0.113 | 0.043 | 0.150 |
| four ring runs for the direct path at + 3σ | 0.390 | 0.411 | 0.388 |
| loop gain | 0.124 | 0.198 | 0.131 |
| transfer, noise and operating points | 0.004 | 0.004 | 0.004 |
| ring on the regulator (with the 10 MHz ripple at ss) | 0.779 | 1.390 | 0.748 |
| regulator bench | 2.20 | 2.85 | 2.21 |
| regulator_ac bench | 0.19 | 0.24 | 0.17 |
| regulator_ac bench under the compensation fault | 0.25 | 0.14 | 0.22 |

The regulator bench's budget is 1 CPU minute a corner, plus the 10 MHz ripple point at ss. It took 2.20 and 2.21 CPU minutes at tt and ff, 1.2 CPU minutes over. At ss it took 2.85, of which the settle run with its ripple period took 1.39, so the rest took 1.46 against 1. The twelve held-vdco ring runs (1.17 to 1.21 CPU minutes a corner) and the settle run (0.75 to 0.78 CPU minutes at tt and ff) are most of it. Each ring run starts the ring 50 ps into the deck and measures two estimated cycles after one, which is as short as the figures allow.

## 6. Benches

### 6.1 regulator

The regulator bench is the command bench `python3 benches/regulator.py`. It measures the ring's load and gain against vdco and the direct path at band 0, code 0 and band 31, code 31, the offset over 32 seeds, the direct path again at vref + 3σ with vdd at 0.655 V, the loop gain running and stopped at both points, the transfer from vdd at both vref settings, the noise, the operating point and the output capacitance, and then one run of the ring on the regulator from run rising. At ss_0p665v_125c that run goes on with the ripple. It prints every figure as `name = number`, the parts on stderr, and exits non-zero when a simulation fails.

The ring runs hold vdco on an ideal source through neetick.dco.deck, start the ring 50 ps into the deck, and measure two estimated cycles after one, with cubic edges at half of vdco and the current averaged over whole cycles of each edge. Both runs of a pair take one time step, at most 6 ps, so the trap's error in the period drops out of their difference. They take a 100 MΩ shunt at every node (failure note "Held-vdco ring runs that stopped at their first steps").

The stopped ring's .op takes a 1 GΩ shunt at every node, or 100 MΩ where that does not converge, and the vref source is raised to make up for the shunt at the filter's output. ngspice's transient fallback for an .op is cut to 2 ns and any run that reached it is refused (failure note "Stopped ring's operating point out of regulation"). The dco decks raise run at 0.7 ns with the same 1 GΩ shunt, which takes 0.9 to 1.4 mV off vref there. The settle and ripple run raises its vref source by the same measure.

ring_loads_outside_grid counts the loads of both points at nominal vdco and at + 3σ that lie outside regulator_ac's grid, so that the grid cannot go stale when the ring changes.

### 6.2 regulator_ac

The phase-margin bench is `python3 benches/regulator.py --ac`. It runs only .op and .ac, so the planted compensation fault reruns it at every corner in about 0.2 CPU minutes each. Its loads are the stopped ring at both points and a grid of three currents and three slopes for each process, which holds every ring load of the regulator bench, at nominal vdco and at + 3σ, with 20% or more to spare at both ends. The grid is listed below.

| Process | Currents (mA) | Slopes (mS) |
|---|---|---|
| tt | 0.85, 1.15, 1.52 | 4.2, 5.6, 7.2 |
| ss | 0.66, 0.90, 1.19 | 3.0, 4.0, 5.2 |
| ff | 1.12, 1.55, 2.01 | 5.7, 7.5, 9.8 |

It prints phase_margin_deg, the least over the set, and unity_gain_mhz of that case.

## 7. Open items

- The regulator bench takes 2.2 CPU minutes at tt and ff against its budget of 1 a corner, and at ss 1.46 CPU minutes besides the ripple run against 1 (section 5.6).
- The dco decks' 1 GΩ shunt takes 0.9 to 1.4 mV off vref in every transient with the regulator (section 6.1).
