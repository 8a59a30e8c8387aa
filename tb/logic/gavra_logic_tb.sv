// Correction logic bench around the model

`timescale 1ns / 1fs

module gavra_logic_tb;

    localparam real PERIOD_S = 100e-9;
    localparam real EDGE_S = 0.5e-9;
    localparam real GAP_S = 2e-9;
    localparam real EARLY_S = 1.5e-9;
    localparam real PULSE_S = PERIOD_S / 2 - GAP_S - 2 * EDGE_S;
    localparam int LATENCY = 3;
    localparam int WARM_CYCLES = 4;
    localparam int RESET_CYCLES = 2;

    // Inputs are normalised to the reference span (x = vin / ref_span_v).
    // Every stage-1 and stage-2 threshold error up to 1/8 of full scale must
    // be corrected, so the thresholds move by just under that.
    localparam real SHIFT = 0.124;
    localparam real STEP_ACROSS = 1e-4;
    localparam real OVERRANGE = 1.0625;

    // Leave out inputs within 1/1000 LSB of a code boundary, where rounding
    // and not the logic decides the code.
    localparam real CLEARANCE_LSB = 1e-3;

    real  vin = 0, vin_cm = 1.5;
    logic q1 = 0, q2 = 0, q1e = 0, q2e = 0, rst_n = 0;
    logic [6:0] t1, t2;
    logic [14:0] t3;
    logic [7:0] dout;

    gavra_model model (.*);

    typedef struct {
        string name;
        real   shift1[1:7];
        real   shift2[1:7];
    } threshold_case_t;

    threshold_case_t cases[$];
    real inputs[$];
    int  case_of[$];
    int  skipped = 0;
    bit [31:0] random_state = 32'h2545f491;

    // draw from a fixed-seed xorshift, uniform in [-1, 1)
    function automatic real uniform();
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return real'(random_state) / 2147483648.0 - 1;
    endfunction

    // compute the ideal 8-bit code of a sampled input, clamped at both ends
    function automatic int ideal_code(real x);
        real level;
        level = $floor(128 * (x + 1));
        if (level < 0)
            return 0;
        if (level > 255)
            return 255;
        return int'(level);
    endfunction

    function automatic real clearance_lsb(real x);
        real level;
        level = 128 * (x + 1);
        level = level - $floor(level);
        return level < 0.5 ? level : 1 - level;
    endfunction

    function automatic string direction(int sign);
        return sign > 0 ? "up" : (sign < 0 ? "down" : "ideal");
    endfunction

    function automatic threshold_case_t uniform_case(string name, real shift1, real shift2);
        threshold_case_t found;
        found.name = name;
        for (int i = 1; i <= 7; i++) begin
            found.shift1[i] = shift1;
            found.shift2[i] = shift2;
        end
        return found;
    endfunction

    function automatic real flash1_x(threshold_case_t thresholds, int i);
        return (i - 4) / 4.0 + thresholds.shift1[i];
    endfunction

    function automatic real flash2_r(threshold_case_t thresholds, int j);
        return (j - 4) / 4.0 + thresholds.shift2[j];
    endfunction

    function automatic int stage1_count(threshold_case_t thresholds, real x);
        int count;
        count = 0;
        for (int i = 1; i <= 7; i++)
            if (x > flash1_x(thresholds, i))
                count++;
        return count;
    endfunction

    task automatic add_input(int index, real x);
        if (x < -OVERRANGE || x > OVERRANGE)
            return;
        if (clearance_lsb(x) < CLEARANCE_LSB) begin
            skipped++;
            return;
        end
        inputs.push_back(x);
        case_of.push_back(index);
    endtask

    // add a ramp, the stage edges and random inputs for one threshold case
    task automatic add_vectors(int index, int ramp_steps_per_lsb, int randoms);
        threshold_case_t thresholds;
        real step, x, r;
        int points;
        thresholds = cases[index];

        step = 1.0 / (128 * ramp_steps_per_lsb);
        points = int'(2 * OVERRANGE / step);
        for (int k = 0; k < points; k++)
            add_input(index, -OVERRANGE + (k + 0.5) * step);

        for (int i = 1; i <= 7; i++) begin
            add_input(index, flash1_x(thresholds, i) - STEP_ACROSS);
            add_input(index, flash1_x(thresholds, i) + STEP_ACROSS);
        end

        // place stage-2 edges within every stage-1 segment, r1 = 4 x - (d1 - 3.5)
        for (int d1 = 0; d1 <= 7; d1++)
            for (int j = 1; j <= 7; j++)
                for (int side = -1; side <= 1; side += 2) begin
                    r = flash2_r(thresholds, j) + side * STEP_ACROSS;
                    x = (r + d1 - 3.5) / 4;
                    if (stage1_count(thresholds, x) == d1)
                        add_input(index, x);
                end

        for (int k = 0; k < randoms; k++)
            add_input(index, OVERRANGE * uniform());
    endtask

    task automatic set_thresholds(threshold_case_t thresholds);
        for (int i = 1; i <= 7; i++) begin
            model.flash1_th[i] = flash1_x(thresholds, i) * model.ref_span_v;
            model.flash2_th[i] = flash2_r(thresholds, i) * model.ref_span_v;
        end
    endtask

    task automatic at(real time_s);
        #(time_s * 1e9 - $realtime);
    endtask

    initial begin
        threshold_case_t built_case;
        int expected[$];
        int failures[$], checked[$];
        int total_failures, total_checked, vector, current, shown;
        real start;

        // list the threshold cases
        cases.push_back(uniform_case("ideal thresholds", 0, 0));
        for (int sign1 = -1; sign1 <= 1; sign1++)
            for (int sign2 = -1; sign2 <= 1; sign2++)
                if (sign1 != 0 || sign2 != 0)
                    cases.push_back(uniform_case($sformatf("flash1 %0s, flash2 %0s", direction(sign1),
                                                           direction(sign2)), sign1 * SHIFT, sign2 * SHIFT));
        for (int sign = -1; sign <= 1; sign += 2) begin
            built_case = uniform_case($sformatf("alternating, flash1 starting %0s", sign > 0 ? "up" : "down"), 0, 0);
            for (int i = 1; i <= 7; i++) begin
                built_case.shift1[i] = (i % 2 == 1 ? sign : -sign) * SHIFT;
                built_case.shift2[i] = (i % 2 == 1 ? -sign : sign) * SHIFT;
            end
            cases.push_back(built_case);
        end
        for (int draw = 1; draw <= 4; draw++) begin
            built_case = uniform_case($sformatf("random offsets, draw %0d", draw), 0, 0);
            for (int i = 1; i <= 7; i++) begin
                built_case.shift1[i] = SHIFT * uniform();
                built_case.shift2[i] = SHIFT * uniform();
            end
            cases.push_back(built_case);
        end

        // build the vectors
        wait (model.loaded);
        foreach (cases[index])
            add_vectors(index, index == 0 ? 16 : 4, index == 0 ? 4000 : 500);
        foreach (inputs[v])
            expected.push_back(ideal_code(inputs[v]));
        foreach (cases[index]) begin
            failures.push_back(0);
            checked.push_back(0);
        end
        $display("logic bench: %0d threshold cases, %0d vectors, %0d inputs left out near a code boundary",
                 cases.size(), inputs.size(), skipped);

        // apply one vector a cycle, held over the whole cycle
        current = -1;
        shown = 0;
        for (int cycle = 0; cycle < WARM_CYCLES + inputs.size() + LATENCY; cycle++) begin
            start = cycle * PERIOD_S;
            vector = cycle - WARM_CYCLES;
            at(start);
            if (cycle == RESET_CYCLES)
                rst_n = 1;
            if (vector >= 0 && vector < inputs.size()) begin
                if (case_of[vector] != current) begin
                    current = case_of[vector];
                    set_thresholds(cases[current]);
                    $display("logic bench: case %0d, %s", current, cases[current].name);
                end
                vin = inputs[vector] * model.ref_span_v;
            end
            at(start + EDGE_S / 2);
            q1 = 1;
            q1e = 1;
            at(start + EDGE_S + PULSE_S - EARLY_S + EDGE_S / 2);
            q1e = 0;
            at(start + EDGE_S + PULSE_S + EDGE_S / 2);
            q1 = 0;

            // read the code of the vector LATENCY cycles back
            at(start + PERIOD_S / 2);
            vector = cycle - WARM_CYCLES - LATENCY;
            if (vector >= 0) begin
                checked[case_of[vector]]++;
                if (int'(dout) != expected[vector]) begin
                    failures[case_of[vector]]++;
                    if (shown < 20)
                        $display("logic bench: mismatch, vector %0d (%s), x = %.6f, expected %0d, got %0d",
                                 vector, cases[case_of[vector]].name, inputs[vector],
                                 expected[vector], dout);
                    shown++;
                end
            end

            at(start + PERIOD_S / 2 + EDGE_S / 2);
            q2 = 1;
            q2e = 1;
            at(start + PERIOD_S / 2 + EDGE_S + PULSE_S - EARLY_S + EDGE_S / 2);
            q2e = 0;
            at(start + PERIOD_S / 2 + EDGE_S + PULSE_S + EDGE_S / 2);
            q2 = 0;
        end

        // print the totals
        total_failures = 0;
        total_checked = 0;
        foreach (cases[index]) begin
            $display("logic bench: %0s, %0d vectors, %0d failures", cases[index].name,
                     checked[index], failures[index]);
            total_failures += failures[index];
            total_checked += checked[index];
        end
        $display("result vectors %0d", total_checked);
        $display("result failures %0d", total_failures);
        $finish;
    end

endmodule
