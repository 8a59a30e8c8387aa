# Whole-converter operating point did not converge

## Symptom

The first `signoff sim signoff/gavra.toml adc10 --corner tt` stopped with "Transient op failed, timestep too small" after gmin and source stepping both failed. A copy of the run's deck with only an `op` analysis ran for five minutes without converging.

## Cause

At time zero both phases are low, so the summing nodes of both MDACs, the amplifier's input gates and the common-mode control node have no DC path, and every comparator latch has a metastable solution. The solver has no unique operating point to find.

## Fix

The bench sources (`tb/sources.spice`) set `.option rshunt=1e12`, which puts 1 Tohm from every node to ground. The same copy of the deck then converged in seconds. A held summing node of 0.8 pF moves by less than 1 uV in a 100 ns period through 1 Tohm, which is far below the converter's resolution. The `.ic` on the control node still sets the common-mode loop's start, and the transient resets the summing nodes in the first sampling phase.
