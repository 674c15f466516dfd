# Random jitter estimate

## 1. Design

The random jitter of Neetick is an estimate, not a simulation of noise. ngspice has no periodic noise analysis and its devices are silent in a transient, so the DCO's phase noise is built from two separate runs: the impulse sensitivity function (ISF) of the ring from a noiseless transient with small charge kicks, and the current noise of the ring's devices from .noise at operating points sampled across one cycle. The two are combined in the Hajimiri-Lee form and shaped by the linearised loop model. The reference buffer, PFD, divider and bang-bang flop enter as bounds, the regulator and vref through the regulator's own .noise run, and the modulator's quantization comes from the loop model run without noise. The measurement code is neetick/jitter.py, and the model bench (benches/model.py) runs it at ss_0p665v_125c, the only corner of the random_jitter row. A noiseless run's jitter is never given as random jitter.

Every figure in this record comes from the ASAP7 predictive models in ngspice 45, pre-layout, with the loop model fitted to schematic runs of the blocks.

### 1.1 ISF of the ring

One transient runs the DCO at the band and the whole fine code nearest the 3.2 GHz lock point, with the model bench's ph0 load, the code lines held by ideal sources at vdd and vdco held by an ideal source at the regulator's loaded level (section 1.7). The ring's nodes swing to vdco, so their crossings are taken at half of it. After 8 free cycles, 16 triangular kicks of 0.2 fC and 2 ps base are injected into ph0. The kicks are 4 cycles plus 1/16 of a cycle apart, so each lands at a different phase of the cycle. The run uses trap with a largest step of 1/200 of the period.

The phase shift of a kick is the change, from the last ph0 rise before it to the last ph0 rise before the next kick, of the edge times less whole periods of the free ring. The free period is the median of the periods from two cycles after each kick to the next kick. A kick that moves the edges earlier is a positive shift. The shift per unit charge h(x), in rad/C, against the kick's phase x after the ph0 rise is the ISF divided by q_max. Γ(x) = h(x)·q_max is given with q_max = C·vdco, where C is the capacitance of ph0 at 1 GHz with the other ring nodes held, averaged over the cycle.

The kick must be small enough for the ring to respond linearly. At ss_0p665v_125c, two runs of the same deck outside the bench (typed-in fits of neetick/model.py, code of commit fe5a429) with kicks of 0.2 and 0.4 fC gave an rms of h of 8.879 and 8.881 rad/pC and a dc value of 0.523 and 0.567 rad/pC.

The ISF is sampled at 16 phases and the device noise at 12 instants a cycle, half the counts that the estimate was first built with, to hold the two runs to about 3 CPU minutes. Both settings were run with `make jitter CORNER=ss_0p665v_125c` on the typed-in fits at commit 11ae826 (band 3, code 18), side by side on the same machine. The smaller counts read the ring's noise 1.5% lower and the total 0.2% lower.

| Figure | 32 kicks, 24 instants | 16 kicks, 12 instants |
|---|---:|---:|
| Γrms, Γdc of ph0 | 1.1585, 0.0683 | 1.1468, 0.0682 |
| L(1 MHz), free ring (dBc/Hz) | −92.14 | −92.25 |
| ring walk a reference cycle (ps) | 0.3108 | 0.3061 |
| DCO thermal, flicker after the loop (ps) | 0.5862, 0.1885 | 0.5771, 0.1869 |
| total from 1 to 200 MHz (ps) | 1.7613 | 1.7582 |
| CPU of the study (minutes) | 8.38 | 4.49 |

### 1.2 Device noise

Twelve instants are taken evenly over the free cycle just before the first kick. At each, a DC deck holds ph0, ph1 and ph2 at their transient voltages with voltage sources, and the stacks' inner nodes find their own operating point. The .noise analysis reads the current in each holding source through a 1 Ω transresistance, from 1 kHz to 3.2 GHz at 2 points a decade, with the sparse solver asked for by name, because KLU breaks .noise.

