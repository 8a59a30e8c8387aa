* Gavra bench supplies, references and phase timing
* The including deck sets fs. The phase sources are in tb/phases.spice.

* no rshunt here: the converter bench finds its operating point without one at
* every corner, and the block benches that keep it set it themselves (converter
* bench rshunt note)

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
