# Band 31 saturation cases take the wrong direction

The cases rest_band_31 (DCO 3 % faster in TRACK at band 31, code 3) and rest_band_31_small_step (2 % faster) miss. The loop drops lock as expected, but in ACQUIRE the code climbs to 30 and the band steps to 30, where the integer should fall to 0 and rest at band 31.

Cause. The frequency step leaves a standing phase error of about -365 ps at 2 % (fb early), which the proportional path holds. The model's flop reports fb as early only while the error lies within one DCO period (about 306 ps here) before ref, and calls it late beyond that. The logic integrates those late decisions correctly, so the code moves the wrong way. A real flop sees fb high for half a divided period (about 1.25 ns) and would decide early. A slower DCO (rest_band_0, supply_step) gives a positive error and is not affected.

Fix. Open. The flop window belongs to the loop model's Plant (neetick/model.py), which this bench must not change. Both cases stay in as listed misses. The same saturation at band 31 with a 1 % step (rest_band_31_1pct), where the standing error stays inside one DCO period, passes.
