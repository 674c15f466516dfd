# Arrival-phase transfer events land off their phase

## Cause

The bandwidth bench measures D(e) at the loop's own arrival phase with skews of −40, −6, −3, +3, +6 and +40 ps (neetick.fit.arrival_transfer). Its first version fired them in the one-phase transfer's usual two pulsed runs, −3, +3 and −6 ps and then +6, −40 and +40 ps, and planned each event of the second run on the drift that the earlier events were expected to leave. That drift was the shift of the measured event of the same sign nearest in size, scaled to the skew through zero. The bench failed twice on the check that every event lands within 0.02 of a period of the asked phase (schematic runs of the bandwidth bench on the change that brought the arrival-phase rows).

- At ss_0p665v_125c with −40 °C (make bandwidth_ss_cold_0p665) every event kicked the ring by about 1.2 ps on top of its proportional shift, because the PFD's common pulse pair moves the ring at zero skew. −3 and +3 ps read +1.571 and +0.773 ps. Scaling −6 ps (+1.916 ps) to −40 ps multiplied that kick by 6.7 and predicted 12.8 ps, where the event moved the ring by 5.25 ps, so +40 ps landed 0.028 of a period off.
- At ff_0p735v_m40c with the UP leg's fins doubled (fault-up-leg-fins) each event kicked the ring by about 3.4 ps. −3 and +3 ps read −2.807 and −3.999 ps, and −6 ps, fired after both in the unplanned first run, landed 0.022 off.

## Fix

Each later event is planned on the straight line through the two measured events nearest in skew (neetick.transfer.predicted_shift), so the kick is carried once whatever the skew. A lone measured event is still scaled as before. The arrival transfer also keeps its first pulsed run to −3 and +3 ps (neetick.fit.ARRIVAL_DRIFT_SKEW_S), and fires −6, +6 and −40 ps in the second and +40 ps in the third. The loop bench's comparison keeps its two runs.

In the reruns the worst event landed 0.005 of a period off at ss with −40 °C and 0.009 off with the UP leg doubled, and the bench read 9.10 and 13.66 MHz there (make bandwidth_ss_cold_0p665 and signoff sim bandwidth on a patched copy, both at commit 68d98e8, schematic). tests/test_transfer.py plans a ring with a 1.2 ps kick, which lands with the line and fails when scaled through zero, and one with a 3.4 ps kick, which lands only with the smallest pair alone first.
