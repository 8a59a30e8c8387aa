* Gavra bench supplies, references and phases
* The including deck sets fs.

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

* phases through 50 ohm, 2 ns gaps, early phases for the top plates
* Every phase starts high (q2 and q2e for one edge only), so that every comparator
* is in reset at the operating point instead of balanced in a metastable latch.
Vq1 q1_source 0 pulse({vdd} 0 {edge + pulse_width} {edge} {edge} {period - pulse_width - 2*edge} {period})
Rq1 q1_source q1 50
Vq2 q2_source q2_start pulse(0 {vdd} {period/2} {edge} {edge} {pulse_width} {period})
Vq2_start q2_start 0 pwl(0 {vdd} {edge} {vdd} {2*edge} 0)
Rq2 q2_source q2 50
Vq1e q1e_source 0 pulse({vdd} 0 {edge + pulse_width - early} {edge} {edge} {period - pulse_width + early - 2*edge} {period})
Rq1e q1e_source q1e 50
Vq2e q2e_source q2e_start pulse(0 {vdd} {period/2} {edge} {edge} {pulse_width - early} {period})
Vq2e_start q2e_start 0 pwl(0 {vdd} {edge} {vdd} {2*edge} 0)
Rq2e q2e_source q2e 50

