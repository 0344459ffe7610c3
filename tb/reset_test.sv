// Reset test of the sequencer and the model in Icarus: no output may stay unknown.

`timescale 1ns / 1ps

module reset_case #(
    parameter int PD_LEVEL    = 0,   // 0, 1, 2 for x, 3 for z
    parameter int CLOCK_MODE  = 0,   // 0 or 1 stopped there, 2 x, 3 z, 4 running
    parameter int RESET_ENTRY = 0    // RST_N low from x, from z, or from time zero
) (
    input logic free_clock
);
    localparam real PERIOD_NS = 100.0;
    localparam int  LIMIT     = 100;    // cycles allowed to reach READY

    logic clk, clock_level, clock_running;
    logic rst_n, pd, ready;
    real  vdda, iref, in_current, out;

    assign clk = clock_running ? free_clock : clock_level;

    syltra_model #(
        .BIAS_CYCLES(2), .RESET_CYCLES(3), .COLD_CYCLES(4), .WAKE_CYCLES(2), .SHAPER_CYCLES(3)
    ) model (
        .VDDA(vdda), .IREF(iref), .IN(in_current), .OUT(out), .PD(pd), .CLK(clk), .RST_N(rst_n),
        .READY(ready)
    );

    function automatic logic level(input int code);
        case (code)
            0:       return 1'b0;
            1:       return 1'b1;
            2:       return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    function automatic int unknown_bits(input logic [5:0] outputs);
        int count;
        count = 0;
        for (int i = 0; i < 6; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                count++;
        return count;
    endfunction

    task automatic sample(input string phase);
        logic [5:0] outputs;
        int         count;
        outputs = {model.seq.en, model.seq.rst_csa, model.seq.wake, model.seq.rst_sh, model.seq.ready, ready};
        count = unknown_bits(outputs);
        reset_test.samples++;
        reset_test.unknown_outputs += count;
        if (count != 0)
            $display("UNKNOWN at %0.1f ns, PD %b, clock mode %0d, RST_N entry %0d, %0s: %b %0s", $realtime,
                     level(PD_LEVEL), CLOCK_MODE, RESET_ENTRY, phase, outputs,
                     "on EN RST_CSA WAKE RST_SH READY and the model's READY");
    endtask

    // clock and inputs for the reset, as the case gives them
    task automatic apply_case();
        pd = level(PD_LEVEL);
        clock_running = CLOCK_MODE == 4;
        clock_level = level(CLOCK_MODE);
        rst_n = 1'b0;
    endtask

    initial begin
        vdda = 3.3;
        iref = 10.0e-6;
        in_current = 0.0;
        if (RESET_ENTRY == 2) begin
            apply_case();
        end else begin
            rst_n = (RESET_ENTRY == 0) ? 1'bx : 1'bz;
            pd = 1'bx;
            clock_running = 1'bx;
            clock_level = 1'bx;
            #2;
            apply_case();
        end

        // POWER-UP RESET
        #(10 * PERIOD_NS);
        sample("reset from power-up");

        // RELEASE INTO POWER-DOWN, THEN WAKE-UP
        pd = 1'b1;
        clock_running = 1'b1;
        #(3 * PERIOD_NS);
        rst_n = 1'b1;
        #(3 * PERIOD_NS);
        sample("released in power-down");
        pd = 1'b0;
        for (int cycle = 0; cycle < LIMIT && ready !== 1'b1; cycle++)
            @(posedge free_clock);
        #1;
        if (ready !== 1'b1)
            $display("NOTE at %0.1f ns, PD %b, clock mode %0d, RST_N entry %0d: READY not reached in %0d cycles",
                     $realtime, level(PD_LEVEL), CLOCK_MODE, RESET_ENTRY, LIMIT);
        sample("wake-up after the reset");

        // RESET FROM READY
        #(2 * PERIOD_NS + 20);
        apply_case();
        #(10 * PERIOD_NS);
        sample("reset from READY");
        reset_test.cases_done++;
    end

endmodule

module reset_test;
    localparam int PD_LEVELS   = 4;
    localparam int CLOCK_MODES = 5;
    localparam int ENTRIES     = 3;
    localparam int CASES       = PD_LEVELS * CLOCK_MODES * ENTRIES;
    localparam int SAMPLES     = 4;     // of each case
    localparam real END_NS     = 20000.0;

    logic free_clock;
    int   unknown_outputs;
    int   samples;
    int   cases_done;

    initial begin
        unknown_outputs = 0;
        samples = 0;
        cases_done = 0;
    end

    initial begin
        free_clock = 1'b0;
        forever #50 free_clock = ~free_clock;
    end

    for (genvar index = 0; index < CASES; index++) begin : cases
        reset_case #(
            .PD_LEVEL(index % PD_LEVELS),
            .CLOCK_MODE((index / PD_LEVELS) % CLOCK_MODES),
            .RESET_ENTRY(index / (PD_LEVELS * CLOCK_MODES))
        ) check (.free_clock(free_clock));
    end

    // A figure is printed only when every case has taken all its samples.
    initial begin
        #(END_NS);
        if (cases_done != CASES || samples != CASES * SAMPLES)
            $fatal(1, "reset test: %0d of %0d cases and %0d of %0d samples done, no figure", cases_done, CASES,
                   samples, CASES * SAMPLES);
        $display("cases: %0d, samples: %0d", CASES, samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
