`timescale 1ns / 1ps

module sweep_bench;

    localparam real PERIOD_NS = 100.0;
    localparam real SAMPLE_NS = 98.0;
    localparam real ROW_CHANGE_NS = 12.0;
    localparam int  CONVERSIONS = 17;

    logic        clk;
    logic [15:0] x = '0;
    logic        wl_all = 1'b0;
    real         out;
    int          order [CONVERSIONS];

    // clk high for the first 45 ns of each period, as the transistor record's clock
    initial clk = 1'b1;

    always begin
        #45 clk = 1'b0;
        #55 clk = 1'b1;
    end

    column_model column (
        .clk, .x, .wl(16'h0000), .din(1'b0), .we(1'b0), .trim(5'd16), .test(1'b0),
        .pattern(2'b00), .wl_all, .thr_sel(1'b0), .vth_lo(0.5), .vth_hi(0.5), .out, .decision()
    );

    // the record's counts, one plusarg a conversion
    initial begin
        for (int index = 0; index < CONVERSIONS; index++) begin
            string name;
            name = $sformatf("count%0d=%%d", index);
            if (!$value$plusargs(name, order[index])) begin
                $display("no count for conversion %0d", index);
                $fatal(1);
            end
        end
    end

    // weights written to one, then row r high in every conversion whose count exceeds r
    initial begin
        #2 wl_all = 1'b1;
        #8 wl_all = 1'b0;
        #(ROW_CHANGE_NS - 10.0);
        for (int index = 0; index < CONVERSIONS; index++) begin
            for (int row = 0; row < 16; row++)
                x[row] = order[index] > row;
            #(PERIOD_NS);
        end
    end

    initial begin
        #(SAMPLE_NS);
        for (int index = 0; index < CONVERSIONS; index++) begin
            $display("count %0d out %.6f", order[index], out);
            #(PERIOD_NS);
        end
        $finish;
    end

endmodule
