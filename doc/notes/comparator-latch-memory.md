# Comparator trip point followed the previous decision

The first comparator drove a NAND SR latch directly from the StrongARM outputs outl and outr, and had a wide tail device (W/L = 8 u / 0.45 u). A tt run of the comp_offset deck with nominal models found a trip point 137 mV from the tap difference, and the decision-time step that followed (5 mV overdrive after an opposite decision) never saw q rise.

Two causes added up. The gate capacitance of a NAND input depends on the state that the latch holds, so outl and outr carried unequal loads that changed with the previous decision. The wide tail also made the latch decide within the clock edge (about 0.3 ns), so the pairs had almost no gain over the latch and its load mismatch.

The fix places an inverter on each of outl and outr and uses a NOR latch behind them. Both inverters sit in the same state during every reset, so the loads are equal whatever the latch holds. The tail was made weak (now W/L = 0.7 u / 1.5 u), so the pairs integrate for about 1 ns. After the change, the nominal trip point is the same whether the first decision of the run lies 0.1 V below or above it, and a 5 mV overdrive is decided in 1.5 ns.
