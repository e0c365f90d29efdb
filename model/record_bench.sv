`timescale 1ns / 1ps

module record_bench;

    localparam real PERIOD_NS = 100.0;
    localparam real SAMPLE_NS = 98.0;
    localparam real RESET_LEVEL = 0.8;
    localparam real ROW_STEP = 0.03;

    int conversions = 100000;
    int rewrite_every = 16;
    int seed = 1;

    logic        clk;
    logic [15:0] x, wl;
    logic        din, we;
    real         out;

    column_model column (
        .clk, .x, .wl, .din, .we, .trim(5'd16), .test(1'b0), .pattern(2'b00), .wl_all(1'b0),
        .thr_sel(1'b0), .vth_lo(0.5), .vth_hi(0.5), .out, .decision()
    );

    initial clk = 1'b1;

    always begin
        #45 clk = 1'b0;
        #55 clk = 1'b1;
    end

    // random weights, rewritten row by row in a reset phase, and random inputs
    logic [15:0] weights;
    real         error, worst, sum_square;
    int          count, worst_count, worst_conversion;

    initial begin
        void'($value$plusargs("conversions=%d", conversions));
        void'($value$plusargs("seed=%d", seed));
        void'($urandom(seed));
        x = '0;
        wl = '0;
        din = 1'b0;
        we = 1'b0;
        weights = '0;
        worst = 0.0;
        sum_square = 0.0;
        worst_count = 0;
        worst_conversion = 0;

        for (int conversion = 0; conversion < conversions; conversion++) begin
            // inputs and weights change only in the reset phase, while the row lines are low
            #1 x = 16'($urandom);
            if (conversion % rewrite_every == 0) begin
                weights = 16'($urandom);
                we = 1'b1;
                for (int row = 0; row < 16; row++) begin
                    din = weights[row];
                    wl[row] = 1'b1;
                    #1 wl[row] = 1'b0;
                end
                we = 1'b0;
                #(PERIOD_NS - 17.0);
            end else begin
                #(PERIOD_NS - 1.0);
            end
        end
        $finish;
    end

    // compare each conversion with the ideal count at the sampling instant
    initial begin
        #(SAMPLE_NS);
        forever begin
            count = $countones(weights & x);
            error = out - (RESET_LEVEL - ROW_STEP * count);
            sum_square += error * error;
            if (error < 0 ? -error > worst : error > worst) begin
                worst = error < 0 ? -error : error;
                worst_count = count;
                worst_conversion = int'($time / PERIOD_NS);
            end
            #(PERIOD_NS);
        end
    end

    final begin
        $display("conversions %0d", conversions);
        $display("worst_error_mv %.4f", 1e3 * worst);
        $display("worst_error_count %0d", worst_count);
        $display("worst_error_conversion %0d", worst_conversion);
        $display("rms_error_mv %.4f", 1e3 * $sqrt(sum_square / conversions));
    end

endmodule