Each .noise run asks for a summary at every point, so ngspice 45 keeps the density of every device of the OSDI BSIM-CMG model in the noise1 plot, as its total (onoise_n.xstage0.npa, for example) and its 1/f part (onoise_n.xstage0.npa_1overf). The deck writes both for all 451 transistors of the ring, its banks, the dummy loads and the ph0 load. The device totals must add up to the node's own within 0.1% at every frequency, otherwise the estimate stops. A device's flicker constant K is the median of f·S_1/f from 1 kHz to 1 MHz, where the density must fall as 1/f within 5%, and its white density S_w is the median over frequency of the rest of its total. Devices of the ph0 load's later stages reach the node only through capacitance, and their densities, below 10⁻⁶ of the node's, are not held to the 1/f shape. The proportional legs are part of every stage, so their noise is included. The noise of the logic's line drivers on the code lines is left out.

### 1.3 Phase noise of the ring

The single-sideband phase noise of the free-running ring is taken as

L(Δf) = [Σ_n Σ_d ⟨h_n²·S_w,dn⟩ + Σ_n Σ_d ⟨h_n·√K_dn⟩² / Δf] / (2·(2π·Δf)²),

where n runs over the ring nodes, d over the devices, S_w,dn and K_dn are device d's densities on node n, and ⟨ ⟩ is the mean over the 12 instants. Each node's h is read at that node's own phase after its own rise. Every device is an independent source, so the terms add in power. The thermal part goes through Γrms with each device's variation over the cycle, and each device's flicker goes through the dc value of its own effective ISF, h·√K_dn. The pull-up of a node conducts on the rising edge, where h is positive, and the pull-down on the falling edge, where h is negative, so their flicker terms add and never cancel. The small part of a device's noise that reaches a second node is taken as independent of its part on the first.

The effective Γdc of a group (the pull-up or pull-down devices of the three stages) is the one that gives the group's flicker terms from its flicker constant averaged over the cycle,

Γdc,group = q_max·√(Σ_group ⟨h·√K⟩² / Σ_group ⟨K⟩).

ph1 and ph2 take the ISF measured on ph0, because the three stages are the same cell with matched loads. A run of the same deck with the kicks on ph1 (outside the bench, typed-in fits, code of commit 737ce86, ss_0p665v_125c) gave an rms of h of 8.922 rad/pC and a dc value of 0.534 rad/pC, within 0.5% and 2% of ph0's.

The ring's walk over one reference cycle T_ref is σ_w² = c·T_ref with c = L(Δf)·Δf²/f0² for the thermal part, plus the flicker part's timing density integrated through 4·sin²(π·f·T_ref) from 1 kHz to f0/2, where f0 = 3.2 GHz.

The ring's power is the mean power from its own supply, vdco, over four free cycles before the first kick, in the ISF transient. The ph0 load is on a supply of its own there, so the figure holds the three stages with their proportional and fine legs, the banks and the dummy loads, and the charge the ring puts into the ph0 load's input. The figure of merit at 1 MHz is

FoM = −L(Δf) + 20·log10(f0/Δf) − 10·log10(P/1 mW),

with f0 the free ring's frequency. It is set beside the bound of an ideal long-channel CMOS ring, L_min = 7.33·kT/P·(f0/Δf)² (Abidi, "Phase noise and jitter in CMOS ring oscillators", IEEE Journal of Solid-State Circuits, 2006), which is a FoM of 165.2 dB at 300 K and 163.9 dB at 125 °C.

### 1.4 Edges outside the ring

No .noise run of the reference buffer, PFD, divider or flop is made. Each enters as white timing noise on every fb edge, bounded by the kT/C noise of its switching nodes over the slew at the crossing. Every node is taken at 0.5 fF, below the smallest switching node of these blocks, with an excess factor of 2 over kT/C, and at the slow corner's edge rate. The reference buffer's nodes take its 21 ps rise time at ss_0p665v_125c (20 to 80%), and the nodes inside the other blocks take twice that. The same slews are used at every corner, and only the temperature changes. The bounds are listed below.

