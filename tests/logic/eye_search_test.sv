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
    logic        finished;
    logic        timeout;

    eye_search dut (.*);

    always #800 clk = ~clk;

    // scripted lane: every code either clean or failing with its own count a word
    logic [63:0] clean;
    logic [4:0]  failing [64];

    assign checked = 1'b1;
    assign errors  = clean[pi_code] ? 5'd0 : failing[pi_code];
    assign in_sync = clean[pi_code];

    int cases    = 0;
    int failures = 0;

    function automatic logic [63:0] run(int first, int length);
        logic [63:0] map = '0;
        for (int i = 0; i < length; i++) map[(first + i) % 64] = 1'b1;
        return map;
    endfunction

    task automatic sweep(string name, logic [63:0] map, int low_edge, int low_errors, int high_edge,
                         int high_errors, int expected, logic expect_timeout);
        clean = map;
        for (int code = 0; code < 64; code++) failing[code] = 5'd10;
        if (low_edge >= 0)  failing[low_edge]  = 5'(low_errors);
        if (high_edge >= 0) failing[high_edge] = 5'(high_errors);

        @(posedge clk) start <= 1'b1;
        @(posedge clk) start <= 1'b0;
        @(posedge clk);
        wait (finished);
        @(posedge clk);

        cases++;
        if (timeout !== expect_timeout || (!expect_timeout && pi_code !== 6'(expected))) begin
            failures++;
            $display("case eye_search_%-18s FAIL code %0d timeout %0d, expected code %0d timeout %0d",
                     name, pi_code, timeout, expected, expect_timeout);
        end else begin
            $display("case eye_search_%-18s pass code %0d timeout %0d", name, pi_code, timeout);
        end
    endtask

    initial begin
        clean = '0;
        for (int code = 0; code < 64; code++) failing[code] = 5'd10;
        repeat (4) @(posedge clk);
        rst_n <= 1'b1;

        // run 50..9 across the wrap, centre 61.5, fewer errors at code 10
        sweep("wrap_even",     run(50, 24) | run(20, 21), 49, 20, 10, 3,  62, 1'b0);
        // run 10..19, centre 14.5, rounded toward the edge with fewer errors
        sweep("even_low_edge", run(10, 10),               9,  2,  20, 30, 14, 1'b0);
        sweep("even_high_edge", run(10, 10),              9,  30, 20, 2,  15, 1'b0);
        // odd run 30..36 beside a shorter one
        sweep("odd_run",       run(30, 7) | run(0, 3),    -1, 0,  -1, 0,  33, 1'b0);
        // equal runs: the first found from code 0, equal edges round down
        sweep("equal_runs",    run(5, 10) | run(40, 10),  -1, 0,  -1, 0,  9,  1'b0);
        sweep("all_clean",     '1,                        -1, 0,  -1, 0,  32, 1'b0);
        sweep("none_clean",    '0,                        -1, 0,  -1, 0,  0,  1'b1);

        $display("eye_search_cases = %0d", cases);
        $display("eye_search_failures = %0d", failures);
        $finish;
    end

endmodule
