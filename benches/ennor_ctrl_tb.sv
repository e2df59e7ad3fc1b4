`timescale 1ns / 1ps

module ennor_ctrl_tb;

    parameter FAST_CYCLES = 3;
    parameter SETTLE_CYCLES = 4;
    localparam CYCLES = 60000;
    localparam SEED = 20240607;
    localparam QUIET = 100;
    localparam real HALF_PERIOD = 15258.789;

    reg clk = 1'b0;
    reg rst_n = 1'b0;
    reg alive = 1'b0;
    reg load = 1'b0;
    reg [6:0] code_in = 7'd0;
    wire fast, ready;
    wire [3:0] slope;
    wire [2:0] curv;

    ennor_ctrl #(.FAST_CYCLES(FAST_CYCLES), .SETTLE_CYCLES(SETTLE_CYCLES)) dut (
        .clk(clk), .rst_n(rst_n), .alive(alive), .load(load), .code_in(code_in),
        .fast(fast), .slope(slope), .curv(curv), .ready(ready)
    );

    always #(HALF_PERIOD) clk = ~clk;

    // model state
    reg [3:0] alive_seen = 4'd0;
    reg [3:0] load_seen = 4'd0;
    integer alive_run = 0;
    integer since_start = 0;
    integer ready_run = 0;
    reg model_fast = 1'b1;
    reg model_ready = 1'b0;
    reg [3:0] model_slope = 4'd0;
    reg [2:0] model_curv = 3'd0;
    reg gate_idle = 1'b0;
    reg seen_alive, seen_alive_before, seen_load_rise, fast_before;

    integer cycle = 0;
    always @(posedge clk) cycle = cycle + 1;

    // stimulus
    // every input moves between 0.1 and 10 us after a falling clock edge, well clear of the
    // rising edge, so the model can take each input as the first synchroniser flop samples it
    localparam ALIVE = 0, LOAD = 1, RESET = 2;
    integer alive_seed = SEED;
    integer load_seed = SEED + 1;
    integer reset_seed = SEED + 2;
    reg [6:0] code_loaded = 7'd0;

    function integer pick(input integer stream, input integer low, input integer high);
        reg [31:0] value;
        begin
            case (stream)
                ALIVE: value = $random(alive_seed);
                LOAD: value = $random(load_seed);
                default: value = $random(reset_seed);
            endcase
            pick = low + value % (high - low + 1);
        end
    endfunction

    task automatic wait_cycles(input integer stream, input integer count);
        begin
            repeat (count) @(negedge clk);
            #(pick(stream, 100, 10000));
        end
    endtask

    function integer pick_span(input integer stream, input integer short_weight, input integer long_low,
                               input integer long_high);
        integer kind;
        begin
            kind = pick(stream, 0, 99);
            if (kind < short_weight)
                pick_span = pick(stream, 1, 2 * FAST_CYCLES);
            else if (kind < 70)
                pick_span = pick(stream, 2 * FAST_CYCLES, 60);
            else
                pick_span = pick(stream, long_low, long_high);
        end
    endfunction

    initial begin
        wait_cycles(RESET, 3);
        rst_n = 1'b1;
        forever begin
            wait_cycles(RESET, pick(RESET, 2000, 9000));
            rst_n = 1'b0;
            wait_cycles(RESET, pick(RESET, 1, 6));
            rst_n = 1'b1;
        end
    end

    initial begin
        wait_cycles(ALIVE, 5);
        forever begin
            alive = 1'b1;
            wait_cycles(ALIVE, pick_span(ALIVE, 20, 300, 3000));
            alive = 1'b0;
            wait_cycles(ALIVE, pick_span(ALIVE, 50, 200, 1000));
        end
    end

    // code_in moves only as load rises, and load stays low for 3 cycles or more, so every
    // code is held until it has been copied
    initial begin
        forever begin
            wait_cycles(LOAD, pick_span(LOAD, 30, 200, 3000) + 3);
            // aim one load in four at the settle count after fast falls
            if (pick(LOAD, 0, 3) == 0) begin
                @(negedge model_fast);
                wait_cycles(LOAD, pick(LOAD, 0, SETTLE_CYCLES - 3));
            end
            code_in = pick(LOAD, 0, 127);
            code_loaded = code_in;
            load = 1'b1;
            wait_cycles(LOAD, pick(LOAD, 1, 4));
            load = 1'b0;
        end
    end

    // scenario counts
    integer fast_ends = 0;
    integer late_falls = 0;
    integer late_loads = 0;
    integer fast_loads = 0;
    integer settle_loads = 0;
    integer resets = 0;

    // cycle model
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            alive_seen = 4'd0;
            load_seen = 4'd0;
            alive_run = 0;
            since_start = 0;
            ready_run = 0;
            model_fast = 1'b1;
            model_ready = 1'b0;
            model_slope = 4'd0;
            model_curv = 3'd0;
            gate_idle = 1'b0;
        end else begin
            alive_seen = {alive_seen[2:0], alive};
            load_seen = {load_seen[2:0], load};
            seen_alive = alive_seen[2];
            seen_alive_before = alive_seen[3];
            seen_load_rise = load_seen[2] & ~load_seen[3];

            // coverage
            if (seen_alive_before && !seen_alive && ready_run >= QUIET)
                late_falls = late_falls + 1;
            if (seen_load_rise && ready_run >= QUIET && seen_alive)
                late_loads = late_loads + 1;
            if (seen_load_rise && model_fast)
                fast_loads = fast_loads + 1;
            if (seen_load_rise && !model_fast && !model_ready)
                settle_loads = settle_loads + 1;

            // fast while alive has not been high for FAST_CYCLES cycles in a row
            fast_before = model_fast;
            alive_run = seen_alive ? (alive_run < 1000000 ? alive_run + 1 : alive_run) : 0;
            model_fast = alive_run < FAST_CYCLES;
            if (fast_before && !model_fast)
                fast_ends = fast_ends + 1;

            // ready SETTLE_CYCLES cycles after the later of the fall of fast and the last load
            if ((fast_before && !model_fast) || seen_load_rise)
                since_start = 0;
            else if (since_start < 1000000)
                since_start = since_start + 1;
            model_ready = !model_fast && since_start >= SETTLE_CYCLES;
            ready_run = model_ready ? ready_run + 1 : 0;

            if (seen_load_rise) begin
                model_slope = code_loaded[6:3];
                model_curv = code_loaded[2:0];
            end

            // no count runs at the next edge
            gate_idle = model_ready || (model_fast && !alive_seen[1] && !alive_seen[2]);
        end
    end

    always @(negedge rst_n) resets = resets + 1;

    // checks
    integer checks = 0;
    integer failures = 0;
    integer gated_edges = 0;
    integer idle_edges = 0;

    task check(input integer got, input integer expected, input [8*8-1:0] name);
        begin
            checks = checks + 1;
            if (got !== expected) begin
                failures = failures + 1;
                if (failures <= 20)
                    $display("mismatch in cycle %0d: %0s is %0d, model %0d", cycle, name, got, expected);
            end
        end
    endtask

    always @(posedge dut.count_clock) gated_edges = gated_edges + 1;

    reg gate_idle_before = 1'b0;
    integer gated_before = 0;

    always @(negedge clk) begin
        check(fast, model_fast, "fast");
        check(slope, model_slope, "slope");
        check(curv, model_curv, "curv");
        check(ready, model_ready, "ready");
        if (gate_idle_before && rst_n) begin
            idle_edges = idle_edges + 1;
            check(gated_edges - gated_before, 0, "gate");
        end
        gate_idle_before = gate_idle;
        gated_before = gated_edges;
    end

    task require_seen(input integer count, input [8*24-1:0] name);
        if (count == 0) begin
            failures = failures + 1;
            $display("not covered: %0s", name);
        end
    endtask

    initial begin
        wait (cycle == CYCLES);
        @(negedge clk);
        $display("cover: %0d fast ends, %0d late alive falls, %0d late loads, %0d loads in fast, %0d loads in settling, %0d resets",
                 fast_ends, late_falls, late_loads, fast_loads, settle_loads, resets);
        $display("gated clock: %0d edges of %0d, closed check on %0d edges", gated_edges, cycle, idle_edges);
        require_seen(fast_ends, "fast ends");
        require_seen(late_falls, "late alive falls");
        require_seen(late_loads, "late loads");
        require_seen(fast_loads, "loads in fast");
        require_seen(settle_loads, "loads in settling");
        require_seen(resets - 1, "resets");
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
