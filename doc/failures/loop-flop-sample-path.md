# Flop offset samples placed with the first sample's path difference

## Cause

The loop bench's offset search measured the difference between the source skew and the skew at the flop's pins on the first sample alone, and read the decisions of the other 29 samples at their source skews plus that difference. Each draw of delvtrand loads the flop's inputs differently, so the path difference moves from sample to sample. For the same source tries the pin skew differed between samples by 0.28 to 0.38 ps peak to peak (σ 0.065 to 0.088 ps), while inside one deck it stayed within 0.02 ps. Five to seven of the 29 samples landed up to 0.17 ps outside their 0.3 ps interval at every corner. A search of every sample on its own, ending on about 0.06 ps, gave a |mean| + 3σ higher by 0.06 to 0.12 ps: 2.372 against 2.305 ps at tt_0p70v_25c, 2.578 against 2.462 ps at ss_0p665v_125c and 2.131 against 2.074 ps at ff_0p735v_m40c (scratch copies of the search at commit 2c309ff, 2 ps step, schematic).

## Fix

Every sample's round already measures the pin skew of each cycle, so each sample now takes its own path difference from its own deck, and its interval is narrowed at those pin skews. The first sample's difference still places the tries. tests/test_bbpd.py runs the search on a stand-in flop whose path moves by ±0.2 ps with its draws, and every offset must come within half an interval of the stand-in's own. The search with the first sample's path alone fails that test.
