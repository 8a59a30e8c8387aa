* Gavra bench phases
* Include after tb/sources.spice.

* phases through 50 ohm, 2 ns gaps, early phases for the top plates
* Every phase starts high (q2 and q2e for one edge only), so that every comparator
* is in reset at the operating point. The phases are repeating PWL sources, not
* pulses: a pulse source now and then left out the breakpoint at the end of an
* edge, and the step that then spanned the edge stopped the run (converter time
* step note).
Vq1 q1_source 0 pwl(0 {vdd} {edge} {vdd} {edge + pulse_width} {vdd} {2*edge + pulse_width} 0
+ {period} 0 {period + edge} {vdd} r={edge})
Rq1 q1_source q1 50
Vq2 q2_source 0 pwl(0 {vdd} {edge} {vdd} {2*edge} 0 {period/2} 0 {period/2 + edge} {vdd}
+ {period/2 + edge + pulse_width} {vdd} {period/2 + 2*edge + pulse_width} 0 {period + 2*edge} 0 r={2*edge})
Rq2 q2_source q2 50
Vq1e q1e_source 0 pwl(0 {vdd} {edge} {vdd} {edge + pulse_width - early} {vdd} {2*edge + pulse_width - early} 0
+ {period} 0 {period + edge} {vdd} r={edge})
Rq1e q1e_source q1e 50
Vq2e q2e_source 0 pwl(0 {vdd} {edge} {vdd} {2*edge} 0 {period/2} 0 {period/2 + edge} {vdd}
+ {period/2 + edge + pulse_width - early} {vdd} {period/2 + 2*edge + pulse_width - early} 0 {period + 2*edge} 0 r={2*edge})
Rq2e q2e_source q2e 50
