`timescale 1ns / 1ps

module trim_bench;

    localparam real PERIOD_NS = 100.0;
    localparam real SAMPLE_NS = 98.0;

    logic       clk;
    logic [4:0] trim;
    real        out;

    column_model column (
        .clk, .x(16'h0000), .wl(16'h0000), .din(1'b0), .we(1'b0), .trim, .test(1'b0),
        .pattern(2'b00), .wl_all(1'b0), .thr_sel(1'b0), .vth_lo(0.5), .vth_hi(0.5), .out,
        .decision()
    );

    initial clk = 1'b1;

    always begin
        #45 clk = 1'b0;
        #55 clk = 1'b1;
    end

    // one zero-row conversion at each code, the code set in the reset phase
    initial begin
        for (int code = 0; code < 32; code++) begin
            trim = 5'(code);
            #(SAMPLE_NS) $display("code %0d out %.6f", code, out);
            #(PERIOD_NS - SAMPLE_NS);
        end
        $finish;
    end

endmodule
