// ----------------------------------------------------------------------------
// prbs_gen.sv  PRBS7 and PRBS31 generator, 16 bits a cycle
// ----------------------------------------------------------------------------

module prbs_gen (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        prbs31,
    output logic [15:0] word
);

    // history[30] is the latest bit sent
    logic [30:0] history;
    logic [46:0] stream;

    always_comb begin
        stream = {16'b0, history};
        for (int i = 0; i < 16; i++) begin
            if (prbs31) stream[31 + i] = stream[31 + i - 28] ^ stream[31 + i - 31];
            else        stream[31 + i] = stream[31 + i - 6]  ^ stream[31 + i - 7];
        end
    end

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            history <= '1;
            word    <= '0;
        end else begin
            history <= stream[46:16];
            word    <= stream[46:31];
        end
    end

endmodule
