# Icarus warns on part selects in always_comb

After the band search was added, `make build` printed "sorry: constant selects in always_* processes are not fully supported" for the Gray decoder, the preset clamp and the accumulator load mux.

Cause. Icarus 13 makes such a process sensitive to the whole vector and warns, even under -g2012.

Fix. The clamp and the load mux are continuous assignments with conditional operators, and the Gray decoder is a function called from a continuous assignment. The build is clean again with -Wall.
