// Real-number model of the Syltra channel with its sequencer.

`timescale 1ns / 1ps

module syltra_model #(
    // sequencer counts
    parameter int  BIAS_CYCLES   = 100,
    parameter int  RESET_CYCLES  = 200,
    parameter int  COLD_CYCLES   = 50000,
    parameter int  WAKE_CYCLES   = 30,
    parameter int  SHAPER_CYCLES = 50,

    parameter real DT_NS         = 2.0,       // integration step

    // CSA and Mf
    // Defaults are the tt fit of the model bench (signoff sim signoff/syltra.toml model --corner tt --samples 0).
    parameter real FB_MV_MEV     = 9.709,     // FB step per MeV, magnitude
    parameter real TAU_RISE_NS   = 9.60,
    parameter real TAU_F_US      = 26.34,     // small-signal Mf decay, Rf Cf
    parameter real VOV_MF_V      = 0.3986,    // Mf overdrive at rest
    parameter real SLEW_MF_V_US  = 0.00695,   // VGF's fall after a fast FB step
    parameter real FB_LIMIT_V    = 1.505,     // FB's drop below its baseline tends to this
    parameter real FB_KNEE_ORDER = 20.07,     // sharpness of FB's knee
    parameter real SERVO_TAU_MS  = 60.0,      // Rp Cc, WAKE open
    parameter real WAKE_TAU_US   = 1.0,       // servo with WAKE closed

    // shaper
    parameter real SENS_MV_MEV   = 16.50,     // OUT's fall at its peak per MeV, from the 10 MeV pulse
    parameter real TAU_D_NS      = 164.2,
    parameter real TAU_INT_NS    = 285.2,
    parameter real TAU_OUT_NS    = 165.8,     // output pole, with the op-amps' own delay
    parameter real BASELINE_V    = 2.3569,
    parameter real OUT_LIMIT_V   = 2.343,     // int2's sink: OUT's fall tends to this
    parameter real OUT_KNEE_ORDER = 20.47,    // sharpness of OUT's knee
    parameter real OUT_MIN_V     = 0.0459,    // int2's sink at its floor, from the 200 MeV run

    // power states
    // From the whole-circuit bench at tt and 0 nA (signoff sim signoff/syltra.toml channel --corner tt
    // --at ileak=0), after 2 ms of power-down. OUT rings by up to 0.16 V for the first 7 us after EN
    // rises; the model follows its mean only.
    parameter real OUT_PD_V      = 1.523,     // OUT in power-down
    parameter real OUT_BIAS_V    = 1.553,     // OUT once the bias is back, shaper in reset
    parameter real BIAS_TAU_US   = 2.0,       // OUT from its power-down level to OUT_BIAS_V
    parameter real SETTLE_TAU_US = 0.3,       // OUT from OUT_BIAS_V to the baseline after RST_SH
    parameter real VDDA_MIN_V    = 2.7,
    parameter real IREF_MIN_A    = 5e-6
) (
    input  real  VDDA,   // analog supply, V
    input  real  IREF,   // reference current into the macro, A
    input  real  IN,     // detector current into IN, A (a hole charge is positive current into IN)
    output real  OUT,    // V, into 20 pF
    input  logic PD,
    input  logic CLK,
    input  logic RST_N,
    output logic READY
);

    localparam real MEV_CHARGE = 44.26e-15;   // C per MeV in silicon
    localparam real CF         = MEV_CHARGE / (FB_MV_MEV * 1e-3);
    localparam real R0         = TAU_F_US * 1e-6 / CF;
    localparam real DT         = DT_NS * 1e-9;

    // SEQUENCER
    logic en, rst_csa, wake, rst_sh;

    sequencer #(
        .BIAS_CYCLES  (BIAS_CYCLES),
        .RESET_CYCLES (RESET_CYCLES),
        .COLD_CYCLES  (COLD_CYCLES),
        .WAKE_CYCLES  (WAKE_CYCLES),
        .SHAPER_CYCLES(SHAPER_CYCLES)
    ) seq (
        .clk    (CLK),
        .rst_n  (RST_N),
        .pd     (PD),
        .en     (en),
        .rst_csa(rst_csa),
        .wake   (wake),
        .rst_sh (rst_sh),
        .ready  (READY)
    );

    logic [1:0] mode;   // 0 OFF, 1 WAKING, 2 READY
    assign mode = READY ? 2'd2 : (en ? 2'd1 : 2'd0);

    // MF
    // Square law on both ends of the channel: the FB end has the overdrive e, the IN end e + u.
    function automatic real mf_current(input real u, input real e);
        real high, low;
        high = (e + u > 0.0) ? e + u : 0.0;
        low  = (e > 0.0) ? e : 0.0;
        return 0.5 * (high * high - low * low) / (R0 * VOV_MF_V);
    endfunction

    function automatic real mf_drop(input real current);
        real square;
        square = VOV_MF_V * VOV_MF_V + 2.0 * current * R0 * VOV_MF_V;
        return (square > 0.0) ? $sqrt(square) - VOV_MF_V : -VOV_MF_V;
    endfunction

    // STATE
    real u;          // across Cf, V
    real u_ref;      // the part of u that the servo has moved onto IN
    real gate;       // the FB level that VGF has followed down to
    real fb_ideal;   // FB deviation before the rise and the clip
    real fb_rise;
    real fb;         // FB deviation from its baseline
    real e;          // Mf overdrive at its FB end
    real cr;         // across Cd and its Mf copies
    real int1, int2, pole;
    real level;      // OUT without the pulse
    real gain;       // output pole to OUT, positive as OUT falls with FB
    real fb_drop;    // how far FB is below its baseline, for the records
    logic powered;
    logic started;

    assign powered = (VDDA >= VDDA_MIN_V) && (IREF >= IREF_MIN_A);
    assign fb_drop = -fb;

    // COMPRESSION
    // A swing in the signal direction (FB's drop, OUT's fall) tends to its limit, with a knee where
    // the small-signal line meets the limit; a swing the other way passes unchanged.
    function automatic real compress(input real swing, input real limit, input real order);
        if (swing <= 0.0) return swing;
        return swing / (1.0 + (swing / limit) ** order) ** (1.0 / order);
    endfunction

    // SMALL-SIGNAL PEAK
    // The shaper gain comes from SENS_MV_MEV through the fall of these same steps for a small
    // charge, so SENS_MV_MEV is exactly the model's fall at its peak per MeV.
    function automatic real unit_peak();
        real su, sg, sfi, sfr, sfb, se, scr, s1, s2, s3, peak, out;
        su = 1e-3; sg = 0.0; sfi = 0.0; sfr = 0.0; sfb = 0.0; se = 0.0;
        scr = 0.0; s1 = 0.0; s2 = 0.0; s3 = 0.0; peak = 0.0;
        for (int step = 0; step < $rtoi(20e-6 / DT); step++) begin
            se  = VOV_MF_V + sfi - sg;
            su  = su - DT * mf_current(su, se) / CF;
            sfi = -su;
            sg  = (sfi < sg) ? ((sfi > sg - SLEW_MF_V_US * 1e6 * DT) ? sfi : sg - SLEW_MF_V_US * 1e6 * DT) : sfi;
            se  = VOV_MF_V + sfi - sg;
            sfr = sfr + (sfi - sfr) * (1.0 - $exp(-DT / (TAU_RISE_NS * 1e-9)));
            sfb = -compress(-sfr, FB_LIMIT_V, FB_KNEE_ORDER);
            scr = -sfb + (scr + sfb) * $exp(-DT / (TAU_D_NS * 1e-9)) - DT * mf_current(scr, se) / CF;
            s1  = s1 + (sfb + scr - s1) * (1.0 - $exp(-DT / (TAU_INT_NS * 1e-9)));
            s2  = s2 + (s1 - s2) * (1.0 - $exp(-DT / (TAU_INT_NS * 1e-9)));
            s3  = s3 + (s2 - s3) * (1.0 - $exp(-DT / (TAU_OUT_NS * 1e-9)));
            out = -s3 / 1e-3;
            if (out > peak) peak = out;
        end
        return peak;
    endfunction

    initial begin
        gain = SENS_MV_MEV / (FB_MV_MEV * unit_peak());
        u = 0.0; u_ref = 0.0; gate = 0.0; fb_ideal = 0.0; fb_rise = 0.0; fb = 0.0; e = VOV_MF_V;
        cr = 0.0; int1 = 0.0; int2 = 0.0; pole = 0.0;
        level = OUT_PD_V;
        OUT = OUT_PD_V;
        started = 1'b0;
    end

    // CHARGE ON IN
    // IN is integrated between its own events, so a pulse brings its whole charge whatever the step.
    real charge, in_last, in_time;

    initial begin
        charge  = 0.0;
        in_last = 0.0;
        in_time = 0.0;
    end

    always @(IN) begin
        charge  = charge + in_last * ($realtime - in_time) * 1e-9;
        in_last = IN;
        in_time = $realtime;
    end

    // INTEGRATION
    real rise_step, cr_decay, int_step, pole_step, slew_step;
    real servo_step, wake_step, bias_step, settle_step;

    initial begin
        rise_step   = 1.0 - $exp(-DT / (TAU_RISE_NS * 1e-9));
        cr_decay    = $exp(-DT / (TAU_D_NS * 1e-9));
        int_step    = 1.0 - $exp(-DT / (TAU_INT_NS * 1e-9));
        pole_step   = 1.0 - $exp(-DT / (TAU_OUT_NS * 1e-9));
        slew_step   = SLEW_MF_V_US * 1e6 * DT;
        servo_step  = 1.0 - $exp(-DT / (SERVO_TAU_MS * 1e-3));
        wake_step   = 1.0 - $exp(-DT / (WAKE_TAU_US * 1e-6));
        bias_step   = 1.0 - $exp(-DT / (BIAS_TAU_US * 1e-6));
        settle_step = 1.0 - $exp(-DT / (SETTLE_TAU_US * 1e-6));
        forever begin
            #(DT_NS);
            step();
        end
    end

    task automatic step();
        real fall;

        // Mf's drop starts at its DC value for the leakage on IN
        if (!started) begin
            u = mf_drop(IN);
            u_ref = u;
            started = 1'b1;
        end

        // CSA
        charge  = charge + in_last * ($realtime - in_time) * 1e-9;
        in_time = $realtime;
        e = VOV_MF_V + fb_ideal - gate;
        u = u + (charge - DT * mf_current(u, e)) / CF;
        charge = 0.0;
        if (rst_csa) u = 0.0;
        u_ref = u_ref + (u - u_ref) * (wake ? wake_step : servo_step);
        fb_ideal = u_ref - u;

        // VGF follows a fall of FB at its slew and a rise at once
        if (fb_ideal < gate)
            gate = (fb_ideal > gate - slew_step) ? fb_ideal : gate - slew_step;
        else
            gate = fb_ideal;
        e = VOV_MF_V + fb_ideal - gate;

        fb_rise = fb_rise + (fb_ideal - fb_rise) * rise_step;
        fb = -compress(-fb_rise, FB_LIMIT_V, FB_KNEE_ORDER);

        // CR WITH POLE-ZERO COPIES OF MF
        cr = -fb + (cr + fb) * cr_decay - DT * mf_current(cr, e) / CF;

        // INTEGRATORS AND OUTPUT POLE
        if (rst_sh || !powered) begin
            int1 = 0.0;
            int2 = 0.0;
            pole = 0.0;
        end else begin
            int1 = int1 + (fb + cr - int1) * int_step;
            int2 = int2 + (int1 - int2) * int_step;
            pole = pole + (int2 - pole) * pole_step;
        end

        // OUT LEVEL BY POWER STATE
        if (!powered)
            level = 0.0;
        else if (!en)
            level = OUT_PD_V;
        else if (rst_sh)
            level = level + (OUT_BIAS_V - level) * bias_step;
        else
            level = level + (BASELINE_V - level) * settle_step;

        // OUT
        // The fall bends at int2's sink and stops at its floor; an undershoot passes unchanged.
        fall = compress(-gain * pole, OUT_LIMIT_V, OUT_KNEE_ORDER);
        if (level - fall < OUT_MIN_V) fall = (level > OUT_MIN_V) ? level - OUT_MIN_V : 0.0;
        OUT = (level - fall < VDDA) ? level - fall : VDDA;
    endtask

endmodule
