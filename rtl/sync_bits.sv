// ----------------------------------------------------------------------------
// sync_bits.sv  two-flop synchroniser
// ----------------------------------------------------------------------------

module sync_bits #(
    parameter int WIDTH = 1
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] in_bits,
    output logic [WIDTH-1:0] out_bits
);

    logic [WIDTH-1:0] first;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            first    <= '0;
            out_bits <= '0;
        end else begin
            first    <= in_bits;
            out_bits <= first;
        end
    end

endmodule
