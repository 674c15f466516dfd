.. ------------------------------------------------------------------------------
.. design_review.rst  Faults found in the plan and their cover
.. ------------------------------------------------------------------------------

=============
Design review
=============

1. Findings
===========

The plan was reviewed before design work by reviewers with no part in it, who had
only the requirements and the plan. They worked concrete cases by hand and with
small sampled loop models, and reported only faults that they could show. A second
reading of the plan and the specification added the cases R1 to R4. Nothing in
either review was simulated on circuits. A later reading of the model's bandwidth
rows, with runs of the model's own fits, added R5. The table below gives each fault, the fix
now in the plan, and the test or run that covers it. "Pending" marks a cover whose
part is not built yet; every such item is also on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - ACQUIRE at Ki = 2^-4 handed over to TRACK at 2^-11 in one step while the
       accumulator still swung 0.1 to 0.46 code, so the first TRACK window was
       one-sided and set lol in 60 to 87% of sampled hand-offs.
     - serious
     - Ki steps 2^-4, 2^-6, 2^-8, 2^-10, 2^-12, one step per balanced window. lol
       needs four one-sided windows in a row, because a noiseless rest at a
       whole code holds one sign for up to 91 cycles. Lock time is taken at the lock that
       holds.
     - Logic tests of the gear steps and of the lol rule. The logic bench sweep
       of fine fraction and phase noise, which counts false lol events (none in
       33 runs), and the lock_time row at every corner.
   * - DR2
     - The band search could end one band off, the hop step could be 10 codes
       wrong, and a hop at band 0 or 31 wrapped the 5-bit band.
     - serious
     - Each search bit is judged against the target shifted by half a band step.
       FINE_PRESET uses a 256-cycle count. The hop step comes from a fit of the
       search counts. The band stops at 0 and 31 and STATUS flags it.
     - Logic bench cases on a band boundary, in band 0, in band 31, beyond both
       ends (CAL_FAIL), a supply step to a band hop, and the integer resting at
       bands 0 and 31. Every case passed at commit 2d0594a, after the divider
       came to hold fb high for half the divided period.
   * - DR3
     - Band overlap was computed over 32 steps where there are 31, and ideal
       capacitors at cap_scale 0.8 shrank the bank's reach below the ring's corner
       spread.
     - serious
     - ΔC at most 5.6% of the band-0 node capacitance at the worst corner. The
       fixed load and the bank are MOS capacitance. The corner spread is measured
       on the ring before the bank is sized.
     - dco bench rows range_low, range_high, band_overlap and their wire2 twins
       at every corner. The crossings run (make crossings at 1814fc6, Margins,
       section 3) met range_low, range_high and band_overlap at every crossing
       where the dco bench could measure. With cubic edges (commits 28a486d
       and ff4c746) the dco bench met every dco row and twin at ff, 125 °C,
       0.665 V and at ff with passives at 1.2 (fine_step_wire2 17.30%).
   * - DR4
     - The loop bench lost its preset node voltages in reset, started in ACQUIRE,
       and stopped before lock could rise.
     - serious
     - PRESET carries band, fine integer, fraction and start state, is written
       during RESET, and sends the sequencer straight to TRACK. The DCO and
       divider start on one reference edge. The run judges the last 64 cycles
       with lock held high.
     - loop bench rows lock_typical, lock_corners and static_phase_error. The
       loop bench prints its CPU minutes.
   * - DR5
     - A leg cutting the period by 13.8% raised the frequency by 16%, while the
       DN leg lowered it by 12.1%. The bandwidth left out the integral path and
       reached 12.6 MHz.
     - serious
     - Both legs are sized for a 13% change of frequency, and Ki tracks at
       2^-12, which gives 9.0 to 9.8 MHz and at most 0.7 dB of peaking.
     - Kp measured up and down on the DCO. The model bench at 8 arrival phases,
       the bandwidth and peaking rows, and fault-up-leg-fins, which doubles the
       UP leg and must fail the bandwidth row.
   * - DR6
     - With a NAND of 2 × 64 and 32 fins the recurrence needed legs 7 to 9 times
       a one-fin device, which stacks of four could not give, so steps came out
       1.3 to 1.7 times too large. The proposal to halve the NAND went the wrong
       way.
     - major
     - The NAND is doubled to 2 × 128 fins down and 64 up, so the half-legs need
       about 4 times a one-fin device.
     - dco bench row fine_step and its mismatch twin. The leg-by-leg table of
       measured steps in the DCO record.
   * - DR7
     - The flop resolves in about 34 ps at 0.5 ps of error and without bound at
       zero, inside the logic clock tree's delay, so flops could split between
       two decisions.
     - major
     - early is captured on the falling edge of ref, half a cycle after the
       decision, and the flow times it to that edge.
     - The logic's capture flop (built) and the loop bench's cosim, which samples
       early on that edge. The flow bench's setup_slack row, with early's input
       delay set against the rising edge of ref and captured on the falling edge
       (0.3350 ns at the slow corner at 85cf6af, on the half-cycle path from that
       flop into the accumulator).
   * - DR8
     - The CPU budget left out the fault reruns and undercounted the loop deck,
       which came to 30 to 39 minutes a corner.
     - major
     - The loop bench repeats only the DCO gain fit near lock. The budget counts
       the fault reruns. The two-run scheme stands in where a corner's loop run
       takes over 20 minutes.
     - The loop bench printing its CPU minutes, and the loop record in the
       datasheet.
   * - R1
     - With the loop in TRACK at fine 24, a fall of the supply to 0.68 V needs
       code 39. lol sends the loop to ACQUIRE, the integer is held at 30, no
       window is ever balanced, and ACQUIRE has no band step, so the loop never
       recovers.
     - serious
     - The band step also applies in ACQUIRE, whenever the integer rests at 0 or
       30 and a window is one-sided.
     - The logic bench's supply_step case, in which the band steps once and the
       loop relocks.
   * - R2
     - FINE_PRESET has no exit where the preset stays outside 2 to 28 and no
       further band exists (2.4 GHz at the fast corner needs band 31, code 1),
       and between bands the recount can land outside as well.
     - serious
     - After the recount, or where no further band exists, any preset from 0 to
       30 is accepted and the sequencer goes to ACQUIRE.
     - Logic bench cases at both end bands, at a band boundary and at 2.4 GHz
       where it needs code 1 of band 31.
   * - R3
     - A loop run starting in TRACK at Ki = 2^-12 moves the code by at most 0.04
       in 160 cycles, so a reversed flop passes and the static error reflects the
       preset rather than where the loop settles.
     - serious
     - The loop bench presets the code half a step below the DCO bench's code
       for 3.2 GHz and sets the last gear to 2^-5 through GAIN. The settled code
       must come back toward the measured code.
     - Project row loop_code_settles (residual at most 50% of the offset; a
       reversed integral path reads over 100%).
   * - R4
     - MONITOR freezes the accumulator and stops the modulator, so a loop locked
       at code 12.9 is counted at code 12, 0.18% low, and a good part fails a
       2-count tolerance.
     - major
     - The modulator keeps running on the frozen fraction during the frequency
       count and stops only for the two gain counts. The row compares the
       reading with the frequency held before MONITOR.
     - monitor_frequency row and a logic bench case at a fraction of 0.9
       (pending, monitor not built).
   * - R5
     - Bandwidth and peaking took D(e) at the steepest of eight phases; the
       loop meets one, fb delay over the period.
     - moderate
     - D(e) measured at that phase, with ±6 ps skews.
     - bandwidth row: 8.64, 8.87, 7.69 MHz (.ci/run at 68d98e8).

