// ----------------------------------------------------------------------------
// rx_gearbox.sv  8:16 receive gearbox on the lane clock
// ----------------------------------------------------------------------------

module rx_gearbox (
    input  logic        rx_clk,
    input  logic        rx_rst_n,
    input  logic [7:0]  rx_data,
    output logic [15:0] word,
    output logic        word_valid
);

    logic [7:0] lower;
    logic       second;

    always_ff @(posedge rx_clk) begin
        if (!rx_rst_n) begin
            lower      <= '0;
            second     <= 1'b0;
            word       <= '0;
            word_valid <= 1'b0;
        end else begin
            second     <= ~second;
            word_valid <= second;
            if (second) word  <= {rx_data, lower};
            else        lower <= rx_data;
        end
    end

endmodule
