# Bias start-up keeper too strong

The start-up branch of the bias holds node `st` high through a weak PMOS keeper until the sense device MSS, a mirror of the core, pulls it low. In the first cut the keeper was one device of 0.5 um by 20 um and MSS had L = 4 um. An operating-point run of the schematic at tt (a working deck outside the project, with the outputs held by voltage sources) showed the keeper sourcing 2.3 uA. That is as much as MSS can sink, so `st` sat at 0.71 V and the injector MSI stayed on with 1.9 uA. The injector then set the reference instead of Rref. The output currents stayed near 9.1 uA while Rref went from 36 um to 50 um long (9.13 uA to 9.08 uA).

The keeper is now two devices of 0.3 um by 50 um in series (0.3 uA at tt), and MSS has L = 1 um, so it can sink about twenty times the keeper current (6.9 uA against 0.3 uA). In the same run `st` sits at 3 mV, the injector carries about 20 fA, and Rref sets the current again (10.0 uA per output with Rref 33 um long). The keeper current stays in the bias as a static 0.3 uA, and the startup bench prints it as `keeper_na`.