2. Review of the first transistor loop
======================================

The first loop's netlists, benches, block records and lock waveform were read
against the kit and the specification, and the changed plan was read again by a
reviewer with no part in it, by reading and arithmetic. The table below gives
each finding in the same form as section 1.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR9
     - The fine half-legs were drawn 58 to 66 nm long and the bank and load
       capacitors 40 nm, where the kit has one drawn gate length of 20 nm and
       model cards for that length alone.
     - serious
     - Every device 20 nm with whole fins. A half-leg is a stack of one-fin
       data devices over a switch whose fins trim it, picked by its measured
       step in the ring. Bank capacitors are 20 nm devices sized in fins.
     - tests/test_device_lengths.py, with no listed misses. The 20 nm stage
       and bank of commit b9a54c7 met every dco row at every corner and the
       dco_mismatch row at tt (DCO design record, section 7).
   * - DR10
     - The PFD cleared faster when one of its stacks already conducted, so its
       pulse-width slope was 2 near zero, and the legs acted twice as strongly
       in the running ring as their static shift said. The bandwidth at lock
       would have been near 20 MHz.
     - serious
     - The PFD clears through six inverters from outputs taken at the set
       nodes, so its slope is 1.05 to 1.14 near zero. The legs are sized from
       the measured phase transfer (16 NMOS and 14 PMOS fins).
     - The transfer study (make transfer) at every corner, the model bench's
       transfer at 8 arrival phases, the bandwidth and peaking rows at every
       corner, and fault-up-leg-fins, which must fail the bandwidth row.
   * - DR11
     - A short transistor run after a small step could not tell Kp from a
       residual code error.
     - serious
     - Steps of +150 ps and -150 ps in the reference source, a fit of
       e[n+1] = a e[n] + c to each step, and the model driven with the same
       drift c.
     - loop.model_error_pct at every corner, and tests/test_agreement.py and
       tests/test_loop_bench.py, in which a matching trajectory with drift
       passes and a dead proportional path and legs at 60% fail (DR18).
       The comparison's transfer run uses the transistor run's method and
       step and fails the bench on a collapse.
   * - DR12
     - A behavioural divider whose fbb is the exact complement of fb could not
       show the skew that set the first loop's static error.
     - serious
     - The phase model has separate fb and fbb outputs whose delays and edges
       are fitted from the transistor divider under the flop's load. The
       transistor run fails the bench when the pins differ from the fit by more
       than 1 ps. With doubled wires at ss the fits put fbb's fall 9.3 ps
       before fb's rise and the loop did not settle; a matched output stage
       mends it but moved model_agreement past its limit and is not taken
       (failure note "fb and fbb drift apart as the wire load grows").
     - The static_phase_error row and the transistor run's pin check; make
       wire2 for the doubled wires (signoff/pending,
       wire2-static-error-margin).
   * - DR13
     - The whole sign-off did not fit a machine of two cores, and a corner's
       transistor loop took over 30 minutes.
     - serious
     - The two-run loop bench, the flop offset by bisection, three staircases
       in the dco bench, and a budget of 160 core-minutes.
     - .ci/run prints every bench's CPU minutes, and one run under
       taskset -c 0,1 is made before each landing (Closed loop, section 7).
       The loop bench is over its 14 CPU minutes a corner (pending,
       main-job-time).
   * - DR14
     - The band step in ACQUIRE could fire during phase capture, while the
       accumulator clamped at 30 for a reachable target.
     - moderate
     - The band steps only after two successive one-sided windows with the
       integer resting at 0 or 30.
     - Logic bench cases at codes 2.5 and 28.5 entered at +1.2 and -1.2 ns,
       which count no band change, beside the supply-step case, which steps
       once.
   * - DR15
     - A phase step made by delaying run put an ideal delay inside the IP.
     - moderate
     - The step is made in the bench's reference source.
     - benches/loop.py, whose transistor run steps its own reference source.

