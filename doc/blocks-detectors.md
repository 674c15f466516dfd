# Phase detectors: PFD and bang-bang flop

## 1. PFD

### 1.1 Design

The PFD (circuits/pfd.sp) is a three-state detector built from two edge-triggered NAND flops with D tied high. The UP flop is clocked by ref and the DN flop by fb. Each flop is the six-gate positive-edge NAND flop, so a rising clock edge sets its output latch (uq or dq) and a low clrb clears it. One AOI21 gate closes the loop: clrb = NOT(uq·dq + enb), where enb is the inverse of en. Once both flops are set, clrb falls and clears both, so the reset delay is that one gate plus the clear path of the flops, about three gate delays in all. While en is low, clrb is held low and neither output can rise.

The AOI pull-down is two stacks in parallel with uq and dq in opposite order, so the reset delay does not depend on which input arrives last. Each output is buffered by two inverters. Each complement (upb, dnb) goes through an always-on pass gate and one inverter, so it switches at the same time as its true output.

The ports are listed below.

| Port | Direction | Function |
|---|---|---|
| ref | in | reference clock, sets up on its rising edge |
| fb | in | divided clock, sets dn on its rising edge |
| en | in | pfd_en from the logic through a line_driver, high to enable |
| up, upb | out | UP pulse and its complement |
| dn, dnb | out | DN pulse and its complement |
| vdd, vss | supply | |

Each output drives the proportional-leg gates of the three DCO stages, 3 × 24 fins, and 3 × 5 µm of wire taken at 0.15 fF/µm (2.25 fF). up and dnb drive NMOS leg gates, and upb and dn drive PMOS leg gates. The output inverters have 10 fins per device. The up inverter has 13 NMOS fins, because the NMOS gate load slows the falling edge of up and made its pulse 3 ps wider than dn's.

### 1.2 Results

The pfd bench (benches/pfd.sp) drives ref, fb and en from pulse and PWL sources through line_driver cells and loads the outputs with the leg gates and wire above. fb runs 5 ps per cycle slower than ref, so one transient steps the skew from −40 ps to +40 ps. Widths are taken at half supply. The figures below are from the schematic, bench pfd, at each corner.

| Figure | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c | Unit |
|---|---|---|---|---|
| min_pulse_ps, shorter of up and dn at zero skew | 26.2 | 35.3 | 20.4 | ps |
| shortest_ps, shortest pulse over the sweep | 20.7 | 26.2 | 16.2 | ps |
| asymmetry_ps, up minus dn width at zero skew | 1.05 | 0.33 | 1.67 | ps |
| diff_m40_ps, up minus dn at −40 ps | −50.8 | −56.2 | −47.7 | ps |
| diff_p40_ps, up minus dn at +40 ps | 52.6 | 56.4 | 50.8 | ps |
| power_uw, 400 MHz, sweep average | 7.9 | 7.3 | 9.2 | µW |
| held_mv, largest up or dn while en is low | 0.004 | 0.047 | 0.006 | mV |

The pulse-width transfer at tt_0p70v_25c (bench pfd, schematic) is given below. Skew is fb minus ref at the PFD pins.

| Skew (ps) | up (ps) | dn (ps) | up − dn (ps) |
|---|---|---|---|
| −40 | 21.4 | 72.1 | −50.8 |
| −30 | 21.3 | 61.9 | −40.6 |
| −20 | 21.2 | 51.1 | −30.0 |
| −10 | 21.7 | 39.0 | −17.4 |
| −5 | 23.3 | 32.4 | −9.0 |
| 0 | 27.3 | 26.2 | 1.05 |
| 5 | 33.6 | 22.6 | 11.0 |
| 10 | 40.4 | 21.2 | 19.2 |
| 20 | 52.4 | 20.7 | 31.7 |
| 30 | 63.2 | 20.8 | 42.4 |
| 40 | 73.5 | 20.9 | 52.6 |

There is no dead zone. Beyond about ±15 ps the slope is 1.03 and the difference runs about 10 ps ahead of the skew. Near zero the slope is about 2, because the AOI clears faster when one of its stacks was already conducting, so the later pulse shrinks from 27 ps at zero skew to 21 ps at large skew. The proportional gain for errors under 5 ps is therefore about twice its large-signal value, and a loop model that takes Kp from wide pulses will understate it near lock.

## 2. Bang-bang flop

### 2.1 Design

The bbpd (circuits/bbpd.sp) is a StrongARM latch clocked by ref, followed by a NAND SR latch. d takes fb and db takes fbb. Each data input passes through two 1-fin inverters before the input pair, because the latch decides on its inputs several picoseconds after the clock crosses half supply and the buffers delay the data by about as much. Without them the decision flipped at +9.5 ps of skew.

The latch outputs outd and outdb are precharged high while ref is low. When d was high at the rising edge of ref, outd falls first. Each latch output reaches the SR latch through two inverters, so the held decision does not load outd and outdb unequally. The SR latch sets q when outd falls and holds it while the latch is precharged. early buffers q through one inverter, and the other latch node carries a matched dummy inverter.

The ports are listed below.

