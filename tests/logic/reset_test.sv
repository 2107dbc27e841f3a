// ----------------------------------------------------------------------------
// reset_test.sv  unknown outputs of link_logic after reset
// ----------------------------------------------------------------------------
`timescale 1ps / 1ps

module reset_test;

    localparam int LANES        = 16;
    localparam int RESET_WORDS  = 8;
    localparam int CHECK_WORDS  = 64;

    logic               word_clk   = 1'b0;
    logic               tx_clk1p25 = 1'b0;
    logic               rst_n      = 1'b0;
    logic [LANES-1:0]   rx_clk1p25 = '0;
    logic [LANES*8-1:0] rx_data    = '0;
    logic [7:0]         reg_addr   = '0;
    logic [31:0]        reg_wdata  = '0;
    logic               reg_write  = 1'b0;

    logic [LANES*8-1:0] tx_data;
    logic [LANES*6-1:0] pi_code;
    logic [LANES*6-1:0] trim_even;
    logic [LANES*6-1:0] trim_odd;
    logic [LANES-1:0]   tx_idle;
    logic [LANES-1:0]   done;
    logic [LANES-1:0]   offset_timeout;
    logic [LANES-1:0]   window_timeout;
    logic [31:0]        reg_rdata;

    link_logic #(.LANES(LANES)) dut (.*);

    // clocks: 625 MHz word, 1.25 GHz transmit, receive clocks at spread phases
    always #800 word_clk   = ~word_clk;
    always #400 tx_clk1p25 = ~tx_clk1p25;

    for (genvar k = 0; k < LANES; k++) begin : receive
        initial begin
            #(37 * k + 5);
            forever #400 rx_clk1p25[k] = ~rx_clk1p25[k];
        end
        always @(negedge rx_clk1p25[k]) rx_data[k*8 +: 8] <= $urandom;
    end

    // every output bit, flattened
    localparam int OUTPUT_BITS = LANES * (8 + 6 + 6 + 6 + 4);

    function automatic logic [OUTPUT_BITS-1:0] outputs();
        return {tx_data, pi_code, trim_even, trim_odd, tx_idle, done, offset_timeout, window_timeout};
    endfunction

    logic [OUTPUT_BITS-1:0] port_unknown = '0;
    logic [31:0]            read_unknown = '0;

    task automatic look();
        logic [OUTPUT_BITS-1:0] value;
        value = outputs();
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (value[i] === 1'bx || value[i] === 1'bz) port_unknown[i] = 1'b1;
        for (int i = 0; i < 32; i++)
            if (reg_rdata[i] === 1'bx || reg_rdata[i] === 1'bz) read_unknown[i] = 1'b1;
    endtask

    int unknown_outputs;

    initial begin
        repeat (RESET_WORDS) @(posedge word_clk);
        #100 rst_n = 1'b1;

        // ports on every cycle, then the read data of every address
        repeat (CHECK_WORDS) begin
            @(posedge word_clk);
            #200 look();
        end
        for (int address = 0; address < 256; address++) begin
            reg_addr = 8'(address);
            #10 look();
        end

        unknown_outputs = 0;
        for (int i = 0; i < OUTPUT_BITS; i++) unknown_outputs += port_unknown[i];
        for (int i = 0; i < 32; i++)          unknown_outputs += read_unknown[i];
        $display("reset_unknown_outputs = %0d", unknown_outputs);
        if (unknown_outputs != 0) $fatal(1, "outputs unknown after reset");
        $finish;
    end

endmodule
