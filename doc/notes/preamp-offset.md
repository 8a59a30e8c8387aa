# Preamplifier offset from short input devices

The first preamplifier had its four input devices at W/L = 14 u / 0.45 u (6.3 um2). Thirty mismatch samples of the comp_offset deck at tt, run by hand outside signoff, gave an offset sigma of 10.5 mV. The Vth mismatch of two devices of that area accounts for 7.9 mV of differential offset, because only the input gate and the reference gate on the upper taps conduct at the outermost tap pair, so the differential offset is twice the gate offset.

The rest comes from the kit's L mismatch, 3 nm per device whatever its area. At L = 0.45 u this moves Vth by about 1 mV per nm. In the first sample the two conducting devices differed by 2.3 nm in L and by 4.2 mV in delvto, and the gate offset was 6.5 mV.

The input devices are now W/L = 20 u / 1 u. The same 30 samples give 3.8 mV.
