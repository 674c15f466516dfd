# UP and DN leg gains split across corners

## Cause

With the UP leg at 19 N and 17 P fins and the DN leg at 16 and 14, the model bench read kp_up 0.142, 0.144 and 0.156 against kp_down 0.118, 0.112 and 0.119 at tt_0p70v_25c, ss_0p665v_125c and ff_0p735v_m40c (commit 76f1b6d, model fitted to schematic runs), so the UP side was 21 to 31% stronger. The two pulses overlap for the whole reset delay of 30 to 54 ps, in which the UP leg adds what the DN leg removes, so a difference between the legs appears about three times over in the gains at ±40 ps. The 19 and 17 fins had been chosen to null the zero-skew shift, and they overshot the gains.

## Fix

The UP leg was cut to 18 and 15 fins, which brings tt within 2% (kp_up 0.127, kp_down 0.129). At fixed fins the ratio of the gains still rises by 0.15 to 0.18 from ss to ff (transfer runs of five fin sets, Phase detectors, section 2.2), so ss reads 7.5% low and ff 10.1% high, and the 5% match is not met. A trim of the PFD's pulse widths shifts the ratio alike at every corner and would not close that spread. The split stays on signoff/pending as leg-gain-split.
