// Gavra analog core model

`timescale 1ns / 1fs

module gavra_model (
    input  real        vin,
    input  real        vin_cm,
    input  logic       q1,
    input  logic       q2,
    input  logic       q1e,
    input  logic       q2e,
    input  logic       rst_n,
    output logic [6:0] t1,
    output logic [6:0] t2,
    output logic [14:0] t3,
    output logic [7:0] dout
);

    localparam real PI = 3.14159265358979323846;

    // hold the parameters, SI units
    real ref_span_v, vcm_v, amp_cin_f, sample_delay_s;
    real amp_gain[1:2], amp_fc_hz[1:2], amp_slew_vps[1:2], mdac_offset_v[1:2];
    real cs_p[1:2][1:8], cs_n[1:2][1:8], cf_p[1:2], cf_n[1:2];
    real flash1_th[1:7], flash2_th[1:7], flash3_th[1:15];
    bit  loaded = 0;

    // keep each MDAC's sampled input, differential and common mode
    real mdac_vin[1:2], mdac_vcm[1:2];

    // track the shared amplifier, one settling phase at a time
    real amp_start_s, amp_from_v, amp_to_v, amp_tau_s, amp_sr_vps, amp_held_v;
    bit  amp_busy = 0;

    // trace file, and the absolute time of simulation time zero
    int  trace_file = 0;
    real time_origin_s = 0;

    // Take $realtime into a real first. Verilator 5.046 rounds it down to whole
    // nanoseconds when it is multiplied by a real constant directly.
    function automatic real now_s();
        real now_ns;
        now_ns = $realtime;
        return now_ns * 1e-9;
    endfunction

    // write one sampled or decided value to the trace
    // Callers test trace_file first, because passing the event name costs
    // a fifth of the run time even when nothing is written.
    function automatic void trace_input(string event_name, real time_s, real value);
        $fdisplay(trace_file, "%.15e %s %.15e", time_s, event_name, value);
    endfunction

    function automatic void trace_amp(string event_name, real value);
        $fdisplay(trace_file, "%.15e %s %.15e %.15e %.15e", now_s() + time_origin_s, event_name,
                  value, amp_from_v, amp_to_v);
    endfunction

    // solve one MDAC's charge equations for its settled output
    // Voltages are taken from VCM. The sampled charge on each summing node meets
    // the DAC levels, Cf and the amp input in the amplify phase, and the loop
    // leaves the usual error 1/(1 + A beta).
    function automatic real residue(int stage, logic [6:0] code);
        real q_p, q_n, total_p, total_n, dac_p, vin_p, vin_n, beta_sum;
        vin_p = mdac_vcm[stage] - vcm_v + mdac_vin[stage] / 2;
        vin_n = mdac_vcm[stage] - vcm_v - mdac_vin[stage] / 2;
        q_p = 0;
        q_n = 0;
        total_p = cf_p[stage] + amp_cin_f;
        total_n = cf_n[stage] + amp_cin_f;
        for (int k = 1; k <= 8; k++) begin
            dac_p = (k == 8) ? 0.0 : (code[k - 1] ? ref_span_v / 2 : -ref_span_v / 2);
            q_p += cs_p[stage][k] * (dac_p - vin_p);
            q_n += cs_n[stage][k] * (-dac_p - vin_n);
            total_p += cs_p[stage][k];
            total_n += cs_n[stage][k];
        end
        beta_sum = cf_p[stage] / (2 * total_p) + cf_n[stage] / (2 * total_n);
        return -(q_p / total_p - q_n / total_n) / (beta_sum + 1.0 / amp_gain[stage]);
    endfunction

    // start an amplify phase from the amp's last output
    function automatic void amplify(int stage);
        amp_from_v = amp_held_v;
        amp_to_v = residue(stage, stage == 1 ? t1 : t2) + mdac_offset_v[stage];
        amp_tau_s = 1.0 / (2 * PI * amp_fc_hz[stage]);
        amp_sr_vps = amp_slew_vps[stage];
        amp_start_s = now_s();
        amp_busy = 1;
    endfunction

    // slew while the linear rate would exceed the slew rate, then settle with one pole
    function automatic real amp_out();
        real elapsed, step, slewing_s, direction;
        if (!amp_busy)
            return amp_held_v;
        elapsed = now_s() - amp_start_s;
        step = amp_to_v - amp_from_v;
        direction = step < 0 ? -1.0 : 1.0;
        slewing_s = (direction * step - amp_sr_vps * amp_tau_s) / amp_sr_vps;
        if (slewing_s <= 0)
            return amp_to_v - step * $exp(-elapsed / amp_tau_s);
        if (elapsed < slewing_s)
            return amp_from_v + direction * amp_sr_vps * elapsed;
        return amp_to_v - direction * amp_sr_vps * amp_tau_s * $exp(-(elapsed - slewing_s) / amp_tau_s);
    endfunction

    // hold the output between amplify phases
    function automatic void release_amp();
        amp_held_v = amp_out();
        amp_busy = 0;
    endfunction

    // fire comparator i above threshold i
    function automatic logic [6:0] flash7(real v, real th[1:7]);
        logic [6:0] code;
        for (int i = 1; i <= 7; i++)
            code[i - 1] = v > th[i];
        return code;
    endfunction

    function automatic logic [14:0] flash15(real v, real th[1:15]);
        logic [14:0] code;
        for (int j = 1; j <= 15; j++)
            code[j - 1] = v > th[j];
        return code;
    endfunction

    // sample the input in MDAC1 on q1e, decide FLASH1 on q1
    // The driver applies the input of MDAC1's own instant, sample_delay_s after
    // q1e falls, on this edge.
    always @(negedge q1e) begin
        mdac_vin[1] = vin;
        mdac_vcm[1] = vin_cm;
        if (trace_file != 0)
            trace_input("mdac1_sample", now_s() + time_origin_s + sample_delay_s, vin);
    end

    always @(negedge q1) begin
        t1 <= flash7(vin, flash1_th);
        if (trace_file != 0)
            trace_input("flash1", now_s() + time_origin_s, vin);
    end

    // amplify in MDAC1 during q2 while MDAC2 samples
    always @(posedge q2)
        amplify(1);

    always @(negedge q2e) begin
        mdac_vin[2] = amp_out();
        mdac_vcm[2] = vcm_v;
        if (trace_file != 0)
            trace_amp("mdac2_sample", mdac_vin[2]);
    end

    always @(negedge q2) begin
        t2 <= flash7(amp_out(), flash2_th);
        if (trace_file != 0)
            trace_amp("flash2", amp_out());
        release_amp();
    end

    // amplify in MDAC2 during q1, decide FLASH3 before it lets go
    always @(posedge q1)
        amplify(2);

    always @(negedge q1e) begin
        t3 <= flash15(amp_out(), flash3_th);
        if (trace_file != 0)
            trace_amp("flash3", amp_out());
    end

    always @(negedge q1)
        release_amp();

    // correct the codes, clocked by q1
    gavra_correct correct (
        .clk(q1),
        .rst_n(rst_n),
        .t1(t1),
        .t2(t2),
        .t3(t3),
        .dout(dout)
    );

    // read the parameter file
    gavra_text::values_t value;

    function automatic real take(string name);
        return value[name];
    endfunction

    task automatic load_params(string path);
        gavra_text::names_t names;

        // list every name
        names = {"ref_span_v", "vcm_v", "amp_gain_mdac1", "amp_gain_mdac2",
                 "amp_fc_mdac1_hz", "amp_fc_mdac2_hz", "amp_slew_mdac1_vps",
                 "amp_slew_mdac2_vps", "amp_cin_f", "mdac1_cf_p", "mdac1_cf_n",
                 "mdac2_cf_p", "mdac2_cf_n", "mdac1_offset_v", "mdac2_offset_v", "sample_delay_s"};
        for (int stage = 1; stage <= 2; stage++)
            for (int k = 1; k <= 8; k++) begin
                names.push_back($sformatf("mdac%0d_cs_p_%0d", stage, k));
                names.push_back($sformatf("mdac%0d_cs_n_%0d", stage, k));
            end
        for (int i = 1; i <= 7; i++) begin
            names.push_back($sformatf("flash1_th_%0d", i));
            names.push_back($sformatf("flash2_th_%0d", i));
        end
        for (int j = 1; j <= 15; j++)
            names.push_back($sformatf("flash3_th_%0d", j));
        value = gavra_text::read(path, names, 1);

        // hand the values to the model
        ref_span_v = take("ref_span_v");
        vcm_v = take("vcm_v");
        amp_cin_f = take("amp_cin_f");
        sample_delay_s = take("sample_delay_s");
        for (int stage = 1; stage <= 2; stage++) begin
            amp_gain[stage] = take($sformatf("amp_gain_mdac%0d", stage));
            amp_fc_hz[stage] = take($sformatf("amp_fc_mdac%0d_hz", stage));
            amp_slew_vps[stage] = take($sformatf("amp_slew_mdac%0d_vps", stage));
            mdac_offset_v[stage] = take($sformatf("mdac%0d_offset_v", stage));
            cf_p[stage] = take($sformatf("mdac%0d_cf_p", stage));
            cf_n[stage] = take($sformatf("mdac%0d_cf_n", stage));
            for (int k = 1; k <= 8; k++) begin
                cs_p[stage][k] = take($sformatf("mdac%0d_cs_p_%0d", stage, k));
                cs_n[stage][k] = take($sformatf("mdac%0d_cs_n_%0d", stage, k));
            end
            if (amp_gain[stage] <= 0 || amp_fc_hz[stage] <= 0 || amp_slew_vps[stage] <= 0)
                $fatal(1, "model: amp gain, crossover and slew of MDAC%0d must be positive", stage);
        end
        for (int i = 1; i <= 7; i++) begin
            flash1_th[i] = take($sformatf("flash1_th_%0d", i));
            flash2_th[i] = take($sformatf("flash2_th_%0d", i));
        end
        for (int j = 1; j <= 15; j++)
            flash3_th[j] = take($sformatf("flash3_th_%0d", j));
        if (ref_span_v <= 0)
            $fatal(1, "model: ref_span_v must be positive");
    endtask

    // load at start-up
    initial begin
        string path, trace_path;
        amp_held_v = 0;
        amp_from_v = 0;
        amp_to_v = 0;
        mdac_vin = '{0.0, 0.0};
        mdac_vcm = '{0.0, 0.0};
        t1 = '0;
        t2 = '0;
        t3 = '0;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "model: no +params=FILE");
        load_params(path);
        mdac_vcm = '{vcm_v, vcm_v};
        if ($value$plusargs("trace=%s", trace_path)) begin
            trace_file = $fopen(trace_path, "w");
            if (trace_file == 0)
                $fatal(1, "model: cannot write %s", trace_path);
        end
        loaded = 1;
    end

    // close the trace at the end of the run
    final
        if (trace_file != 0)
            $fclose(trace_file);

endmodule
