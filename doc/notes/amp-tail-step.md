# Tail step moved the output common mode

With a fixed PMOS load, the first stage lost its current balance each time the tail changed between 85% and 100%. The first-stage loop can only absorb that through its detector, so o1 moved by 35 mV between the two amplify phases, the second stage fell from 361 uA to 266 uA, and the output common mode moved by 44 mV. This was seen in an operating point of the amp bench at tt, lp = 0, with the switched load units tied to vdda.

The load of each side is now 20 units of 5 uA, and 3 of them sit behind a PMOS switch on q2b, so the load follows the 15% tail branch. In the same run, o1 then moves by 3 mV and the output common mode by 4 mV. The first-stage loop is left to correct mismatch only.
