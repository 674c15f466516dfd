# Bandwidth and peaking rows on the steepest of eight phases

## Cause

The model bench and the bandwidth bench built D(e) from the eight-phase transfer of the PFD driving the DCO and kept the phase steepest about zero skew (neetick.fit.worst_phase_curve). The running loop meets the ring at one phase only, the divider delay over the period modulo one, and the slope of D(e) near lock moves about threefold over the period. The rows therefore gave the loop's fastest possible phase. They could not fail the lower limit of 7.5 MHz, and they understated the peaking, which rises as the gain falls. In `.ci/run` at commit 9cc33fa the bandwidth row read 9.874, 8.676 and 10.13 MHz at tt, ss and ff, and the peaking row 0.179, 0.193 and 0.179 dB.

The divider delay that sets the loop's phase also came out short. The model's divider deck clocked the divider from a source that swung the whole supply, while ph0 swings to vdco, and read 63.9, 89.4 and 47.9 ps where the loop bench's fits, with the ring driving the divider, read 67.7, 95.0 and 49.9 ps (scratch runs of both at commit 450d931, schematic).

## Fix

The model bench measures the transfer once more at the loop's own arrival phase, with skews of ±3, ±6 and ±40 ps (neetick.fit.arrival_transfer), and the bandwidth, peaking and fitted_bandwidth rows take D(e) from it. The divider delay comes from the ring driving the divider with its top-level loads (neetick.fit.ring_divider_delay), and the plant takes it as well. The bandwidth bench runs the DCO fit, the divider run and the arrival-phase transfer alone. The steepest phase stays printed beside the loop's, as bandwidth_steepest_mhz and peaking_steepest_db, and the project row bandwidth_steepest_phase holds it at 12.5 MHz or less.

In `.ci/run` at commit 68d98e8 (model fitted to schematic runs) the figures read as below.

| Figure | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---:|---:|---:|
| divider delay (ps) | 67.87 | 95.35 | 49.95 |
| arrival phase (periods) | 0.217 | 0.305 | 0.160 |
| K_p at 0.5 ps, loop's phase and steepest | 0.126, 0.147 | 0.128, 0.130 | 0.108, 0.149 |
| bandwidth_mhz, loop's phase | 8.641 | 8.874 | 7.686 |
| bandwidth_steepest_mhz | 9.874 | 8.676 | 10.13 |
| peaking_db, loop's phase | 0.227 | 0.186 | 0.293 |

Every corner and every crossing of supply and temperature holds the row at the loop's own phase, so the proportional legs were not changed. The bandwidth bench read 9.10, 8.91 and 8.55 MHz at ss with −40 °C at 0.665 and 0.735 V and at ff with 125 °C at 0.665 V (`make bandwidth_ss_cold_0p665`, `bandwidth_ss_cold_0p735` and `bandwidth_ff_hot_0p665` at commit 68d98e8, σe as recorded for the corner started at). The least margin is 0.19 MHz at ff, where the slope at the loop's phase falls furthest below the steepest phase's. At ss the steepest phase reads below the loop's, because the eight-phase transfer has no 6 ps points and misses the bend of D(e) beyond 3 ps there.
