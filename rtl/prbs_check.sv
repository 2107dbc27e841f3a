// ----------------------------------------------------------------------------
// prbs_check.sv  self-synchronising PRBS7 and PRBS31 checker
// ----------------------------------------------------------------------------

// Each bit is predicted from the bits received before it, so the checker
// needs no word alignment and recovers by itself after a slip. A single wrong
// bit is therefore counted three times.
module prbs_check #(
    parameter int SYNC_WORDS = 4,   // clean words before in_sync, 64 bits flush a PRBS31 history twice
    parameter int ZERO_WORDS = 2    // words without a one that drop in_sync, PRBS31 holds at most 30 zeros
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        prbs31,
    input  logic        word_valid,
    input  logic [15:0] word,
    output logic        checked,
    output logic [4:0]  errors,
    output logic        in_sync
);

    logic [30:0] history;
    logic [46:0] stream;
    logic [15:0] predicted;
    logic [15:0] wrong;

    assign stream = {word, history};

    always_comb begin
        for (int i = 0; i < 16; i++) begin
            if (prbs31) predicted[i] = stream[31 + i - 28] ^ stream[31 + i - 31];
            else        predicted[i] = stream[31 + i - 6]  ^ stream[31 + i - 7];
        end
        wrong = word ^ predicted;
    end

    // error count of the word
    logic [4:0] wrong_count;

    always_comb begin
        wrong_count = '0;
        for (int i = 0; i < 16; i++) wrong_count = wrong_count + {4'b0, wrong[i]};
    end

    // sync state
    logic [2:0] clean_words;
    logic [1:0] zero_words;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            history     <= '0;
            checked     <= 1'b0;
            errors      <= '0;
            clean_words <= '0;
            zero_words  <= 2'(ZERO_WORDS);
        end else if (word_valid) begin
            history <= stream[46:16];
            checked <= 1'b1;
            errors  <= wrong_count;

            if (wrong_count != 0)                    clean_words <= '0;
            else if (clean_words != 3'(SYNC_WORDS))  clean_words <= clean_words + 3'd1;

            if (word != 0)                           zero_words <= '0;
            else if (zero_words != 2'(ZERO_WORDS))   zero_words <= zero_words + 2'd1;
        end else begin
            checked <= 1'b0;
            errors  <= '0;
        end
    end

    assign in_sync = clean_words == 3'(SYNC_WORDS) && zero_words != 2'(ZERO_WORDS) && history != 0;

endmodule
