`timescale 1ns / 1ps

module sweep_bench;

    localparam real PERIOD_NS = 100.0;
    localparam real SAMPLE_NS = 98.0;

    logic        clk;
    logic [15:0] x = '0;
    logic        wl_all = 1'b0;
    real         out;

    // clk high for the first 45 ns of each period, as the transistor sweep's clock
    initial clk = 1'b1;

    always begin
        #45 clk = 1'b0;
        #55 clk = 1'b1;
    end

    column_model column (
        .clk, .x, .wl(16'h0000), .din(1'b0), .we(1'b0), .trim(5'd16), .test(1'b0),
        .pattern(2'b00), .wl_all, .thr_sel(1'b0), .vth_lo(0.5), .vth_hi(0.5), .out, .decision()
    );

    // weights written to one, then one more row input each period
    initial begin
        #2 wl_all = 1'b1;
        #8 wl_all = 1'b0;
        for (int row = 0; row < 16; row++) begin
            #(PERIOD_NS) x[row] = 1'b1;
        end
    end

    initial begin
        #(SAMPLE_NS) $display("count 0 out %.6f", out);
        for (int count = 1; count <= 16; count++)
            #(PERIOD_NS) $display("count %0d out %.6f", count, out);
        $finish;
    end

endmodule
