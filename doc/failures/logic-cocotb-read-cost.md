# Reading outputs through cocotb values was slow

The first closed-loop harness took about 0.65 ms of CPU a reference cycle, which would have put the logic bench near its 2-minute allowance. A profile of one 3000-cycle run showed that half of the Python time went into building a LogicArray for each output on every cycle.

Fix. The harness reads each output's bit string through the simulator handle and converts it with int(), treating any character other than 0 and 1 as unknown. It also looks up the plant's period map once per band and code. A cycle now costs about 0.35 ms, and the whole bench about 0.3 CPU minutes.
