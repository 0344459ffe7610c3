// Power-up and wake-up sequencer of the channel.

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
    logic                   init_pending;
    logic [1:0]             release_sync;
    logic                   released;
    logic                   wake_q;
    logic                   active_n;

    // PD or RST_N clear everything at once; the release is synchronised below
    assign active_n = rst_n & ~pd;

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

    // RELEASE SYNCHRONISER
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
        else if (state == SHAPER && next == READY)
            init_pending <= 1'b0;
    end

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

    // STATE AND COUNTER
    always_ff @(posedge clk or negedge active_n) begin
        if (!active_n) begin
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
    always_ff @(posedge clk or negedge active_n) begin
        if (!active_n) begin
            en      <= 1'b0;
            rst_csa <= 1'b0;
            rst_sh  <= 1'b1;
            ready   <= 1'b0;
        end else begin
            en      <= (next != OFF);
            rst_csa <= (next == RESET);
            rst_sh  <= !(state == SHAPER || state == READY);
            ready   <= (next == READY);
        end
    end

    // WAKE HOLD
    // wake_q is cleared by RST_N alone and set in OFF, so it is already high when EN rises and still
    // high when PD drops EN. The two terms of WAKE then never change in opposite directions at once,
    // which would let the gates put a short low pulse on WAKE.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            wake_q <= 1'b0;
        else
            wake_q <= (next == OFF) || (next == BIAS) || (next == RESET) || (next == COLD) || (next == WAKE);
    end

    // Hold WAKE through PD and the release synchroniser, so the keep-alive replica holds the input gate
    // while M1's drain collapses and returns, and the bias filters are bypassed when EN rises
    assign wake = wake_q | (rst_n & ~en);

endmodule