| Port | Direction | Function |
|---|---|---|
| clk | in | ref, decision on its rising edge |
| d, db | in | fb and fbb from the divider |
| early | out | 1 when fb rose before ref, held until the next decision |
| vdd, vss | supply | |

The clock input is the tail NMOS (8 fins) and four precharge PMOS (2 fins each), which is the 8 + 8 fin budget.

When the inputs are balanced to within about 0.1 ps, both latch outputs can fall together without splitting. Both SR inputs are then low and early reads 0, so an unresolved cycle is reported as late. The decision is slow only on the early side of the threshold. On the late side the latch splits within 15 ps, because the db branch has already discharged.

### 2.2 Results

The bbpd bench (benches/bbpd.sp) drives ref, fb and fbb from pulse sources through 100 Ω and line_driver cells. early drives a 2-fin inverter and 1 fF, standing in for one flop input of the logic. Skew is fb minus ref at the bbpd pins, at half supply. Two passes sweep the skew up and then down in 0.25 ps steps from −6 ps to +6 ps, and the offset is the mean of the two flips. The resolution time runs from ref rising to early crossing half supply, with the previous decision opposite. The figures below are from the schematic, bench bbpd.

| Figure | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c | Unit |
|---|---|---|---|---|
| offset_ps, systematic decision offset | −1.30 | −1.00 | −1.55 | ps |
| resolution_05_ps, 0.5 ps from the offset | 124 | 649 | 47 | ps |
| resolution_01_ps, 0.1 ps from the offset | 803 | 1042 | 198 | ps |
| power_uw, 400 MHz, clock input excluded | 1.1 | 1.3 | 1.3 | µW |

The offset is within the ±3 ps budget at all three corners. The up and down sweeps flip at the same skew to within one step, so the decision has no hysteresis. The logic captures early on the falling edge of ref, 1250 ps after the decision. At ss_0p665v_125c an error of 0.1 ps leaves about 200 ps of that half cycle, and less the delay of the logic's clock tree. Errors of a few hundredths of a picosecond can still be unresolved at capture, as item DR7 of the design review expects.

The PFD and bbpd together draw about 9 µW at 400 MHz at typical, against a budget of 0.3 mW. The clock and data inputs are charged from the driving stage and are not included.

## 3. Mismatch offset

neetick/bbpd.py measures the offset that threshold mismatch adds. `offset_samples(where, folder, seeds)` runs at the corner that signoff sets. Two nominal sweeps find the threshold, in 0.5 ps steps over ±8 ps and then in 0.1 ps steps around the flip. Then for each seed every device in the bbpd cell gets delvtrand from a normal draw of σ = 10 mV seeded by the seed, and one transient at 400 MHz sweeps the skew up in 0.1 ps steps over ±1 ps around the nominal threshold, which is about ±4σ. A sample that does not flip there is swept again over ±3 ps. Two lead-in cycles 5 ps to the early side start every sweep and are not counted. The decision is read just before the next rising edge of ref. The pin skew is the source skew plus the path difference, which is measured from the waves and must hold to within 0.1 ps. `three_sigma(offsets)` returns |mean| + 3σ.

delvtrand is an instance parameter of the kit's BSIM-CMG model and is set with `alter` before the transient. The sweep reads the first device's value back and fails if it was not applied. A DC check on one 4-fin nmos_lvt with the TT models at 27 °C (Vgs = 0.35 V, Vds = 0.7 V) gave 26.5 µA nominal, 29.9 µA at delvtrand = +10 mV and 23.3 µA at −10 mV, so a positive delvtrand lowers the threshold.

The 30-sample results at tt_0p70v_25c (seeds 1 to 30, schematic) are given below. Both runs called offset_samples outside signoff with the corner's models and parameters. The second run used 0.02 ps steps over ±0.2 ps, and every sample outside that range needed a second sweep over ±1 ps.

| Figure | 0.1 ps steps | 0.02 ps steps | Unit |
|---|---|---|---|
| mean | −1.346 | −1.333 | ps |
| σ | 0.261 | 0.245 | ps |
| three_sigma, abs(mean) + 3σ | 2.13 | 2.07 | ps |
| CPU time, one core | 8.0 | 13.7 | min |

The mean holds the systematic offset of the nominal circuit (−1.30 ps in the bbpd bench). The loop run at nominal already sees that part, so three_sigma counts it twice. The mismatch part alone, 3σ, is 0.74 to 0.78 ps, inside the 2 ps budget line for mismatch. The two runs agree to within 0.05 ps on 29 of the 30 seeds. Seed 5 gave −1.69 ps with 0.1 ps steps and −1.45 ps with 0.02 ps steps, where its sweep began at −1.50 ps. The first decision after start-up can differ from a settled one, which is the likely cause. Every sweep now begins with two lead-in cycles 5 ps to the early side, which moved no seed of the 0.1 ps run by more than 0.005 ps.

## 4. Running

Each bench runs at one corner with `signoff sim signoff/neetick.toml pfd --corner tt_0p70v_25c` (or bbpd). The pfd bench starts from zero with uic, because the operating point does not converge at ff_0p735v_m40c, and en holds the flops reset while the supplies settle. Both benches fail when a measure is missing, when a sweep does not flip exactly once, or when the run stops before its end.
