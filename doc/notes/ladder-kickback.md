# Ladder taps sagged under comparator kickback

A plain ladder of 16 rppd segments (199 ohm each) left every tap with up to 800 ohm of source resistance and only the comparator gates as capacitance. In a tt transient with flash3 (FLASH1) and flash4 (FLASH3) on one ladder, both clocked by q1 and both inputs driven by ideal sources, the threshold of FLASH3's comparator 15 moved by 97 mV. The gates on the upper taps draw charge when the comparators start to evaluate, and the taps had not recovered when the latches decided.

The fix puts a cap_cmim of 36 u x 36 u (1.95 pF) from each tap to vss, which needs a vss port on the ladder. The same run then gives a shift of 13 mV, within the 20 mV allowed at the outermost taps. Ideal capacitors of 1 pF and 3 pF per tap gave 21 mV and 9 mV in the same run.
