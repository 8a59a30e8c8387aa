// Correction logic inside ngspice
`timescale 1ns / 1ps

module gavra_correct_cosim (
    input  logic [30:0] din,
    output logic [7:0]  dout
);

    // d_cosim wants one input vector and one output vector
    gavra_correct correct (
        .clk   (din[29]),
        .rst_n (din[30]),
        .t1    (din[6:0]),
        .t2    (din[13:7]),
        .t3    (din[28:14]),
        .dout  (dout)
    );

endmodule
