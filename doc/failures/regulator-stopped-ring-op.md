# Stopped ring's operating point out of regulation

## Cause

The first phase-margin deck with the stopped ring on the regulator read vdco 0.33 V at tt (band 0, code 31) and 0.37 V at ss (band 31, code 0), where 0.57 V was expected. Gmin and source stepping had failed, and ngspice's last resort, a 10 µs transient, had ended with the vref filter (52 µs at ss) still far from its DC level (0.366 V at the filter's output). The log gave no error. Other settings of the stepping converged at one corner and failed at the next, and a failing deck cost about 1.5 CPU minutes in that transient.

## Fix

The stopped ring's decks take the dco decks' 1 GΩ shunt at every node and their rest-state node sets, which converged at every corner and band tried. The shunt takes 1.1 to 1.4 mV off the filter's output, so an .op first measures that divider and the vref source is raised to make up for it. ngspice's transient fallback is cut to 2 ns and any log in which it started is refused. With the compensation fault at ff_0p735v_m40c the 1 GΩ .op did not converge at all, and a 100 MΩ shunt did, so the runs try 1 GΩ and then 100 MΩ and keep the one that converged for every deck of that load.
