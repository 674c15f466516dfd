# DCO supply regulator

## 1. Design

The regulator is a low-dropout regulator on the 0.70 V supply that feeds vdco, the supply of the DCO's ring, its banks and its legs. An error amplifier compares vdco with vref, filtered on chip, and drives the gate of a PMOS pass device from vdd to vdco. The MOS capacitance on vdco is the loop's dominant pole and the ring's decoupling. The amplifier's own pole sits at the pass gate, above the unity-gain frequency. A bleeder holds the loop in regulation while run is low and the stopped ring draws little.

vref comes from the PHY's reference through its source resistance (10 kΩ in every bench). The filter of 2 MΩ and 18 pF keeps that resistance's noise off vdco. Its R·C² is 6.5·10⁻¹⁶ Ω·F² with typical passives and 3.3·10⁻¹⁶ Ω·F² with the fast corner's passives (0.8 of each), above the 2.5·10⁻¹⁶ Ω·F² that the random-jitter budget needs. A follower from the filtered vref puts about 100 µA through 2.4 kΩ, so the bias does not move with vdd. A 1:1 PMOS mirror and a 24-fin reference set a 288-fin tail of 1.2 mA, which sets the output noise.

The amplifier is a five-transistor stage. vdco drives the input on the diode side, so the output rises with vdco and turns the pass device down. Each input device and each load is 32 unit instances with their own threshold draws, so the offset averages over 32 devices a side. The loads run at about the pass device's current density, so the balanced output sits where the pass device carries the ring's current. The pass device is wide enough to stay in weak inversion at the slow corner, where its gm/gds is still about 4 across the dropout.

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

No size was changed by the benches of this record. Wider pass devices and denser loads were tried for the rejection row and not taken (section 5.3).

The output capacitance and its area are listed below, from the regulator bench's .ac of Ndecap alone at 10 MHz biased at the loaded vdco. The area is the fins times the fin pitch (27 nm) and the gate pitch (54 nm).

| Corner | Capacitance (pF) | Fins | Area (µm²) |
|---|---:|---:|---:|
| tt_0p70v_25c | 237.0 | 3,700,000 | 5,395 |
| ss_0p665v_125c | 196.8 | 3,700,000 | 5,395 |
| ff_0p735v_m40c | 297.8 | 3,700,000 | 5,395 |

The budget allows at most 300 pF of MOS capacitance on vdco. The fast corner uses 297.8 pF of it.

## 4. The ring as the load

The ring's mean current from vdco and its slope against vdco come from two ring runs with vdco held at 0.560 and 0.580 V (neetick.regulator.ring_load). The same runs give the ring's gain against vdco, and two more with vdco held at 0.570 V and vdd 10 mV either side of the corner's give the direct path from vdd through the switch gates (neetick.regulator.direct_path_pct_per_mv). Codes 0 and 31 at bands 0 and 31 are listed below, from scratch runs of those functions at commit RECHECK.

RINGTABLE

Code 0 at band 0 draws the least current with the least slope and code 31 at band 31 the most, at every corner. The benches therefore take those two points. The ring's gain is highest at band 31. The direct path is positive at band 0, where the run device and the DN leg's switch gain drive with vdd, and negative at band 31, where the bank's transmission gates couple more of their plates.

With run low the stopped ring draws 0.21 to 0.37 mA at ss, 0.28 to 0.48 mA at tt and 0.37 to 0.64 mA at ff, set by the fine code (code 0 and code 31) and nearly the same at every band. In the phase-margin runs the stopped ring is on transistors, and its .op is a real DC point.

## 5. Results

### 5.1 Regulator bench

The figures below come from `signoff sim signoff/neetick.toml regulator --corner CORNER -j 1` at commit FINAL, from the schematic.

REGTABLE

The 3σ offset is three times the standard deviation of vdco over 32 seeds, every regulator device with its own normal delvtrand draw of 10 mV σ, from .op with the ring's load at band 31, code 31. The dropout is vdd less vdco at vdd 0.655 V with vref at + 3σ. The settle is the largest deviation of the ring-cycle mean of vdco from the .op with the ring's load, over the cycles from 20 ns after run rises to the end of the window, with the ring on transistors at band 31, code 31. The ring's cycle means over that window lie within 0.0001 mV of each other at every corner, so the figure is the difference between the transient and the .op with the ring's load.

