# Whole-converter run time

## Symptom

The first whole-converter run at 10 MS/s took about 80 ns of simulated time a minute, which would have made one 139-period run last close to three hours.

## Cause

The deck asked for a 0.2 ns print step, which ngspice also takes as the largest internal step, and the global tolerance of reltol = 1e-4 made the error control cut steps at every clock and latch edge. Each accepted step costs about 50 ms of PSP evaluations for the roughly 1,500 devices.

## Fix

The whole-converter bench (`tb/adc_bench.spice`) uses a print step of one hundredth of the clock period, reltol = 1e-3, abstol = 1e-10, vntol = 1e-5, chgtol = 1e-13 and the KLU solver. Copies of the tt deck cut to 300 ns gave these times on one core:

| Options | Steps | Time |
|---|---|---|
| gear, reltol 1e-4, 1 ns step | not finished | 3 min for 250 ns |
| gear, reltol 1e-3 | 1806 | 104 s |
| gear, reltol 1e-3, KLU | 1868 | 88 s |
| gear, reltol 1e-3, KLU, looser abstol, vntol and chgtol | 773 | 50 s |
| the same with the trapezoidal method | 548 | 41 s |

Two full tt runs at 10 MS/s with the last two option sets gave the same 128 codes (SNDR 42.76 dB before the FLASH3 fixes), in 37 and 30 minutes. Gear was kept, because the kit's models are known to stall with the trapezoidal method. The block benches keep reltol = 1e-4.

## Timed runs and the time-out

- 2.5 MS/s at ss_cold, before the preamplifiers, run alone: 32.1 min.
- 10 MS/s at tt, with the preamplifiers: 34.9 min (`signoff sim signoff/gavra.toml adc10 --corner tt`).
- 2.5 MS/s at ss_cold, with the preamplifiers and the 10 ns d_cosim delay: 35.3 min (`signoff sim signoff/gavra.toml adc2p5 --corner ss_cold`), while up to seven other ngspice runs shared the eight cores.

`minutes` on both whole-converter benches is 71, twice the last of these.
