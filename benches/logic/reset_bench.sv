`timescale 1ns / 1ps

module reset_bench;

    logic       clk;
    logic       rst_n;
    logic       start;
    logic       thr_ready;
    logic       decision;
    logic       thr_req;
    logic [1:0] thr_pattern;
    logic       test;
    logic [1:0] pattern;
    logic       thr_sel;
    logic       wl_all;
    logic       done;
    logic       pass;
    logic [4:0] tester_outputs;
    logic [4:0] column_outputs;
    int         unknown_outputs;
    int         wrong_outputs;

    initial clk = 1'b1;

    always begin
        #45 clk = 1'b0;
        #55 clk = 1'b1;
    end

    sequencer dut (
        .clk, .rst_n, .start, .thr_ready, .decision, .thr_req, .thr_pattern, .test, .pattern,
        .thr_sel, .wl_all, .done, .pass
    );

    assign tester_outputs = {thr_req, thr_pattern, done, pass};
    assign column_outputs = {test, pattern, thr_sel, wl_all};

    // tester, granting and releasing each request 200 ns late
    always @(thr_req) thr_ready <= #200 thr_req;

    // The design promises known outputs only at these moments:
    // - the tester outputs (thr_req, thr_pattern, done, pass) from 1 ns after rst_n falls,
    // - the column inputs (test, pattern, thr_sel, wl_all) from 1 ns after the first clk fall
    //   with rst_n low, and from then on, because they clear only at a clk fall.
    // A reset asserted while clk is high leaves the column inputs as they were until the fall.
    task automatic count_unknown(input string moment, input logic column_known);
        int    count;
        string scope;
        count = $countbits(tester_outputs, 'x, 'z);
        scope = "";
        if (column_known) count += $countbits(column_outputs, 'x, 'z);
        else scope = " (tester outputs only)";
        unknown_outputs += count;
        $display("check %s: %0d output bits x or z%s", moment, count, scope);
    endtask

    task automatic count_wrong(input string moment, input logic [4:0] value, input logic [4:0] expected);
        int count;
        count = $countbits(value ^ expected, '1, 'x, 'z);
        wrong_outputs += count;
        $display("check %s: %0d bits other than %b", moment, count, expected);
    endtask

    task automatic pulse_start;
        @(negedge clk);
        #7 start = 1'b1;
        #250 start = 1'b0;
    endtask

    // a reset 10 ns into a clk-high phase, with the column inputs already known and some of them set
    task automatic reset_while_high(input string moment, input logic [4:0] expected);
        logic [4:0] at_reset;

        @(posedge clk);
        #10 at_reset = column_outputs;
        count_wrong({"column inputs ", moment}, at_reset, expected);
        rst_n = 1'b0;
        #1 count_unknown({"1 ns into a reset while clk is high, ", moment}, 1'b1);
        count_wrong("tester outputs 1 ns into that reset", tester_outputs, '0);
        count_wrong("column inputs 1 ns into that reset", column_outputs, at_reset);
        #33 count_wrong("column inputs 1 ns before the clk fall", column_outputs, at_reset);
        @(negedge clk);
        #1 count_unknown("1 ns after that clk fall", 1'b1);
        count_wrong("column inputs 1 ns after that clk fall", column_outputs, '0);
        #20 rst_n = 1'b1;
        repeat (4) @(negedge clk);
        #5 count_unknown("four clk periods after its release", 1'b1);
    endtask

    initial begin
        unknown_outputs = 0;
        wrong_outputs = 0;
        rst_n = 1'b1;
        start = 1'b0;
        thr_ready = 1'b0;
        decision = 1'b1;

        // power-up with rst_n high, then a reset asserted 10 ns into a clk-high phase
        #410 rst_n = 1'b0;
        #1 count_unknown("1 ns into reset, before any clk edge", 1'b0);
        @(negedge clk);
        #1 count_unknown("1 ns after the first clk fall in reset", 1'b1);
        repeat (3) @(negedge clk);
        #5 count_unknown("four clk periods into reset", 1'b1);

        #20 rst_n = 1'b1;
        #1 count_unknown("1 ns after release", 1'b1);
        repeat (4) @(negedge clk);
        #5 count_unknown("four clk periods after release", 1'b1);
        repeat (20) @(negedge clk);
        #5 count_unknown("24 clk periods after release", 1'b1);

        // resets in the middle of a test
        pulse_start();
        wait (wl_all);
        reset_while_high("during the write", 5'b00001);

        pulse_start();
        wait (test && thr_sel && pattern == 2'b01);
        reset_while_high("at the half pattern against vth_hi", 5'b10110);

        $display("check output bits off their expected values: %0d", wrong_outputs);
        $display("wrong_outputs = %0d", wrong_outputs);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
