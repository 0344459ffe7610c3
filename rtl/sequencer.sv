// Power-up and wake-up sequencer of the channel: an always-on part and a counting core on a switched supply.

`timescale 1ns / 1ns

module sequencer #(
    parameter int BIAS_CYCLES   = 100,   // the fold cascode gate settles before WAKE opens
    parameter int RESET_CYCLES  = 200,
    parameter int COLD_CYCLES   = 50000,
    parameter int WAKE_CYCLES   = 30,
    parameter int SHAPER_CYCLES = 50
) (
    input  logic clk,
    input  logic rst_n,
    input  logic pd,
    output logic en,
    output logic rst_csa,
    output logic wake,
    output logic rst_sh,
    output logic ready
);

    logic released;
    logic init_pending;
    logic core_en, core_rst_csa, core_wake, core_rst_sh, core_ready, core_cold_done;

    sequencer_always_on on (
        .clk           (clk),
        .rst_n         (rst_n),
        .pd            (pd),
        .core_en       (core_en),
        .core_rst_csa  (core_rst_csa),
        .core_wake     (core_wake),
        .core_rst_sh   (core_rst_sh),
        .core_ready    (core_ready),
        .core_cold_done(core_cold_done),
        .released      (released),
        .init_pending  (init_pending),
        .en            (en),
        .rst_csa       (rst_csa),
        .wake          (wake),
        .rst_sh        (rst_sh),
        .ready         (ready)
    );

    sequencer_core #(
        .BIAS_CYCLES  (BIAS_CYCLES),
        .RESET_CYCLES (RESET_CYCLES),
        .COLD_CYCLES  (COLD_CYCLES),
        .WAKE_CYCLES  (WAKE_CYCLES),
        .SHAPER_CYCLES(SHAPER_CYCLES)
    ) core (
        .clk         (clk),
        .released    (released),
        .init_pending(init_pending),
        .en          (core_en),
        .rst_csa     (core_rst_csa),
        .wake        (core_wake),
        .rst_sh      (core_rst_sh),
        .ready       (core_ready),
        .cold_done   (core_cold_done)
    );

endmodule


// Always-on part: sees PD's release, keeps the cold-start flag and holds the outputs while the core is off.

module sequencer_always_on (
    input  logic clk,
    input  logic rst_n,
    input  logic pd,
    input  logic core_en,
    input  logic core_rst_csa,
    input  logic core_wake,
    input  logic core_rst_sh,
    input  logic core_ready,
    input  logic core_cold_done,
    output logic released,
    output logic init_pending,
    output logic en,
    output logic rst_csa,
    output logic wake,
    output logic rst_sh,
    output logic ready
);

    logic [1:0] release_sync;
    logic       active_n;

    // PD or RST_N clear the synchroniser at once, which holds the core in reset
    assign active_n = rst_n & ~pd;

    // RELEASE SYNCHRONISER
    // The core's supply is back within a few nanoseconds of PD's release, well inside the two clocks
    // that its reset is held here.
    always_ff @(posedge clk or negedge active_n) begin
        if (!active_n)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};
    end

    assign released = release_sync[1];

    // COLD START FLAG
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            init_pending <= 1'b1;
        else if (released && core_cold_done)
            init_pending <= 1'b0;
    end

    // ISOLATION
    // While the core is held in reset or switched off, its outputs are replaced by their reset levels.
    assign en      = core_en & released;
    assign rst_csa = core_rst_csa & released;
    assign rst_sh  = core_rst_sh | ~released;
    assign ready   = core_ready & released;

    // WAKE HOLD
    // WAKE stays high through PD and the release synchroniser, so the keep-alive replica holds the input
    // gate while M1's drain collapses and returns, and the bias filters are bypassed when EN rises. The
    // core's WAKE register resets high, so when PD drops released neither term falls, and the gates
    // cannot put a short low pulse on WAKE.
    assign wake = rst_n & (core_wake | ~released);

endmodule


// Counting core: states, counter and registered outputs, held in reset until the release is synchronised.

module sequencer_core #(
    parameter int BIAS_CYCLES   = 100,
    parameter int RESET_CYCLES  = 200,
    parameter int COLD_CYCLES   = 50000,
    parameter int WAKE_CYCLES   = 30,
    parameter int SHAPER_CYCLES = 50
) (
    input  logic clk,
    input  logic released,
    input  logic init_pending,
    output logic en,
    output logic rst_csa,
    output logic wake,
    output logic rst_sh,
    output logic ready,
    output logic cold_done
);

    localparam int LONGEST     = (COLD_CYCLES > SHAPER_CYCLES + 1) ? COLD_CYCLES : SHAPER_CYCLES + 1;
    localparam int COUNT_WIDTH = $clog2(LONGEST + 1) > 8 ? $clog2(LONGEST + 1) : 8;

    typedef enum logic [2:0] {
        OFF,
        BIAS,
        RESET,
        COLD,
        WAKE,
        SHAPER,
        READY
    } state_t;

    state_t                 state, next;
    logic [COUNT_WIDTH-1:0] count;
    logic [COUNT_WIDTH-1:0] cold_limit;

    // COLD START LENGTH
`ifdef SYNTHESIS
    assign cold_limit = COUNT_WIDTH'(COLD_CYCLES);
