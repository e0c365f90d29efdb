module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       thr_ready,
    input  logic       decision,
    output logic       thr_req,
    output logic [1:0] thr_pattern,
    output logic       test,
    output logic [1:0] pattern,
    output logic       thr_sel,
    output logic       wl_all,
    output logic       done,
    output logic       pass
);

    localparam logic [1:0] ZERO = 2'b00;
    localparam logic [1:0] LAST = 2'b10;

    // a good column is above the low threshold and below the high one
    localparam logic ABOVE_LOW  = 1'b1;
    localparam logic ABOVE_HIGH = 1'b0;

    typedef enum logic [3:0] {
        IDLE,
        WRITE,
        RELEASE,
        REQUEST,
        ARM_LOW,
        STROBE_LOW,
        ARM_HIGH,
        STROBE_HIGH,
        REPORT
    } step_name;

    step_name   step;
    logic       failed;
    logic [1:0] reset_sync;
    logic       reset_n;
    logic [2:0] start_sync;
    logic       start_edge;
    logic [1:0] ready_sync;
    logic       ready;

    // every flop takes the falling edge, so the column inputs move only while clk is low

    // reset, asserted at once and released on a clk fall
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // tester inputs
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            start_sync <= '0;
            ready_sync <= '0;
        end else begin
            start_sync <= {start_sync[1:0], start};
            ready_sync <= {ready_sync[0], thr_ready};
        end
    end

    assign start_edge = start_sync[1] && !start_sync[2];
    assign ready      = ready_sync[1];

    // test steps
    // A start while a test runs is ignored. Only IDLE and REPORT take it.
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            step        <= IDLE;
            failed      <= 1'b0;
            thr_req     <= 1'b0;
            thr_pattern <= ZERO;
            test        <= 1'b0;
            thr_sel     <= 1'b0;
            wl_all      <= 1'b0;
            done        <= 1'b0;
            pass        <= 1'b0;
        end else begin
            case (step)
                IDLE, REPORT:
                    if (start_edge) begin
                        step   <= WRITE;
                        failed <= 1'b0;
                        done   <= 1'b0;
                        pass   <= 1'b0;
                        wl_all <= 1'b1;
                    end

                // one period with test low, ending at the fall after a reset phase, so the cells finish writing while the row lines are low
                WRITE: begin
                    step   <= RELEASE;
                    wl_all <= 1'b0;
                end

                // the previous request must be released before the next one is raised
                RELEASE:
                    if (!ready) begin
                        if (thr_pattern > LAST) begin
                            step        <= REPORT;
                            thr_pattern <= ZERO;
                            done        <= 1'b1;
                            pass        <= !failed;
                        end else begin
                            step    <= REQUEST;
                            thr_req <= 1'b1;
                        end
                    end

                REQUEST:
                    if (ready) begin
                        step <= ARM_LOW;
                        test <= 1'b1;
                    end

                // the toggle resets on the next rise and strobes on the one after
                ARM_LOW:
                    step <= STROBE_LOW;

                STROBE_LOW: begin
                    if (decision != ABOVE_LOW) failed <= 1'b1;
                    step    <= ARM_HIGH;
                    thr_sel <= 1'b1;
                end

                ARM_HIGH:
                    step <= STROBE_HIGH;

                STROBE_HIGH: begin
                    if (decision != ABOVE_HIGH) failed <= 1'b1;
                    step        <= RELEASE;
                    test        <= 1'b0;
                    thr_sel     <= 1'b0;
                    thr_req     <= 1'b0;
                    thr_pattern <= thr_pattern + 2'b01;
                end

                default:
                    step <= IDLE;
            endcase
        end
    end

    assign pattern = thr_pattern;

endmodule
