# Band 31 saturation cases take the wrong direction

The cases rest_band_31 (DCO 3 % faster in TRACK at band 31, code 3) and rest_band_31_small_step (2 % faster) miss. The loop drops lock as expected, but in ACQUIRE the code climbs to 30 and the band steps to 30, where the integer should fall to 0 and rest at band 31.

Cause. The frequency step leaves a standing phase error of about -365 ps at 2 % (fb early), which the proportional path holds. The model's flop reports fb as early only while the error lies within one DCO period (about 306 ps here) before ref, and calls it late beyond that. The model is right to do so, because the divider's fb is high for one clk period (doc/blocks-clock.md, section on the divider), so a flop clocked by ref finds fb low again once fb leads by more than one DCO period. The logic integrates those late decisions as it must, so the code moves the wrong way. An earlier version of this note took fb to be high for half a divided period; the divider record shows that it is not. A slower DCO (rest_band_0, supply_step) gives a positive error and is not affected.

Fix. Open. The cure belongs in the divider, whose fb would have to stay high for about half a divided period (taken from a Johnson counter state and retimed) so that the flop's early window covers a lead of up to about 1.2 ns. That changes the divider, its fits and the loop bench's pin checks, and has not been made. Both cases stay in as listed misses. The same saturation at band 31 with a 1 % step (rest_band_31_1pct), where the standing error stays inside one DCO period, passes.
