// Routed state machine converting a fixed input back to back around the model, for its switching activity

`timescale 1ns / 1ps

module tidslope_activity_tb;

    localparam real VIN = 0.5;
    localparam int SKIPPED = 1;
    localparam int CONVERSIONS = 10;
    localparam int LONGEST = 104;
    localparam int WARMUP_CLOCKS = 40;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    real vin = VIN;
    logic zcd;
    logic clr, azs, azg, integ, ph1, ph2, rp, rn, rz, tp, tn, tz;
    logic [10:0] code;
    logic done, ovr;

    logic clk_steer;

    // The cell models have no delay, so the delay line's output would rise in the same time
    // step as clk. The testbench gives clk_steer the delay instead and leaves clk_late open.
    always #250 clk = !clk;
    assign #5 clk_steer = clk;

    tidslope_ctrl dut (
        .clk, .clk_line(clk), .clk_late(), .clk_steer, .rst_n, .start, .zcd,
        .clr, .azs, .azg, .integ, .ph1, .ph2,
        .rp, .rn, .rz, .tp, .tn, .tz,
        .code, .done, .ovr
    );

    tidslope_model model (
        .clr, .azs, .azg, .integ, .rp, .rn, .rz, .tp, .tn, .tz,
        .vin, .zcd
    );

    initial begin
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        start = 1'b1;
    end

    // The window runs from one done edge to another, so it holds whole conversions only.
    int conversions = 0;
    int clocks = 0;
    realtime opened;

    always @(posedge clk) clocks <= clocks + 1;

    always @(posedge done) begin
        conversions = conversions + 1;
        if (conversions == SKIPPED) begin
            opened = $realtime;
            $dumpfile("activity.vcd");
            $dumpvars(0, dut);
        end
        if (conversions == SKIPPED + CONVERSIONS) begin
            $dumpflush;
            $display("code = %0d", $signed(code));
            $display("ovr = %0d", ovr);
            $display("conversions = %0d", CONVERSIONS);
            $display("window_ns = %0.1f", $realtime - opened);
            $finish;
        end
    end

    // stop a run that hangs, by clock count
    always @(posedge clk) begin
        if (clocks > WARMUP_CLOCKS + (SKIPPED + CONVERSIONS + 1) * LONGEST) begin
            $display("error: %0d done pulses in %0d clocks", conversions, clocks);
            $finish;
        end
    end

endmodule