3. Review of the logic, the model and the two-run loop
======================================================

This review reran the whole sign-off on a clean clone, ran the main job as a new
user would, drove the logic with an independent plant, and read the design as a
PLL designer. The table below gives each finding in the same form as section 1.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR16
     - At ss_0p665v_125c a supply 1 mV low moves the ring by 0.147%, which
       leaves about 32 ps of standing error, and at 2^-12 the integral path
       needs about 2,900 cycles, so four one-sided windows set lol in TRACK.
     - serious
     - In TRACK a one-sided window raises the gear and a balanced one lowers
       it, and lol needs two one-sided windows at the first gear. Since DR21
       the raise and lol need two one-sided windows of one sign in a row.
     - Logic-bench period steps of 0.015, 0.15 and 1.5% either way in TRACK
       at the model of every corner (no lol for the two smaller steps, relock
       after the largest), tests/logic/tb_gears.sv and tb_lock.sv, the model's
       closed loop in tests/test_model.py, and dco.supply_pct_per_mv at every
       corner and wire scale.
   * - DR17
     - The lock time came from one noiseless run a ratio. With accumulating
       period noise of 0.75 ps a cycle, 2 of 144 seeded runs passed 3 us.
     - serious
     - The plant's noise accumulates, the lock time is the worst of 16 or
       more seeds a ratio, and the logic's worst case is cut.
     - model.lock_time_us, the worst of 16 seeds a ratio with 0.75 ps a
       cycle, and model.lock_time_stress_us at 1.5 ps a cycle, at every
       corner; ACQUIRE steps its gear on any window that is not one-sided.
   * - DR18
     - Legs at 60% of the model's stayed 18.9% of the step from the model
       over twelve cycles, inside the 20% limit.
     - serious
     - model_error_pct is the larger of the trajectory difference and the
       relative difference of the fitted loop gain 1 - a.
     - tests/test_agreement.py (legs at 60% read 40%) and
       tests/test_loop_bench.py, and loop.model_error_pct at every corner.
   * - DR19
     - The fine step reads 18.89% at ss with doubled wires, and mismatch is
       never drawn there.
     - serious
     - Both ladders trimmed at the worst band and corner, the lock band's
       staircase added, and a mismatch row at ss with doubled wires.
     - fine_step and fine_step_wire2 at every corner with the lock band's
       staircase, and the project row fine_step_mismatch_slow_wire2 (bench
       dco_mismatch_slow, bands 0 and the lock band at ss with doubled
       wires), all met at 99527b3. Most of the 18.89% was the bench's linear
       edges, and cubic edges read 13.92% there. The ladder trim is pending: a
       trimmed four-times-wider stage met the dco rows at tt and ss but moved
       model_agreement past its limit at ss and ff, and a trimmed
       twice-as-wide stage met the dco rows where it was run but missed
       model_agreement at ff and cost about 8.5 more CPU minutes in the dco
       bench. A third trim of the switch fins alone (N4 and N5 at one fin,
       N12 and N13 at three, P14 and P15 at two) met every dco row, and with
       the loop and model benches run on it at every corner it was taken
       (DR24). The first two attempts have failure notes of their own.
   * - DR20
     - The lock rows are taken at a last gear of 2^-5, where the limit cycle
       is about 11 ps, not at the product's 2^-12.
     - moderate
     - The records say so, and the loop bench prints the model's closed-loop
       rms error at the same gear beside the settling run's.
     - loop.limit_cycle_ps beside loop.limit_cycle_model_ps at every corner
       and the project row limit_cycle_agreement, which is missed at tt and
       ff (36.26 and 24.90% in the release run at abc4d20), is marked out of
       reach with three recorded attempts and stands on signoff/pending;
       model.track_rms_ps gives the error at the reset GAIN.

