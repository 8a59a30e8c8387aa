# FLASH3 kickback on the amplifier outputs

## Symptom

With FLASH3 already clocked by q1e (see `flash3-decision-edge.md`), 16 of the 40 FLASH3 codes in the 40-sample tt copy of the 10 MS/s run were still one step toward mid-scale, while the MDAC2 residue at the end of its amplify phase was right within a few millivolts.

## Cause

The fifteen FLASH3 comparators hung directly on the amplifier outputs. When their tails turn on, each input device that conducts forms its channel from the node on its gate, and the higher input feeds more of them (`comparator-kickback.md`). The amplifier sees fifteen such loads at once while it still holds MDAC2's loop, so the differential residue shrinks while the latches integrate, and the outer thresholds move outward by about 100 mV. The amplifier cannot recover within the 1.5 ns between q1e and q1.

## Fix

Each FLASH3 comparator now has a differential-difference preamplifier in front of it (the leaf cell preamp): inputs of W/L = 20 u / 1 u, a resistive tail of 20 uA and resistive loads for a gain of about 5. The preamplifier draws a steady gate current set by its own bias, not by the latch, and the latch's kickback lands on the preamplifier outputs, which no MDAC samples. The preamplifier's input devices set the comparator offset (`preamp-offset.md`).

## Figures

- Before both fixes (FLASH3 on q1, no preamplifier): SNDR 42.76 dB at 10 MS/s, tt, from direct ngspice runs of the adc10 deck.
- With FLASH3 on q1e and the preamplifier: SNDR 48.56 dB, SFDR 57.8 dB, power 5.11 mW, from `signoff sim signoff/gavra.toml adc10 --corner tt` (schematic).

The preamplifiers add fifteen gate loads of 20 u x 1 u on each amplifier output. The amp bench carries both flashes with their preamplifiers, so its rows include that load.