`else
    initial begin
        int unsigned cycles;
        cold_limit = COUNT_WIDTH'(COLD_CYCLES);
        if ($value$plusargs("cold_cycles=%d", cycles)) begin
            if (cycles == 0 || cycles >= (1 << COUNT_WIDTH))
                $fatal(1, "sequencer: +cold_cycles=%0d is outside 1 to %0d", cycles, (1 << COUNT_WIDTH) - 1);
            cold_limit = COUNT_WIDTH'(cycles);
        end
    end
`endif

    function automatic logic [COUNT_WIDTH-1:0] last(input logic [COUNT_WIDTH-1:0] cycles);
        last = (cycles == 0) ? '0 : cycles - 1'b1;
    endfunction

    // NEXT STATE
    always_comb begin
        next = state;
        case (state)
            OFF:     if (released) next = BIAS;
            BIAS:    if (count == 0 && init_pending) next = RESET;
                     else if (count == 0) next = WAKE;
            RESET:   if (count == 0) next = COLD;
            COLD:    if (count == 0) next = SHAPER;
            WAKE:    if (count == 0) next = SHAPER;
            SHAPER:  if (count == 0) next = READY;
            READY:   next = READY;
            default: next = OFF;
        endcase
    end

    assign cold_done = (state == SHAPER) && (next == READY);

    // STATE AND COUNTER
    always_ff @(posedge clk or negedge released) begin
        if (!released) begin
            state <= OFF;
            count <= '0;
        end else begin
            state <= next;
            if (next != state) begin
                case (next)
                    BIAS:    count <= last(COUNT_WIDTH'(BIAS_CYCLES));
                    RESET:   count <= last(COUNT_WIDTH'(RESET_CYCLES));
                    COLD:    count <= last(cold_limit);
                    WAKE:    count <= last(COUNT_WIDTH'(WAKE_CYCLES));
                    SHAPER:  count <= COUNT_WIDTH'(SHAPER_CYCLES);  // one extra cycle between WAKE low and RST_SH low
                    default: count <= '0;
                endcase
            end else if (count != 0) begin
                count <= count - 1'b1;
            end
        end
    end

    // OUTPUTS
    always_ff @(posedge clk or negedge released) begin
        if (!released) begin
            en      <= 1'b0;
            rst_csa <= 1'b0;
            wake    <= 1'b1;
            rst_sh  <= 1'b1;
            ready   <= 1'b0;
        end else begin
            en      <= (next != OFF);
            rst_csa <= (next == RESET);
            wake    <= (next == OFF) || (next == BIAS) || (next == RESET) || (next == COLD) || (next == WAKE);
            rst_sh  <= !(state == SHAPER || state == READY);
            ready   <= (next == READY);
        end
    end

endmodule
