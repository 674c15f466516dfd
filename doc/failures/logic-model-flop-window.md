# Band 31 saturation cases take the wrong direction

The cases rest_band_31 (DCO 3 % faster in TRACK at band 31, code 3) and rest_band_31_small_step (2 % faster) miss. The loop drops lock as expected, but in ACQUIRE the code climbs to 30 and the band steps to 30, where the integer should fall to 0 and rest at band 31.

Cause. The frequency step leaves a standing phase error of about -365 ps at 2 % (fb early), which the proportional path holds. The model's flop reports fb as early only while the error lies within one DCO period (about 306 ps here) before ref, and calls it late beyond that. The model is right to do so, because the divider's fb is high for one clk period (doc/blocks-clock.md, section on the divider), so a flop clocked by ref finds fb low again once fb leads by more than one DCO period. The logic integrates those late decisions as it must, so the code moves the wrong way. An earlier version of this note took fb to be high for half a divided period; the divider record shows that it is not. A slower DCO (rest_band_0, supply_step) gives a positive error and is not affected.

Fix. The divider's output flop now sets fb after state 0011 and holds it while q2 stays low, so fb is high for 3, 3 and 4 clk periods at divide by 6, 7 and 8 (Clock blocks, section 1.1), and the model's flop reads early for a lead of up to that many DCO periods. The logic bench at commit eb2775c (typed-in parameters unchanged) passed all three band-31 cases, with the band held at 31 and band_stuck set. The divider bench at the typical corner gave fb 1253 ps wide at 3.2 GHz and divide by 8 with no count errors, and the loop bench at the typical corner on the same commit met its rows (lock error 8.80 ps, static error 5.62 ps, model error 5.8 %, schematic).
