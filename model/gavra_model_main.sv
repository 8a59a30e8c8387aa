// Gavra model run from a transistor stimulus

`timescale 1ns / 1fs

module gavra_model_main;

    localparam real PI = 3.14159265358979323846;
    localparam int WARM_CYCLES = 4;
    localparam int RESET_CYCLES = 2;

    real  vin = 0, vin_cm = 0;
    logic q1 = 0, q2 = 0, q1e = 0, q2e = 0, rst_n = 0;
    logic [6:0] t1, t2;
    logic [14:0] t3;
    logic [7:0] dout;

    gavra_model model (.*);

    // hold the stimulus
    gavra_text::names_t stimulus_names = '{
        "fs_hz", "period_s", "fin_hz", "amplitude_v", "phase_deg", "vcm_v", "first_sample_s",
        "cycle_start_s", "samples", "signal_bin", "latency", "edge_s", "gap_s", "early_s"};
    gavra_text::values_t stimulus;

    real period, edge_time, gap, early, pulse_width, fin, amplitude, phase, time_zero;
    int  samples, latency;

    function automatic real magnitude(real number);
        return number < 0 ? -number : number;
    endfunction

    // drive the sine at an absolute time of the transistor run
    function automatic real source(real time_s);
        return amplitude * $sin(2 * PI * fin * time_s + phase);
    endfunction

    // wait until an absolute time, then set the input for the edge there
    task automatic at(real time_s);
        #((time_s - time_zero) * 1e9 - $realtime);
        vin = source(time_s);
    endtask

    initial begin
        string stimulus_path, codes_path;
        int codes_file, cycles, signal_bin, samples_override, bin_override;
        real amplitude_override, fin_override, cycle_start, start, sample_offset, sample_instant;
        int codes[$];

        // read the arguments
        if (!$value$plusargs("stimulus=%s", stimulus_path))
            $fatal(1, "model: no +stimulus=FILE");
        if (!$value$plusargs("codes=%s", codes_path))
            $fatal(1, "model: no +codes=FILE");
        stimulus = gavra_text::read(stimulus_path, stimulus_names, 0);

        period = stimulus["period_s"];
        edge_time = stimulus["edge_s"];
        gap = stimulus["gap_s"];
        early = stimulus["early_s"];
        fin = stimulus["fin_hz"];
        amplitude = stimulus["amplitude_v"];
        phase = stimulus["phase_deg"] * PI / 180;
        samples = int'(stimulus["samples"]);
        latency = int'(stimulus["latency"]);
        signal_bin = int'(stimulus["signal_bin"]);
        vin_cm = stimulus["vcm_v"];

        // apply the overrides for the datasheet
        if ($value$plusargs("samples=%d", samples_override))
            samples = samples_override;
        if ($value$plusargs("amplitude=%f", amplitude_override))
            amplitude = amplitude_override;
        if ($value$plusargs("bin=%d", bin_override)) begin
            if ($test$plusargs("fin="))
                $fatal(1, "model: give +bin or +fin, not both");
            fin = bin_override / (period * samples);
        end
        if ($value$plusargs("fin=%f", fin_override))
            fin = fin_override;

        // derive the clock timing of the transistor bench
        pulse_width = period / 2 - gap - 2 * edge_time;
        sample_offset = edge_time + pulse_width - early + edge_time / 2;
        cycle_start = stimulus["first_sample_s"] - sample_offset;
        if (samples < 1 || latency < 0 || pulse_width <= early)
            $fatal(1, "model: stimulus timing does not fit (samples %0d, latency %0d, pulse %g s)",
                   samples, latency, pulse_width);
        if (magnitude(stimulus["fs_hz"] * period - 1) > 1e-9)
            $fatal(1, "model: fs_hz and period_s disagree");
        if (magnitude(cycle_start - stimulus["cycle_start_s"]) > 1e-12)
            $fatal(1, "model: first_sample_s %g s is not q1e's falling edge after cycle_start_s %g s",
                   stimulus["first_sample_s"], stimulus["cycle_start_s"]);
        time_zero = cycle_start - WARM_CYCLES * period;
        cycles = WARM_CYCLES + latency + samples;
        wait (model.loaded);
        model.time_origin_s = time_zero;
        $display("model: %0d samples at %g S/s, fin %g Hz, amplitude %g V, latency %0d",
                 samples, 1 / period, fin, amplitude, latency);

        // run the cycles, each edge at its midpoint
        for (int cycle = 0; cycle < cycles; cycle++) begin
            start = time_zero + cycle * period;
            if (cycle == RESET_CYCLES) begin
                at(start);
                rst_n = 1;
            end
            at(start + edge_time / 2);
            q1 = 1;
            q1e = 1;
            // give MDAC1 the input at its own sampling instant
            sample_instant = start + edge_time + pulse_width - early + edge_time / 2;
            at(sample_instant);
            vin = source(sample_instant + model.sample_delay_s);
            q1e = 0;
            at(start + edge_time + pulse_width + edge_time / 2);
            q1 = 0;
            at(start + period / 2);
            if (cycle >= WARM_CYCLES + latency)
                codes.push_back(int'(dout));
            at(start + period / 2 + edge_time / 2);
            q2 = 1;
            q2e = 1;
            at(start + period / 2 + edge_time + pulse_width - early + edge_time / 2);
            q2e = 0;
            at(start + period / 2 + edge_time + pulse_width + edge_time / 2);
            q2 = 0;
        end

        // write the codes in sample order
        if (codes.size() != samples)
            $fatal(1, "model: %0d codes for %0d samples", codes.size(), samples);
        codes_file = $fopen(codes_path, "w");
        if (codes_file == 0)
            $fatal(1, "model: cannot write %s", codes_path);
        foreach (codes[k])
            $fdisplay(codes_file, "%0d", codes[k]);
        $fclose(codes_file);
        $display("model: wrote %0d codes to %s", codes.size(), codes_path);
        $finish;
    end

endmodule
