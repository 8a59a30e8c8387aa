* Gavra bench supplies, references and phase timing
* The including deck sets fs. The phase sources are in tb/phases.spice.

* operating point
* Give the floating summing nodes and latches a DC path: without it the operating
* point does not converge. 1 Tohm moves a held node by less than 1 uV a cycle.
.option rshunt=1e12

.param period={1/fs}
.param edge=0.5n gap=2n early=1.5n
.param pulse_width={period/2 - gap - 2*edge}

* supplies
Vdda vdda 0 {vdd}
Vddl vddl 0 {vddl}

* references, each through 20 ohm with 1 nF
Vrefp vrefp_source 0 2.1
Rrefp vrefp_source vrefp 20
Crefp vrefp 0 1n
Vrefn vrefn_source 0 0.9
Rrefn vrefn_source vrefn 20
Crefn vrefn 0 1n
Vvcm vcm_source 0 1.5
Rvcm vcm_source vcm 20
Cvcm vcm 0 1n