4. Review of the corners, the jitter estimate and tracking
==========================================================

This review reran the whole sign-off on a clean clone, ran the main job as a new
user would, drove the logic with the independent plant, and read the design as a
PLL designer with short runs of the project's own loop model. The table below
gives its findings on tracking, the modulator, the jitter estimate, the flop and
the fine ladders.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR21
     - At ff_0p735v_m40c in TRACK with the estimated walk and 0.2 ps of edge
       noise, seeds 1 to 8, the worst seed spent 21.9% of its cycles above
       2^-12 and reached 2^-8, because a single one-sided window raised the
       gear and a quiet loop's decisions are correlated.
     - serious
     - A gear rises only on a one-sided window of the same sign as the one
       before it, in the logic and in the model's GearRule; lol needs such a
       window at the first gear after one there.
     - model.track_above_last_gear_pct and track_highest_gear at every corner
       (16 seeds, estimated walk, no edge noise) under the project row
       track_quiet, with the same figures at 0.5 ps and at the bound printed
       beside them; the step cases of the logic bench (DR16) keep their
       results.
   * - DR22
     - Two equal and opposite ISF lobes with one independent flicker source on
       each give about 0 where 2A² is right, so the ring's flicker nearly
       cancels in the estimate.
     - serious for the estimate
     - Each device's total and 1/f densities are read from ngspice's noise1
       plot, every device is an independent source and the terms add in
       power, and the device totals must add up to the node's within 0.1%.
       The walk and σe that feed the lock-time, TRACK, bandwidth and peaking
       runs come from the corrected estimate (flicker after the loop 0.190
       ps at ss, where it read 0.077).
     - tests/test_jitter.py (two opposite lobes give 2A², per-device file
       checks) and model.jitter_ps at ss, 1.756 ps at b38ebe0, with the tt
       and ff noise typed in from studies/jitter.toml at the same commit.
   * - DR25
     - Noiseless, ff_0p735v_m40c at divide by 8 held lock only from 3.31 µs,
       because the first-order modulator rests on code 18 for about 33 cycles
       at a time and the windows never balanced; the lock time was met only
       with the edge-noise bound on every fb edge.
     - serious
     - The first-order modulator stays and the windows accept its rests: one
       one-sided window moves no gear, and lock rises on a TRACK window that
       is not one-sided. A one-bit LFSR dither did not shorten the rests and
       a second-order modulator missed logic_settled, so neither was taken
       (failure note "A noiseless rest beside a whole code held lock off").
     - model.lock_time_us as the worse of the edge noise at its bound and at
       zero, 16 seeds at each ratio, and the logic bench's noiseless cases at
       fractions 0.03 and 0.97 at every corner and ratio.
   * - DR23
     - At ss_0p665v_125c, -40 °C and 0.735 V a late fb edge turned off the
       input device under the leading side and the StrongARM rested half
       split through the whole evaluation. With doubled wires the flop's
       nominal offset moved by 2.9 ps at ss, because its one-fin delay
       inverters drove nodes set by wire load.
     - serious
     - An always-on one-fin device between the input pair's drains, as in
       the improved sense-amplifier flip-flop, so the leading side keeps a
       path to the tail. The data delay is 3-fin and 2-fin inverters whose
       device capacitance outweighs the wire, and a 4-fin tail re-centres the
       offset.
     - The project row bbpd_dead_zone_crossing (bench bbpd_crossing at ss
       devices and passives, -40 °C and 0.735 V, 0 ps at 89e9385), the bbpd
       bench's dead_zone_ps and offset read in 0.05 ps steps at every corner,
       crossing and wire scale (offset moves 0.15 to 0.34 ps between wire
       scales at 47ca948), and static_phase_error at every corner (1.22,
       2.85 and 2.56 ps at 5f6d03f). With doubled wires (make wire2 targets
       at 3709a44) the flop search's nominal offset moves at most 0.38 ps,
       but the ss settling run does not settle and reads 9.23 ps of static
       error (margins record, signoff/pending).
   * - DR24
     - The pull-up ladder was untrimmed, and the slow mismatch row rested on
       the worst of eight seeds with a mean + 3σ of 23.1%.
     - moderate
     - The third trim is taken after the loop and model benches met every
       row on it at every corner (model_agreement 17.31, 17.56 and 16.95%
       with the shunt flop). P14 is the pull-up ladder's trim, since P15 is
       never turned on. A 32-seed study outside CI gives the tail.
     - fine_step, fine_step_wire2 and fine_step_mismatch_slow_wire2 at every
       corner with the trimmed ladders, and make mismatch-study, whose mean +
       3σ of 21.27% at band 0 is still over the 20% limit
       (signoff/pending, DCO record).

