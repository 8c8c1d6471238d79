// Reset test of the state machine: no output bit may be unknown during or after reset

`timescale 1ns / 1ps

module tidslope_ctrl_reset_tb;

    localparam int CHECK_CLOCKS = 160;
    integer seed = 7331;

    logic clk = 1'bx;
    logic rst_n = 1'bx;
    logic start = 1'bx;
    logic zcd = 1'bx;
    logic clk_late;
    logic clr, azs, azg, integ, ph1, ph2, rp, rn, rz, tp, tn, tz;
    logic [10:0] code;
    logic done, ovr;

    tidslope_ctrl dut (
        .clk, .clk_line(clk), .clk_late, .clk_steer(clk_late), .rst_n, .start, .zcd,
        .clr, .azs, .azg, .integ, .ph1, .ph2,
        .rp, .rn, .rz, .tp, .tn, .tz,
        .code, .done, .ovr
    );

    // every output bit, in a fixed order for the report
    localparam int BITS = 25;
    wire [BITS-1:0] outputs = {ovr, done, code, tz, tn, tp, rz, rn, rp, ph2, ph1, integ, azg, azs, clr};
    string names[0:BITS-1];
    logic [BITS-1:0] found = '0;
    int samples = 0;
    logic checking = 1'b0;

    initial begin
        names[0] = "clr";
        names[1] = "azs";
        names[2] = "azg";
        names[3] = "integ";
        names[4] = "ph1";
        names[5] = "ph2";
        names[6] = "rp";
        names[7] = "rn";
        names[8] = "rz";
        names[9] = "tp";
        names[10] = "tn";
        names[11] = "tz";
        for (int i = 0; i < 11; i++)
            names[12 + i] = $sformatf("code[%0d]", i);
        names[23] = "done";
        names[24] = "ovr";
    end

    // Every output is sampled a quarter clock either side of each rising edge once the clock
    // runs. ph1 and ph2 follow the clock itself, so nothing is checked while it is unknown.
    initial begin
        #125;
        forever begin
            if (checking) begin
                samples = samples + 1;
                for (int i = 0; i < BITS; i++) begin
                    if (!found[i] && (outputs[i] === 1'bx || outputs[i] === 1'bz)) begin
                        found[i] = 1'b1;
                        $display("unknown: %s at %0.1f ns, rst_n %b", names[i], $realtime, rst_n);
                    end
                end
            end
            #250;
        end
    end

    // zcd as a crude detector: high through Integrate, low for the first clocks of the
    // coarse ramp, then high again, so every state is visited after the release
    int coarse_clocks = 0;

    always @(posedge clk) begin
        if (rst_n === 1'b1) begin
            if (integ)
                zcd <= 1'b1;
            else if (!rz) begin
                coarse_clocks <= coarse_clocks + 1;
                if (coarse_clocks == 2)
                    zcd <= 1'b0;
            end else if (!tz)
                zcd <= 1'b1;
            else
                coarse_clocks <= 0;
        end
    end

    initial begin
        // reset asserted with the clock, start and zcd all unknown
        #100 rst_n = 1'b0;
        #400;

        // clock running in reset, start and zcd still unknown
        clk = 1'b0;
        fork
            forever #250 clk = !clk;
        join_none
        #50 checking = 1'b1;
        #4950;

        // start and zcd toggling at random times in reset
        repeat (60) begin
            #({$random(seed)} % 160 + 1);
            start = $random(seed);
            zcd = $random(seed);
        end

        // release between clock edges, with known inputs
        @(negedge clk);
        start = 1'b0;
        zcd = 1'b0;
        #100 rst_n = 1'b1;

        // warm-up, then conversions with start held high
        repeat (40) @(negedge clk);
        start = 1'b1;
        repeat (CHECK_CLOCKS - 40) @(negedge clk);

        $display("reset_samples = %0d", samples);
        $display("unknown_outputs = %0d", $countones(found));
        $finish;
    end

endmodule
