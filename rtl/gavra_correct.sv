// Gavra digital correction

module gavra_correct (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [6:0]  t1,
    input  logic [6:0]  t2,
    input  logic [14:0] t3,
    output logic [7:0]  dout
);

    // Count the ones of a thermometer code. A single bubble moves the count
    // by at most one code, which the redundancy absorbs.
    function automatic logic [2:0] count7(input logic [6:0] code);
        logic [2:0] total;
        total = '0;
        for (int i = 0; i < 7; i++)
            total = total + {2'b00, code[i]};
        return total;
    endfunction

    function automatic logic [3:0] count15(input logic [14:0] code);
        logic [3:0] total;
        total = '0;
        for (int i = 0; i < 15; i++)
            total = total + {3'b000, code[i]};
        return total;
    endfunction

    logic [2:0] d1, d1_aligned;
    logic [2:0] d2_fall, d2_aligned;
    logic [3:0] d3;
    logic signed [9:0] sum;

    // capture stage 2 on the falling edge, while its flash holds
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            d2_fall <= '0;
        else
            d2_fall <= count7(t2);
    end

    // capture stages 1 and 3, align stage 1 and 2
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            d1         <= '0;
            d1_aligned <= '0;
            d2_aligned <= '0;
            d3         <= '0;
        end else begin
            d1         <= count7(t1);
            d1_aligned <= d1;
            d2_aligned <= d2_fall;
            d3         <= count15(t3);
        end
    end

    // redundant sum: 32 d1 + 8 d2 + d3 - 20
    assign sum = $signed({2'b00, d1_aligned, 5'b00000})
               + $signed({4'b0000, d2_aligned, 3'b000})
               + $signed({6'b000000, d3})
               - 10'sd20;

    // clamp and register the output code
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            dout <= '0;
        else if (sum < 0)
            dout <= 8'd0;
        else if (sum > 255)
            dout <= 8'd255;
        else
            dout <= sum[7:0];
    end

endmodule
