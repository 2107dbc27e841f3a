// ----------------------------------------------------------------------------
// link_logic.sv  training logic of the sixteen-lane link
// ----------------------------------------------------------------------------

module link_logic #(
    parameter int LANES = 16
) (
    input  logic               word_clk,
    input  logic               rst_n,
    input  logic               tx_clk1p25,
    output logic [LANES*8-1:0] tx_data,
    input  logic [LANES-1:0]   rx_clk1p25,
    input  logic [LANES*8-1:0] rx_data,
    output logic [LANES*6-1:0] pi_code,
    output logic [LANES*6-1:0] trim_even,
    output logic [LANES*6-1:0] trim_odd,
    output logic [LANES-1:0]   tx_idle,
    output logic [LANES-1:0]   done,
    output logic [LANES-1:0]   offset_timeout,
    output logic [LANES-1:0]   window_timeout,
    input  logic [7:0]         reg_addr,
    input  logic [31:0]        reg_wdata,
    input  logic               reg_write,
    output logic [31:0]        reg_rdata
);

    // registers
    logic                start;
    logic                prbs31;
    logic                tx_zeros;
    logic [LANES-1:0]    lane_enable;
    logic [LANES-1:0]    override_enable;
    logic [LANES*6-1:0]  override_pi_code;
    logic [LANES*6-1:0]  override_trim_even;
    logic [LANES*6-1:0]  override_trim_odd;
    logic [LANES*4-1:0]  state;
    logic [LANES-1:0]    other_timeout;
    logic [LANES*16-1:0] error_count;
    logic [LANES-1:0]    offset_voting;
    logic [LANES-1:0]    eye_counting;

    regs #(.LANES(LANES)) regs (
        .clk                (word_clk),
        .rst_n              (rst_n),
        .reg_addr           (reg_addr),
        .reg_wdata          (reg_wdata),
        .reg_write          (reg_write),
        .reg_rdata          (reg_rdata),
        .start              (start),
        .prbs31             (prbs31),
        .tx_zeros           (tx_zeros),
        .lane_enable        (lane_enable),
        .override_enable    (override_enable),
        .override_pi_code   (override_pi_code),
        .override_trim_even (override_trim_even),
        .override_trim_odd  (override_trim_odd),
        .state              (state),
        .done               (done),
        .offset_timeout     (offset_timeout),
        .window_timeout     (window_timeout),
        .other_timeout      (other_timeout),
        .pi_code            (pi_code),
        .trim_even          (trim_even),
        .trim_odd           (trim_odd),
        .error_count        (error_count),
        .tx_idle            (tx_idle),
        .offset_voting      (offset_voting),
        .eye_counting       (eye_counting)
    );

    // transmit pattern, shared by every lane
    logic        tx_rst_n;
    logic [15:0] prbs_word;
    logic [15:0] tx_word;

    reset_sync tx_reset (
        .clk       (tx_clk1p25),
        .rst_in_n  (rst_n),
        .rst_out_n (tx_rst_n)
    );

    prbs_gen prbs_gen (
        .clk    (word_clk),
        .rst_n  (rst_n),
        .prbs31 (prbs31),
        .word   (prbs_word)
    );

    assign tx_word = tx_zeros ? 16'h0000 : prbs_word;

    // lanes
    for (genvar k = 0; k < LANES; k++) begin : lane
        lane_logic lane_logic (
            .word_clk           (word_clk),
            .rst_n              (rst_n),
            .tx_clk             (tx_clk1p25),
            .tx_rst_n           (tx_rst_n),
            .tx_word            (tx_word),
            .tx_data            (tx_data[k*8 +: 8]),
            .rx_clk             (rx_clk1p25[k]),
            .rx_data            (rx_data[k*8 +: 8]),
            .start              (start),
            .enable             (lane_enable[k]),
            .prbs31             (prbs31),
            .override_enable    (override_enable[k]),
            .override_pi_code   (override_pi_code[k*6 +: 6]),
            .override_trim_even (override_trim_even[k*6 +: 6]),
            .override_trim_odd  (override_trim_odd[k*6 +: 6]),
            .pi_code            (pi_code[k*6 +: 6]),
            .trim_even          (trim_even[k*6 +: 6]),
            .trim_odd           (trim_odd[k*6 +: 6]),
            .tx_idle            (tx_idle[k]),
            .state              (state[k*4 +: 4]),
            .done               (done[k]),
            .offset_timeout     (offset_timeout[k]),
            .window_timeout     (window_timeout[k]),
            .other_timeout      (other_timeout[k]),
            .error_count        (error_count[k*16 +: 16]),
            .offset_voting      (offset_voting[k]),
            .eye_counting       (eye_counting[k])
        );
    end

endmodule
