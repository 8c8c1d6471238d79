// tidslope conversion state machine.
// A conversion auto-zeroes the integrator for two clocks, integrates the input for 32,
// then ramps down with the coarse reference until the detector flips and back up with the
// fine reference until it flips back, giving the magnitude 32 Nc - Nf. The detector is
// sampled by zff alone. Each steering line is a flip-flop on clk_steer, which the top level
// takes from clk_late, the output of a delay line that it feeds with clk on clk_line. It
// loads the ramp decode of the registers the rising edge has just settled, so a ramp stops a
// few ns after the first edge that sees the flip.

`timescale 1ns / 1ps

module tidslope_ctrl #(
    parameter int NEG_SHIFT = 1,     // k, set from the detector's fine delay
    parameter int CLEAR_CLOCKS = 16, // clear clocks after reset
    parameter int WARMUP = 17,       // idle clocks after them before start is taken
    parameter int TIE_CLOCKS = 2,    // idle clocks with the summing nodes tied to vcm
    parameter real STEER_DELAY_NS = 5.0  // the delay line in simulation, about its typical delay
) (
    input  logic        clk,
    input  logic        clk_line,
    output logic        clk_late,
    input  logic        clk_steer,
    input  logic        rst_n,
    input  logic        start,
    input  logic        zcd,

    output logic        clr,
    output logic        azs,
    output logic        azg,
    output logic        integ,
    output logic        ph1,
    output logic        ph2,
    output logic        rp,
    output logic        rn,
    output logic        rz,
    output logic        tp,
    output logic        tn,
    output logic        tz,

    output logic [10:0] code,
    output logic        done,
    output logic        ovr
);

    localparam int AZ_CLOCKS = 2;
    localparam int INT_CLOCKS = 32;
    localparam int COARSE_MAX = 33;
    localparam int FINE_MAX = 36;

    typedef enum logic [2:0] {
        CLEAR,
        IDLE,
        AUTOZERO,
        INTEGRATE,
        COARSE,
        FINE,
        DONE
    } state_t;

    state_t state, state_next;
    logic [5:0] count;
    logic       ready;
    logic       zff;
    logic       sign, sign_next;
    logic       first, first_next;
    logic [5:0] coarse_count, coarse_count_next;
    logic [5:0] fine_count, fine_count_next;
    logic       az_config;
    logic       az_early_open;
    logic       toggle;
    logic       cmfb_quiet;
    logic       ph1_enable, ph2_enable;

    // ramp decode, as {coarse on, fine on}
    function automatic logic [1:0] decode(input state_t phase, input logic detector, input logic ramp_sign,
                                          input logic [5:0] coarse_clocks, input logic [5:0] fine_clocks);
        logic flipped, coarse, fine;
        flipped = (detector != ramp_sign);
        coarse = (phase == COARSE) && !flipped && (coarse_clocks < COARSE_MAX);
        fine = ((phase == COARSE) || (phase == FINE)) && flipped && (fine_clocks < FINE_MAX);
        return {coarse, fine};
    endfunction

    logic sign_now, crossed, coarse_on, fine_on;

    assign sign_now = first ? zff : sign;
    assign crossed = (zff != sign_now);
    assign {coarse_on, fine_on} = decode(state, zff, sign_now, coarse_count, fine_count);

    // next state
    always_comb begin
        state_next = state;
        case (state)
            CLEAR:     if (count == 6'(CLEAR_CLOCKS - 1)) state_next = IDLE;
            IDLE:      if (start && ready) state_next = AUTOZERO;
            AUTOZERO:  if (count == AZ_CLOCKS - 1) state_next = INTEGRATE;
            INTEGRATE: if (count == INT_CLOCKS - 1) state_next = COARSE;
            COARSE: begin
                if (crossed) state_next = FINE;
                else if (!coarse_on) state_next = DONE;
            end
            FINE:      if (!fine_on) state_next = DONE;
            DONE:      if (start) state_next = AUTOZERO;
                       else state_next = IDLE;
            default:   state_next = CLEAR;
        endcase
    end

    // The counters and the sign follow the steering flip-flops, so the code counts the charge
    // that was steered.
    always_comb begin
        first_next = first;
        sign_next = sign;
        coarse_count_next = coarse_count;
        fine_count_next = fine_count;
        if (state == COARSE) begin
            first_next = 1'b0;
            if (first)
                sign_next = rn;
        end
        if (!rz)
            coarse_count_next = coarse_count + 6'd1;
        if (rz && !tz)
            fine_count_next = fine_count + 6'd1;
        if (state == INTEGRATE && state_next == COARSE) begin
            first_next = 1'b1;
            coarse_count_next = '0;
            fine_count_next = '0;
        end
    end

    // result of the ramps
    logic signed [12:0] magnitude;
    logic signed [12:0] signed_code;
    logic               over_range;
    logic [10:0]        code_next;

    assign magnitude = $signed({2'b00, coarse_count, 5'b00000}) - $signed({7'b0000000, fine_count});
    // no flip by the 33rd coarse edge, no flip back by the 36th fine edge, or too large
    assign over_range = (state == COARSE) || ((state == FINE) && crossed) || (magnitude > 13'sd1023);

    always_comb begin
        if (sign)
            signed_code = over_range ? 13'sd1023 : magnitude;
        else if (over_range)
            signed_code = -13'sd1024;
        else
            signed_code = -magnitude - 13'(NEG_SHIFT);
        if (signed_code < -13'sd1024)
            signed_code = -13'sd1024;
    end

    assign code_next = signed_code[10:0];

    // sequencer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= CLEAR;
            count <= '0;
            ready <= 1'b0;
            zff <= 1'b0;
            sign <= 1'b0;
            first <= 1'b0;
            coarse_count <= '0;
            fine_count <= '0;
            code <= '0;
            done <= 1'b0;
            ovr <= 1'b0;
            clr <= 1'b1;
            azs <= 1'b1;
            az_config <= 1'b1;
            integ <= 1'b0;
        end else begin
            zff <= zcd;
            state <= state_next;
            done <= 1'b0;

            if (state_next != state)
                count <= '0;
            else if (count != '1)
                count <= count + 6'd1;

            if (state == IDLE && count == 6'(WARMUP - 1))
                ready <= 1'b1;

            first <= first_next;
            sign <= sign_next;
            coarse_count <= coarse_count_next;
            fine_count <= fine_count_next;

            if (state_next == DONE) begin
                code <= code_next;
                ovr <= over_range;
                done <= 1'b1;
            end

            // Switch configurations
            // After a reset Cint stays cleared for CLEAR_CLOCKS, so the CMFB brings the outputs to
            // vcm while the summing nodes are off vcm. Idle ties the summing nodes to vcm for
            // TIE_CLOCKS and then leaves them on vcm through the input resistors alone, with the
            // gates still on the outputs. Tied hard to vcm for long, they hang Cint's 80 pF on the
            // CMFB's own reference, and vcm rang for tens of microseconds after a power-up.
            clr <= (state_next == DONE) || (state_next == CLEAR);
            azs <= (state_next == DONE) || (state_next == AUTOZERO) || (state_next == CLEAR)
                   || ((state_next == IDLE) && ((state != IDLE) || (count < 6'(TIE_CLOCKS - 1))));
            az_config <= (state_next == DONE) || (state_next == IDLE) || (state_next == AUTOZERO) || (state_next == CLEAR);
            integ <= (state_next == INTEGRATE);
        end
    end

    // Steering clock delay line
    // Eighteen of the kit's longest delay cells from clk_line, a second pin for clk, so that
    // the line is a data path that the clock tree leaves alone. The constraints hold clk_late
    // between 4 and 14 ns behind clk_line at both Liberty corners.
`ifdef SYNTHESIS
    logic [18:0] delay_taps;

    assign delay_taps[0] = clk_line;
    for (genvar i = 1; i < 19; i++) begin : delay_line
        sg13g2_dlygate4sd3_1 stage (.A(delay_taps[i - 1]), .X(delay_taps[i]));
    end
    assign clk_late = delay_taps[18];
