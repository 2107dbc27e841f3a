// ----------------------------------------------------------------------------
// regs.sv  register block of the training logic
// ----------------------------------------------------------------------------

module regs #(
    parameter int LANES = 16
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [7:0]         reg_addr,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [31:0]        reg_wdata,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic               reg_write,
    output logic [31:0]        reg_rdata,

    output logic               start,
    output logic               prbs31,
    output logic               tx_zeros,
    output logic [LANES-1:0]   lane_enable,
    output logic [LANES-1:0]   override_enable,
    output logic [LANES*6-1:0] override_pi_code,
    output logic [LANES*6-1:0] override_trim_even,
    output logic [LANES*6-1:0] override_trim_odd,

    input  logic [LANES*4-1:0] state,
    input  logic [LANES-1:0]   done,
    input  logic [LANES-1:0]   offset_timeout,
    input  logic [LANES-1:0]   window_timeout,
    input  logic [LANES-1:0]   other_timeout,
    input  logic [LANES*6-1:0] pi_code,
    input  logic [LANES*6-1:0] trim_even,
    input  logic [LANES*6-1:0] trim_odd,
    input  logic [LANES*16-1:0] error_count,
    input  logic [LANES-1:0]   tx_idle,
    input  logic [LANES-1:0]   offset_voting,
    input  logic [LANES-1:0]   eye_counting
);

    // address map
    localparam logic [7:0] CONTROL     = 8'h00;
    localparam logic [7:0] LANE_ENABLE = 8'h01;
    localparam logic [3:0] STATUS      = 4'h1;
    localparam logic [3:0] ERRORS      = 4'h2;
    localparam logic [3:0] OVERRIDE    = 4'h3;
    localparam logic [3:0] ACTIVITY    = 4'h4;

    logic [3:0] lane;
    assign lane = reg_addr[3:0];

    // writes
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            start              <= 1'b0;
            prbs31             <= 1'b0;
            tx_zeros           <= 1'b0;
            lane_enable        <= '1;
            override_enable    <= '0;
            override_pi_code   <= '0;
            override_trim_even <= {LANES{6'd32}};
            override_trim_odd  <= {LANES{6'd32}};
        end else begin
            start <= 1'b0;
            if (reg_write) begin
                if (reg_addr == CONTROL) begin
                    start    <= reg_wdata[0];
                    prbs31   <= reg_wdata[1];
                    tx_zeros <= reg_wdata[2];
                end
                if (reg_addr == LANE_ENABLE) lane_enable <= reg_wdata[LANES-1:0];
                if (reg_addr[7:4] == OVERRIDE && 32'(lane) < LANES) begin
                    override_enable[lane]          <= reg_wdata[31];
                    override_pi_code[lane*6 +: 6]   <= reg_wdata[5:0];
                    override_trim_even[lane*6 +: 6] <= reg_wdata[13:8];
                    override_trim_odd[lane*6 +: 6]  <= reg_wdata[21:16];
                end
            end
        end
    end

    // reads
    always_comb begin
        reg_rdata = '0;
        if (reg_addr == CONTROL) begin
            reg_rdata[1] = prbs31;
            reg_rdata[2] = tx_zeros;
        end else if (reg_addr == LANE_ENABLE) begin
            reg_rdata[LANES-1:0] = lane_enable;
        end else if (32'(lane) < LANES) begin
            case (reg_addr[7:4])
                STATUS: begin
                    reg_rdata[3:0]   = state[lane*4 +: 4];
                    reg_rdata[4]     = done[lane];
                    reg_rdata[5]     = offset_timeout[lane];
                    reg_rdata[6]     = window_timeout[lane];
                    reg_rdata[7]     = other_timeout[lane];
                    reg_rdata[13:8]  = pi_code[lane*6 +: 6];
                    reg_rdata[21:16] = trim_even[lane*6 +: 6];
                    reg_rdata[29:24] = trim_odd[lane*6 +: 6];
                end
                ERRORS:   reg_rdata[15:0] = error_count[lane*16 +: 16];
                OVERRIDE: begin
                    reg_rdata[31]    = override_enable[lane];
                    reg_rdata[5:0]   = override_pi_code[lane*6 +: 6];
                    reg_rdata[13:8]  = override_trim_even[lane*6 +: 6];
                    reg_rdata[21:16] = override_trim_odd[lane*6 +: 6];
                end
                ACTIVITY: begin
                    reg_rdata[0] = tx_idle[lane];
                    reg_rdata[1] = offset_voting[lane];
                    reg_rdata[2] = eye_counting[lane];
                end
                default: ;
            endcase
        end
    end

endmodule