5. Review of the self-test plan, the stretch rows and the comparison
====================================================================

One reviewer read the requirements, the plan and the logic for the parts still to
be built, with short runs of the project's own closed-loop model. The comparison
finding comes from the loop record, the failure notes on the settled-code
agreement and on fb and fbb, and the model's step map, worked by hand with the
in-cycle coupling. The table below gives the findings in the same form as
section 1.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR26
     - The fb counter, its Gray copy and its synchronizer were 10 bits
       wide, sized for the 256-cycle search. A monitor window of 4096
       cycles holds 4096 fb edges in lock at every ratio, which read 0, so
       no reading could equal MON_TARGET and the pass bit never set.
     - serious
     - A 13-bit counter, Gray copy and synchronizer. The band search and
       fine preset take the low 10 bits, so their counts are as before.
     - The logic bench's monitor_pass and monitor_fail cases at ÷6, ÷7 and
       ÷8 (MON_COUNT 4096 in each), tb_monitor (MON_COUNT reads 4096 with
       fb tied to ref), and model.monitor_freq_err_pct at every corner,
       worst of 105 runs with noise and without (0.0243, 0.0243 and
       0.0215% at tt, ss and ff, release run at abc4d20, limit 0.05).
   * - DR27
     - CTRL's mode field was a level, so a monitor left requested would
       enter MONITOR again about 160 cycles after every return to TRACK.
       Lock would be high for about one cycle in 12,460, and no STATUS bit
       said the counts were done.
     - serious
     - The request is a self-clearing CTRL bit, taken only in TRACK with
       lock high. A request at any other time is dropped and sets STATUS's
       request_dropped bit. STATUS gains monitor_done and monitor_pass, and
       the results are held until the next request. A div_sel change, a
       restart or rst_n during a count returns to RESET, which clears both
       bits.
     - The logic bench's monitor_pass and monitor_fail cases (lock again
       160 to 224 cycles after the counts and held), monitor_in_search
       (dropped, flagged, search unchanged), the three cases cut short in
       a count (no bit left), and tb_monitor (requests in RESET and in
       TRACK before lock dropped).
   * - DR28
     - MON_CODE + 16 through the accumulator ran past code 31 or into the
       integer clamp at 30. At ff, band 18, ÷8, MON_CODE 20 asked for code
       36, which wrapped to 4, and MON_CODE 15 read 156 counts instead of
       167.
     - moderate
     - MON_CODE is 4 bits (0 to 15), and the two gain codes drive the
       thermometer decoder directly with the modulator stopped.
     - The logic bench's cases at MON_CODE 0 and 15 (codes 0 and 16, 15 and
       31 on the lines), tb_monitor (MON_CODE 0, 8 and 15), and
       model.monitor_gain_err_pct at every corner (0.98, 1.22 and 1.40% at
       tt, ss and ff, release run at abc4d20, limit 10).
   * - DR29
     - neetick.model.run_loop at ss_0p665v_125c (band 3, code 17.59, divide by
       8, TRACK gear rule, no noise) with the ring's period modulated as a sine
       at 0.153% a millivolt. 10 mV of ripple at 0.5 to 2 MHz gave 231 to 237
       ps rms and 4 to 5 lol events in 5000 judged cycles, and 1 mV at 2 to 5
       MHz gave 16 to 19 ps rms. The linear jitter transfer holds the flop at
       σe and the last gear, so it cannot show an error of a hundred σe or a
       loss of lock.
     - serious for the product (stretch row)
     - The model bench measures df/dVdd at its own lock band with two ring
       runs at ±10 mV, runs the closed loop with the period modulated from
       0.1 to 100 MHz and prints model.supply_jitter_ps as the worst rms
       error. A supply-regulated or supply-compensated ring is the first
       design step once the specification stands.
     - The stretch row supply_jitter at every corner, with the ripple table,
       the lol counts and the ripple band that sets lol in the loop model
       record (section 8). The figure is an estimate from the loop model.

   * - DR30
     - The two-core run at ec25a0b took 175.22 CPU minutes with no flow,
       monitor or stretch row, the loop bench about 26 a corner, and the
       UP-leg fault reran the whole model bench at three corners (19.3 CPU
       minutes). A flow of about 10 CPU minutes and a fault that reruns it
       would bring the whole run to about 199.
     - serious
     - The UP-leg fault is aimed at the project row fitted_bandwidth of a
       bandwidth bench that runs only the DCO and transfer fits, held at
       ff_0p735v_m40c where the proportional gain is highest (2.94 CPU
       minutes under the fault). The settling run stops once lock has held
       64 edges. The flow's fault, fault-flow-fb-clock, is aimed at the
       project row sdc_unconstrained of the constraints bench, which
       synthesises the logic and reads the SDC in one OpenSTA session.
     - signoff run --release on a clean clone at abc4d20: 136.13 CPU
       minutes with the four faults and the flow, 31 minutes of wall time
       on six cores, the loop bench 14.56 to 14.66 CPU minutes a corner and
       no bench over 20 (README, section 2.1). The flow bench took 12.53,
       over its share of 10, and the constraints bench 0.08, which the
       fault reruns in 0.09 (38 unconstrained endpoints under the fault).
   * - DR31
     - The comparison's step map took D(e) from a transfer whose fb is a
       source. In the loop fb comes from the ring through the divider, so an
       UP pulse that reaches the legs before the ph0 edge that makes fb moves
       the fb edge that ends it, and the decay over such cycles is 1/(1 + k)
       rather than 1 − k. The divider's matched output stage (fbb pull-down
       4 fins, inverter 3 fins) was held back on that comparison, and the
       stage as built left 0.77 ps of static-error margin and missed
       loop_code_settles (55.46%) at ss_0p665v_125c with doubled wires.
     - serious
     - The matched stage is taken. The step map runs on the phase fb would
       have with no pulse and counts the coupling from d + t_leg after ref,
       where t_leg is the delay from ref to UP at the legs read from the
       transfer runs, and the model replays the transistor run's fine codes.
       D(e) measured on the DN side out to −150 ps moved ss with doubled
       wires to 26.08%, so the transfer keeps ±3 and ±40 ps (failure note
       "Comparison's model left out the loop's own fb edge").
     - model_agreement 15.68, 8.93 and 10.31% at tt, ss and ff and 8.26,
       18.87 and 12.93% with doubled wires; static_phase_error at most
       4.62 ps and loop_code_settles at most 14.31% at every corner and wire
       scale (loop bench at a034fb8 and e95362b, closed-loop record). The
       step-map cases of tests/test_model.py: a pulse longer than d decays at
       1/(1 + k), a shorter one and every DN pulse at 1 − k.
   * - DR32
     - The model bench read kp_up 0.142, 0.144 and 0.156 against kp_down
       0.118, 0.112 and 0.119 at tt, ss and ff (76f1b6d), so DR5 had come
       back: the UP legs were 21 to 31% stronger, which makes the bandwidth
       depend on the sign of the error and leaves a kick every cycle.
     - moderate
     - Not fixed. A smaller UP leg lowers the ratio faster at ss than at ff,
       so with tt within 5% the ratio spans 0.15 to 0.18 from ss to ff, and a
       PFD width trim moves every corner alike (Phase detectors, section
       2.2). The best set, 18 and 15 fins, read 0.985, 0.924 and 1.101 but
       missed model_agreement at ff with 41.56% (7cb94f7). 18 and 16 fins met
       every loop row but the pending limit_cycle_agreement, read 1.059 and
       1.187 at tt and ff, and stopped the model bench's jitter estimate at
       ss. The UP leg stays at 19 and 17, the closed-loop record gives the
       spur that the split costs, and the item stays on the pending list.
     - kp_up and kp_down at every corner in the model bench, and the stretch
       row reference_spur (model.ref_spur_dbc, −56.4, −54.9 and −55.1 dBc
       at 5ce66bb).

