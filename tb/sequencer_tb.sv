// Self-checking testbench of the sequencer inside the channel model.

`timescale 1ns / 1ps

// STATE CODES OF THE SEQUENCER
package sequencer_tb_states;
    localparam int OFF    = 0;
    localparam int BIAS   = 1;
    localparam int RESET  = 2;
    localparam int COLD   = 3;
    localparam int WAKE   = 4;
    localparam int SHAPER = 5;
    localparam int READY  = 6;

    function automatic string state_name(input int state);
        case (state)
            OFF:     return "OFF";
            BIAS:    return "BIAS";
            RESET:   return "RESET";
            COLD:    return "COLD";
            WAKE:    return "WAKE";
            SHAPER:  return "SHAPER";
            READY:   return "READY";
            default: return "unknown";
        endcase
    endfunction
endpackage

module sequencer_monitor #(
    parameter     NAME          = "sequencer",
    parameter int BIAS_CYCLES   = 100,
    parameter int RESET_CYCLES  = 200,
    parameter int COLD_CYCLES   = 50000,
    parameter int WAKE_CYCLES   = 30,
    parameter int SHAPER_CYCLES = 50
) (
    input logic       clk,
    input logic       rst_n,
    input logic       pd,
    input logic       en,
    input logic       rst_csa,
    input logic       wake,
    input logic       rst_sh,
    input logic       ready,
    input logic [2:0] state,
    input logic       init_pending
);
    import sequencer_tb_states::*;

    int   failures;
    int   checks;
    int   cold_cycles;
    int   edges;
    int   length;
    int   cold_starts;
    int   warm_starts;
    int   cold_after_pd;
    int   sampled;                  // state at the last clock edge
    int   previous;
    bit   reset_seen;
    bit   expect_cold;              // own copy of the cold-start flag
    bit   pd_cut_cold;              // a PD fell inside a cold start
    bit   run_valid;
    bit   run_cold;
    bit   [6:0] visited;
    bit   [6:0] pd_in;
    bit   [6:0] rst_in;
    int   release_edge;
    int   en_edge;
    int   csa_rise_edge;
    int   csa_fall_edge;
    int   wake_fall_edge;
    int   sh_fall_edge;
    logic [4:0] last_outputs;       // EN RST_CSA WAKE RST_SH READY at the last edge

    initial begin
        int cycles;
        failures = 0;
        checks = 0;
        edges = 0;
        length = 0;
        cold_starts = 0;
        warm_starts = 0;
        cold_after_pd = 0;
        sampled = OFF;
        previous = OFF;
        reset_seen = 0;
        expect_cold = 0;
        pd_cut_cold = 0;
        run_valid = 0;
        run_cold = 0;
        visited = '0;
        pd_in = '0;
        rst_in = '0;
        release_edge = -100;
        last_outputs = 'x;
        cold_cycles = COLD_CYCLES;
        if ($value$plusargs("cold_cycles=%d", cycles))
            cold_cycles = cycles;
    end

    function automatic bit active();
        return rst_n === 1'b1 && pd === 1'b0;
    endfunction

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.1f ns, %0s: %0s", $realtime, NAME, what);
    endtask

    task automatic expect_bit(input logic actual, input logic wanted, input string what);
        checks++;
        if (actual !== wanted)
            fail($sformatf("%0s is %b, expected %b", what, actual, wanted));
    endtask

    task automatic expect_count(input int actual, input int wanted, input string what);
        checks++;
        if (actual != wanted)
            fail($sformatf("%0s took %0d cycles, expected %0d", what, actual, wanted));
    endtask

    function automatic int state_cycles(input int code);
        case (code)
            BIAS:    return BIAS_CYCLES;
            RESET:   return RESET_CYCLES;
            COLD:    return cold_cycles;
            WAKE:    return WAKE_CYCLES;
            SHAPER:  return SHAPER_CYCLES + 1;   // WAKE falls one cycle ahead of RST_SH
            default: return 0;
        endcase
    endfunction

    // OUTPUTS FOR EACH STATE
    task automatic check_outputs(input int code, input int cycle);
        logic [4:0] wanted, actual;
        wanted = {code != OFF, code == RESET, (code == OFF) ? rst_n : (code != SHAPER && code != READY),
                  !(code == READY || (code == SHAPER && cycle > 1)), code == READY};
        actual = {en, rst_csa, wake, rst_sh, ready};
        checks += 5;
        if (actual !== wanted)
            fail($sformatf("EN RST_CSA WAKE RST_SH READY are %b in %0s, expected %b", actual,
                           state_name(code), wanted));
    endtask

    task automatic check_transition(input int from, input int to, input int cycles);
        string step;
        step = {state_name(from), " to ", state_name(to)};
        checks++;
        case ({from[3:0], to[3:0]})
            {4'(OFF), 4'(BIAS)}:
                expect_count(edges - release_edge, 3, "release to BIAS");
            {4'(BIAS), 4'(RESET)}: begin
                if (!expect_cold)
                    fail({step, " on a warm start, expected BIAS to WAKE"});
                if (pd_cut_cold)
                    cold_after_pd++;
                pd_cut_cold = 0;
            end
            {4'(BIAS), 4'(WAKE)}:
                if (expect_cold)
                    fail({step, " with the cold-start flag set, expected BIAS to RESET"});
            {4'(RESET), 4'(COLD)}, {4'(COLD), 4'(SHAPER)}, {4'(WAKE), 4'(SHAPER)},
            {4'(SHAPER), 4'(READY)}: ;
            default:
                fail({step, " is not a step of the sequence"});
        endcase
        if (from != OFF)
            expect_count(cycles, state_cycles(from), state_name(from));
    endtask

    // CLOCK EDGE SAMPLES
    always @(posedge clk) begin
        edges++;
        #1;
        if (reset_seen) begin
            if ((^state) === 1'bx) begin
                fail("state is unknown, expected a known state");
            end else begin
                sampled = state;
                visited[sampled] = 1'b1;
                if (sampled == previous) begin
                    length++;
                end else begin
                    if (sampled != OFF)
                        check_transition(previous, sampled, length);
                    length = 1;
                end
                if (sampled != OFF && sampled != READY && length > state_cycles(sampled))
                    fail($sformatf("%0s lasts %0d cycles, expected %0d", state_name(sampled), length,
                                   state_cycles(sampled)));
                check_outputs(sampled, length);
                track_edges();
                if (sampled == READY)
                    expect_cold = 1'b0;
                checks += 2;
                if (!active() && sampled != OFF)
                    fail({state_name(sampled), " while PD or RST_N is asserted, expected OFF"});
                if (init_pending !== expect_cold)
                    fail($sformatf("cold-start flag is %b, expected %b", init_pending, expect_cold));
                previous = sampled;
            end
        end
    end

    // ASYNCHRONOUS POWER-DOWN AND RESET
    task automatic check_off(input string cause);
        int edge_count;
        edge_count = edges;
        #1;
        if (edges != edge_count)
            fail({"a clock edge came within 1 ns of ", cause, ", so the check is not asynchronous"});
        expect_bit(en, 1'b0, {"EN after ", cause});
        expect_bit(rst_csa, 1'b0, {"RST_CSA after ", cause});
        expect_bit(wake, rst_n, {"WAKE after ", cause});
        expect_bit(rst_sh, 1'b1, {"RST_SH after ", cause});
        expect_bit(ready, 1'b0, {"READY after ", cause});
        if (rst_n === 1'b0)
            expect_bit(init_pending, 1'b1, {"cold-start flag after ", cause});
    endtask

    always @(posedge pd) begin
        if (reset_seen && rst_n === 1'b1) begin
            pd_in[sampled] = 1'b1;
            if (expect_cold && sampled != OFF)
                pd_cut_cold = 1'b1;
            run_valid = 0;
            check_off($sformatf("PD in %0s", state_name(sampled)));
        end
    end

    always @(negedge rst_n) begin
        if (reset_seen)
            rst_in[sampled] = 1'b1;
        reset_seen = 1'b1;
        expect_cold = 1'b1;
        pd_cut_cold = 1'b0;
        run_valid = 0;
        check_off($sformatf("RST_N low in %0s", state_name(sampled)));
    end

    always @(negedge pd or posedge rst_n) begin
        if (active())
            release_edge = edges;
    end

    // OUTPUT EDGES
    // Taken from the clock-edge samples, in the order of the sequence, so outputs that move on the same
    // edge are never read in a race.
    task automatic track_edges();
        if (last_outputs[4] === 1'b0 && en === 1'b1) begin
            en_edge = edges;
            run_valid = 1;
            run_cold = 0;
        end
        if (run_valid && active()) begin
            if (last_outputs[3] === 1'b0 && rst_csa === 1'b1) begin
                csa_rise_edge = edges;
                run_cold = 1;
                expect_count(edges - en_edge, BIAS_CYCLES, "EN to RST_CSA");
            end
            if (last_outputs[3] === 1'b1 && rst_csa === 1'b0) begin
                csa_fall_edge = edges;
                expect_count(edges - csa_rise_edge, RESET_CYCLES, "RST_CSA pulse");
            end
            if (last_outputs[2] === 1'b1 && wake === 1'b0) begin
                wake_fall_edge = edges;
                if (run_cold)
                    expect_count(edges - csa_fall_edge, cold_cycles, "RST_CSA to WAKE low");
                else
                    expect_count(edges - en_edge, BIAS_CYCLES + WAKE_CYCLES, "EN to WAKE low on a warm start");
            end
            if (last_outputs[1] === 1'b1 && rst_sh === 1'b0) begin
                sh_fall_edge = edges;
                expect_bit(wake, 1'b0, "WAKE as RST_SH is released");
                expect_count(edges - wake_fall_edge, 1, "WAKE low to RST_SH low");
            end
        end
        if (last_outputs[0] === 1'b0 && ready === 1'b1) begin
            expect_bit(run_valid, 1'b1, "a complete sequence ahead of READY");
            expect_count(edges - sh_fall_edge, SHAPER_CYCLES, "RST_SH low to READY");
            if (run_cold)
                cold_starts++;
            else
                warm_starts++;
        end
        last_outputs = {en, rst_csa, wake, rst_sh, ready};
    endtask

    // OUTPUT RELATIONS AT EVERY CHANGE
    always @(en or rst_csa or wake or rst_sh or ready) begin
        #0.01;
        if (reset_seen) begin
            if ((^{en, rst_csa, wake, rst_sh, ready}) === 1'bx)
                fail($sformatf("outputs EN RST_CSA WAKE RST_SH READY are %b, expected no x or z",
                               {en, rst_csa, wake, rst_sh, ready}));
            if (ready === 1'b1 && en !== 1'b1)
                fail("READY while EN is low, expected READY low");
            if (ready === 1'b1 && (rst_sh !== 1'b0 || wake !== 1'b0 || rst_csa !== 1'b0))
                fail("READY with a reset or WAKE closed, expected READY last");
            if (rst_sh === 1'b0 && wake !== 1'b0)
                fail("RST_SH released with WAKE closed, expected WAKE to open first");
            if (rst_csa === 1'b1 && (en !== 1'b1 || wake !== 1'b1))
                fail("RST_CSA closed without EN and WAKE, expected both high");
            if (en === 1'b0 && rst_n === 1'b1 && wake !== 1'b1)
                fail("WAKE low in power-down, expected WAKE held high");
        end
    end

    // COVERAGE
    task automatic check_coverage(input bit every_event, input int cold_wanted, input int warm_wanted);
        for (int code = OFF; code <= READY; code++) begin
            checks++;
            if (!visited[code])
                fail({"state ", state_name(code), " never reached"});
            if (every_event && !pd_in[code])
                fail({"PD never asserted in ", state_name(code)});
            if (every_event && !rst_in[code])
                fail({"RST_N never asserted in ", state_name(code)});
        end
        if (cold_starts < cold_wanted)
            fail($sformatf("%0d cold starts reached READY, expected at least %0d", cold_starts, cold_wanted));
        if (warm_starts < warm_wanted)
            fail($sformatf("%0d warm starts reached READY, expected at least %0d", warm_starts, warm_wanted));
        if (every_event && cold_after_pd == 0)
            fail("no cold start followed a PD inside a cold start");
    endtask

endmodule

module sequencer_limit_run #(
    parameter      NAME          = "limits",
    parameter real PERIOD_NS     = 10.0,
    parameter int  BIAS_CYCLES   = 1,
    parameter int  RESET_CYCLES  = 1,
    parameter int  COLD_CYCLES   = 1,
    parameter int  WAKE_CYCLES   = 1,
    parameter int  SHAPER_CYCLES = 1
) (
    input  logic clk,
    output bit   done
);
    import sequencer_tb_states::*;

    localparam int LIMIT = BIAS_CYCLES + RESET_CYCLES + COLD_CYCLES + WAKE_CYCLES + SHAPER_CYCLES + 20;

    logic clock;

    logic rst_n, pd;
    logic en, rst_csa, wake, rst_sh, ready;

    sequencer #(
        .BIAS_CYCLES(BIAS_CYCLES), .RESET_CYCLES(RESET_CYCLES), .COLD_CYCLES(COLD_CYCLES),
        .WAKE_CYCLES(WAKE_CYCLES), .SHAPER_CYCLES(SHAPER_CYCLES)
    ) seq (
        .clk(clock), .rst_n(rst_n), .pd(pd), .en(en), .rst_csa(rst_csa), .wake(wake), .rst_sh(rst_sh),
        .ready(ready)
    );

    sequencer_monitor #(
        .NAME(NAME), .BIAS_CYCLES(BIAS_CYCLES), .RESET_CYCLES(RESET_CYCLES), .COLD_CYCLES(COLD_CYCLES),
        .WAKE_CYCLES(WAKE_CYCLES), .SHAPER_CYCLES(SHAPER_CYCLES)
    ) monitor (
        .clk(clock), .rst_n(rst_n), .pd(pd), .en(en), .rst_csa(rst_csa), .wake(wake), .rst_sh(rst_sh),
        .ready(ready), .state(seq.core.state), .init_pending(seq.init_pending)
    );

    // the clock stops in READY once the run is over, as the sequencer allows
    assign clock = clk & ~done;

    task automatic settle(input int cycles);
        repeat (cycles) @(posedge clock);
        #(PERIOD_NS / 5);
    endtask

    task automatic wait_ready();
        int count;
        count = 0;
        while (ready !== 1'b1 && count < LIMIT) begin
            @(posedge clock);
            count++;
        end
        if (ready !== 1'b1)
            monitor.fail($sformatf("READY not reached within %0d cycles", LIMIT));
    endtask

    initial begin
        done = 0;
        rst_n = 1'bx;
        pd = 1'bx;
        #(PERIOD_NS / 5);
        rst_n = 1'b0;
        pd = 1'b1;

        // COLD START
        settle(3);
        rst_n = 1'b1;
        settle(2);
        pd = 1'b0;
        wait_ready();

        // WARM START
        settle(4);
        pd = 1'b1;
        settle(2);
        pd = 1'b0;
        wait_ready();

        settle(2);
        monitor.check_coverage(0, 1, 1);
        done = 1;
    end

endmodule

module sequencer_tb;
    import sequencer_tb_states::*;

    localparam real PERIOD_NS        = 100.0;
    localparam int  BIAS_CYCLES      = 100;
    localparam int  RESET_CYCLES     = 200;
    localparam int  COLD_CYCLES      = 500;      // the product's 50000 runs in its own instance below
    localparam int  WAKE_CYCLES      = 30;
    localparam int  SHAPER_CYCLES    = 50;
    localparam int  LIMIT            = 2000;     // cycles allowed for any one wait
    localparam real CHARGE_PER_MEV   = 44.26e-15;
    localparam real CHARGE_MEV       = 5.0;
    localparam real CHARGE_NS        = 10.0;
    localparam real PEAK_TOLERANCE   = 0.05;     // of the expected peak
    localparam real BASELINE_LIMIT_V = 0.010;
    localparam real WATCHDOG_NS      = 20.0e6;

    logic clk, clock_running;
    logic rst_n, pd, ready;
    real  vdda, iref, in_current, out;
    int   failures;
    int   model_checks;
    bit   finished;
    bit   ones_done, byte_done, wide_done, product_done;

    syltra_model #(
        .BIAS_CYCLES(BIAS_CYCLES), .RESET_CYCLES(RESET_CYCLES), .COLD_CYCLES(COLD_CYCLES),
        .WAKE_CYCLES(WAKE_CYCLES), .SHAPER_CYCLES(SHAPER_CYCLES)
    ) model (
        .VDDA(vdda), .IREF(iref), .IN(in_current), .OUT(out), .PD(pd), .CLK(clk), .RST_N(rst_n),
        .READY(ready)
    );

    sequencer_monitor #(
        .NAME("model"), .BIAS_CYCLES(BIAS_CYCLES), .RESET_CYCLES(RESET_CYCLES), .COLD_CYCLES(COLD_CYCLES),
        .WAKE_CYCLES(WAKE_CYCLES), .SHAPER_CYCLES(SHAPER_CYCLES)
    ) monitor (
        .clk(clk), .rst_n(rst_n), .pd(pd), .en(model.seq.en), .rst_csa(model.seq.rst_csa),
        .wake(model.seq.wake), .rst_sh(model.seq.rst_sh), .ready(model.seq.ready),
        .state(model.seq.core.state), .init_pending(model.seq.init_pending)
    );

    // COUNTS AT THEIR LIMITS
    // The 8-bit counter is the narrowest the sequencer builds, and 65535 fills the 16-bit one. These
    // bare sequencers run on a 100 MHz clock to keep the run short, as the logic has no time constant.
    localparam real FAST_PERIOD_NS = 10.0;

    logic free_clock;

    sequencer_limit_run #(
        .NAME("all counts 1"), .PERIOD_NS(FAST_PERIOD_NS)
    ) ones (.clk(free_clock), .done(ones_done));

    sequencer_limit_run #(
        .NAME("COLD 255, 8-bit counter"), .PERIOD_NS(FAST_PERIOD_NS), .BIAS_CYCLES(2), .RESET_CYCLES(3),
        .COLD_CYCLES(255), .WAKE_CYCLES(4), .SHAPER_CYCLES(5)
    ) byte_wide (.clk(free_clock), .done(byte_done));

    sequencer_limit_run #(
        .NAME("COLD 65535, 16-bit counter"), .PERIOD_NS(FAST_PERIOD_NS), .BIAS_CYCLES(1), .RESET_CYCLES(1),
        .COLD_CYCLES(65535), .WAKE_CYCLES(1), .SHAPER_CYCLES(1)
    ) word_wide (.clk(free_clock), .done(wide_done));

    sequencer_limit_run #(
        .NAME("product counts"), .PERIOD_NS(FAST_PERIOD_NS), .BIAS_CYCLES(100), .RESET_CYCLES(200),
        .COLD_CYCLES(50000), .WAKE_CYCLES(30), .SHAPER_CYCLES(50)
    ) product (.clk(free_clock), .done(product_done));

    // CLOCKS
    initial begin
        free_clock = 1'b0;
        forever #(FAST_PERIOD_NS / 2) free_clock = ~free_clock;
    end

    initial begin
        clk = 1'b0;
        forever begin
            #(PERIOD_NS / 2);
            if (clock_running || clk)
                clk = ~clk;
        end
    end

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.1f ns, model: %0s", $realtime, what);
    endtask

    // MODEL POWER STATE
    always @(negedge clk) begin
        logic [1:0] wanted;
        if (monitor.reset_seen) begin
            wanted = (model.seq.ready === 1'b1) ? 2'd2 : (model.seq.en === 1'b1) ? 2'd1 : 2'd0;
            model_checks++;
            if (model.mode !== wanted)
                fail($sformatf("mode is %0d, expected %0d", model.mode, wanted));
            if (ready !== model.seq.ready)
                fail($sformatf("READY is %b, expected the sequencer's %b", ready, model.seq.ready));
        end
    end

    always @(posedge ready) begin
        #1;
        model_checks++;
        if (out - model.BASELINE_V > BASELINE_LIMIT_V || model.BASELINE_V - out > BASELINE_LIMIT_V)
            fail($sformatf("OUT at READY is %0.4f V, expected %0.4f V within 10 mV", out, model.BASELINE_V));
    end

    // DRIVER STEPS
    // Inputs change 20 ns after a rising edge, so every asynchronous check sits clear of the clock.
    task automatic settle(input int cycles);
        repeat (cycles) @(posedge clk);
        #20;
    endtask

    task automatic wait_state(input int code, input int extra);
        int count;
        count = 0;
        while (model.seq.core.state !== code && count < LIMIT) begin
            @(posedge clk);
            #1;
            count++;
        end
        if (model.seq.core.state !== code)
            fail($sformatf("state %0s not reached within %0d cycles", state_name(code), LIMIT));
        settle(extra);
    endtask

    task automatic power_down_in(input int code, input int extra);
        wait_state(code, extra);
        pd = 1'b1;
        settle(3);
        pd = 1'b0;
    endtask

    task automatic reset_in(input int code, input int extra);
        wait_state(code, extra);
        rst_n = 1'b0;
        settle(3);
        rst_n = 1'b1;
    endtask

    // OUT falls for a charge, so the peak is OUT's fall to its lowest level
    task automatic charge(input real mev);
        real start, lowest, fall_mv, wanted_mv;
        #1000;
        start = out;
        lowest = out;
        in_current = mev * CHARGE_PER_MEV / (CHARGE_NS * 1.0e-9);
        #(CHARGE_NS);
        in_current = 0.0;
        repeat (5000) begin
            #1;
            if (out < lowest)
                lowest = out;
        end
        fall_mv = 1.0e3 * (start - lowest);
        wanted_mv = mev * model.SENS_MV_MEV;
        model_checks++;
        if (fall_mv - wanted_mv > PEAK_TOLERANCE * wanted_mv || wanted_mv - fall_mv > PEAK_TOLERANCE * wanted_mv)
            fail($sformatf("%0.1f MeV fall is %0.2f mV, expected %0.2f mV within 5%%", mev, fall_mv, wanted_mv));
    endtask

    task automatic finish_bench();
        int total;
        if (finished)
            return;
        finished = 1;
        total = failures + monitor.failures + ones.monitor.failures + byte_wide.monitor.failures
              + word_wide.monitor.failures + product.monitor.failures;
        $display("checks made: %0d", model_checks + monitor.checks + ones.monitor.checks
                 + byte_wide.monitor.checks + word_wide.monitor.checks + product.monitor.checks);
        $display("failures = %0d", total);
        $finish;
    endtask

    // WATCHDOG
    initial begin
        #(WATCHDOG_NS);
        fail("the bench did not reach its end");
        finish_bench();
    end

    // SEQUENCE
    initial begin
        failures = 0;
        model_checks = 0;
        finished = 0;
        clock_running = 1'b1;
        vdda = 3.3;
        iref = 10.0e-6;
        in_current = 0.0;
        rst_n = 1'bx;
        pd = 1'bx;

        // power-up with RST_N and PD asserted
        #5;
        rst_n = 1'b0;
        pd = 1'b1;
        settle(4);
        rst_n = 1'b1;
        settle(4);

        // first release: cold start, then a charge
        pd = 1'b0;
        wait_state(READY, 2);
        charge(CHARGE_MEV);

        // warm start, then a charge
        pd = 1'b1;
        settle(5);
        pd = 1'b0;
        wait_state(READY, 2);
        charge(CHARGE_MEV);

        // PD in every state of a warm start
        pd = 1'b1;
        settle(3);
        pd = 1'b0;
        settle(1);                     // one synchroniser stage set
        pd = 1'b1;
        settle(3);
        pd = 1'b0;
        settle(2);                     // synchroniser released, BIAS at the next edge
        pd = 1'b1;
        settle(3);
        pd = 1'b0;
        power_down_in(BIAS, 50);
        power_down_in(WAKE, 10);
        power_down_in(SHAPER, 0);      // first SHAPER cycle, RST_SH still high
        power_down_in(SHAPER, 20);
        wait_state(READY, 5);

        // short PD pulse between two edges
        pd = 1'b1;
        #20;
        pd = 1'b0;
        wait_state(READY, 5);

        // PD with the clock stopped: EN must fall without an edge
        clock_running = 1'b0;
        #(5 * PERIOD_NS);
        pd = 1'b1;
        #(20 * PERIOD_NS);
        pd = 1'b0;
        #(3 * PERIOD_NS);
        clock_running = 1'b1;
        wait_state(READY, 5);

        // PD inside a cold start keeps the flag
        rst_n = 1'b0;
        settle(3);
        rst_n = 1'b1;
        power_down_in(BIAS, 30);
        power_down_in(RESET, 100);
        power_down_in(COLD, 200);
        power_down_in(SHAPER, 10);
        wait_state(READY, 5);

        // RST_N in every state, each followed by a cold start
        pd = 1'b1;
        settle(3);
        pd = 1'b0;
        reset_in(BIAS, 40);
        reset_in(RESET, 20);
        reset_in(COLD, 300);
        reset_in(SHAPER, 0);
        wait_state(READY, 5);
        pd = 1'b1;
        settle(3);
        pd = 1'b0;
        reset_in(WAKE, 15);
        wait_state(READY, 5);
        pd = 1'b1;
        settle(3);
        pd = 1'b0;
        reset_in(SHAPER, 30);
        reset_in(READY, 10);
        settle(1);                     // inside the synchroniser
        rst_n = 1'b0;
        settle(3);
        rst_n = 1'b1;
        wait_state(READY, 5);

        // RST_N with PD asserted, then both together
        pd = 1'b1;
        settle(3);
        rst_n = 1'b0;
        settle(3);
        rst_n = 1'b1;
        settle(3);
        pd = 1'b0;
        wait_state(READY, 5);
        rst_n = 1'b0;
        pd = 1'b1;
        settle(3);
        rst_n = 1'b1;
        pd = 1'b0;
        wait_state(READY, 5);
        settle(5);

        wait (ones_done && byte_done && wide_done && product_done);
        monitor.check_coverage(1, 8, 4);
        finish_bench();
    end

endmodule
