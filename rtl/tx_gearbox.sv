// ----------------------------------------------------------------------------
// tx_gearbox.sv  16:8 transmit gearbox, word_clk to tx_clk1p25
// ----------------------------------------------------------------------------

module tx_gearbox (
    input  logic        word_clk,
    input  logic        word_rst_n,
    input  logic [15:0] word,
    input  logic        tx_clk,
    input  logic        tx_rst_n,
    output logic [7:0]  tx_data
);

    // word side
    logic [15:0] word_held;
    logic        word_toggle;

    always_ff @(posedge word_clk) begin
        if (!word_rst_n) begin
            word_held   <= '0;
            word_toggle <= 1'b0;
        end else begin
            word_held   <= word;
            word_toggle <= ~word_toggle;
        end
    end

    // tx side
    // The toggle differs from its copy only between a word edge and the next
    // tx edge, so the word is taken half a word period after it changed.
    logic       toggle_seen;
    logic [7:0] upper;

    always_ff @(posedge tx_clk) begin
        if (!tx_rst_n) begin
            toggle_seen <= 1'b0;
            upper       <= '0;
            tx_data     <= '0;
        end else begin
            toggle_seen <= word_toggle;
            if (word_toggle != toggle_seen) begin
                tx_data <= word_held[7:0];
                upper   <= word_held[15:8];
            end else begin
                tx_data <= upper;
            end
        end
    end

endmodule
