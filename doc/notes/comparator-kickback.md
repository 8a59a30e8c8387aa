# Comparator kickback into its inputs and taps

When the tail turns on, the common source node of the four input devices falls by about 0.9 V, and every device that conducts forms its channel. The charge comes from the node that drives its gate. In a tt transient of one comparator at the outermost tap pair, with ideal sources on all four gates, the two high gates drew 17 and 20 fC before the decision, and the two low gates 7 fC each, with input devices of 6 u / 1 u and a tail of 1 u / 1 u.

Wider and shorter input devices of the same area (10 u / 0.6 u) and a weaker tail (0.7 u / 1.5 u) lower the overdrive while the pairs integrate. The high gates then draw 14 and 16 fC and the low gates 9 and 10 fC, so the difference between high and low gates drops from about 12 fC to 5 fC. A 5 mV overdrive still resolves in 1.5 ns (comp_offset at tt).

The charge drawn grows with the gate voltage, so a node that feeds many comparators loses part of its differential signal. This is not fixed in the comparator. With flash3 and flash4 on one decoupled ladder at tt and both clocked by q1, the threshold of FLASH3's comparator 15 moved outward by 108 mV when the FLASH3 input came through 200 ohm per side, and by 90 mV through 200 ohm with 1 pF per side. FLASH1 through 200 ohm per side moved by 29 mV at comparator 7 and by 8 mV at comparator 5, which its redundancy covers. The driver of the FLASH3 input decides the real shift there.
