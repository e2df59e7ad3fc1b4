`timescale 1ns / 1ps

module ennor_ctrl #(
    parameter FAST_CYCLES = 3,
    parameter SETTLE_CYCLES = 4
) (
    input clk,
    input rst_n,
    input alive,
    input load,
    input [6:0] code_in,
    output reg fast,
    output reg [3:0] slope,
    output reg [2:0] curv,
    output reg ready
);

    localparam LONGEST = FAST_CYCLES > SETTLE_CYCLES ? FAST_CYCLES : SETTLE_CYCLES;
    localparam WIDTH = LONGEST > 1 ? $clog2(LONGEST) : 1;
    localparam [WIDTH-1:0] FAST_LAST = WIDTH'(FAST_CYCLES - 1);
    localparam [WIDTH-1:0] SETTLE_LAST = WIDTH'(SETTLE_CYCLES - 1);

    reg alive_meta, alive_sync, alive_last;
    reg load_meta, load_sync, load_last;
    reg [WIDTH-1:0] count;

    wire alive_fall = alive_last & ~alive_sync;
    wire load_rise = load_sync & ~load_last;
    wire settling = ~fast & ~ready;
    wire fast_done = alive_sync && count == FAST_LAST;
    wire settle_done = count == SETTLE_LAST;

    // synchronisers and edge flops
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            alive_meta <= 1'b0;
            alive_sync <= 1'b0;
            alive_last <= 1'b0;
            load_meta <= 1'b0;
            load_sync <= 1'b0;
            load_last <= 1'b0;
        end else begin
            alive_meta <= alive;
            alive_sync <= alive_meta;
            alive_last <= alive_sync;
            load_meta <= load;
            load_sync <= load_meta;
            load_last <= load_sync;
        end
    end

    // sequence
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fast <= 1'b1;
            ready <= 1'b0;
        end else if (alive_fall) begin
            fast <= 1'b1;
            ready <= 1'b0;
        end else if (fast) begin
            fast <= ~fast_done;
        end else if (load_rise) begin
            ready <= 1'b0;
        end else if (settling) begin
            ready <= settle_done;
        end
    end

    // codes
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            slope <= 4'd0;
            curv <= 3'd0;
        end else if (load_rise) begin
            slope <= code_in[6:3];
            curv <= code_in[2:0];
        end
    end

    // counter on the gated clock
    // the count returns to zero whenever it ends or is abandoned, so the gate can stay
    // closed in every steady state
    wire count_enable = (fast & alive_sync) | settling | (count != '0);
    wire count_clock;

    ennor_ctrl_clock_gate gate (
        .clk(clk),
        .enable(count_enable),
        .gated_clk(count_clock)
    );

    always @(posedge count_clock or negedge rst_n) begin
        if (!rst_n)
            count <= 0;
        else if (alive_fall)
            count <= 0;
        else if (fast)
            count <= fast_done || !alive_sync ? 0 : count + 1'b1;
        else if (load_rise || ready)
            count <= 0;
        else
            count <= settle_done ? 0 : count + 1'b1;
    end

endmodule
