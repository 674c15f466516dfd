# DCO operating point fails on floating leg nodes

## Cause

The first operating point of the three-stage ring (typical corner, run low, fine code 0, hand-run deck built by neetick/dco.py) ended in NaN on every node, after dynamic gmin stepping, true gmin stepping and source stepping had all failed. A single dco_stage with its input high failed the same way, and the same stage without its pull-up fine legs converged. With the legs off and the input high, both devices of every pull-up half-leg are off, and the node between them has no DC path at all. The BSIM-CMG devices give such a node no conductance, and the matrix becomes singular.

## Fix

Every DCO deck sets `.options rshunt=1e9`, which puts 1 GΩ from each node to ground. The leak is below 1 nA a node and does not show in the supply power. `rshunt=1e12` was tried first and did not converge. The benches also set `.nodeset` to the resting state of the ring (ph0 high, ph1 low, ph2 high). Any other deck that contains the dco (the loop deck among them) needs the same option.
