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
    int         unknown_outputs;

    initial clk = 1'b1;

    always begin
        #45 clk = 1'b0;
        #55 clk = 1'b1;
    end

    sequencer dut (
        .clk, .rst_n, .start, .thr_ready, .decision, .thr_req, .thr_pattern, .test, .pattern,
        .thr_sel, .wl_all, .done, .pass
    );

    task automatic count_unknown(input string moment);
        int count;
        count = $countbits({thr_req, thr_pattern, test, pattern, thr_sel, wl_all, done, pass}, 'x, 'z);
        unknown_outputs += count;
        $display("check %s: %0d output bits x or z", moment, count);
    endtask

    initial begin
        unknown_outputs = 0;
        rst_n = 1'b1;
        start = 1'b0;
        thr_ready = 1'b0;
        decision = 1'b1;

        // reset asserted 10 ns into a clk-high phase, so only the asynchronous path can clear the outputs
        #410 rst_n = 1'b0;
        #1 count_unknown("1 ns into reset, before any clk edge");
        repeat (3) @(negedge clk);
        #5 count_unknown("three clk periods into reset");

        #20 rst_n = 1'b1;
        #1 count_unknown("1 ns after release");
        repeat (4) @(negedge clk);
        #5 count_unknown("four clk periods after release");
        repeat (20) @(negedge clk);
        #5 count_unknown("24 clk periods after release");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
