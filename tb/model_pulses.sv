// Charges from a file into the channel model, with OUT's fall at its peak and the lowest FB for each.

`timescale 1ns / 1ps

`ifndef MODEL_PARAMS
`define MODEL_PARAMS
`endif

module model_pulses;

    real  vdda = 3.3;
    real  iref = 10e-6;
    real  leakage = 0.0;
    real  charge = 0.0;
    real  in_current;
    real  out;
    logic pd = 1'b0;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic ready;

    assign in_current = leakage + charge;

    syltra_model `MODEL_PARAMS dut (
        .VDDA (vdda),
        .IREF (iref),
        .IN   (in_current),
        .OUT  (out),
        .PD   (pd),
        .CLK  (clk),
        .RST_N(rst_n),
        .READY(ready)
    );

    always #50 clk = ~clk;

    // PEAK TRACKING
    // OUT falls for a charge, so its peak is its lowest level
    real  lowest_out, lowest_fb;
    always @(out) if (out < lowest_out) lowest_out = out;
    always @(dut.fb) if (dut.fb < lowest_fb) lowest_fb = dut.fb;

    // A charge is 10 ns of current, as on the transistor benches.
    task automatic inject(input real mev);
        charge = mev * 44.26e-15 / 10e-9;
        #10;
        charge = 0.0;
    endtask

    string charge_file;
    int    file, fields, number;
    real   settle_us, gap_us, window_us, mev, preceding;

    initial begin
        if (!$value$plusargs("leakage=%f", leakage)) leakage = 0.0;
        if (!$value$plusargs("settle_us=%f", settle_us)) settle_us = 100.0;
        if (!$value$plusargs("window_us=%f", window_us)) window_us = 5.0;
        if (!$value$plusargs("charges=%s", charge_file))
            $fatal(1, "model_pulses: give +charges=FILE, one line `gap_us mev` a charge");
        file = $fopen(charge_file, "r");
        if (file == 0) $fatal(1, "model_pulses: cannot open %s", charge_file);

        #1000 rst_n = 1'b1;
        wait (ready === 1'b1);
        #(settle_us * 1e3);
        $display("baseline_v = %.6f", out);
        $display("ready_us = %.3f", $realtime / 1e3);

        number = 0;
        while (!$feof(file)) begin
            fields = $fscanf(file, "%f %f\n", gap_us, mev);
            if (fields != 2) begin
                if ($feof(file)) break;
                $fatal(1, "model_pulses: unparsed line %0d of %s", number + 1, charge_file);
            end
            #(gap_us * 1e3);
            preceding = out;
            lowest_out = out;
            lowest_fb = dut.fb;
            inject(mev);
            #(window_us * 1e3 - 10);
            $display("pulse %0d mev %.4f before_v %.6f peak_v %.6f lowest_fb_v %.6f", number, mev, preceding,
                     preceding - lowest_out, lowest_fb);
            number++;
        end
        $fclose(file);
        if (number == 0) $fatal(1, "model_pulses: no charges in %s", charge_file);
        $finish;
    end

endmodule