The headroom budget as built is listed below, from the same runs.

HEADROOM

vref's tolerance is ±1% (5.7 mV), and the ripple is 10 mV.

### 5.2 Loop gain

The loop is broken at the error amplifier's output, at the gates of the pass device, by Tian's double injection: a voltage source in series with the pass gate and a current source into it, each driven in turn in two .ac runs of the same operating point. The break does not change the loading at the pass gate, because the combination of the two runs returns the loop gain of the closed loop. The phase margin and unity-gain frequency of each load are listed below, from the regulator bench's runs of section 5.1.

PMTABLE

The phase-margin row is judged on the regulator_ac bench (section 6.2), over the stopped ring at both points and a grid of loads. Its figures are listed below from `signoff sim signoff/neetick.toml regulator_ac --corner CORNER -j 1` at commit FINAL, with the planted compensation fault applied to a copy of the same commit.

ACTABLE

The margin falls as the current grows, because the pass device's gm rises with it, and moves by under 0.5° with the slope. With a tenth of the output capacitance the unity-gain frequency rises four to seven times toward the pass gate's pole, and the row fails at every corner.

### 5.3 Rejection and regulated sensitivity

The transfer from vdd to vdco comes from .ac with the ring's load in place of the ring. The regulated sensitivity is |H(f)| times the ring's gain against vdco plus the magnitude of the direct path, the worst over 1 Hz (static) and 61 frequencies from 0.1 to 100 MHz, at both points. It is taken at vref 0.570 V with the corner's vdd, and at vref + 3σ with vdd 0.655 V, with the direct path measured again there. The gain at + 3σ is the nominal pair's, which spans 0.560 to 0.580 V and reads 5% high against a pair about + 3σ in a scratch run at tt. The parts are listed below.

SENSTABLE

The row is met at nominal vref at every corner and missed at + 3σ at every corner, at band 31, code 31. There the direct path alone is 0.0103 to 0.0162 %/mV, and at ff it is past the limit by itself (failure note "Regulated sensitivity over its limit from the ring's direct path"). At band 0 the row is met at + 3σ too. The regulator's own share, |H| times the gain, is at most 0.0063 %/mV, which is 20 dB below the bare ring's 0.10 to 0.15 %/mV and 13 to 14 dB short of the 40 dB aim.

In scratch runs at ss with vdd 0.655 V and vref 0.582 V, 9000 and 12000 pass fins gave −33.8 and −34.9 dB of static rejection against −31.1 dB, 60 and 75 load fins gave −34.6 and −32.5 dB, and 9000 pass fins with 75 load fins gave −35.8 dB. Each raised vdco by 1.1 to 3.1 mV through the amplifier's systematic offset, against the 2.1 mV left in the headroom budget at ss, and none brings the row under its limit at ff. None was taken.

### 5.4 Ripple check

At ss_0p665v_125c the regulator bench continues the settle run with one period of 10 mV at 10 MHz on vdd, with the regulator and ring on transistors and every code, band, run and proportional line at vdd following it. The ring's frequency is demodulated at 10 MHz from its cycle-by-cycle periods and held against the .ac prediction gain × H(10 MHz) + direct path, with H complex and the gain and direct path signed. The sum of magnitudes is the rejection row's bound, and the two paths nearly cancel at band 31, so it would read 6.5 dB above the ring (failure note "Ripple check against the sum of magnitudes").

RIPPLETABLE

The rippled run takes trap at the band's estimated period over 40 (17.3 ps). The table below shows the same run at smaller maximum steps, from scratch runs of neetick.regulator at commits 13341a2 and earlier, with the same deck otherwise. The fit leaves 4.4 to 4.5 fs rms of each period, which makes the standard error of the amplitude 0.12%.

| Maximum step (ps) | Measured (%/mV) | Period (ps) | CPU minutes |
|---:|---:|---:|---:|
| 17.3 | 0.00592 | 766.66 | 1.78 |
| 10.0 | 0.00593 | 765.87 | 2.59 |
| 8.6 | 0.00594 | 765.77 | 3.45 |
| 6.0 | 0.00594 | 765.62 | 4.34 |

The period moves by 1 ps with the step, the same in every cycle, and the demodulated modulation of 0.45 ps by 0.3%.

