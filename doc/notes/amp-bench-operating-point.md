# Bench operating point at ss_cold

`signoff sim signoff/gavra.toml amp --corner ss_cold` printed vocm_op_mv = 1161 and no gain, while the clocked transient of the same run settled within 4 mV of VCM. A copy of that run's deck showed that every DC method of ngspice failed there, and that the transient operating point it fell back to had not settled. Two things in the bench caused this.

- The plain 1 Gohm across each Cf ties the pair's common mode to the output common mode at DC. That admits a second solution with the outputs low, the tail starved and o1 at vdda, which the solver found once a shunt conductance (rshunt = 1e12 in the copy) let it converge.
- The sense-capacitor DC paths were opened by voltage-controlled switches, which source stepping can turn off at a low source factor, leaving the control node floating.

Each Cf path now carries the output common-mode error in series (the pair sees VCM at DC, and the differential path is still 1 Gohm), and each sense path is a behavioural 1 nS source that is cut at 1 ns into the transient. The operating point now converges by dynamic gmin stepping in every analysis at tt, ss_cold and ff_hot, with no transient fallback.
