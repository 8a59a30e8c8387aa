// Correction logic on recorded decisions
`timescale 1fs / 1fs

module gavra_correct_replay;

    logic [30:0] din, level;
    wire  [7:0]  dout;
    string       events_path, codes_path;
    int          events, codes, count;
    longint      at, stop;

    // same bit order as the d_cosim harness
    gavra_correct correct (
        .clk   (din[29]),
        .rst_n (din[30]),
        .t1    (din[6:0]),
        .t2    (din[13:7]),
        .t3    (din[28:14]),
        .dout  (dout)
    );

    // write every change of the code with its time
    always @(dout)
        $fdisplay(codes, "%0d %b", $time, dout);

    // write the code at 1 fs too, so that a code left unknown at the start is seen
    initial #1 $fdisplay(codes, "%0d %b", $time, dout);

    initial begin
        if (!$value$plusargs("events=%s", events_path) || !$value$plusargs("codes=%s", codes_path)) begin
            $display("replay: give +events=FILE and +codes=FILE");
            $fatal(1);
        end
        events = $fopen(events_path, "r");
        if (events == 0) begin
            $display("replay: cannot open %s", events_path);
            $fatal(1);
        end
        codes = $fopen(codes_path, "w");

        // first line: end of the record
        if ($fscanf(events, "%d\n", stop) != 1) begin
            $display("replay: %s has no end time", events_path);
            $fatal(1);
        end

        // apply each recorded level at its time
        count = 0;
        while ($fscanf(events, "%d %b\n", at, level) == 2) begin
            if (at < $time) begin
                $display("replay: event at %0d fs lies before %0d fs", at, $time);
                $fatal(1);
            end
            #(at - $time);
            din = level;
            count++;
        end
        if (!$feof(events)) begin
            $display("replay: unparsed line after %0d events", count);
            $fatal(1);
        end
        if (stop > $time)
            #(stop - $time);
        $fdisplay(codes, "%0d %b", $time, dout);
        $display("replay: %0d events to %0d fs", count, $time);
        $fclose(codes);
        $finish;
    end

endmodule
