# A comparison in the smoke deck wrote a file

The first run of benches/cosim_smoke.sp reported an ambiguous output redirect and left an empty file named 0 in the working directory.

Cause. In an ngspice control section `>` and `<` are output and input redirection, even inside a `let` expression.

Fix. The deck compares with `gt`, `lt`, `ge`, `le` and `eq`, and the stray file was removed.
