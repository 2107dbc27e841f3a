// ----------------------------------------------------------------------------
// eye_search_test.sv  eye_search on scripted clean runs
// ----------------------------------------------------------------------------
`timescale 1ps / 1ps

module eye_search_test;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        checked;
    logic [4:0]  errors;
    logic        in_sync;
    logic [5:0]  pi_code;
    logic [15:0] window_errors;
    logic        counting;
    logic        shifted;
    logic        finished;
    logic        timeout;

    eye_search dut (.*);

    always #800 clk = ~clk;

    // scripted lane: every code either clean or failing with its own count a
    // word, with a map of its own for the second sweep at shifted trims
    logic [63:0] clean_nominal;
    logic [63:0] clean_shifted;
    logic [63:0] clean;
    logic [4:0]  failing [64];
    logic        shifted_seen;

    assign clean   = shifted ? clean_shifted : clean_nominal;
    assign checked = 1'b1;
    assign errors  = clean[pi_code] ? 5'd0 : failing[pi_code];
    assign in_sync = clean[pi_code];

    always @(posedge clk) if (shifted) shifted_seen <= 1'b1;

    int cases    = 0;
    int failures = 0;

    function automatic logic [63:0] run(int first, int length);
        logic [63:0] map = '0;
        for (int i = 0; i < length; i++) map[(first + i) % 64] = 1'b1;
        return map;
    endfunction

    // a map and its twin 32 codes on, as the two halves of the interpolator give
    function automatic logic [63:0] twins(logic [63:0] map);
        return map | {map[31:0], map[63:32]};
    endfunction

    task automatic sweep(string name, logic [63:0] map, logic [63:0] map_shifted, int low_edge, int low_errors,
                         int high_edge, int high_errors, int expected, logic expect_timeout, logic expect_shifted);
        clean_nominal = map;
        clean_shifted = map_shifted;
        shifted_seen  = 1'b0;
        for (int code = 0; code < 64; code++) failing[code] = 5'd10;
        if (low_edge >= 0)  failing[low_edge]  = 5'(low_errors);
        if (high_edge >= 0) failing[high_edge] = 5'(high_errors);

        @(posedge clk) start <= 1'b1;
        @(posedge clk) start <= 1'b0;
        @(posedge clk);
        wait (finished);
        @(posedge clk);

        cases++;
        if (timeout !== expect_timeout || (!expect_timeout && pi_code !== 6'(expected))
            || shifted_seen !== expect_shifted || shifted !== 1'b0) begin
            failures++;
            $display("case eye_search_%-19s FAIL code %0d timeout %0d second sweep %0d, expected code %0d timeout %0d second sweep %0d",
                     name, pi_code, timeout, shifted_seen, expected, expect_timeout, expect_shifted);
        end else begin
            $display("case eye_search_%-19s pass code %0d timeout %0d second sweep %0d", name, pi_code, timeout,
                     shifted_seen);
        end
    endtask

    initial begin
        clean_nominal = '0;
        clean_shifted = '0;
        shifted_seen  = 1'b0;
        for (int code = 0; code < 64; code++) failing[code] = 5'd10;
        repeat (4) @(posedge clk);
        rst_n <= 1'b1;

        // twin runs 50..9 and 18..41, the one met first from code 0 taken, centre 29.5
        // rounded toward the edge with fewer errors
        sweep("wrap_twin",           twins(run(50, 24)), '0, 17, 20, 42, 3,  30, 1'b0, 1'b0);
        // runs 10..19 and 42..51, centre 14.5, rounded toward the edge with fewer errors
        sweep("even_low_edge",       twins(run(10, 10)), '0, 9,  2,  20, 30, 14, 1'b0, 1'b0);
        sweep("even_high_edge",      twins(run(10, 10)), '0, 9,  30, 20, 2,  15, 1'b0, 1'b0);
        // odd runs 20..26 beside shorter ones 5..7
        sweep("odd_run",             twins(run(20, 7) | run(5, 3)), '0, -1, 0, -1, 0, 23, 1'b0, 1'b0);
        // equal runs: the first found from code 0, equal edges round down
        sweep("equal_runs",          twins(run(5, 10) | run(20, 10)), '0, -1, 0, -1, 0, 9, 1'b0, 1'b0);
        // one crossing (codes 5..7) seen, its twin 37..39 missed: run 8..36, centre 22
        sweep("crossing_missed",     ~run(5, 3), '0, -1, 0, -1, 0, 22, 1'b0, 1'b0);
        // every code clean: the second sweep finds odd runs 12..28 and 44..60
        sweep("second_sweep",        '1, twins(run(12, 17)), -1, 0, -1, 0, 20, 1'b0, 1'b1);
        sweep("second_sweep_closed", '1, '0, -1, 0, -1, 0, 32, 1'b0, 1'b1);
        sweep("all_clean",           '1, '1, -1, 0, -1, 0, 32, 1'b0, 1'b1);
        sweep("none_clean",          '0, '0, -1, 0, -1, 0, 0,  1'b1, 1'b0);

        $display("eye_search_cases = %0d", cases);
        $display("eye_search_failures = %0d", failures);
        $finish;
    end

endmodule
