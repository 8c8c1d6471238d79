// tidslope conversion state machine.
// A conversion auto-zeroes the integrator for two clocks, integrates the input for 32,
// then ramps down with the coarse reference until the detector flips and back up with the
// fine reference until it flips back, giving the magnitude 32 Nc - Nf. Each steering line
// is a flip-flop loaded with the ramp decode of the next state, detector sample included, so
// a ramp stops at the first edge that sees the flip and the state follows a clock later.

`timescale 1ns / 1ps

module tidslope_ctrl #(
    parameter int NEG_SHIFT = 1,     // k, set from the detector's fine delay
    parameter int WARMUP = 32        // idle clocks after reset before start is taken
) (
    input  logic        clk,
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
    logic sign_now_next, coarse_on_next, fine_on_next;

    assign sign_now = first ? zff : sign;
    assign crossed = (zff != sign_now);
    assign {coarse_on, fine_on} = decode(state, zff, sign_now, coarse_count, fine_count);

    // next state
    always_comb begin
        state_next = state;
        case (state)
            CLEAR:     state_next = IDLE;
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

    // The counters and the sign follow the steering flip-flops, which hold the decode of the
    // present registers, so the code counts the charge that was steered even after a split
    // detector sample (below).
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

    // The detector reaches the steering flip-flops through this decode as well as zff. If it
    // flips inside the spread of those paths at an edge, or a sample goes metastable, the
    // flip-flops can disagree for that one clock. If only zff disagrees, the state or the ramp
    // ends a clock later and the code still counts the steered charge, so it moves by at most
    // the one fine count of a tie at the edge. If the steering lines disagree among themselves,
    // a current runs both ways or nowhere for that clock, which can move that conversion's
    // code by up to one coarse clock (32 LSB). The next edge loads every line from a settled
    // sample.
    assign sign_now_next = first_next ? zcd : sign_next;
    assign {coarse_on_next, fine_on_next} = decode(state_next, zcd, sign_now_next, coarse_count_next, fine_count_next);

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
            rp <= 1'b0;
            rn <= 1'b0;
            rz <= 1'b1;
            tp <= 1'b0;
            tn <= 1'b0;
            tz <= 1'b1;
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

            // A positive sign means v(outp) > v(outn): the coarse ramp goes "n", the fine ramp "p".
            rp <= coarse_on_next && !sign_now_next;
            rn <= coarse_on_next && sign_now_next;
            rz <= !coarse_on_next;
            tp <= (coarse_on_next && !sign_now_next) || (fine_on_next && sign_now_next);
            tn <= (coarse_on_next && sign_now_next) || (fine_on_next && !sign_now_next);
            tz <= !(coarse_on_next || fine_on_next);

            if (state_next == DONE) begin
                code <= code_next;
                ovr <= over_range;
                done <= 1'b1;
            end

            clr <= (state_next == DONE);
            azs <= (state_next == DONE) || (state_next == IDLE) || (state_next == AUTOZERO) || (state_next == CLEAR);
            az_config <= (state_next == DONE) || (state_next == IDLE) || (state_next == AUTOZERO) || (state_next == CLEAR);
            integ <= (state_next == INTEGRATE);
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
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            toggle <= 1'b0;
        else
            toggle <= !toggle;
    end

    assign ph1 = clk && !toggle;
    assign ph2 = clk && toggle;

endmodule
