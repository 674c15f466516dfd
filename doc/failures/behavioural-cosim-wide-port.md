# Cosim: the Icarus shim hangs on ports wider than 32 bits

## Cause

loop_behavioural at typical hung in the first nanoseconds of the transient with a stand-in logic module whose output was one 56-bit vector (out_vec[55:0]). The Icarus shim of ngspice 45 (ivlng) keeps each port's value in one 32-bit word. For a wider port the bit mask starts below the highest changed bit, so the loop that hands changed bits to d_cosim never ends once a bit of the low word changes. A module whose changing bits all lay above bit 31 ran, which hid the fault in the first tests.

## Fix

The output is split into two ports of 28 bits, declared high half first:

```
output wire [55:28] out_hi,
output wire [27:0]  out_lo
```

d_cosim lists each port most significant bit first and the ports in declaration order, so the deck's list (o55 down to o0) is unchanged. With the split ports the same deck ran past the logic's first outputs. The cosim wrapper must use ports of at most 32 bits for the same reason.