| Block | Switching nodes on the path | Slew (mV/ps) | Bound at ss_0p665v_125c (ps rms an edge) |
|---|---:|---:|---:|
| ref_buffer | 2 | 19.0 | 0.349 |
| pfd | 6 | 9.5 | 1.209 |
| divider | 6 | 9.5 | 1.209 |
| bbpd | 4 | 9.5 | 0.987 |

### 1.5 Loop and σe

The loop is the jitter transfer of the loop model (Loop model, section 2) with GAIN at its reset value, whose last gear is 2^-12 in TRACK. The ring's noise reaches the output through 1 − H, and the edge noise through H, as a white density of 2σ²/f_ref from 0 to f_ref/2. The output jitter is the rms of these densities from 1 to 200 MHz.

The flop's linearised gain depends on σe, the rms phase error at the flop in TRACK, so σe is found as a fixed point. The ring walks by σ_w a reference cycle through (1 − H)/(1 − z⁻¹), the edge noise passes through 1 − H, and the noiseless loop's own error (section 1.6) adds in power. The bandwidth and peaking rows take this σe at each corner. The logic runs of the model bench take σ_w as the DCO's period jitter a reference cycle and the root sum of squares of the four edge bounds as the white noise of every fb edge, and the logic bench takes the same figures of tt_0p70v_25c.

### 1.6 Quantization

The loop model runs without noise at the reset value of GAIN for 8192 reference cycles at each fine fraction from 0 to 0.95 in steps of 0.05. The DCO period is scaled so that the lock code sits at that fraction above the lock point's whole code. The first 2048 cycles are dropped, and the rms of the phase error within 1 to 200 MHz is taken from its periodogram. quantization_ps is the worst fraction. The noiseless loop's error holds the flop's bang-bang cycle as well as the modulator's, and this run can't separate them. The error sequence of the worst fraction is also written to the phase noise table as a timing density, with each periodogram bin's power spread over its width and summed between neighbouring offsets of the table, so that its power is kept. Below one bin (65 kHz) the column holds no value.

### 1.7 Regulator and vref

The ring runs on vdco, so the regulator's own noise and that of vref's 10 kΩ source move its frequency. The regulator's .noise run (neetick.regulator.output_noise) gives vdco's density S_v(f) at the regulator's bias from 1 kHz to 200 MHz at 54 points, with the ring replaced by its small-signal load at the lock band and vref driven through its source resistance, whose noise is in the run. The ring's frequency follows vdco with the gain K_v (in %/mV) that two ring runs with vdco held 10 mV either side of vref's level give at the lock band and whole code (neetick.regulator.ring_load). A change of vdco is a change of frequency, so the timing density of the free ring's edges is

S_x(f) = (10·K_v)²·S_v(f)/(2π·f)²,

with K_v in %/mV and S_v in V²/Hz, and its phase noise falls as 1/f² under the shape of S_v. It reaches the output through |1 − H|² as the ring's own noise does, is the regulator column of the phase noise table and adds in power to the total. It is left out of σe, where it would add in power to an error of about 2.6 ps.

## 2. Results at the slow corner

The model bench estimates the figure at ss_0p665v_125c in every run. In `signoff sim signoff/neetick.toml loop model --corner ss_0p665v_125c -j 2` at commit 75c18ac it gave model.jitter_ps 1.703 ps against the specification's 5 ps, with σe 2.620 ps, model.quantization_ps 1.408 ps and model.regulator_jitter_ps 0.322 ps. The parts of the estimate are listed below from that run. They are estimates from .noise and the ISF on the schematic, with the loop model fitted to schematic runs of the blocks, 16 kicks and 12 instants a cycle, and with the regulator's .noise run on the schematic. The fits put the lock point at code 14.27 of band 2, so the ISF and noise runs take code 14, and the worst fraction was 0.05. The budget of the architecture is set beside each source.

