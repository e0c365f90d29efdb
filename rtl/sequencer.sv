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
    step_name   step_next;
    logic       failed;
    logic       failed_next;
    logic       thr_req_next;
    logic [1:0] thr_pattern_next;
    logic       done_next;
    logic       pass_next;
    logic [1:0] reset_sync;
    // reset_n clears the sequencer at once and the column controls at a clk fall
    /* verilator lint_off SYNCASYNCNET */
    logic       reset_n;
    /* verilator lint_on SYNCASYNCNET */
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
    always_comb begin
        step_next        = step;
        failed_next      = failed;
        thr_req_next     = thr_req;
        thr_pattern_next = thr_pattern;
        done_next        = done;
        pass_next        = pass;

        case (step)
            IDLE, REPORT:
                if (start_edge) begin
                    step_next   = WRITE;
                    failed_next = 1'b0;
                    done_next   = 1'b0;
                    pass_next   = 1'b0;
                end

            // one period with test low, ending at the fall after a reset phase, so the cells finish writing while the row lines are low
            WRITE:
                step_next = RELEASE;

            // the previous request must be released before the next one is raised
            RELEASE:
                if (!ready) begin
                    if (thr_pattern > LAST) begin
                        step_next        = REPORT;
                        thr_pattern_next = ZERO;
                        done_next        = 1'b1;
                        pass_next        = !failed;
                    end else begin
                        step_next    = REQUEST;
                        thr_req_next = 1'b1;
                    end
                end

            REQUEST:
                if (ready) step_next = ARM_LOW;

            // the toggle resets on the next rise and strobes on the one after
            ARM_LOW:
                step_next = STROBE_LOW;

            STROBE_LOW: begin
                if (decision != ABOVE_LOW) failed_next = 1'b1;
                step_next = ARM_HIGH;
            end

            ARM_HIGH:
                step_next = STROBE_HIGH;

            STROBE_HIGH: begin
                if (decision != ABOVE_HIGH) failed_next = 1'b1;
                step_next        = RELEASE;
                thr_req_next     = 1'b0;
                thr_pattern_next = thr_pattern + 2'b01;
            end

            default:
                step_next = IDLE;
        endcase
    end

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            step        <= IDLE;
            failed      <= 1'b0;
            thr_req     <= 1'b0;
            thr_pattern <= ZERO;
            done        <= 1'b0;
            pass        <= 1'b0;
        end else begin
            step        <= step_next;
            failed      <= failed_next;
            thr_req     <= thr_req_next;
            thr_pattern <= thr_pattern_next;
            done        <= done_next;
            pass        <= pass_next;
        end
    end

    // column controls
    // These flops clear at a clk fall rather than at once, so that a reset asserted while clk is
    // high reaches the column only after the fall. reset_n is asserted asynchronously and can be
    // sampled as it changes, but such a flop resolves while clk is low and is cleared at the next fall.
    always_ff @(negedge clk) begin
        if (!reset_n) begin
            test    <= 1'b0;
            pattern <= ZERO;
            thr_sel <= 1'b0;
            wl_all  <= 1'b0;
        end else begin
            test    <= step_next == ARM_LOW || step_next == STROBE_LOW
                       || step_next == ARM_HIGH || step_next == STROBE_HIGH;
            pattern <= thr_pattern_next;
            thr_sel <= step_next == ARM_HIGH || step_next == STROBE_HIGH;
            wl_all  <= step_next == WRITE;
        end
    end

endmodule