`make ripple-points` runs the same check at 1 and 3.2 MHz, two ripple periods each. Its results are listed below, from the run at commit cf43974 (studies/ripple.toml, ss_0p665v_125c).

POINTSTABLE

### 5.5 Noise

The output noise comes from .noise at the regulator's bias with the ring's load, with vref driven through 10 kΩ, so the source resistance is in the run. The density at 1 and 10 MHz is the larger of the two points' and is listed in section 5.1. The random-jitter estimate takes it as a source of its own.

### 5.6 CPU time

The CPU minutes of each bench run are listed below, from the runs of sections 5.1 and 5.2.

CPUTABLE

The regulator bench takes about twice its share of 1 CPU minute a corner, and at ss it takes the 1 minute and the 2.3 minutes of the ripple check together. Twelve ring runs (0.6 to 0.75 CPU minutes with the direct path at + 3σ) and the settle run of 22 ns (0.5 CPU minutes at tt and ff) are most of it. Each ring run starts the ring 50 ps into the deck and measures two estimated cycles after one, which is as short as the figures allow. The stopped ring's .op needs gmin or source stepping, about 5 s at tt. The bench is over its share, and the lead's budget decides what is left out.

## 6. Benches

### 6.1 regulator

The regulator bench is the command bench `python3 benches/regulator.py`. It measures the ring's load and gain against vdco and the direct path at band 0, code 0 and band 31, code 31, the offset over 32 seeds, the direct path again at vref + 3σ with vdd at 0.655 V, the loop gain running and stopped at both points, the transfer from vdd at both vref settings, the noise, the operating point and the output capacitance, and then one run of the ring on the regulator from run rising. At ss_0p665v_125c that run goes on with the ripple. It prints every figure as `name = number`, the parts on stderr, and exits non-zero when a simulation fails.

The ring runs hold vdco on an ideal source through neetick.dco.deck, start the ring 50 ps into the deck, and measure two estimated cycles after one, with cubic edges at half of vdco and the current averaged over whole cycles of each edge. Both runs of a pair take one time step, at most 6 ps, so the trap's error in the period drops out of their difference. They take a 100 MΩ shunt at every node (failure note "Held-vdco ring runs that stopped at their first steps").

The stopped ring's .op takes a 1 GΩ shunt at every node, or 100 MΩ where that does not converge, and the vref source is raised to make up for the shunt at the filter's output. ngspice's transient fallback for an .op is cut to 2 ns and any run that reached it is refused (failure note "Stopped ring's operating point out of regulation"). The dco decks raise run at 0.7 ns with the same 1 GΩ shunt, which takes 1.1 to 1.4 mV off vref there. The settle and ripple run raises its vref source by the same measure.

ring_loads_outside_grid counts the loads of both points at nominal vdco and at + 3σ that lie outside regulator_ac's grid, so that the grid cannot go stale when the ring changes.

### 6.2 regulator_ac

The phase-margin bench is `python3 benches/regulator.py --ac`. It runs only .op and .ac, so the planted compensation fault reruns it at every corner in about 0.2 CPU minutes each. Its loads are the stopped ring at both points and a grid of three currents and three slopes for each process, which holds every ring load of the regulator bench with 25% to spare at both ends. The grid is listed below.

| Process | Currents (mA) | Slopes (mS) |
|---|---|---|
| tt | 0.85, 1.15, 1.52 | 4.2, 5.6, 7.2 |
| ss | 0.66, 0.90, 1.19 | 3.0, 4.0, 5.2 |
| ff | 1.12, 1.55, 2.01 | 5.7, 7.5, 9.8 |

It prints phase_margin_deg, the least over the set, and unity_gain_mhz of that case.

## 7. Open items

- regulated_sensitivity is missed at vref + 3σ with vdd at 0.655 V at every corner, from the ring's direct path at band 31 (section 5.3). It needs the band, run and proportional switch drivers on vdco.
- The regulator bench takes about 2 CPU minutes a corner against a share of 1 (section 5.6).
- The DCO is being re-centred. Its loads will move, and ring_loads_outside_grid will show whether the grid still holds them.
- The dco decks' 1 GΩ shunt takes 1.1 to 1.4 mV off vref in every transient with the regulator (section 6.1).
