# Cosim: the Icarus shim hangs on ports wider than 32 bits

## Cause

loop_behavioural at typical hung in the first nanoseconds of the transient with a scratch logic module whose output was one 56-bit vector (out_vec[55:0]). The Icarus shim of ngspice 45 (ivlng) keeps each port's value in one 32-bit word. For a wider port the bit mask starts below the highest changed bit, so the loop that hands changed bits to d_cosim never ends once a bit of the low word changes. A module whose changing bits all lay above bit 31 ran, which hid the fault in the first tests.

## Fix

The scratch logic was split into two ports of 28 bits, and the deck then ran past the logic's first outputs. The cosim wrapper splits its output the same way (out_vec_low[0:31] and out_vec_high[32:55]) with ascending ranges, so the deck lists the logic's inputs and outputs in bit order, in_vec[0] (ref) and o0 first.
