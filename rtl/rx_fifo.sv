// ----------------------------------------------------------------------------
// rx_fifo.sv  four-word asynchronous FIFO with Gray pointers
// ----------------------------------------------------------------------------

// Both sides move one word every 1.6 ns, so the write side never checks for
// full. The read side drains whenever its synchronised copy of the write
// pointer differs from its own, which leaves at most three words stored.
module rx_fifo (
    input  logic        write_clk,
    input  logic        write_rst_n,
    input  logic        write_valid,
    input  logic [15:0] write_word,

    input  logic        read_clk,
    input  logic        read_rst_n,
    output logic [15:0] read_word,
    output logic        read_valid
);

    logic [15:0] store [4];

    // write side
    logic [2:0] write_bin;
    logic [2:0] write_gray;

    always_ff @(posedge write_clk) begin
        if (!write_rst_n) begin
            write_bin  <= '0;
            write_gray <= '0;
        end else if (write_valid) begin
            write_bin  <= write_bin + 3'd1;
            write_gray <= (write_bin + 3'd1) ^ ((write_bin + 3'd1) >> 1);
        end
    end

    always_ff @(posedge write_clk) begin
        if (write_valid) store[write_bin[1:0]] <= write_word;
    end

    // read side
    logic [2:0] write_gray_sync;
    logic [2:0] read_bin;
    logic [2:0] read_gray;

    sync_bits #(.WIDTH(3)) sync_write (
        .clk      (read_clk),
        .rst_n    (read_rst_n),
        .in_bits  (write_gray),
        .out_bits (write_gray_sync)
    );

    assign read_gray = read_bin ^ (read_bin >> 1);

    always_ff @(posedge read_clk) begin
        if (!read_rst_n) begin
            read_bin   <= '0;
            read_word  <= '0;
            read_valid <= 1'b0;
        end else if (write_gray_sync != read_gray) begin
            read_word  <= store[read_bin[1:0]];
            read_bin   <= read_bin + 3'd1;
            read_valid <= 1'b1;
        end else begin
            read_valid <= 1'b0;
        end
    end

endmodule
