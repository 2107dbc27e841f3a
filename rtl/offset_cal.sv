// ----------------------------------------------------------------------------
// offset_cal.sv  slicer offset trim by binary search
// ----------------------------------------------------------------------------

// Both slicers are searched at once: the even bits of a word come from the
// even slicer and the odd bits from the odd slicer. A higher trim code raises
// the slicer's threshold, so a majority of ones keeps the trial bit.
module offset_cal #(
    parameter int STEP_WAIT  = 16,  // trim to vote, about 6 cycles through slicer, demux, gearbox and FIFO
    parameter int VOTE_WORDS = 8    // 8 bits of each slicer a word, 64 decisions
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        word_valid,
    input  logic [15:0] word,
    output logic [5:0]  trim_even,
    output logic [5:0]  trim_odd,
    output logic        voting,
    output logic        finished,
    output logic        timeout
);

    typedef enum logic [1:0] {IDLE, WAIT, VOTE, FINAL} phase_t;

    phase_t     phase;
    logic [4:0] wait_count;
    logic [3:0] vote_words;
    logic [6:0] ones_even;
    logic [6:0] ones_odd;
    logic [2:0] bit_index;      // 5..0 for the trials, 6 for the end check
    logic [5:0] code_even;
    logic [5:0] code_odd;

    // ones of each slicer in this word
    logic [3:0] word_even;
    logic [3:0] word_odd;

    always_comb begin
        word_even = '0;
        word_odd  = '0;
        for (int i = 0; i < 8; i++) begin
            word_even = word_even + {3'b0, word[2 * i]};
            word_odd  = word_odd  + {3'b0, word[2 * i + 1]};
        end
    end

    logic majority_even;
    logic majority_odd;

    assign majority_even = ones_even > 7'd32;
    assign majority_odd  = ones_odd  > 7'd32;

    // search
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            phase      <= IDLE;
            wait_count <= '0;
            vote_words <= '0;
            ones_even  <= '0;
            ones_odd   <= '0;
            bit_index  <= '0;
            code_even  <= 6'd32;
            code_odd   <= 6'd32;
            finished   <= 1'b0;
            timeout    <= 1'b0;
        end else begin
            case (phase)
                IDLE: begin
                    if (start) begin
                        phase      <= WAIT;
                        wait_count <= '0;
                        bit_index  <= 3'd5;
                        code_even  <= 6'd32;
                        code_odd   <= 6'd32;
                        finished   <= 1'b0;
                        timeout    <= 1'b0;
                    end
                end

                WAIT: begin
                    wait_count <= wait_count + 5'd1;
                    if (wait_count == 5'(STEP_WAIT - 1)) begin
                        phase      <= VOTE;
                        vote_words <= '0;
                        ones_even  <= '0;
                        ones_odd   <= '0;
                    end
                end

                VOTE: begin
                    if (word_valid) begin
                        ones_even  <= ones_even + {3'b0, word_even};
                        ones_odd   <= ones_odd  + {3'b0, word_odd};
                        vote_words <= vote_words + 4'd1;
                        if (vote_words == 4'(VOTE_WORDS - 1)) phase <= FINAL;
                    end
                end

                FINAL: begin
                    wait_count <= '0;
                    if (bit_index == 3'd6) begin
                        // end check: a rail code that still does not flip
                        if ((code_even == 6'd63 && majority_even) || (code_even == 6'd0 && !majority_even) ||
                            (code_odd  == 6'd63 && majority_odd)  || (code_odd  == 6'd0 && !majority_odd))
                            timeout <= 1'b1;
                        finished <= 1'b1;
                        phase    <= IDLE;
                    end else begin
                        if (!majority_even) code_even[bit_index] <= 1'b0;
                        if (!majority_odd)  code_odd[bit_index]  <= 1'b0;
                        if (bit_index != 3'd0) begin
                            code_even[bit_index - 3'd1] <= 1'b1;
                            code_odd[bit_index - 3'd1]  <= 1'b1;
                            bit_index <= bit_index - 3'd1;
                        end else begin
                            bit_index <= 3'd6;
                        end
                        phase <= WAIT;
                    end
                end

                default: phase <= IDLE;
            endcase
        end
    end

    assign trim_even = code_even;
    assign trim_odd  = code_odd;
    assign voting    = phase == VOTE;

endmodule
