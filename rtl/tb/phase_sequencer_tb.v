`timescale 1ns / 1ps

// Stand-alone testbench of phase_sequencer, for Icarus

// Checks one sequencer against the phase table of its parameters. Levels are
// compared at every falling clock edge, and an output that changed since the
// previous falling edge is taken as an edge at the current tick.
module phase_sequencer_check #(
    parameter NAME                 = "table",
    parameter integer CYCLE        = 50,
    parameter integer SAMPLE_START = 6,
    parameter integer RST_END      = 8,
    parameter integer GUARD        = 5,
    parameter integer XFER_START   = 15,
    parameter integer SAMPLE_END   = 28
) (
    input wire        clk,
    input wire        arst_n,
    input wire        rst,
    input wire        clamp,
    input wire        sample,
    input wire        xfer,
    input wire [31:0] count
);

    localparam integer CLAMP_END = RST_END + GUARD;

    integer failures = 0;
    integer cycle = 0;
    integer cycles_since_reset = 0;
    integer cycles_checked = 0;
    integer tick = -1;
    reg     armed = 1'b0;
    reg     first_cycle = 1'b1;
    reg     [3:0] previous;

    integer rst_rise, rst_fall, clamp_rise, clamp_fall;
    integer sample_rise, sample_fall, xfer_rise, xfer_fall;

    // Reference tick, -1 in reset
    always @(posedge clk or negedge arst_n) begin
        if (!arst_n)
            tick <= -1;
        else if (tick == CYCLE - 1)
            tick <= 0;
        else
            tick <= tick + 1;
    end

    // Failure reports
    task check_level(input [8*8-1:0] label, input value, input expected);
        begin
            if (value !== expected) begin
                if (tick < 0)
                    $display("FAIL %0s in reset at %0t: %0s is %b, expected %b",
                             NAME, $time, label, value, expected);
                else
                    $display("FAIL %0s cycle %0d tick %0d: %0s is %b, expected %b",
                             NAME, cycle, tick, label, value, expected);
                failures = failures + 1;
            end
        end
    endtask

    task check_reset_state;
        begin
            check_level("rst", rst, 1'b1);
            check_level("clamp", clamp, 1'b1);
            check_level("sample", sample, 1'b0);
            check_level("xfer", xfer, 1'b0);
            if (count !== 0) begin
                $display("FAIL %0s in reset at %0t: counter is %0d, expected 0",
                         NAME, $time, count);
                failures = failures + 1;
            end
        end
    endtask

    // Edge bookkeeping
    task record_edge(input [8*14-1:0] label, inout integer seen);
        begin
            if (seen >= 0) begin
                $display("FAIL %0s cycle %0d: %0s twice, at ticks %0d and %0d",
                         NAME, cycle, label, seen, tick);
                failures = failures + 1;
            end
            seen = tick;
        end
    endtask

    task check_edge(input [8*14-1:0] label, input integer seen, input integer expected);
        begin
            if (seen != expected) begin
                if (expected < 0)
                    $display("FAIL %0s cycle %0d: %0s at tick %0d, none expected in the first cycle after reset",
                             NAME, cycle, label, seen);
                else if (seen < 0)
                    $display("FAIL %0s cycle %0d: %0s missing, expected at tick %0d",
                             NAME, cycle, label, expected);
                else
                    $display("FAIL %0s cycle %0d: %0s at tick %0d, expected at tick %0d",
                             NAME, cycle, label, seen, expected);
                failures = failures + 1;
            end
        end
    endtask

    task check_order(input [8*14-1:0] early, input integer early_tick,
                     input [8*14-1:0] late, input integer late_tick);
        begin
            if (early_tick >= 0 && late_tick >= 0 && early_tick >= late_tick) begin
                $display("FAIL %0s cycle %0d: phase order: %0s at tick %0d, not after %0s at tick %0d",
                         NAME, cycle, late, late_tick, early, early_tick);
                failures = failures + 1;
            end
        end
    endtask

    task check_guard(input [8*18-1:0] label, input integer from_tick,
                     input integer to_tick, input integer expected);
        begin
            if (from_tick >= 0 && to_tick >= 0 && to_tick - from_tick != expected) begin
                $display("FAIL %0s cycle %0d: guard %0s is %0d ticks, expected %0d",
                         NAME, cycle, label, to_tick - from_tick, expected);
                failures = failures + 1;
            end
        end
    endtask

    task start_cycle;
        begin
            cycle = cycle + 1;
            rst_rise = -1;
            rst_fall = -1;
            clamp_rise = -1;
            clamp_fall = -1;
            sample_rise = -1;
            sample_fall = -1;
            xfer_rise = -1;
            xfer_fall = -1;
        end
    endtask

    // A cycle that starts from reset has rst and clamp high and xfer low
    // already, so its tick-0 edges are absent.
    task close_cycle;
        integer tick_zero;
        begin
            tick_zero = first_cycle ? -1 : 0;
            check_edge("rst rises", rst_rise, tick_zero);
            check_edge("clamp rises", clamp_rise, tick_zero);
            check_edge("xfer falls", xfer_fall, tick_zero);
            check_edge("sample rises", sample_rise, SAMPLE_START);
            check_edge("rst falls", rst_fall, RST_END);
            check_edge("clamp falls", clamp_fall, CLAMP_END);
            check_edge("xfer rises", xfer_rise, XFER_START);
            check_edge("sample falls", sample_fall, SAMPLE_END);

            check_order("rst falls", rst_fall, "clamp falls", clamp_fall);
            check_order("clamp falls", clamp_fall, "xfer rises", xfer_rise);
            check_order("xfer rises", xfer_rise, "sample falls", sample_fall);

            check_guard("sample to rst", sample_rise, rst_fall, RST_END - SAMPLE_START);
            check_guard("rst to clamp", rst_fall, clamp_fall, GUARD);
            check_guard("clamp to xfer", clamp_fall, xfer_rise, XFER_START - CLAMP_END);
            check_guard("xfer to sample", xfer_rise, sample_fall, SAMPLE_END - XFER_START);

            first_cycle = 1'b0;
            cycles_since_reset = cycles_since_reset + 1;
            cycles_checked = cycles_checked + 1;
        end
    endtask

    // Right after an asynchronous reset, between clock edges. Nothing is
    // checked before the power-up reset.
    always @(negedge arst_n) begin
        armed = 1'b1;
        #1;
        check_reset_state;
    end

    // Levels and edges of one tick
    task check_tick;
        begin
            if (tick == 0)
                start_cycle;

            check_level("rst", rst, tick < RST_END);
            check_level("clamp", clamp, tick < CLAMP_END);
            check_level("sample", sample, tick >= SAMPLE_START && tick < SAMPLE_END);
            check_level("xfer", xfer, tick >= XFER_START);

            if (rst !== previous[3]) begin
                if (rst) record_edge("rst rises", rst_rise);
                else     record_edge("rst falls", rst_fall);
            end
            if (clamp !== previous[2]) begin
                if (clamp) record_edge("clamp rises", clamp_rise);
                else       record_edge("clamp falls", clamp_fall);
            end
            if (sample !== previous[1]) begin
                if (sample) begin
                    record_edge("sample rises", sample_rise);
                    if (clamp !== 1'b1) begin
                        $display("FAIL %0s cycle %0d: phase order: sample rises at tick %0d while clamp is low",
                                 NAME, cycle, tick);
                        failures = failures + 1;
                    end
                end else begin
                    record_edge("sample falls", sample_fall);
                end
            end
            if (xfer !== previous[0]) begin
                if (xfer) record_edge("xfer rises", xfer_rise);
                else      record_edge("xfer falls", xfer_fall);
            end

            if (tick == CYCLE - 1)
                close_cycle;
        end
    endtask

    always @(negedge clk) begin
        if (armed) begin
            if (!arst_n || tick < 0) begin
                check_reset_state;
                first_cycle = 1'b1;
                cycles_since_reset = 0;
            end else begin
                check_tick;
            end
        end
        previous = {rst, clamp, sample, xfer};
    end

endmodule

module phase_sequencer_tb;

    localparam integer PERIOD = 20;

    reg clk = 1'b0;
    reg arst_n = 1'b1;
    integer failures = 0;

    always #(PERIOD / 2) clk = ~clk;

    // Module defaults against the readout's table
    wire table_rst, table_clamp, table_sample, table_xfer;

    phase_sequencer table_dut (
        .clk(clk), .arst_n(arst_n),
        .rst(table_rst), .clamp(table_clamp), .sample(table_sample), .xfer(table_xfer)
    );

    phase_sequencer_check #(
        .NAME("table"), .CYCLE(50), .SAMPLE_START(6), .RST_END(8), .GUARD(5),
        .XFER_START(15), .SAMPLE_END(28)
    ) table_check (
        .clk(clk), .arst_n(arst_n),
        .rst(table_rst), .clamp(table_clamp), .sample(table_sample), .xfer(table_xfer),
        .count({26'd0, table_dut.count})
    );

    // A shorter cycle with a 3-tick guard
    wire short_rst, short_clamp, short_sample, short_xfer;

    phase_sequencer #(
        .CYCLE(40), .SAMPLE_START(4), .RST_END(7), .GUARD(3), .XFER_START(12), .SAMPLE_END(22)
    ) short_dut (
        .clk(clk), .arst_n(arst_n),
        .rst(short_rst), .clamp(short_clamp), .sample(short_sample), .xfer(short_xfer)
    );

    phase_sequencer_check #(
        .NAME("short"), .CYCLE(40), .SAMPLE_START(4), .RST_END(7), .GUARD(3),
        .XFER_START(12), .SAMPLE_END(22)
    ) short_check (
        .clk(clk), .arst_n(arst_n),
        .rst(short_rst), .clamp(short_clamp), .sample(short_sample), .xfer(short_xfer),
        .count({26'd0, short_dut.count})
    );

    task require_cycles(input integer least);
        begin
            if (table_check.cycles_since_reset < least) begin
                $display("FAIL table: %0d full cycles checked, expected at least %0d",
                         table_check.cycles_since_reset, least);
                failures = failures + 1;
            end
            if (short_check.cycles_since_reset < least) begin
                $display("FAIL short: %0d full cycles checked, expected at least %0d",
                         short_check.cycles_since_reset, least);
                failures = failures + 1;
            end
        end
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // Power-up reset, held over three clock edges
        #1 arst_n = 1'b0;
        repeat (3) @(posedge clk);

        // Released between edges, so the next rising edge starts tick 0
        @(negedge clk);
        #3 arst_n = 1'b1;
        repeat (224) @(posedge clk);
        require_cycles(3);

        // Reset in the middle of tick 23 of both sets
        #7 arst_n = 1'b0;
        repeat (3) @(posedge clk);
        @(negedge clk);
        #3 arst_n = 1'b1;
        repeat (110) @(posedge clk);
        @(negedge clk);
        require_cycles(2);

        failures = failures + table_check.failures + short_check.failures;
        $display("%0d full cycles checked on the table set, %0d on the short set",
                 table_check.cycles_checked, short_check.cycles_checked);
        if (failures == 0) begin
            $display("PASS");
            $finish(0);
        end
        $display("FAIL");
        $fatal(1, "%0d failures", failures);
    end

endmodule
