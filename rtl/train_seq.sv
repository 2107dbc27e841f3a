// ----------------------------------------------------------------------------
// train_seq.sv  lane training sequencer with cycle limits
// ----------------------------------------------------------------------------

module train_seq #(
    parameter int RESET_CYCLES  = 4,     // flushes the gearbox, FIFO and checker
    parameter int SETTLE_CYCLES = 32,    // 51 ns of tx_idle, eight 6.3 ns reference time constants at ss
    parameter int RESET_LIMIT   = 16,
    parameter int SETTLE_LIMIT  = 64,
    parameter int OFFSET_LIMIT  = 512,   // search takes 177
    parameter int EYE_LIMIT     = 7168   // search takes 3268, 6533 with a second sweep, 98 more for an even run
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       enable,
    input  logic       offset_finished,
    input  logic       offset_failed,
    input  logic       eye_finished,
    input  logic       eye_failed,
    output logic [3:0] state,
    output logic       unit_clear,
    output logic       offset_start,
    output logic       eye_start,
    output logic       tx_idle,
    output logic       done,
    output logic       offset_timeout,
    output logic       window_timeout,
    output logic       other_timeout
);

    localparam logic [3:0] IDLE   = 4'd0;
    localparam logic [3:0] RESET  = 4'd1;
    localparam logic [3:0] SETTLE = 4'd2;
    localparam logic [3:0] OFFSET = 4'd3;
    localparam logic [3:0] EYE    = 4'd4;
    localparam logic [3:0] DONE   = 4'd5;
    localparam logic [3:0] FAIL   = 4'd6;

    logic [12:0] cycles;
    logic        offset_missed;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            state          <= IDLE;
            cycles         <= '0;
            offset_start   <= 1'b0;
            eye_start      <= 1'b0;
            offset_timeout <= 1'b0;
            window_timeout <= 1'b0;
            other_timeout  <= 1'b0;
            offset_missed  <= 1'b0;
        end else begin
            offset_start <= 1'b0;
            eye_start    <= 1'b0;
            cycles       <= cycles + 13'd1;

            if (start) begin
                state          <= enable ? RESET : IDLE;
                cycles         <= '0;
                offset_timeout <= 1'b0;
                window_timeout <= 1'b0;
                other_timeout  <= 1'b0;
                offset_missed  <= 1'b0;
            end else begin
                case (state)
                    RESET: begin
                        if (cycles == 13'(RESET_LIMIT)) begin
                            other_timeout <= 1'b1;
                            state         <= FAIL;
                        end else if (cycles == 13'(RESET_CYCLES - 1)) begin
                            state  <= SETTLE;
                            cycles <= '0;
                        end
                    end

                    SETTLE: begin
                        if (cycles == 13'(SETTLE_LIMIT)) begin
                            other_timeout <= 1'b1;
                            state         <= FAIL;
                        end else if (cycles == 13'(SETTLE_CYCLES - 1)) begin
                            state        <= OFFSET;
                            cycles       <= '0;
                            offset_start <= 1'b1;
                        end
                    end

                    // A trim left at a rail still lets the eye search run, so a dead
                    // lane also ends with window_timeout. Both flags rise together
                    // when the lane stops.
                    OFFSET: begin
                        if (cycles == 13'(OFFSET_LIMIT)) begin
                            offset_timeout <= 1'b1;
                            state          <= FAIL;
                        end else if (offset_finished) begin
                            offset_missed <= offset_failed;
                            state         <= EYE;
                            cycles        <= '0;
                            eye_start     <= 1'b1;
                        end
                    end

                    EYE: begin
                        if (cycles == 13'(EYE_LIMIT) || (eye_finished && eye_failed)) begin
                            window_timeout <= 1'b1;
                            offset_timeout <= offset_missed;
                            state          <= FAIL;
                        end else if (eye_finished) begin
                            offset_timeout <= offset_missed;
                            state          <= offset_missed ? FAIL : DONE;
                        end
                    end

                    default: cycles <= '0;
                endcase
            end
        end
    end

    assign unit_clear = state == RESET || state == IDLE;
    assign tx_idle    = state == SETTLE || state == OFFSET;
    assign done       = state == DONE;

endmodule
