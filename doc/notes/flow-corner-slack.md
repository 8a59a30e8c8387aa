# Flow slack at each corner

The flow script needs the worst setup and hold slack at the slow and at the fast corner. A first trial on the final database called `report_worst_slack -max -corner slow`, and OpenROAD 26Q2 stopped with `STA-0562 report_worst_slack -corner is not a known keyword or flag`. `sta::find_corner` is missing as well, because this OpenSTA calls a corner a scene.

The hook `flow/corners.tcl` now takes `sta::worst_slack_scene [sta::find_scene CORNER] max` (and `min` for hold), after the final report has read the SPEF. Its figures agree with `report_checks -corner` on the same database: at the fast corner the worst hold path (d3 to dout[1]) has 0.12 ns and the worst removal path on rst_n 0.30 ns. The flow's own `finish__timing__hold__ws` is the worst of both corners and gives the same 0.12 ns.
