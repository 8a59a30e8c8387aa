# Cascode bias out of range

The first operating point of the amp bench (tt, lp = 0) had vcp at 0.92 V and vcn at 2.6 V. The PMOS diode that sets vcp was drawn at 1/4 u and needed 2.4 V of Vsg for its 10 uA, so both PMOS cascodes sat in triode. A stack of two narrow NMOS diodes, checked on its own, also moved by 0.45 V between the two ranges, which by estimate would have left the input pair with about 0.1 V of drain-source voltage at lp = 1.

Mcpb and Mcps are now 1.6/1 u (Vsg 1.3 V), which keeps the loads 0.1 V above Vdsat at lp = 0 and 0.05 V above at lp = 1. vcn comes from three wide diodes of 40/0.5 u in near weak inversion, 2.33 V at 10 uA and 2.15 V at 2.5 uA, so the input pair keeps 0.59 V at lp = 1. At ss_cold and 3.0 V the stack rises to 2.67 V and Mcps enters triode. That costs 3% of the stack current, and the gain at ss_cold is still 101 dB.