6. Review of the plan for the regulated DCO supply
==================================================

The plan for the regulator on the DCO's supply was reviewed before the
regulator was built. The table below gives the findings in the same form as
section 1. The covering figures come from schematic runs, the whole sign-off
at commit c066662 and the reruns of the loop and model benches at commit
75c18ac (Datasheet, section 14.1), and the model figures from the loop model
fitted to schematic runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR33
     - The plan's dropout budget left nothing for the error amplifier's
       offset, so at the lowest supply any offset would take the pass device
       out of regulation.
     - serious
     - The headroom is budgeted at the worst case. vdco of 0.570 V, 3σ of the
       offset (about 12 mV), vref's tolerance of 5.7 mV and 10 mV of ripple
       must stay at or below 0.600 V, which is 0.665 V less 65 mV of dropout.
       The amplifier's input devices and loads are 32 unit instances a side,
       which average the offset. The rejection and lol rows are judged with
       vref 3σ high and vdd at 0.655 V as well as at nominal.
     - regulated_sensitivity at nominal and at +3σ at every corner, 0.00310,
       0.00521 and 0.00208 %/mV nominal and 0.00658, 0.00815 and 0.00736
       %/mV at +3σ at tt, ss and ff (limit 0.015). The 3σ offset read 11.51,
       12.03 and 11.73 mV, which left 3.00, 2.28 and 2.89 mV of the headroom
       (regulator bench at c066662). ripple_lol at nominal and at +3σ at
       every corner read 0 events at tt, ss and ff (model bench at 75c18ac,
       an estimate from the loop model).
   * - DR34
     - With the regulator's offset, vdco and with it the ring's frequency
       move at every corner, so the spread that the bank must cover grows
       beyond that of the corners alone.
     - moderate
     - The range rows are held with vdco at the offsets, and the DCO was
       re-centred for vdco with a leg run device and a lighter fixed load
       and bank.
     - range_low, range_high and band_overlap and their wire2 twins at every
       corner at nominal vdco. range_high read 3.5745 and 3.4188 GHz at ss,
       range_low 2.1553 and 2.1313 GHz at ff, and band_overlap at least
       10.77 and 6.12 codes, at wire_scale 1 and 2 (dco bench at c066662).
       The same rows with vdco 3σ low at ss and 3σ high at ff at both wire
       scales are the make crossings targets cross_ss_vdco_low and
       cross_ff_vdco_high (Margins, section 3).
   * - DR35
     - The plan took vdco as settled within 1%, 5.7 mV. At the slow corner
       0.2 mV is a fifth of a fine step, so 1% leaves an error of more than
       five fine steps in the first band-search count.
     - serious
     - vdco must lie within 0.2 mV of its loaded value 20 ns after run
       rises. Every transistor bench of the DCO and loop waits for that
       before its first hold or phase step and checks it from its own
       waveform.
     - regulator_settle 0.00366, 0.01241 and 0.00856 mV at tt, ss and ff
       (limit 0.2, regulator bench at c066662). The benches' own checks read
       at most 0.064 mV in the dco, dco_mismatch and dco_mismatch_slow
       benches (c066662), 0.098 mV in the loop bench's fits and 0.004 mV in
       its transistor run at tt and ff, and 0.055 mV in the model bench's
       DCO runs at every corner (75c18ac). The same checks stopped the loop
       and model benches at ss in the whole sign-off, when they waited 1.5
       ns for vdco, and the loop bench at ss again at 75c18ac, where vdco
       moved 0.253 mV in its fits (Datasheet, section 14.1).
   * - DR36
     - Transistor ripple runs of the ring on the regulator at every
       frequency and corner do not fit the CPU budget.
     - serious
     - The rejection row multiplies the regulator's .ac transfer by the
       ring's gain against vdco and adds the direct path. CI holds that
       prediction against one transistor ripple run at 10 MHz at ss, and the
       1 and 3.2 MHz points are make ripple-points. The compensation fault
       is aimed at regulator_ac, a bench of .op and .ac alone.
     - ripple_check 0.015 dB at ss (limit 3), with 0.00454 %/mV measured and
       predicted (regulator bench at c066662). make ripple-points at b6e7c15
       read 0.030 and 0.029 dB at 1 and 3.2 MHz in 23.53 and 8.14 CPU
       minutes. The regulator bench took 2.20 to 2.85 CPU minutes a corner
       and regulator_ac 0.17 to 0.24, and the compensation fault reran
       regulator_ac in 0.14 to 0.25 a corner (22.89, 33.10 and 22.50° at tt,
       ss and ff under the fault, limit 45). Every bench prints its CPU
       minutes. The runs at c066662 and 75c18ac took 222.73 CPU minutes
       without the loop bench at ss, over the 160 of the budget, and the
       loop bench at tt and ff and the model bench at ss each took over 20
       a corner (Datasheet, section 14.1).
   * - DR37
     - The noise of vref's source, passed to vdco by the regulator, was
       about nineteen times its share of the random-jitter budget.
     - moderate
     - An on-chip low-pass of 2 MΩ and 18 pF, whose R·C² is 6.5·10⁻¹⁶ Ω·F²
       with typical passives and 3.3·10⁻¹⁶ Ω·F² with the fast corner's,
       against at least 2.5·10⁻¹⁶ Ω·F². The 10 kΩ source resistance is in
       the regulator's .noise run, and vref must settle before rst_n is
       released.
     - model.regulator_jitter_ps at ss, 0.322 ps of the 1.703 ps estimate
       (model bench at 75c18ac, an estimate from .noise and the ISF), from a
       vdco density of 2.358 nV/√Hz at 1 MHz. The regulator bench read 1.557
       to 2.359 nV/√Hz at 1 MHz over the corners (c066662). The datasheet
       gives vref's settling time before rst_n, 288 µs with typical passives
       and 415 µs with the slow corner's to within 0.2 mV (Datasheet,
       section 5).
