// Correction logic reset test

`timescale 1ns / 1ps

module gavra_reset_tb;

    localparam int CHECKED_CLOCKS = 40;

    logic        clk = 0, rst_n = 0;
    logic [6:0]  t1 = 'x, t2 = 'x;
    logic [14:0] t3 = 'x;
    wire  [7:0]  dout;
    int          unknown = 0, checked = 0;

    gavra_correct dut (.*);

    always #50 clk = ~clk;

    // make a thermometer code of count ones
    function automatic logic [14:0] thermometer(int count);
        return (15'd1 << count) - 15'd1;
    endfunction

    task automatic count_unknown();
        for (int i = 0; i < 8; i++) begin
            checked++;
            if (dout[i] === 1'bx || dout[i] === 1'bz)
                unknown++;
        end
    endtask

    initial begin
        // hold the inputs unknown while reset is asserted
        repeat (3) @(posedge clk);
        #20;

        // release with valid inputs, then check after every edge
        rst_n = 1;
        t1 = thermometer(3);
        t2 = thermometer(5);
        t3 = thermometer(8);
        @(posedge clk);
        for (int edge_count = 0; edge_count < 2 * CHECKED_CLOCKS; edge_count++) begin
            @(clk);
            #1;
            count_unknown();
            t1 = thermometer($urandom_range(7));
            t2 = thermometer($urandom_range(7));
            t3 = thermometer($urandom_range(15));
        end
        $display("reset test: %0d output bits checked over %0d clocks", checked, CHECKED_CLOCKS);
        $display("result unknown_outputs %0d", unknown);
        $finish;
    end

endmodule
