// Real-number model of the integrator, the reference divider and the zero-crossing detector.
// v is the integrator's differential output. Between control edges it follows the exact
// solution of dv/dt = drive - pole * v, where pole is the finite OTA gain's share across the
// input resistors, so nothing steps on a time grid. The detector's flip is scheduled at the
// computed crossing plus its delay, and a slope change before the crossing cancels it.

`timescale 1ns / 1ps

module tidslope_model #(
    parameter real CONVERSION_GAIN = 1.25,   // integrate slope per volt of input, over the coarse slope (1/V)
    parameter real COARSE_SLOPE_P = 50e3,    // V/s of v(outp)-v(outn) with rp and tp on
    parameter real COARSE_SLOPE_N = 50e3,    // V/s, magnitude, with rn and tn on
    parameter real RATIO_P = 0.03125,        // fine over coarse slope, p direction
    parameter real RATIO_N = 0.03125,
    parameter real OTA_GAIN = 3000.0,        // V/V
    parameter real LEAK_SLOPE = 0.0,         // V/s on the differential output from summing-node leakage, signed
    parameter real TD_COARSE = 10e-9,        // detector delay on the coarse slope (s)
    parameter real TD_FINE = 40e-9,          // detector delay on the fine slope (s)
    parameter real OFFSET = 0.0              // detector offset referred to v(outp)-v(outn) (V)
) (
    input  logic clr, azs, azg, integ, rp, rn, rz, tp, tn, tz,
    input  real  vin,                        // differential input (V)
    output logic zcd
);

    // The conversion gain is taken against the mean of the two coarse slopes.
    localparam real COARSE_SLOPE = 0.5 * (COARSE_SLOPE_P + COARSE_SLOPE_N);
    localparam real INPUT_SLOPE = CONVERSION_GAIN * COARSE_SLOPE;
    localparam real POLE = INPUT_SLOPE / OTA_GAIN;

    // integrator state since the last edge
    real    v_start;
    real    t_start;
    real    drive;
    logic   hold;
    logic   coarse;

    // detector
    logic   above;
    integer generation;
    integer crossing;

    real    now;
    real    v_now;
    real    slope;
    real    distance;
    real    reach;
    real    wait_s;

    initial begin
        v_start = 0.0;
        t_start = 0.0;
        drive = 0.0;
        hold = 1'b1;
        coarse = 1'b0;
        above = 1'b0;
        generation = 0;
        crossing = -1;
        zcd = 1'b0;
    end

    // integral of exp(-POLE t) from 0 to elapsed
    function real settled(input real elapsed);
        if (POLE * elapsed < 1e-6)
            settled = elapsed * (1.0 - 0.5 * POLE * elapsed);
        else
            settled = (1.0 - $exp(-POLE * elapsed)) / POLE;
    endfunction

    function real level(input real t);
        if (hold)
            level = 0.0;
        else
            level = v_start + (drive - POLE * v_start) * settled(t - t_start);
    endfunction

    function real delay_ns(input logic on_coarse);
        delay_ns = (on_coarse ? TD_COARSE : TD_FINE) * 1e9;
    endfunction

    // Every call moves the generation on, so a crossing scheduled from an older slope is
    // ignored when it matures. The token's value is captured when the assignment is made.
    task schedule_crossing;
        generation = generation + 1;
        if (!hold) begin
            slope = drive - POLE * v_start;
            distance = OFFSET - v_start;
            if (above ? (slope < 0.0 && distance <= 0.0) : (slope > 0.0 && distance >= 0.0)) begin
                reach = POLE * distance / slope;
                if (reach < 1.0) begin
                    if (reach < 1e-9)
                        wait_s = distance / slope * (1.0 + 0.5 * reach);
                    else
                        wait_s = -$ln(1.0 - reach) / POLE;
                    crossing <= #(wait_s * 1e9) generation;
                end
            end
        end
    endtask

    // control edges
    always @(clr, azs, azg, integ, rp, rn, tp, tn, vin) begin
        now = $realtime * 1e-9;
        v_now = level(now);

        // a crossing due in this time step whose token has not been seen yet
        if (above ? v_now < OFFSET : v_now > OFFSET) begin
            above = !above;
            zcd <= #(delay_ns(coarse)) above;
        end

        hold = (clr !== 1'b0) || (azs !== 1'b0) || (azg !== 1'b0);
        coarse = (rp === 1'b1) || (rn === 1'b1);
        drive = LEAK_SLOPE;
        if (integ === 1'b1)
            drive = drive + INPUT_SLOPE * vin;
        if (rp === 1'b1)
            drive = drive + COARSE_SLOPE_P * (1.0 - RATIO_P);
        if (tp === 1'b1)
            drive = drive + COARSE_SLOPE_P * RATIO_P;
        if (rn === 1'b1)
            drive = drive - COARSE_SLOPE_N * (1.0 - RATIO_N);
        if (tn === 1'b1)
            drive = drive - COARSE_SLOPE_N * RATIO_N;

        v_start = hold ? 0.0 : v_now;
        t_start = now;

        // clear and auto-zero jump v to zero
        if (above ? v_start < OFFSET : v_start > OFFSET) begin
            above = !above;
            zcd <= #(delay_ns(1'b0)) above;
        end

        schedule_crossing();
    end

    // crossings
    always @(crossing) begin
        if (crossing == generation) begin
            v_start = OFFSET;
            t_start = $realtime * 1e-9;
            above = !above;
            zcd <= #(delay_ns(coarse)) above;
            generation = generation + 1;
        end
    end

endmodule
