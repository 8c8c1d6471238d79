// Self-checking testbench of the state machine around the real-number model

`timescale 1ns / 1ps

module tidslope_ctrl_tb;

    // model settings: nominal slopes, ideal ratio, no leakage or offset
    localparam real GAIN = 1.25;
    localparam real SLOPE = 50e3;
    localparam real RATIO = 0.03125;
    localparam real TD_COARSE = 10e-9;
    localparam real TD_FINE = 40e-9;
    // the delay line's delay in the RTL
    localparam real STEER_DELAY = 5e-9;
    // A gain of 1e6 leaves a settling error under 0.001 LSB at full scale and keeps the
    // model's exponential well conditioned, where 1e12 would cancel away its last digits.
    localparam real OTA_GAIN = 1e6;
    localparam int NEG_SHIFT = 1;

    localparam real PERIOD = 500e-9;
    localparam real LSB = 1.0 / (1024.0 * GAIN);
    localparam int LONGEST = 104;
    localparam int WARMUP_EDGES = 34;
    localparam int CLEAR_CLOCKS = 16;
    localparam int TIE_CLOCKS = 2;

    // random set
    localparam int RANDOM_CASES = 300;
    localparam int RANDOM_RUN = 20;
    localparam real RANDOM_SPAN = 1040.0;
    localparam real TIE_MARGIN = 0.05;
    integer seed = 20261;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    real vin = 0.0;
    logic zcd;
    logic model_zcd;
    logic clr, azs, azg, integ, ph1, ph2, rp, rn, rz, tp, tn, tz;
    logic [10:0] code;
    logic done, ovr;

    logic clk_late;

    always #250 clk = !clk;

    tidslope_ctrl #(.NEG_SHIFT(NEG_SHIFT), .STEER_DELAY_NS(STEER_DELAY * 1e9)) dut (
        .clk, .clk_line(clk), .clk_late, .clk_steer(clk_late), .rst_n, .start, .zcd,
        .clr, .azs, .azg, .integ, .ph1, .ph2,
        .rp, .rn, .rz, .tp, .tn, .tz,
        .code, .done, .ovr
    );

    tidslope_model #(
        .CONVERSION_GAIN(GAIN),
        .COARSE_SLOPE_P(SLOPE),
        .COARSE_SLOPE_N(SLOPE),
        .RATIO_P(RATIO),
        .RATIO_N(RATIO),
        .OTA_GAIN(OTA_GAIN),
        .LEAK_SLOPE(0.0),
        .TD_COARSE(TD_COARSE),
        .TD_FINE(TD_FINE),
        .OFFSET(0.0)
    ) model (
        .clr, .azs, .azg, .integ, .rp, .rn, .rz, .tp, .tn, .tz,
        .vin, .zcd(model_zcd)
    );

    // A stuck detector is the model's output held at one level.
    typedef enum {FREE, STUCK_AFTER_FLIP, STUCK_LOW, STUCK_HIGH} detector_t;
    logic stuck = 1'b0;
    logic stuck_level = 1'b0;

    assign zcd = stuck ? stuck_level : model_zcd;

    int failures = 0;
    int cases = 0;
    int cycle = 0;

    always @(posedge clk) cycle <= cycle + 1;

    // Expected result of one conversion. The state machine samples zcd at every rising edge
    // and the steering lines follow on clk_steer, so a ramp runs from STEER_DELAY after one
    // edge to STEER_DELAY after the first edge that sees the detector's flip, and the delay
    // adds to the detector's. Between control edges dv/dt = s - k v, with k from the
    // finite OTA gain, so the time from u to zero against a slope s is ln(1 + u k / s) / k.
    // At these settings the magnitude comes out as floor(|x| - td_f/T) for x in LSB, and the
    // coarse delay drops out. margin is the distance in LSB from the nearest input that puts
    // a flip on a clock edge, where the expected code would be a tie.
    function automatic real time_to_zero(input real u, input real s, input real k);
        time_to_zero = $ln(1.0 + u * k / s) / k;
    endfunction

    function automatic real distance_to_edge(input real t);
        real clocks;
        clocks = t / PERIOD;
        distance_to_edge = clocks - $floor(clocks);
        if (distance_to_edge > 0.5)
            distance_to_edge = 1.0 - distance_to_edge;
    endfunction

    task automatic predict(input real x, input detector_t detector, output int expected_code,
                           output bit expected_ovr, output int expected_clocks, output real margin);
        real k, v, u, flip, overshoot, t_edge;
        int coarse, fine, magnitude;
        bit positive, coarse_over, fine_over;

        k = GAIN * SLOPE / OTA_GAIN;

        // integrate for 32 clocks from zero
        v = OTA_GAIN * x * LSB * (1.0 - $exp(-k * 32.0 * PERIOD));
        positive = v > 0.0;
        u = positive ? v : -v;
        margin = u / (SLOPE * PERIOD / 32.0);

        // coarse ramp, counted up to the 33rd edge
        flip = time_to_zero(u, SLOPE, k) + TD_COARSE + STEER_DELAY;
        coarse = $rtoi($floor(flip / PERIOD)) + 1;
        if (32.0 * distance_to_edge(flip) < margin)
            margin = 32.0 * distance_to_edge(flip);
        coarse_over = coarse > 33;
        fine_over = 1'b0;

        // A detector stuck from the start gives its level as the sign and never flips.
        if (detector == STUCK_LOW || detector == STUCK_HIGH) begin
            positive = (detector == STUCK_HIGH);
            coarse_over = 1'b1;
        end

        // fine ramp back from the overshoot at the coarse stop edge
        if (coarse_over) begin
            coarse = 33;
            fine = 0;
        end else if (detector == STUCK_AFTER_FLIP) begin
            fine = 36;
            fine_over = 1'b1;
        end else begin
            t_edge = coarse * PERIOD;
            overshoot = SLOPE / k - (u + SLOPE / k) * $exp(-k * t_edge);
            flip = time_to_zero(overshoot, RATIO * SLOPE, k) + TD_FINE + STEER_DELAY;
            fine = $rtoi($floor(flip / PERIOD)) + 1;
            if (fine > 36) begin
                fine = 36;
                fine_over = 1'b1;
            end
            if (distance_to_edge(flip) < margin)
                margin = distance_to_edge(flip);
        end

        magnitude = 32 * coarse - fine;
        expected_ovr = coarse_over || fine_over || (magnitude > 1023);
        if (positive)
            expected_code = expected_ovr ? 1023 : magnitude;
        else if (expected_ovr)
            expected_code = -1024;
        else
            expected_code = -magnitude - NEG_SHIFT;
        if (expected_code < -1024)
            expected_code = -1024;

        // start edge to done edge: two clocks of auto-zero, 32 of Integrate, the ramps, one to decide
        expected_clocks = 2 + 32 + coarse + fine + 1;
    endtask

    // conversions awaiting their done pulse
    localparam int DEPTH = 64;
    string pending_label[0:DEPTH-1];
    real pending_x[0:DEPTH-1];
    int pending_start[0:DEPTH-1];
    detector_t pending_detector[0:DEPTH-1];
    int head = 0;
    int tail = 0;

    task automatic expect_conversion(input string label, input real x, input int start_edge,
                                     input detector_t detector = FREE);
        pending_label[tail % DEPTH] = label;
        pending_x[tail % DEPTH] = x;
        pending_start[tail % DEPTH] = start_edge;
        pending_detector[tail % DEPTH] = detector;
        tail = tail + 1;
    endtask

    // done pulses
    int done_pulses = 0;
    int pulse_edge;
    int pulse_width = 0;
    logic [10:0] pulse_code;
    logic pulse_ovr;
    logic done_last = 1'b0;

    // switch configurations as {clr, azs, azg, integ}
    localparam logic [3:0] CLEARED = 4'b1110;
    localparam logic [3:0] ZEROING = 4'b0110;
    localparam logic [3:0] RESTING = 4'b0010;
    logic [3:0] switches;
    int edges_after_release = 0;
    int idle_clocks = 0;
    // A conversion that a reset will cut short has no entry in the queue, so the switch
    // checks stand aside from its start edge to the reset.
    bit aborted_run = 1'b0;

    task automatic judge();
        int expected_code, expected_clocks, clocks, got;
        bit expected_ovr;
        real margin, x;
        string label;
        detector_t detector;

        if (head == tail) begin
            failures = failures + 1;
            $display("fail: done pulse at clock %0d with no conversion running, code %0d ovr %b",
                     pulse_edge, $signed(pulse_code), pulse_ovr);
            return;
        end
        label = pending_label[head % DEPTH];
        x = pending_x[head % DEPTH];
        clocks = pulse_edge - pending_start[head % DEPTH];
        detector = pending_detector[head % DEPTH];
        head = head + 1;
        cases = cases + 1;

        predict(x, detector, expected_code, expected_ovr, expected_clocks, margin);
        got = $signed(pulse_code);
        if (got != expected_code || pulse_ovr !== expected_ovr || clocks != expected_clocks
                || clocks > LONGEST || pulse_width != 1) begin
            failures = failures + 1;
            $display("fail: %s, %0.4f LSB (%0.6f V): code %0d ovr %b in %0d clocks, done %0d clocks high; expected code %0d ovr %b in %0d clocks",
                     label, x, x * LSB, got, pulse_ovr, clocks, pulse_width, expected_code,
                     expected_ovr, expected_clocks);
        end
    endtask

    task automatic check_switches(input string label, input logic [3:0] expected);
        if (switches !== expected) begin
            failures = failures + 1;
            $display("fail: %s at clock %0d: clr azs azg integ %b, expected %b",
                     label, cycle, switches, expected);
        end
    endtask

    always @(negedge clk) begin
        if (done === 1'b1) begin
            if (!done_last) begin
                done_pulses = done_pulses + 1;
                pulse_edge = cycle;
                pulse_code = code;
                pulse_ovr = ovr;
                pulse_width = 0;
            end
            pulse_width = pulse_width + 1;
        end else if (done_last) begin
            judge();
        end
        if (done !== 1'b0 && done !== 1'b1) begin
            failures = failures + 1;
            $display("fail: done unknown at clock %0d", cycle);
        end
        done_last = (done === 1'b1);

        if (head != tail && !done_last && cycle > pending_start[head % DEPTH] + LONGEST + 2) begin
            failures = failures + 1;
            cases = cases + 1;
            $display("fail: %s, %0.4f LSB: no done pulse within %0d clocks of the start edge",
                     pending_label[head % DEPTH], pending_x[head % DEPTH], LONGEST + 2);
            head = head + 1;
        end

        // Cint cleared in the done clock and after a reset, then the summing nodes tied to vcm
        // for the first idle clocks and resting on the input resistors after them
        switches = {clr, azs, azg, integ};
        if (rst_n === 1'b1 && !aborted_run) begin
            if (done === 1'b1) begin
                check_switches("done clock", CLEARED);
                idle_clocks = 0;
            end else if (edges_after_release < CLEAR_CLOCKS) begin
                check_switches("clear after reset", CLEARED);
                idle_clocks = 0;
            end else if (head == tail || cycle < pending_start[head % DEPTH]) begin
                idle_clocks = idle_clocks + 1;
                check_switches("idle", idle_clocks <= TIE_CLOCKS ? ZEROING : RESTING);
            end else if (cycle == pending_start[head % DEPTH]) begin
                check_switches("auto-zero edge", ZEROING);
            end
        end
    end

    always @(posedge clk)
        edges_after_release <= (rst_n === 1'b1) ? edges_after_release + 1 : 0;

    // Stimulus changes half a clock away from the rising edge, after the monitor's sample.
    task automatic settle();
        @(negedge clk);
        #1;
    endtask

    task automatic idle(input int clocks);
        repeat (clocks) settle();
    endtask

    task automatic wait_done();
        int earlier, waited;
        earlier = done_pulses;
        waited = 0;
        while (done_pulses == earlier && waited < LONGEST + 8) begin
            settle();
            waited = waited + 1;
        end
    endtask

    task automatic pulse_start(input string label, input real x);
        vin = x * LSB;
        start = 1'b1;
        expect_conversion(label, x, cycle + 1);
        settle();
        start = 1'b0;
    endtask

    task automatic single(input string label, input real x);
        pulse_start(label, x);
        wait_done();
        idle(3);
    endtask

    // Conversions back to back with start held high. Each input is applied in the done clock,
    // ahead of the next auto-zero.
    task automatic held(input string label, input real inputs[], input int count);
        vin = inputs[0] * LSB;
        start = 1'b1;
        expect_conversion(label, inputs[0], cycle + 1);
        for (int i = 1; i <= count; i++) begin
            wait_done();
            if (i < count) begin
                vin = inputs[i] * LSB;
                expect_conversion(label, inputs[i], pulse_edge + 1);
            end else begin
                start = 1'b0;
            end
        end
        idle(3);
    endtask

    // Resets in mid-conversion. The aborted conversion must give no done pulse, and the next
    // start edge comes 34 edges after the release (16 clear clocks and 17 idle clocks).
    task automatic abort();
        rst_n = 1'b0;
        aborted_run = 1'b0;
        idle(2);
        rst_n = 1'b1;
    endtask

    task automatic check_abort(input string label, input int pulses_before);
        cases = cases + 1;
        if (done_pulses != pulses_before) begin
            failures = failures + 1;
            $display("fail: %s: %0d done pulses between the reset and the next start edge",
                     label, done_pulses - pulses_before);
        end
    endtask

    task automatic reset_in_integrate();
        int earlier, release_edge;
        earlier = done_pulses;
        vin = 300.5 * LSB;
        start = 1'b1;
        aborted_run = 1'b1;
        settle();
        start = 1'b0;
        while (integ !== 1'b1)
            settle();
        idle(10);
        abort();

        release_edge = cycle;
        vin = -200.5 * LSB;
        start = 1'b1;
        expect_conversion("first after a reset in Integrate", -200.5, release_edge + WARMUP_EDGES);
        while (cycle < release_edge + WARMUP_EDGES)
            settle();
        check_abort("reset in Integrate", earlier);
        start = 1'b0;
        wait_done();
        idle(3);
    endtask

    task automatic reset_in_coarse();
        int earlier;
        earlier = done_pulses;
        vin = -700.5 * LSB;
        start = 1'b1;
        aborted_run = 1'b1;
        settle();
        start = 1'b0;
        while (rz !== 1'b0)
            settle();
        idle(5);
        abort();

        idle(40);
        check_abort("reset in the coarse ramp", earlier);
        single("first after a reset in the coarse ramp", 700.5);
    endtask

    task automatic reset_in_fine();
        int earlier, release_edge;
        earlier = done_pulses;
        vin = 500.5 * LSB;
        start = 1'b1;
        aborted_run = 1'b1;
        settle();
        start = 1'b0;
        while (!(rz === 1'b1 && tz === 1'b0))
            settle();
        idle(3);
        abort();

        release_edge = cycle;
        vin = 500.5 * LSB;
        start = 1'b1;
        expect_conversion("first after a reset in the fine ramp", 500.5, release_edge + WARMUP_EDGES);
        while (cycle < release_edge + WARMUP_EDGES)
            settle();
        check_abort("reset in the fine ramp", earlier);
        start = 1'b0;
        wait_done();
        idle(3);
    endtask

    // The detector held at its level from the start edge, so neither ramp sees a flip
    task automatic stuck_from_start(input string label, input real x, input logic level);
        stuck_level = level;
        stuck = 1'b1;
        vin = x * LSB;
        start = 1'b1;
        if (level)
            expect_conversion(label, x, cycle + 1, STUCK_HIGH);
        else
            expect_conversion(label, x, cycle + 1, STUCK_LOW);
        settle();
        start = 1'b0;
        wait_done();
        stuck = 1'b0;
        idle(3);
    endtask

    // The detector held at the level it flips to in the coarse ramp, so the fine ramp runs out
    task automatic stuck_after_flip(input string label, input real x);
        vin = x * LSB;
        start = 1'b1;
        expect_conversion(label, x, cycle + 1, STUCK_AFTER_FLIP);
        settle();
        start = 1'b0;
        wait (integ === 1'b1);
        wait (integ === 1'b0);
        @(model_zcd);
        stuck_level = model_zcd;
        stuck = 1'b1;
        wait_done();
        stuck = 1'b0;
        idle(3);
    endtask

    function automatic real uniform();
        uniform = real'($unsigned($random(seed))) / 4294967296.0;
    endfunction

    // Inputs in LSB. The fold at zero leaves a band of td_f/T (0.08 LSB) where a positive
    // input reads -1 and a negative one 0, and +-0.04 LSB sits inside it.
    real zero_side[] = '{0.0, 0.04, -0.04, 0.5, -0.5, 1.5, -1.5};
    real range_end[] = '{1022.5, 1023.5, -1022.5, -1023.5};
    real over_range[] = '{1024.5, -1024.5, 1060.0, -1060.0, 1280.0, -1280.0};
    real unequal[] = '{800.5, -3.5, 0.5, -1023.5, 1060.0, -1060.0, 2.5, -640.5, 1023.5, -0.5};
    real random_run[];

    initial begin
        int expected_code, expected_clocks, drawn;
        bit expected_ovr;
        real margin, x;

        random_run = new[RANDOM_RUN];
        idle(3);
        rst_n = 1'b1;
        idle(WARMUP_EDGES + 4);

        foreach (zero_side[i])
            single("zero", zero_side[i]);
        foreach (range_end[i])
            single("range end", range_end[i]);
        foreach (over_range[i])
            single("over-range", over_range[i]);

        held("back to back", unequal, unequal.size());

        // a one-clock start in the done clock of the previous conversion
        pulse_start("before a start in the done clock", 130.5);
        wait_done();
        pulse_start("start in the done clock", -130.5);
        wait_done();
        idle(3);

        reset_in_integrate();
        reset_in_coarse();
        reset_in_fine();

        stuck_after_flip("stuck after the coarse flip", 500.5);
        stuck_after_flip("stuck after the coarse flip", -500.5);
        stuck_after_flip("stuck after the coarse flip", 3.5);
        stuck_after_flip("stuck after the coarse flip", -3.5);
        stuck_from_start("stuck low from the start", 300.5, 1'b0);
        stuck_from_start("stuck high from the start", -300.5, 1'b1);

        // Random inputs over the whole range and beyond, drawn at least TIE_MARGIN LSB away
        // from any input whose detector flip falls on a clock edge.
        drawn = 0;
        while (drawn < RANDOM_CASES) begin
            for (int i = 0; i < RANDOM_RUN; i++) begin
                do begin
                    x = RANDOM_SPAN * (2.0 * uniform() - 1.0);
                    predict(x, FREE, expected_code, expected_ovr, expected_clocks, margin);
                end while (margin < TIE_MARGIN);
                random_run[i] = x;
            end
            held("random", random_run, RANDOM_RUN);
            drawn = drawn + RANDOM_RUN;
            idle(1 + drawn % 7);
        end

        idle(LONGEST + 4);
        if (head != tail) begin
            failures = failures + (tail - head);
            $display("fail: %0d conversions left without a done pulse", tail - head);
        end
        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

    // Stop a run that hangs, by clock count. The figures are printed without the missing
    // cases, so the case count shows it.
    initial begin
        wait (cycle == 200000);
        $display("fail: the bench stopped at clock %0d", cycle);
        $display("failures = %0d", failures + 1);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule
