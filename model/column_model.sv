`timescale 1ns / 1ps

module column_model (
    input  logic        clk,
    input  logic [15:0] x,
    input  logic [15:0] wl,
    input  logic        din,
    input  logic        we,
    input  logic [4:0]  trim,
    input  logic        test,
    input  logic [1:0]  pattern,
    input  logic        wl_all,
    input  logic        thr_sel,
    input  real         vth_lo,
    input  real         vth_hi,
    output real         out,
    output logic        decision
);

    localparam real RESET_LEVEL = 0.8;
    localparam int  TRIM_CENTRE = 16;
    localparam real TIME_STEP_NS = 0.1;

    // parameters from the block runs, nominal until given as plusargs
    real offset_mv = 0.0;
    real row_step_mv = 30.0;
    real zero_row_step_mv = 0.0;
    real gain_error = 0.0;
    real tau_ns = 5.0;
    real trim_step_mv = 0.5;
    real reset_tau_ns = 3.0;
    real memory = 0.0;
    real latch_delay_ns = 15.0;

    initial begin
        void'($value$plusargs("offset_mv=%f", offset_mv));
        void'($value$plusargs("row_step_mv=%f", row_step_mv));
        void'($value$plusargs("zero_row_step_mv=%f", zero_row_step_mv));
        void'($value$plusargs("gain_error=%f", gain_error));
        void'($value$plusargs("tau_ns=%f", tau_ns));
        void'($value$plusargs("trim_step_mv=%f", trim_step_mv));
        void'($value$plusargs("reset_tau_ns=%f", reset_tau_ns));
        void'($value$plusargs("memory=%f", memory));
        void'($value$plusargs("latch_delay_ns=%f", latch_delay_ns));
    end

    // weight cells
    logic [15:0] weight;
    logic [15:0] word_lines;
    logic        write_enable, write_data;

    assign word_lines   = wl | {16{wl_all}};
    assign write_enable = we | wl_all;
    assign write_data   = din | wl_all;

    initial weight = '0;

    always_latch begin
        for (int row = 0; row < 16; row++)
            if (write_enable && word_lines[row]) weight[row] = write_data;
    end

    // test-mode toggle
    // The toggle moves at clk fall and is held cleared while test is low, so the
    // first clk rise after test resets and the second strobes.
    logic toggle;
    logic skip;

    initial toggle = 1'b0;

    always @(negedge clk) toggle <= test && !toggle;
    assign skip = test && toggle;

    // phases: reset while clk is high, except on a skipped period
    logic resetting;
    assign resetting = clk && !skip;

    // row inputs
    logic [15:0] pattern_rows;
    logic [15:0] rows;

    always_comb begin
        case (pattern)
            2'b01:   pattern_rows = 16'h00ff;
            2'b10:   pattern_rows = 16'hffff;
            default: pattern_rows = 16'h0000;
        endcase
    end
    assign rows = test ? pattern_rows : x;

    // levels
    real reset_level, start_level, target, previous_distance;
    int  code, count, zero_count;
    logic was_resetting;

    always_comb begin
        code = {27'd0, trim};
        count = $countones(weight & rows);
        zero_count = $countones(~weight & rows);
        reset_level = RESET_LEVEL + 1e-3 * (offset_mv + (code - TRIM_CENTRE) * trim_step_mv);
    end

    // The reset pulls out back to its level, and the next conversion starts from there plus the
    // share of the last output's distance that the reset's residue on the summing node leaves.
    // The rows' charge then moves the output from that start, short by the gain error.
    initial begin
        out = RESET_LEVEL;
        start_level = RESET_LEVEL;
        target = RESET_LEVEL;
        previous_distance = 0.0;
        was_resetting = 1'b1;
    end

    always #(TIME_STEP_NS) begin
        if (resetting) begin
            if (!was_resetting) previous_distance = out - reset_level;
            out = reset_level + (out - reset_level) * $exp(-TIME_STEP_NS / reset_tau_ns);
            start_level = out + memory * previous_distance;
        end else begin
            target = start_level
                - 1e-3 * (row_step_mv * count + zero_row_step_mv * zero_count) * (1.0 + gain_error);
            out = target + (out - target) * $exp(-TIME_STEP_NS / tau_ns);
        end
        was_resetting = resetting;
    end

    // self-test latch, strobed at the rise of a skipped period
    initial decision = 1'b0;

    always @(posedge clk) begin
        if (test && toggle) begin
            real threshold;
            logic above;
            threshold = thr_sel ? vth_hi : vth_lo;
            above = out > threshold;
            // a variable delay, so that a bench can slow the latch
            /* verilator lint_off ZERODLY */
            #(latch_delay_ns) decision <= above;
            /* verilator lint_on ZERODLY */
        end
    end

endmodule
