// Ramp testbench: the state machine around the model, one conversion per input step.

`timescale 1ns / 1ps

module ramp_tb #(
    parameter real CONVERSION_GAIN = 1.25,
    parameter real COARSE_SLOPE_P = 50e3,
    parameter real COARSE_SLOPE_N = 50e3,
    parameter real RATIO_P = 0.03125,
    parameter real RATIO_N = 0.03125,
    parameter real OTA_GAIN = 3000.0,
    parameter real LEAK_SLOPE = 0.0,
    parameter real TD_COARSE = 10e-9,
    parameter real TD_FINE = 40e-9,
    parameter real OFFSET = 0.0,
    parameter real CLOCK_HZ = 2e6,
    parameter real VIN_START = -0.85,
    parameter real VIN_STEP = 1e-4,
    parameter int  STEPS = 100,
    parameter int  TIMEOUT_CLOCKS = 200
);

    localparam real HALF_PERIOD_NS = 0.5e9 / CLOCK_HZ;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic zcd;
    logic clr, azs, azg, integ, ph1, ph2, rp, rn, rz, tp, tn, tz;
    logic [10:0] code;
    logic done, ovr;
    real vin = VIN_START;

    logic clk_late;

    tidslope_ctrl ctrl (
        .clk, .clk_line(clk), .clk_late, .clk_steer(clk_late), .rst_n, .start, .zcd,
        .clr, .azs, .azg, .integ, .ph1, .ph2,
        .rp, .rn, .rz, .tp, .tn, .tz,
        .code, .done, .ovr
    );

    tidslope_model #(
        .CONVERSION_GAIN(CONVERSION_GAIN),
        .COARSE_SLOPE_P(COARSE_SLOPE_P),
        .COARSE_SLOPE_N(COARSE_SLOPE_N),
        .RATIO_P(RATIO_P),
        .RATIO_N(RATIO_N),
        .OTA_GAIN(OTA_GAIN),
        .LEAK_SLOPE(LEAK_SLOPE),
        .TD_COARSE(TD_COARSE),
        .TD_FINE(TD_FINE),
        .OFFSET(OFFSET)
    ) analog (
        .clr, .azs, .azg, .integ, .rp, .rn, .rz, .tp, .tn, .tz,
        .vin, .zcd
    );

    always #(HALF_PERIOD_NS) clk = !clk;

    integer file;
    integer step = 0;
    integer idle = 0;

    initial begin
        file = $fopen("codes.txt", "w");
        if (file == 0)
            $fatal(1, "cannot open codes.txt");
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        start = 1'b1;
    end

    // one line a conversion, then the next input
    always @(negedge clk) begin
        idle = idle + 1;
        if (done) begin
            $fdisplay(file, "%0d %.9e %0d %0d", step, vin, $signed(code), ovr);
            idle = 0;
            step = step + 1;
            vin = VIN_START + step * VIN_STEP;
            if (step == STEPS) begin
                $fclose(file);
                $finish;
            end
        end
        if (idle > TIMEOUT_CLOCKS + 32) begin
            $fclose(file);
            $fatal(1, "no conversion ended within %0d clocks", TIMEOUT_CLOCKS);
        end
    end

endmodule
