# Transfer rejected for an offset at zero skew

The first fit of the PFD transfer required every phase to move fb earlier for every positive skew. At tt_0p70v_25c with skews of ±2, ±10 and ±100 ps, fb moved 0.24 to 0.51 ps later at +2 ps in five of the eight phases, so the bench stopped. The shift crosses zero near +3 ps, not at zero skew, because the up − dn width is −4.9 to −5.2 ps at −2 ps and only +4.3 ps at +2 ps. This is a property of the measured transfer, not a swapped sign.

Fix. The fit checks that the steepest phase moves fb against the skew through zero. An earlier check that every phase did so at both ends, with a curve that fell at every skew, stopped the model bench when the UP leg was doubled, so the ends are now kept as measured. It takes the whole curve of the phase with the steepest slope through zero, rather than the largest shift at each skew, so the curve keeps its offset and stays one that a single phase gives.