| Source, 1 to 200 MHz | Budget (ps rms) | Estimate (ps rms) |
|---|---:|---:|
| DCO thermal and flicker after the loop | 2.5 | 0.740 (thermal 0.716, flicker 0.188) |
| ΔΣ quantization, noiseless loop, worst fraction (0.05) | 1.4 | 1.408 |
| edge bounds of the reference buffer and PFD (proportional legs in the DCO figure), and of the divider and BBPD | 1.0 and 0.5 | 0.519 together |
| regulator and vref, through the ring's gain of 0.2175 %/mV against vdco | no line of its own | 0.322 |
| total, root sum of squares | 3.1 | 1.703 |

Quantization is the largest part, 1.408 ps against its budget of 1.4 ps, while the total stays within its budget. The regulator's .noise run at the lock band and whole code gave a density on vdco of 2.358, 2.173 and 1.981 nV/√Hz at 1, 10 and 100 MHz, with vref driven through its 10 kΩ. The ring figures of the same run are in the ss row of section 3. The estimate took 3.80 CPU minutes of that run's model bench, the regulator's noise run included.

The phase noise by source is drawn below by tools/plot_phase_noise.py from phase_noise.csv of the model bench at ss_0p665v_125c in the two-core `.ci/run` at 7cb322c, before the ring ran on vdco. It has no regulator line, and its ring and quantization lines are those of that run, not of the run above. The output lines are timing densities after the loop, shown as L(f) at 3.2 GHz, and the PFD and divider lines coincide because their bounds are the same. The quantization line is the noiseless loop's error at the worst fraction, and in that run most of its power lay in a tone near 25 MHz and its harmonics, the strongest near 50 MHz. The total line holds every source and starts at 65 kHz, the quantization line's lowest offset. Its tones make log-interpolated integration understate the quantization, so quantization_ps is taken from the periodogram itself (section 1.6).

![Phase noise by source at the slow corner](plots/phase_noise.png)

## 3. Other corners

The bench estimates only at ss_0p665v_125c, because the ISF and .noise runs cost 3 to 4 CPU minutes a corner. The noise of tt_0p70v_25c and ff_0p735v_m40c is typed into neetick/jitter.py from `signoff sim studies/jitter.toml jitter --corner tt_0p70v_25c -j 1` and the same command at ff_0p735v_m40c (`make jitter CORNER=...`, the same estimate on the typed-in fits of neetick/model.py) at commit b38ebe0, with 32 kicks and 24 instants a cycle on the first fine ladders (section 1.1), when the ring still ran on vdd, so their totals hold no regulator term. The ss row is the model bench's own estimate at 75c18ac with the ring on vdco (section 2), and its total holds the regulator's 0.322 ps. These are estimates from .noise and the ISF on the schematic as well.

| Corner | Band, code | Γrms | Γdc | Γdc pull-up, pull-down | L(1 MHz) (dBc/Hz) | Walk (ps) | Edges (ps rms an edge) | σe (ps) | DCO thermal, flicker (ps) | DCO, edges, quantization (ps) | Total (ps) | CPU (minutes) |
|---|---|---:|---:|---|---:|---:|---:|---:|---|---|---:|---:|
| tt_0p70v_25c | 10, 11 | 1.210 | 0.065 | 0.752, 0.645 | −93.73 | 0.230 | 1.735 | 2.582 | 0.414, 0.174 | 0.449, 0.474, 1.794 | 1.909 | 5.54 |
| ss_0p665v_125c | 2, 14 | 1.108 | 0.077 | 0.721, 0.583 | −91.04 | 0.375 | 2.005 | 2.620 | 0.716, 0.188 | 0.740, 0.519, 1.408 | 1.703 | 3.80 |
| ff_0p735v_m40c | 18, 18 | 1.277 | 0.047 | 0.774, 0.691 | −95.34 | 0.174 | 1.534 | 2.516 | 0.300, 0.150 | 0.335, 0.434, 1.916 | 1.993 | 7.11 |

