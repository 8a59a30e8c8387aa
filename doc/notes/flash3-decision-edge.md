# FLASH3 decided after MDAC2 had let go of the amplifier

## Symptom

The first tt run of the whole converter at 10 MS/s gave an SNDR of 42.76 dB. A 40-sample copy of the run that saved the amplifier outputs and the three thermometer codes showed that MDAC1's and MDAC2's residues were right within a few millivolts (after scaling by the on-chip reference span, which is 1.27% short of 1.2 V because of the ladder current in the two 20 ohm reference resistors), while 22 of the 40 FLASH3 codes were one step closer to mid-scale than the residue at the end of MDAC2's amplify phase called for.

## Cause

FLASH3 was clocked by q1 and evaluated on its falling edge. That same edge opens MDAC2's feedback switches and selects the amplifier's first pair, so the residue begins to collapse toward zero while the latches integrate.

## Fix

FLASH3 is clocked by q1e, so it evaluates 1.5 ns before q1 falls, while MDAC2 still holds the amplifier in closed loop. No MDAC samples the amplifier output during q1, so FLASH3's kickback at that instant lands in no sample. In the same 40-sample run the FLASH3 errors fell from 22 to 16. The rest comes from the comparators' own kickback on the amplifier outputs (see `flash3-kickback.md`).
