// Taiga-pump model testbench

`timescale 1ns / 1ps

module taiga_model_tb;

    localparam real VREF = 0.9;
    localparam int  FIELDS = 20;

    // job fields
    string name;
    int    kind, code, burst2_pin, settle, window, max_cycles;
    real   vdd, iload, n_eff, c_cp, r_fsl, q_loss, r_div, ratio_error, offset;
    real   t_edge, t_ckc, t_resolve, start_v;

    logic       clk = 1'b0;
    bit         clock_on = 1'b1;
    logic       rst_n = 1'b0;
    logic       burst2 = 1'b0;
    logic [4:0] trim = 5'd16;
    logic       set_vout = 1'b0;
    logic       hold = 1'b0;
    logic       probe = 1'b0;
    real        vout_start = 0.0;

    logic en, pre, dec, cycle_on;
    real  vout, vout_before, vout_after, q_out, q_in, t_phase_a, t_sample;
    int   transfers;

    int results;
    int record;
    int line_number;
    bit levels[2] = '{1'b0, 1'b1};

    taiga_pump_model dut (
        .clk, .rst_n, .burst2, .trim,
        .vdd, .vref(VREF), .iload,
        .n_eff, .c_cp, .r_fsl, .q_loss,
        .r_div, .ratio_error, .offset, .t_edge, .t_ckc, .t_resolve,
        .set_vout, .vout_start, .hold, .probe,
        .en, .pre, .dec, .cycle_on, .vout, .vout_before, .vout_after, .transfers,
        .q_out, .q_in, .t_phase_a, .t_sample
    );

    // 50 MHz clock that the bench can hold at either level
    initial forever begin
        #10;
        if (clock_on)
            clk = ~clk;
    end

    // Extremes of VOUT around every transfer
    real valley, peak;
    int  counted;

    always @(transfers) begin
        if (vout_before < valley)
            valley = vout_before;
        if (vout_after > peak)
            peak = vout_after;
        counted += 1;
        if (record != 0)
            $fdisplay(record, "%.3f %.6f %.6f", $realtime, vout_before, vout_after);
    end

    task automatic clear_extremes();
        valley = 1e9;
        peak = -1e9;
        counted = 0;
    endtask

    task automatic emit(string figure, real value);
        $fdisplay(results, "%s %s %.9g", name, figure, value);
    endtask

    // Extremes and burst lengths of a window
    task automatic emit_window();
        emit("valley_v", valley);
        emit("peak_v", peak);
        emit("ripple_mv", 1e3 * (peak - valley));
        emit("shortest_n", shortest);
        emit("longest_n", longest);
        emit("extended_n", extended);
        emit("stale_n", stale);
    endtask

    task automatic load_vout(real volts);
        vout_start = volts;
        set_vout = 1'b1;
        #0.001;
        set_vout = 1'b0;
    endtask

    task automatic read_vout();
        probe = ~probe;
        #0.001;
    endtask

    // Hold reset for some cycles, release it in CLK low, and return the rising edges until PRE falls
    task automatic reset_cycle(int cycles, output int precharge, output int en_high, output int pre_low,
                               output int pumped);
        en_high = 0;
        pre_low = 0;
        pumped = 0;
        precharge = 0;
        rst_n = 1'b0;
        repeat (cycles) begin
            @(posedge clk);
            #1;
            if (en) en_high += 1;
            if (!pre) pre_low += 1;
            if (cycle_on) pumped += 1;
            @(negedge clk);
            #1;
            if (en) en_high += 1;
            if (!pre) pre_low += 1;
        end
        #4;
        rst_n = 1'b1;
        while (pre && precharge < 100) begin
            @(posedge clk);
            precharge += 1;
            #1;
            if (cycle_on) pumped += 1;
            if (en && pre) en_high += 1;
        end
    endtask

    // Run until the given number of bursts has started, counting burst lengths and stale cycles. A cycle
    // past the minimum is stale when the decision that enabled it was sampled before the first transfer of
    // the cycle ahead of it, so that it could not see that charge.
    int shortest, longest, extended, stale, bursts, length, cycles;
    bit timed_out;

    task automatic run_bursts(int count);
        int minimum;
        real decided;
        minimum = burst2 ? 2 : 1;
        bursts = 0;
        while (bursts < count && !timed_out) begin
            @(posedge clk);
            decided = t_sample;
            #1;
            cycles += 1;
            if (cycles > max_cycles)
                timed_out = 1'b1;
            if (cycle_on) begin
                length += 1;
                if (length == 1)
                    bursts += 1;
                else if (length > minimum && decided < t_phase_a)
                    stale += 1;
            end else if (length > 0) begin
                if (length < shortest) shortest = length;
                if (length > longest) longest = length;
                if (length > minimum) extended += 1;
                length = 0;
            end
        end
    endtask

    task automatic clear_bursts();
        shortest = 1000;
        longest = 0;
        extended = 0;
        stale = 0;
    endtask

    // Start in regulation at the code's threshold, after reset and precharge
    task automatic start_regulating();
        int precharge, en_high, pre_low, pumped;
        clock_on = 1'b1;
        reset_cycle(2, precharge, en_high, pre_low, pumped);
        load_vout(start_v > 0.0 ? start_v : VREF / ((169.0 - code) / 425.0 * (1.0 + ratio_error)));
        cycles = 0;
        length = 0;
        timed_out = 1'b0;
    endtask

    // Valley, peak and burst lengths over a window of whole bursts after settling
    task automatic regulation();
        real t_start, q_start, q_in_start;
        start_regulating();
        run_bursts(settle + 1);
        t_start = $realtime;
        q_start = q_out;
        q_in_start = q_in;
        clear_extremes();
        clear_bursts();
        length = 1;
        run_bursts(window);
        if (timed_out) begin
            emit("timeout", 1);
            return;
        end
        emit_window();
        emit("bursts_n", window);
        emit("interval_ns", ($realtime - 1 - t_start) / window);
        emit("pump_efficiency_pct", 100.0 * (q_out - q_start) * 0.5 * (valley + peak) / (vdd * (q_in - q_in_start)));
    endtask

    // Record every transfer for a number of microseconds after settling
    task automatic ripple_record(string prefix);
        real t_end;
        start_regulating();
        run_bursts(settle + 1);
        clear_extremes();
        clear_bursts();
        length = 1;
        record = $fopen($sformatf("%s%s.txt", prefix, name), "w");
        if (record == 0) begin
            emit("record_error", 1);
            return;
        end
        $fdisplay(record, "# time_ns vout_before_v vout_after_v");
        t_end = $realtime + 1e3 * window;
        max_cycles = cycles + 50 * window + 100;
        while ($realtime < t_end && !timed_out)
            run_bursts(1);
        $fclose(record);
        record = 0;
        if (timed_out) begin
            emit("timeout", 1);
            return;
        end
        emit_window();
        emit("transfers_n", counted);
    endtask

    // Reset from power-up, precharge, start-up, then a reset asserted inside a burst
    task automatic reset_test();
        int precharge, en_high, pre_low, pumped, pumped_after;
        real v_release;
        clock_on = 1'b1;
        load_vout(0.0);
        reset_cycle(10, precharge, en_high, pre_low, pumped);
        read_vout();
        emit("powerup_en_high_n", en_high);
        emit("powerup_pre_low_n", pre_low);
        emit("powerup_pumped_n", pumped);
        emit("powerup_precharge_cycles", precharge);
        emit("powerup_precharge_vout_v", vout);

        // Start up and regulate
        cycles = 0;
        length = 0;
        timed_out = 1'b0;
        clear_bursts();
        run_bursts(settle + 20);
        if (timed_out) begin
            emit("timeout", 1);
            return;
        end
        read_vout();
        emit("startup_vout_v", vout);

        // Reset in the first cycle of a burst, in CLK high, so that the pump would otherwise go on
        do begin
            @(posedge clk);
            #1;
        end while (!(cycle_on && en));
        #4;
        rst_n = 1'b0;
        pumped_after = 0;
        en_high = 0;
        pre_low = 0;
        repeat (50) begin
            @(posedge clk);
            #1;
            if (cycle_on) pumped_after += 1;
            if (en) en_high += 1;
            if (!pre) pre_low += 1;
        end
        @(negedge clk);
        #4;
        read_vout();
        v_release = vout;
        rst_n = 1'b1;
        precharge = 0;
        while (pre && precharge < 100) begin
            @(posedge clk);
            precharge += 1;
            #1;
            if (cycle_on) pumped_after += 1;
            if (en && pre) en_high += 1;
        end
        emit("burst_reset_en_high_n", en_high);
        emit("burst_reset_pre_low_n", pre_low);
        emit("burst_reset_pumped_n", pumped_after);
        emit("burst_reset_precharge_cycles", precharge);
        emit("burst_reset_release_vout_v", v_release);

        // First transfer after the precharge
        cycles = 0;
        length = 0;
        run_bursts(1);
        emit("burst_reset_resume_cycles", timed_out ? -1 : cycles);
    endtask

    // Hold CLK low, then high, for a window of microseconds each, from regulation
    task automatic clock_stop();
        real v0, v1, t0, t1;
        int count;
        string level;
        start_regulating();
        foreach (levels[index]) begin
            run_bursts(settle + 1);
            if (timed_out) begin
                emit("timeout", 1);
                return;
            end
            if (levels[index]) @(posedge clk);
            else @(negedge clk);
            #5;
            clock_on = 1'b0;
            #5;
            read_vout();
            v0 = vout;
            t0 = $realtime;
            count = transfers;
            #(1e3 * window);
            read_vout();
            v1 = vout;
            t1 = $realtime;
            level = levels[index] ? "high" : "low";
            emit({"stop_", level, "_transfers_n"}, transfers - count);
            emit({"stop_", level, "_slope_v_per_us"}, (v1 - v0) / (1e-3 * (t1 - t0)));
            emit({"stop_", level, "_vout_mid_v"}, 0.5 * (v0 + v1));
            clock_on = 1'b1;
            cycles = 0;
            length = 0;
            run_bursts(1);
            emit({"stop_", level, "_resume_cycles"}, timed_out ? -1 : cycles);
        end
    endtask

    // Hold VOUT at the start value with the pump enabled, and average the output and input currents over
    // whole cycles, each from one rising CLK edge to another, before that edge's transfer
    task automatic held_output();
        real q_out_start, q_in_start, t_start;
        int transfers_start;
        start_regulating();
        hold = 1'b1;
        repeat (settle) @(posedge clk);
        q_out_start = q_out;
        q_in_start = q_in;
        transfers_start = transfers;
        t_start = $realtime;
        repeat (window) @(posedge clk);
        emit("iout_ua", 1e6 * (q_out - q_out_start) / (1e-9 * ($realtime - t_start)));
        emit("iin_ua", 1e6 * (q_in - q_in_start) / (1e-9 * ($realtime - t_start)));
        emit("transfers_n", transfers - transfers_start);
        emit("cycles_n", window);
        hold = 1'b0;
    endtask

    // Read jobs one a line and write figures one a line
    initial begin
        string jobs_path, results_path, record_prefix, text;
        int jobs, fields;
        bit reading;
        record = 0;
        if (!$value$plusargs("jobs=%s", jobs_path) || !$value$plusargs("results=%s", results_path)) begin
            $display("taiga_model_tb: error: give +jobs=FILE and +results=FILE");
            $finish;
        end
        if (!$value$plusargs("records=%s", record_prefix))
            record_prefix = "";
        jobs = $fopen(jobs_path, "r");
        results = $fopen(results_path, "w");
        if (jobs == 0 || results == 0) begin
            $display("taiga_model_tb: error: can't open %s or %s", jobs_path, results_path);
            $finish;
        end
        line_number = 0;
        // Loop on a flag, not forever with break: Verilator 5.046 lost the job count after such a loop
        reading = 1'b1;
        while (reading && $fgets(text, jobs) != 0) begin
            fields = $sscanf(text, "%s %d %d %d %f %f %f %f %f %f %f %f %f %f %f %f %f %d %d %d",
                             name, kind, code, burst2_pin, vdd, iload, n_eff, c_cp, r_fsl, q_loss, r_div,
                             ratio_error, offset, t_edge, t_ckc, t_resolve, start_v, settle, window, max_cycles);
            if (fields <= 0) begin
                reading = 1'b0;
            end else begin
                line_number += 1;
                if (fields != FIELDS) begin
                    $display("taiga_model_tb: error: job line %0d has %0d fields, not %0d", line_number, fields,
                             FIELDS);
                    $fdisplay(results, "%s error %0d", name, line_number);
                    reading = 1'b0;
                end else begin
                    trim = code[4:0];
                    burst2 = burst2_pin[0];
                    case (kind)
                        0: regulation();
                        1: ripple_record(record_prefix);
                        2: reset_test();
                        3: clock_stop();
                        4: held_output();
                        default: emit("error", kind);
                    endcase
                    if (line_number % 1000 == 0)
                        $display("taiga_model_tb: %0d jobs done", line_number);
                end
            end
        end
        $fdisplay(results, "end jobs %0d", line_number);
        $fclose(results);
        $fclose(jobs);
        $display("taiga_model_tb: %0d jobs done", line_number);
        $finish;
    end

endmodule
