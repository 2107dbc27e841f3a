// ----------------------------------------------------------------------------
// eye_search.sv  interpolator sweep and eye centring
// ----------------------------------------------------------------------------

module eye_search #(
    parameter int STEP_WAIT    = 16,  // code to counted word, about 8 cycles through demux, gearbox, FIFO and checker history
    parameter int WINDOW_WORDS = 32   // 512 bits, four PRBS7 periods
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        checked,
    input  logic [4:0]  errors,
    input  logic        in_sync,
    output logic [5:0]  pi_code,
    output logic [15:0] window_errors,
    output logic        counting,
    output logic        shifted,
    output logic        finished,
    output logic        timeout
);

    typedef enum logic [2:0] {IDLE, WAIT, COUNT, JUDGE, SCAN, DECIDE, CHOOSE} phase_t;
    typedef enum logic [1:0] {SWEEP, EDGE_LOW, EDGE_HIGH} target_t;

    phase_t      phase;
    target_t     target;
    logic [5:0]  code;
    logic [4:0]  wait_count;
    logic [5:0]  window_count;
    logic [63:0] clean;
    logic [63:0] folded;
    logic        window_sync;

    // longest circular run, scanned twice round
    logic [6:0]  scan_index;
    logic [6:0]  run_length;
    logic [6:0]  best_length;
    logic [5:0]  best_end;    // modulo 64
    logic [15:0] errors_low;
    logic [15:0] errors_high;

    logic [5:0]  centre;
    logic [5:0]  edge_low;
    logic [5:0]  edge_high;

    // Code c + 32 samples the same phase of the eye as code c, half a clock
    // period later, so a code counts as clean only when both were.
    assign folded = clean & {clean[31:0], clean[63:32]};

    assign centre    = best_end - best_length[6:1];
    assign edge_low  = best_end - best_length[5:0];
    assign edge_high = best_end + 6'd1;

    logic [16:0] error_sum;
    assign error_sum = {1'b0, window_errors} + {12'b0, errors};

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            phase         <= IDLE;
            target        <= SWEEP;
            code          <= '0;
            pi_code       <= '0;
            wait_count    <= '0;
            window_count  <= '0;
            window_errors <= '0;
            window_sync   <= 1'b0;
            clean         <= '0;
            scan_index    <= '0;
            run_length    <= '0;
            best_length   <= '0;
            best_end      <= '0;
            errors_low    <= '0;
            errors_high   <= '0;
            shifted       <= 1'b0;
            finished      <= 1'b0;
            timeout       <= 1'b0;
        end else begin
            case (phase)
                IDLE: begin
                    if (start) begin
                        phase      <= WAIT;
                        target     <= SWEEP;
                        code       <= '0;
                        pi_code    <= '0;
                        wait_count <= '0;
                        clean      <= '0;
                        shifted    <= 1'b0;
                        finished   <= 1'b0;
                        timeout    <= 1'b0;
                    end
                end

                WAIT: begin
                    wait_count <= wait_count + 5'd1;
                    if (wait_count == 5'(STEP_WAIT - 1)) begin
                        phase         <= COUNT;
                        window_count  <= '0;
                        window_errors <= '0;
                    end
                end

                // in_sync is taken with each count, so it belongs to the last word counted
                COUNT: begin
                    if (checked) begin
                        window_errors <= error_sum[16] ? 16'hffff : error_sum[15:0];
                        window_sync   <= in_sync;
                        window_count  <= window_count + 6'd1;
                        if (window_count == 6'(WINDOW_WORDS - 1)) phase <= JUDGE;
                    end
                end

                // a code passes with no error in its window and the checker in sync at its end
                JUDGE: begin
                    wait_count <= '0;
                    case (target)
                        SWEEP: begin
                            clean[code] <= window_errors == 0 && window_sync;
                            if (code == 6'd63) begin
                                phase       <= SCAN;
                                scan_index  <= '0;
                                run_length  <= '0;
                                best_length <= '0;
                                best_end    <= '0;
                            end else begin
                                code    <= code + 6'd1;
                                pi_code <= code + 6'd1;
                                phase   <= WAIT;
                            end
                        end
                        EDGE_LOW: begin
                            errors_low <= window_errors;
                            target     <= EDGE_HIGH;
                            pi_code    <= edge_high;
                            phase      <= WAIT;
                        end
                        default: begin
                            errors_high <= window_errors;
                            phase       <= CHOOSE;
                        end
                    endcase
                end

                SCAN: begin
                    scan_index <= scan_index + 7'd1;
                    if (folded[scan_index[5:0]]) begin
                        if (run_length != 7'd64) run_length <= run_length + 7'd1;
                        if (run_length + 7'd1 > best_length && run_length != 7'd64) begin
                            best_length <= run_length + 7'd1;
                            best_end    <= scan_index[5:0];
                        end
                    end else begin
                        run_length <= '0;
                    end

                    if (scan_index == 7'd127) phase <= DECIDE;
                end

                // With every folded code clean, each crossing fell between two codes.
                // The sweep runs again with the slicer thresholds moved apart, which
                // narrows the eye until the crossings show. A second sweep with no
                // clean code leaves code 32, as a sweep with every code clean does.
                DECIDE: begin
                    if (best_length == 0 && !shifted) begin
                        timeout  <= 1'b1;
                        finished <= 1'b1;
                        phase    <= IDLE;
                    end else if (best_length == 7'd64 && !shifted) begin
                        shifted <= 1'b1;
                        target  <= SWEEP;
                        code    <= '0;
                        pi_code <= '0;
                        clean   <= '0;
                        phase   <= WAIT;
                    end else if (best_length[0] || best_length == 7'd64 || best_length == 0) begin
                        phase <= CHOOSE;
                    end else begin
                        target  <= EDGE_LOW;
                        pi_code <= edge_low;
                        phase   <= WAIT;
                    end
                end

                // An even run centres half a code between two codes. The edge code that
                // failed with fewer errors lies nearer the true edge, so round toward it.
                CHOOSE: begin
                    if (best_length == 7'd64 || best_length == 0)
                        pi_code <= 6'd32;
                    else if (!best_length[0] && errors_high < errors_low)
                        pi_code <= centre + 6'd1;
                    else
                        pi_code <= centre;
                    shifted  <= 1'b0;
                    finished <= 1'b1;
                    phase    <= IDLE;
                end

                default: phase <= IDLE;
            endcase
        end
    end

    assign counting = phase == COUNT;

endmodule
