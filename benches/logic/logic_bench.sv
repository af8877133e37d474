// Self-checking bench of the trim logic around the real-number model
`timescale 1ps / 1fs

module logic_bench;

    logic [3:0] code_a, code_b;
    logic       act18_plant, act18, dl_a, dl_b, pol_a, pol_b;
    logic       reset_pulse = 1'b0;

    maprex_model plant (
        .code_a(code_a), .code_b(code_b),
        .act18(act18_plant), .dl_a(dl_a), .dl_b(dl_b), .pol_a(pol_a), .pol_b(pol_b)
    );

    // A reset pulse in mid-run, as the detector gives when VOUT dips below its falling threshold
    assign act18 = act18_plant & ~reset_pulse;

    maprex_trim dut (
        .act18(act18), .dl_a(dl_a), .dl_b(dl_b), .pol_a(pol_a), .pol_b(pol_b),
        .code_a(code_a), .code_b(code_b)
    );

    int failures = 0;
    int checks = 0;
    int steps_a = 0, steps_b = 0;
    int stops_a = 0, stops_b = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= 20) $display("FAIL at %0.3f us: %s", $realtime / 1e6, what);
    endtask

    // Reference: reset to 15 at once, released after two edges of the code's own clock, then one saturating step an
    // edge, down when the switch turned off early (pol 1) and up when late. Each disagreement is a failure.
    function automatic logic [3:0] next_code(input logic [3:0] code, input logic early);
        if (early) return (code == 4'd0) ? 4'd0 : code - 4'd1;
        return (code == 4'd15) ? 4'd15 : code + 4'd1;
    endfunction

    logic [3:0] ref_a = 4'd15, ref_b = 4'd15;
    int edges_a = 0, edges_b = 0;

    always @(negedge act18) begin
        ref_a = 4'd15;
        ref_b = 4'd15;
        edges_a = 0;
        edges_b = 0;
        #1000;
        checks++;
        if (code_a !== 4'd15 || code_b !== 4'd15)
            fail($sformatf("codes %0d / %0d 1 ns after reset, not 15 / 15", code_a, code_b));
    end

    // code_a: clocked by channel B's turn-off, from pol_a
    always @(negedge dl_b) begin
        logic early;
        early = pol_a;
        if (act18 === 1'b1) begin
            edges_a++;
            if (edges_a > 2) ref_a = next_code(ref_a, early);
            #2000;
            checks++;
            if (code_a !== ref_a) fail($sformatf("code_a %0d after dl_b fell (edge %0d, pol_a %b), expected %0d",
                                                 code_a, edges_a, early, ref_a));
            if (ref_a == 4'd0 || ref_a == 4'd15) stops_a++;
            if (edges_a > 2) steps_a++;
        end
    end

    // code_b: clocked by channel A's turn-off, from pol_b
    always @(negedge dl_a) begin
        logic early;
        early = pol_b;
        if (act18 === 1'b1) begin
            edges_b++;
            if (edges_b > 2) ref_b = next_code(ref_b, early);
            #2000;
            checks++;
            if (code_b !== ref_b) fail($sformatf("code_b %0d after dl_a fell (edge %0d, pol_b %b), expected %0d",
                                                 code_b, edges_b, early, ref_b));
            if (ref_b == 4'd0 || ref_b == 4'd15) stops_b++;
            if (edges_b > 2) steps_b++;
        end
    end

    // No code moves between its own clock edges
    always @(code_a) if (act18 === 1'b1 && $realtime > 0 && !(dl_b === 1'b0)) begin
        checks++;
        fail($sformatf("code_a moved to %0d while dl_b was high", code_a));
    end
    always @(code_b) if (act18 === 1'b1 && $realtime > 0 && !(dl_a === 1'b0)) begin
        checks++;
        fail($sformatf("code_b moved to %0d while dl_a was high", code_b));
    end

    real t_reset_us, t_end_us;
    string vcd;

    initial begin
        if ($value$plusargs("vcd=%s", vcd)) begin
            $dumpfile(vcd);
            $dumpvars(0, dut);
        end
        if (!$value$plusargs("t_reset_us=%f", t_reset_us)) t_reset_us = -1.0;
        if (!$value$plusargs("t_end_us=%f", t_end_us)) $fatal(1, "logic_bench: +t_end_us is missing");

        // The plant reads its parameters at time zero; start it with the output preset at its target.
        #1;
        plant.preset_output(plant.vref / plant.div);
        plant.running = 1'b1;
        if (t_reset_us > 0.0) begin
            #(t_reset_us * 1e6);
            reset_pulse = 1'b1;
            #20000;
            reset_pulse = 1'b0;
        end
    end

    initial begin
        wait (t_end_us > 0.0);
        #(t_end_us * 1e6);
        if (steps_a < 10 || steps_b < 10)
            fail($sformatf("the run stepped the codes only %0d / %0d times", steps_a, steps_b));
        $display("checks = %0d", checks);
        $display("steps = %0d", steps_a + steps_b);
        $display("end_stop_edges = %0d", stops_a + stops_b);
        $display("final_codes = %0d %0d", code_a, code_b);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
