`timescale 1ns / 1ps

module sequencer_bench;

    localparam real WINDOW = 0.015;
    localparam real UNSETTLED_LOW = 1.2;
    localparam real UNSETTLED_HIGH = 0.0;
    localparam real CASE_LIMIT_NS = 30000.0;
    localparam real SIMULATION_LIMIT_NS = 2.0e6;
    localparam int  HOLD_PERIODS = 20;

    typedef enum {NONE, STUCK_HIGH, STUCK_LOW} decision_fault;

    logic        clk;
    logic        rst_n;
    logic        start;
    logic        thr_ready;
    logic        thr_req;
    logic [1:0]  thr_pattern;
    logic        test;
    logic [1:0]  pattern;
    logic        thr_sel;
    logic        wl_all;
    logic        done;
    logic        pass;
    logic        column_decision;
    logic        sequencer_decision;
    logic        column_wl_all;
    logic [15:0] wl = '0;
    logic        din = 1'b0;
    logic        we = 1'b0;
    real         vth_lo;
    real         vth_hi;
    real         out;

    // every error counted by the cases and the monitors
    int   failures;
    logic resetting;

    // tester and fault settings, changed between cases
    real           ready_delay_ns = 430.0;
    real           release_delay_ns = 270.0;
    decision_fault stuck = NONE;
    logic          write_blocked = 1'b0;
    int            expected_stale_reads = 0;

    // clock, high for the first 45 ns of each period
    initial clk = 1'b1;

    always begin
        #45 clk = 1'b0;
        #55 clk = 1'b1;
    end

    // faults forced between the column and the sequencer
    always_comb begin
        case (stuck)
            STUCK_HIGH: sequencer_decision = 1'b1;
            STUCK_LOW:  sequencer_decision = 1'b0;
            default:    sequencer_decision = column_decision;
        endcase
    end

    assign column_wl_all = wl_all && !write_blocked;

    sequencer dut (
        .clk, .rst_n, .start, .thr_ready, .decision(sequencer_decision), .thr_req, .thr_pattern,
        .test, .pattern, .thr_sel, .wl_all, .done, .pass
    );

    column_model column (
        .clk, .x(16'h0000), .wl, .din, .we, .trim(5'd16), .test, .pattern, .wl_all(column_wl_all),
        .thr_sel, .vth_lo, .vth_hi, .out, .decision(column_decision)
    );

    function automatic real ideal_level(input logic [1:0] code);
        case (code)
            2'b00:   return 0.800;
            2'b01:   return 0.560;
            2'b10:   return 0.320;
            default: return -1.0;
        endcase
    endfunction

    // tester
    // Thresholds sit at the wrong ends until they settle, so any decision taken before
    // thr_ready reads wrongly.
    int         requests;
    int         request_errors;
    logic [1:0] named_pattern;

    initial begin
        thr_ready = 1'b0;
        vth_lo = UNSETTLED_LOW;
        vth_hi = UNSETTLED_HIGH;
        forever begin
            wait (thr_req);
            named_pattern = thr_pattern;
            if (named_pattern != 2'(requests) || requests > 2) request_errors++;
            requests++;
            vth_lo = UNSETTLED_LOW;
            vth_hi = UNSETTLED_HIGH;
            #(ready_delay_ns);
            if (thr_req) begin
                vth_lo = ideal_level(named_pattern) - WINDOW;
                vth_hi = ideal_level(named_pattern) + WINDOW;
                thr_ready = 1'b1;
            end
            wait (!thr_req);
            #(release_delay_ns);
            thr_ready = 1'b0;
        end
    end

    // column inputs move only while clk is low, under reset too
    int clock_high_changes;

    always begin
        @(test or pattern or thr_sel or wl_all);
        if (clk) clock_high_changes++;
    end

    // four-phase handshake
    int handshake_errors;

    always begin
        @(posedge thr_req);
        if (thr_ready) handshake_errors++;
    end

    always begin
        @(negedge thr_req);
        if (!resetting && !thr_ready) handshake_errors++;
    end

    always begin
        @(thr_pattern);
        if (!resetting && thr_req) handshake_errors++;
    end

    // no test, threshold select or strobe before the thresholds are ready
    int early_decisions;

    always begin
        @(posedge test);
        if (!(thr_req && thr_ready)) early_decisions++;
    end

    always begin
        @(posedge thr_sel);
        if (!(test && thr_req && thr_ready)) early_decisions++;
    end

    // strobes, expected in the order zero, half, full, each low then high
    int  strobes;
    int  strobe_errors;
    real strobe_out [3];

    always begin
        @(posedge clk);
        if (column.test && column.toggle) begin
            if (!(thr_req && thr_ready) || pattern != named_pattern) early_decisions++;
            if (pattern != 2'(strobes / 2) || thr_sel != strobes[0] || strobes > 5) strobe_errors++;
            if (strobes < 6) strobe_out[strobes / 2] = out;
            strobes++;
        end
    end

    // The bench takes its own comparison at each strobe, and the column's decision at the fall
    // after it must match. A latch slower than that fall leaves the sequencer the previous decision.
    int stale_reads;

    always begin
        @(posedge clk);
        if (column.test && column.toggle) begin
            logic expected;
            expected = out > (thr_sel ? vth_hi : vth_lo);
            @(negedge clk);
            if (column_decision != expected) stale_reads++;
        end
    end

    // writes through wl_all, one period long with test low
    int      writes;
    int      write_errors;
    realtime write_start;

    always begin
        @(posedge wl_all);
        write_start = $realtime;
        if (test) write_errors++;
    end

    always begin
        @(negedge wl_all);
        writes++;
        if (test || $realtime - write_start < 99.0 || $realtime - write_start > 101.0) write_errors++;
    end

    // summary
    task automatic finish_bench;
        $display("check outputs moved while clk was high: %0d", clock_high_changes);
        $display("check handshake errors: %0d", handshake_errors);
        $display("check decisions or test steps before thr_ready: %0d", early_decisions);
        failures += clock_high_changes + handshake_errors + early_decisions;
        $display("failures = %0d", failures);
        $finish;
    endtask

    initial begin
        #(SIMULATION_LIMIT_NS);
        $display("watchdog: the simulation reached %0.0f us", SIMULATION_LIMIT_NS / 1000.0);
        failures++;
        finish_bench();
    end

    // stimulus
    task automatic clear_weights;
        @(negedge clk);
        wl = '1;
        we = 1'b1;
        @(negedge clk);
        wl = '0;
        we = 1'b0;
    endtask

    task automatic pulse_start;
        #7;
        start = 1'b1;
        #250;
        start = 1'b0;
    endtask

    // done of the test before must drop first
    task automatic wait_done(input real limit_ns, output logic finished);
        realtime deadline;
        deadline = $realtime + limit_ns;
        while (done && $realtime < deadline) @(negedge clk);
        while (!done && $realtime < deadline) @(negedge clk);
        finished = done;
    endtask

    task automatic clear_run_counts;
        requests = 0;
        request_errors = 0;
        strobes = 0;
        strobe_errors = 0;
        strobe_out = '{default: 0.0};
        stale_reads = 0;
        writes = 0;
        write_errors = 0;
    endtask

    // one test from start to done, judged on its result, its steps and its hold of done
    task automatic judge_run(input string name, input logic expect_pass, input real limit_ns);
        logic finished;
        logic held;
        int   errors;

        wait_done(limit_ns, finished);
        held = finished;
        repeat (HOLD_PERIODS) begin
            @(negedge clk);
            if (!done || pass != expect_pass) held = 1'b0;
        end

        errors = 0;
        if (!finished) errors++;
        if (finished && pass != expect_pass) errors++;
        if (!held) errors++;
        if (requests != 3 || request_errors != 0) errors++;
        if (strobes != 6 || strobe_errors != 0) errors++;
        if (stale_reads != expected_stale_reads) errors++;
        if (writes != 1 || write_errors != 0) errors++;
        if (!write_blocked && column.weight != '1) errors++;
        failures += errors;

        $display("case %s: expects pass %0d, done %0d pass %0d held %0d, %0d requests, %0d strobes at %.3f %.3f %.3f V, %0d stale reads, %0d writes, weights %h: %s",
                 name, expect_pass, finished, pass, held, requests, strobes, strobe_out[0], strobe_out[1], strobe_out[2],
                 stale_reads, writes, column.weight, errors == 0 ? "ok" : $sformatf("%0d failed", errors));
    endtask

    task automatic run_case(input string name, input logic expect_pass, input real limit_ns);
        clear_weights();
        repeat (3) @(negedge clk);
        clear_run_counts();
        pulse_start();
        judge_run(name, expect_pass, limit_ns);
    endtask

    function automatic logic outputs_cleared;
        return {thr_req, thr_pattern, test, pattern, thr_sel, wl_all, done, pass} == '0;
    endfunction

    function automatic logic [4:0] column_outputs;
        return {test, pattern, thr_sel, wl_all};
    endfunction

    // A reset 10 ns into a clk-high phase clears the tester outputs at once, and the column
    // inputs hold until the clk fall. The case needs a column input set, or it proves nothing.
    task automatic reset_while_high(input string name);
        logic [4:0] at_reset;
        logic       tester_cleared;
        logic       column_held;
        logic       cleared;
        int         errors;

        @(posedge clk);
        #10 at_reset = column_outputs();
        resetting = 1'b1;
        rst_n = 1'b0;
        #1 tester_cleared = {thr_req, thr_pattern, done, pass} == '0;
        column_held = column_outputs() == at_reset;
        #33 if (column_outputs() != at_reset) column_held = 1'b0;
        @(negedge clk);
        #1 cleared = outputs_cleared();
        repeat (3) @(negedge clk);
        if (!outputs_cleared()) cleared = 1'b0;
        #23 rst_n = 1'b1;
        resetting = 1'b0;

        errors = 0;
        if (at_reset == '0) errors++;
        if (!tester_cleared) errors++;
        if (!column_held) errors++;
        if (!cleared) errors++;
        failures += errors;
        $display("case %s: test, pattern, thr_sel, wl_all %b, held until the fall %0d, tester outputs cleared at once %0d, all cleared after the fall %0d: %s",
                 name, at_reset, column_held, tester_cleared, cleared, errors == 0 ? "ok" : $sformatf("%0d failed", errors));
    endtask

    initial begin
        rst_n = 1'b0;
        resetting = 1'b1;
        start = 1'b0;
        #235 rst_n = 1'b1;
        resetting = 1'b0;
        repeat (5) @(negedge clk);

        run_case("good column", 1'b1, CASE_LIMIT_NS);

        column.offset_mv = 20.0;
        run_case("offset +20 mV, zero above the window", 1'b0, CASE_LIMIT_NS);
        column.offset_mv = -20.0;
        run_case("offset -20 mV, zero below the window", 1'b0, CASE_LIMIT_NS);
        column.offset_mv = 10.0;
        run_case("offset +10 mV, inside every window", 1'b1, CASE_LIMIT_NS);
        column.offset_mv = 0.0;

        column.gain_error = 0.04;
        run_case("gain error +4 percent, full scale below the window", 1'b0, CASE_LIMIT_NS);
        column.gain_error = 0.0;

        column.latch_delay_ns = 20.0;
        run_case("latch deciding 20 ns after the strobe", 1'b1, CASE_LIMIT_NS);
        column.latch_delay_ns = 17.0;
        run_case("latch deciding 17 ns after the strobe, the slowest the datasheet allows", 1'b1, CASE_LIMIT_NS);

        // The decision then lands 5 ns after the reading fall, so each read gets the previous one.
        // That is always the wrong value here, and a good column must read as failed with six stale reads.
        column.latch_delay_ns = 50.0;
        expected_stale_reads = 6;
        run_case("latch deciding 50 ns after the strobe, after the reading fall", 1'b0, CASE_LIMIT_NS);
        expected_stale_reads = 0;
        column.latch_delay_ns = 15.0;

        stuck = STUCK_HIGH;
        run_case("decision stuck high", 1'b0, CASE_LIMIT_NS);
        stuck = STUCK_LOW;
        run_case("decision stuck low", 1'b0, CASE_LIMIT_NS);
        stuck = NONE;

        write_blocked = 1'b1;
        run_case("wl_all kept from the column", 1'b0, CASE_LIMIT_NS);
        write_blocked = 1'b0;

        ready_delay_ns = 50000.0;
        run_case("thresholds ready after 50 us", 1'b1, 200000.0);
        ready_delay_ns = 430.0;

        // a second start in the middle of a test
        clear_weights();
        repeat (3) @(negedge clk);
        clear_run_counts();
        pulse_start();
        wait (thr_req && thr_pattern == 2'b01);
        pulse_start();
        judge_run("second start during the half pattern, ignored", 1'b1, CASE_LIMIT_NS);

        // reset while the half pattern strobes, with the tester slow to release
        clear_weights();
        repeat (3) @(negedge clk);
        clear_run_counts();
        release_delay_ns = 5000.0;
        pulse_start();
        wait (test && thr_pattern == 2'b01);
        reset_while_high("reset during the half pattern");
        clear_weights();
        clear_run_counts();
        pulse_start();
        judge_run("start after that reset, thresholds still ready", 1'b1, CASE_LIMIT_NS);
        release_delay_ns = 270.0;

        // reset at the strobe of the full-scale pattern against vth_hi
        clear_weights();
        repeat (3) @(negedge clk);
        clear_run_counts();
        pulse_start();
        wait (test && thr_sel && thr_pattern == 2'b10);
        @(posedge clk);
        reset_while_high("reset at the full-scale strobe against vth_hi");
        clear_weights();
        clear_run_counts();
        pulse_start();
        judge_run("start after that reset", 1'b1, CASE_LIMIT_NS);

        // reset while the write holds wl_all high
        clear_weights();
        repeat (3) @(negedge clk);
        clear_run_counts();
        pulse_start();
        wait (wl_all);
        reset_while_high("reset during the write");
        clear_weights();
        clear_run_counts();
        pulse_start();
        judge_run("start after the reset during the write", 1'b1, CASE_LIMIT_NS);

        run_case("good column again", 1'b1, CASE_LIMIT_NS);

        finish_bench();
    end

endmodule
