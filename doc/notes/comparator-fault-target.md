# The planted comparator fault stopped failing its row

## Symptom

The CI run of the commit that added the FLASH3 preamplifier ended in SIGNOFF FAIL: the planted fault comparator_min_pair, which drew the comparator's input and reference devices at minimum size, no longer moved comp_offset from pass to fail.

## Cause

With the preamplifier in front of the comparator, the comparator's own offset is divided by the preamplifier's gain of about 5 before it reaches the input. A comp_offset run of the faulted comparator at tt gave an offset sigma of 5.6 mV, under the 15 mV limit. The devices that set the offset of a FLASH3 comparator are now the preamplifier's input and reference devices.

## Fix

The patch now draws the preamplifier's Minp, Minn, Mrefp and Mrefn at W/L = 0.3 u / 0.45 u. `signoff sim signoff/gavra.toml comp_offset --corner tt` on a copy with the patch applied gave an offset sigma of 52 mV over 30 samples, against 3.79 mV without it (`signoff run signoff/gavra.toml --only spec`, working tree).

## Back on the comparator

Once comp_offset measured the bare comparators of FLASH1 and FLASH2 as well, the patch was moved back to the comparator's own Minp, Minn, Mrefp and Mrefn, drawn at W/L = 0.3 u / 0.45 u. `signoff sim signoff/gavra.toml comp_offset --corner tt --samples 30` on a patched copy of the working tree, from the schematic, gave an offset sigma of 70.2 mV for FLASH2's comparator (the row comp_offset), 60.9 mV for FLASH1's and 5.4 mV for FLASH3's, which the preamplifier shields.
