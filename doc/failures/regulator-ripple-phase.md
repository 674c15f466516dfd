# Ripple check against the sum of magnitudes

## Cause

The first ripple check held the ring's demodulated frequency modulation under 10 mV at 10 MHz (ss_0p665v_125c, band 31, code 31) against |H(10 MHz)| × gain + |direct path|. The run read 0.00592 %/mV against 0.01256, 6.5 dB apart, with the row at 3 dB. At band 31 the direct path is negative (−0.0093 %/mV) and the regulator's path positive (+0.0033 %/mV with H nearly real at 10 MHz), so the two cancel in the ring. The sum of magnitudes is the bound that the rejection row uses, not a prediction of the modulation.

## Fix

The prediction is gain × H(10 MHz) + direct path, with H complex and the gain and direct path signed, which gave 0.00596 %/mV at −179.4° against the measured 0.00594 %/mV at +179.9°, 0.03 dB apart. The bench prints the bound beside it.