The CPU figure of the ss row is that of the estimate within the bench, with the regulator's noise run. σe lies from 2.5 to 2.7 ps, near the top of the 0.5 to 3 ps that the bandwidth and peaking rows took before. The quantization at tt and ff in this table is taken on the typed-in fits, and the worst fraction is 0.05 at tt and 0.15 at ff.

### 3.1 Figure of merit of the ring

The ring's figure of merit at 1 MHz (section 1.3) is given below at each corner, with the power from the ring's own supply in the ISF transient of the same run. The tt and ff rows come from the estimates of commit b38ebe0 on the first fine ladders, with the ring on vdd, and the ss row from the model bench run of section 2 at 75c18ac, with the ring on vdco at 0.570 V.

| Corner | f0 (GHz) | Ring power (µW) | L(1 MHz) (dBc/Hz) | FoM (dB) | Ideal ring's bound (dB) | Below the bound (dB) |
|---|---:|---:|---:|---:|---:|---:|
| tt_0p70v_25c | 3.219 | 1319 | −93.73 | 162.68 | 165.20 | 2.52 |
| ss_0p665v_125c | 3.208 | 503 | −91.04 | 164.15 | 163.95 | −0.20 |
| ff_0p735v_m40c | 3.217 | 2129 | −95.34 | 162.21 | 166.27 | 4.06 |

The estimates at tt and ff stay 2.5 and 4.1 dB below the ideal ring's bound. At ss the estimate on vdco reads 0.20 dB above the bound, which an ideal long-channel ring does not reach. The ring's power fell from 846 µW on vdd to 503 µW on vdco while L(1 MHz) rose by 1.1 dB. Which of the power, the device densities or the ISF carries the difference has not been traced (section 5). At tt and ff the free ring's flicker corner is 1.07 and 1.58 MHz (from the flicker and thermal lines of each run's table), so part of the gap at 1 MHz is flicker, which the bound leaves out. The gap is largest at ff_0p735v_m40c, where the flicker corner is highest and the ring draws the most power.

## 4. Use

The model bench prints the figures below. jitter_ps appears only at ss_0p665v_125c, and at the other corners sigma_e_ps is the recorded one.

| Figure | Meaning |
|---|---|
| jitter_ps | random jitter from 1 to 200 MHz, root sum of squares of the ring, the regulator and vref, the edge bounds and quantization_ps (estimate) |
| regulator_jitter_ps | the regulator's and vref's part of jitter_ps (section 1.7) |
| quantization_ps | worst in-band rms of the noiseless loop over the fine fractions |
| sigma_e_ps | rms phase error at the flop in TRACK, which sets bandwidth_mhz and peaking_db |

`make jitter CORNER=NAME` runs the estimate alone in about 4.5 CPU minutes and prints a line `recorded: ...` on stderr for the table in neetick/jitter.py. tests/test_jitter.py checks each measurement on signals with known answers.

## 5. Limits

The figure rests on the following assumptions and omissions.

- The ISF and densities are taken at one whole code, while the locked loop dithers between the two codes around the lock code.
- ph1 and ph2 use ph0's ISF. ph2 was never kicked, and ph1 only in the check of section 1.3.
- A device's noise on a second ring node is taken as independent of its noise on the first, because that part was below 2·10⁻⁴ of the second node's total in the one sample checked (ss_0p665v_125c, outside the bench).
- The operating points are quasi-static, with the ring nodes held, so the densities are those of the stationary circuit at each instant.
- The reference buffer, PFD, divider and flop are bounds, not .noise runs, and their flicker noise is left out.
- The reference input's own noise and the noise of vdd are not included. vdco's noise enters through the ring's static gain against vdco, K_v, at every frequency.
- The ring's figure of merit at ss, on vdco, reads 0.20 dB above the ideal ring's bound (section 3.1), and the cause has not been traced.
- The edge bounds are the largest part of σe. Where they are conservative, .noise runs of those blocks would give a smaller σe and a higher bandwidth figure.
