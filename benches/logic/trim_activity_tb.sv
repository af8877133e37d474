// Activity of the trim logic at work, 14 MHz, for the routed logic's power
`timescale 1ns / 1ps

module trim_activity_tb;

    localparam real Period   = 1000.0 / 14.0;
    localparam real OnTime   = 13.0;   // dl high, as on the eff bench at tt, 3.8 V, 20 mA
    localparam real PolDelay = 4.0;    // turn-off to the polarity latch's output
    localparam int  ResetCycles  = 4;
    localparam int  SettleCycles = 28;
    localparam int  DumpCycles   = 256;
    localparam logic [3:0] TargetA = 4'd9;
    localparam logic [3:0] TargetB = 4'd8;

    logic       act18 = 1'b0;
    logic       dl_a  = 1'b0;
    logic       dl_b  = 1'b0;
    logic       pol_a = 1'b0;
    logic       pol_b = 1'b0;
    logic [3:0] code_a, code_b;

    maprex_trim dut (
        .act18 (act18),
        .dl_a  (dl_a),
        .dl_b  (dl_b),
        .pol_a (pol_a),
        .pol_b (pol_b),
        .code_a(code_a),
        .code_b(code_b)
    );

    // Each channel's turn-off is "early" (pol = 1) while its code is above the zero-current point, so a settled
    // code dithers between its target and one above. pol reads "late" while the switch is on.
    task automatic carrier_cycle;
        dl_a = 1'b1;
        pol_a = 1'b0;
        #OnTime dl_a = 1'b0;
        #PolDelay pol_a = (code_a > TargetA);
        #(Period / 2 - OnTime - PolDelay);
        dl_b = 1'b1;
        pol_b = 1'b0;
        #OnTime dl_b = 1'b0;
        #PolDelay pol_b = (code_b > TargetB);
        #(Period / 2 - OnTime - PolDelay);
    endtask

    string vcd_file;
    int    failures = 0;

    initial begin
        if (!$value$plusargs("vcd=%s", vcd_file)) vcd_file = "trim_activity.vcd";

        // Reset, release, settle
        #1;
        repeat (ResetCycles) carrier_cycle();
        act18 = 1'b1;
        repeat (SettleCycles) carrier_cycle();

        // Settled: dithering by one
        $dumpfile(vcd_file);
        $dumpvars(0, dut);
        for (int cycle = 0; cycle < DumpCycles; cycle++) begin
            carrier_cycle();
            // Each vector on its own: Icarus 13 gave $isunknown({code_a, code_b}) = 1 with both codes known.
            if ($isunknown(code_a) || $isunknown(code_b) || code_a < TargetA || code_a > TargetA + 1
                || code_b < TargetB || code_b > TargetB + 1) begin
                failures++;
                if (failures <= 4) $display("cycle %0d: code_a = %b, code_b = %b", cycle, code_a, code_b);
            end
        end

        $display("activity_cycles = %0d", DumpCycles);
        $display("activity_failures = %0d", failures);
        $finish;
    end

endmodule
