`timescale 1ns / 1ps

// Phase sequencer of the readout. One counter steps through the CDS cycle and
// a registered decode turns the count into rst, clamp, sample and xfer, so the
// count runs one tick ahead of the outputs. The asynchronous reset clears the
// counter and holds the outputs in their tick-0 state, and the first clock
// edge after the release starts tick 0 of a full cycle.
module phase_sequencer #(
    parameter integer CYCLE        = 50,
    parameter integer SAMPLE_START = 6,
    parameter integer RST_END      = 8,
    parameter integer GUARD        = 5,
    parameter integer XFER_START   = 15,
    parameter integer SAMPLE_END   = 28
) (
    input  wire clk,
    input  wire arst_n,
    output reg  rst,
    output reg  clamp,
    output reg  sample,
    output reg  xfer
);

    localparam integer WIDTH = $clog2(CYCLE);

    // Tick numbers at the counter width
    localparam integer CLAMP_END_TICK = RST_END + GUARD;
    localparam integer LAST_TICK      = CYCLE - 1;
    localparam [WIDTH-1:0] LAST         = LAST_TICK[WIDTH-1:0];
    localparam [WIDTH-1:0] SAMPLE_RISE  = SAMPLE_START[WIDTH-1:0];
    localparam [WIDTH-1:0] SAMPLE_FALL  = SAMPLE_END[WIDTH-1:0];
    localparam [WIDTH-1:0] RST_FALL     = RST_END[WIDTH-1:0];
    localparam [WIDTH-1:0] CLAMP_FALL   = CLAMP_END_TICK[WIDTH-1:0];
    localparam [WIDTH-1:0] XFER_RISE    = XFER_START[WIDTH-1:0];

    reg [WIDTH-1:0] count;

    // Tick counter
    always @(posedge clk or negedge arst_n) begin
        if (!arst_n)
            count <= {WIDTH{1'b0}};
        else if (count == LAST)
            count <= {WIDTH{1'b0}};
        else
            count <= count + 1'b1;
    end

    // Registered decode
    always @(posedge clk or negedge arst_n) begin
        if (!arst_n) begin
            rst    <= 1'b1;
            clamp  <= 1'b1;
            sample <= 1'b0;
            xfer   <= 1'b0;
        end else begin
            rst    <= count < RST_FALL;
            clamp  <= count < CLAMP_FALL;
            sample <= count >= SAMPLE_RISE && count < SAMPLE_FALL;
            xfer   <= count >= XFER_RISE;
        end
    end

endmodule
