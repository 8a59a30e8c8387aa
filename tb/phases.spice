* Gavra bench phases
* Include after tb/sources.spice.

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

