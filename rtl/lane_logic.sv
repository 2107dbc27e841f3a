// ----------------------------------------------------------------------------
// lane_logic.sv  gearboxes, checker and training of one lane
// ----------------------------------------------------------------------------

module lane_logic #(
    parameter int SEARCH_TRIM_SHIFT = 8   // trim codes by which the second sweep moves each threshold
) (
    input  logic        word_clk,
    input  logic        rst_n,
    input  logic        tx_clk,
    input  logic        tx_rst_n,
    input  logic [15:0] tx_word,
    output logic [7:0]  tx_data,

    input  logic        rx_clk,
    input  logic [7:0]  rx_data,

    input  logic        start,
    input  logic        enable,
    input  logic        prbs31,
    input  logic        override_enable,
    input  logic [5:0]  override_pi_code,
    input  logic [5:0]  override_trim_even,
    input  logic [5:0]  override_trim_odd,

    output logic [5:0]  pi_code,
    output logic [5:0]  trim_even,
    output logic [5:0]  trim_odd,
    output logic        tx_idle,
    output logic [3:0]  state,
    output logic        done,
    output logic        offset_timeout,
    output logic        window_timeout,
    output logic        other_timeout,
    output logic [15:0] error_count,
    output logic        offset_voting,
    output logic        eye_counting
);

    // transmit
    tx_gearbox tx_gearbox (
        .word_clk   (word_clk),
        .word_rst_n (rst_n),
        .word       (tx_word),
        .tx_clk     (tx_clk),
        .tx_rst_n   (tx_rst_n),
        .tx_data    (tx_data)
    );

    // receive
    logic        rx_rst_n;
    logic [15:0] rx_word;
    logic        rx_word_valid;
    logic [15:0] word;
    logic        word_valid;

    reset_sync rx_reset (
        .clk       (rx_clk),
        .rst_in_n  (rst_n),
        .rst_out_n (rx_rst_n)
    );

    rx_gearbox rx_gearbox (
        .rx_clk     (rx_clk),
        .rx_rst_n   (rx_rst_n),
        .rx_data    (rx_data),
        .word       (rx_word),
        .word_valid (rx_word_valid)
    );

    rx_fifo rx_fifo (
        .write_clk   (rx_clk),
        .write_rst_n (rx_rst_n),
        .write_valid (rx_word_valid),
        .write_word  (rx_word),
        .read_clk    (word_clk),
        .read_rst_n  (rst_n),
        .read_word   (word),
        .read_valid  (word_valid)
    );

    // checker
    logic       checked;
    logic [4:0] errors;
    logic       in_sync;

    prbs_check prbs_check (
        .clk        (word_clk),
        .rst_n      (rst_n),
        .prbs31     (prbs31),
        .word_valid (word_valid),
        .word       (word),
        .checked    (checked),
        .errors     (errors),
        .in_sync    (in_sync)
    );

    // training
    logic       unit_clear;
    logic       unit_rst_n;
    logic       offset_start;
    logic       offset_finished;
    logic       offset_failed;
    logic       eye_start;
    logic       eye_finished;
    logic       eye_failed;
    logic       eye_shifted;
    logic [5:0] trained_pi_code;
    logic [5:0] trained_trim_even;
    logic [5:0] trained_trim_odd;
    logic [15:0] window_errors;

    assign unit_rst_n = rst_n && !unit_clear;

    train_seq train_seq (
        .clk             (word_clk),
        .rst_n           (rst_n),
        .start           (start),
        .enable          (enable),
        .offset_finished (offset_finished),
        .offset_failed   (offset_failed),
        .eye_finished    (eye_finished),
        .eye_failed      (eye_failed),
        .state           (state),
        .unit_clear      (unit_clear),
        .offset_start    (offset_start),
        .eye_start       (eye_start),
        .tx_idle         (tx_idle),
        .done            (done),
        .offset_timeout  (offset_timeout),
        .window_timeout  (window_timeout),
        .other_timeout   (other_timeout)
    );

    offset_cal offset_cal (
        .clk        (word_clk),
        .rst_n      (unit_rst_n),
        .start      (offset_start),
        .word_valid (word_valid),
        .word       (word),
        .trim_even  (trained_trim_even),
        .trim_odd   (trained_trim_odd),
        .voting     (offset_voting),
        .finished   (offset_finished),
        .timeout    (offset_failed)
    );

    eye_search eye_search (
        .clk           (word_clk),
        .rst_n         (unit_rst_n),
        .start         (eye_start),
        .checked       (checked),
        .errors        (errors),
        .in_sync       (in_sync),
        .pi_code       (trained_pi_code),
        .window_errors (window_errors),
        .counting      (eye_counting),
        .shifted       (eye_shifted),
        .finished      (eye_finished),
        .timeout       (eye_failed)
    );

    // errors after training
    logic [15:0] mission_errors;
    logic [16:0] mission_sum;

    assign mission_sum = {1'b0, mission_errors} + {12'b0, errors};

    always_ff @(posedge word_clk) begin
        if (!rst_n || !done) mission_errors <= '0;
        else                 mission_errors <= mission_sum[16] ? 16'hffff : mission_sum[15:0];
    end

    assign error_count = done ? mission_errors : window_errors;

    // trims of the second sweep, even raised and odd lowered, held at the rails
    logic [6:0] raised_even;
    logic [6:0] lowered_odd;
    logic [5:0] search_trim_even;
    logic [5:0] search_trim_odd;

    assign raised_even      = {1'b0, trained_trim_even} + 7'(SEARCH_TRIM_SHIFT);
    assign lowered_odd      = {1'b0, trained_trim_odd} - 7'(SEARCH_TRIM_SHIFT);
    assign search_trim_even = raised_even[6] ? 6'd63 : raised_even[5:0];
    assign search_trim_odd  = lowered_odd[6] ? 6'd0  : lowered_odd[5:0];

    // codes to the lane
    assign pi_code   = override_enable ? override_pi_code : trained_pi_code;
    assign trim_even = override_enable ? override_trim_even
                     : eye_shifted     ? search_trim_even
                                       : trained_trim_even;
    assign trim_odd  = override_enable ? override_trim_odd
                     : eye_shifted     ? search_trim_odd
                                       : trained_trim_odd;

endmodule