`else
    assign #(STEER_DELAY_NS) clk_late = clk_line;
`endif

    // Steering lines
    // clk_steer rises after every register on clk has settled (the constraints give the
    // margin), so all six lines load one settled decode and can't split on a detector flip
    // at the edge. A positive sign means v(outp) > v(outn): the coarse ramp goes "n" and the
    // fine ramp "p".
    always_ff @(posedge clk_steer or negedge rst_n) begin
        if (!rst_n) begin
            rp <= 1'b0;
            rn <= 1'b0;
            rz <= 1'b1;
            tp <= 1'b0;
            tn <= 1'b0;
            tz <= 1'b1;
        end else begin
            rp <= coarse_on && !sign_now;
            rn <= coarse_on && sign_now;
            rz <= !coarse_on;
            tp <= (coarse_on && !sign_now) || (fine_on && sign_now);
            tn <= (coarse_on && sign_now) || (fine_on && !sign_now);
            tz <= !(coarse_on || fine_on);
        end
    end

    // The gate-side auto-zero switches open on the falling edge inside the last auto-zero
    // clock, half a clock before the summing-node switches, so the stored charge is final.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            az_early_open <= 1'b0;
        else
            az_early_open <= (state == AUTOZERO) && (count == 6'(AZ_CLOCKS - 1));
    end

    assign azg = az_config && !az_early_open;

    // CMFB phases: high halves of alternate clocks
    // Neither phase runs in the last auto-zero clock. A refresh or a share there kicks the
    // output common mode in the half clock before the gate switches open, and the gates would
    // store the differential part of that kick. Each phase gate takes one enable flip-flop, so
    // the flow's gating check finds a two-input gate.
    assign cmfb_quiet = (state == AUTOZERO) && (count == 6'(AZ_CLOCKS - 2));

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            toggle <= 1'b0;
            ph1_enable <= 1'b1;
            ph2_enable <= 1'b0;
        end else begin
            toggle <= !toggle;
            ph1_enable <= toggle && !cmfb_quiet;
            ph2_enable <= !toggle && !cmfb_quiet;
        end
    end

    assign ph1 = clk && ph1_enable;
    assign ph2 = clk && ph2_enable;

endmodule
