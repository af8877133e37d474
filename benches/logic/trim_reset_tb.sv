// Reset test of the trim logic, for Icarus
`timescale 1ns / 1ps

module trim_reset_tb;

    localparam real Period = 71.4;  // 14 MHz
    localparam logic [3:0] CodeReset = 4'd15;

    logic       act18, dl_a, dl_b, pol_a, pol_b;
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

    // Bits that were ever X or Z at a check once reset had been asserted
    logic [7:0] unknown_bits = '0;
    int         wrong_codes  = 0;
    int         checks       = 0;

    // Bit by bit: Icarus 13 gave $isunknown of a concatenation of the codes as 1 with every bit known.
    task automatic check(input string step, input bit in_reset);
        logic [7:0] outputs, unknown_now;
        outputs = {code_b, code_a};
        checks++;
        for (int i = 0; i < 8; i++)
            unknown_now[i] = outputs[i] !== 1'b0 && outputs[i] !== 1'b1;
        unknown_bits |= unknown_now;
        if (unknown_now != '0)
            $display("%8.1f ns  %-46s code_a = %b  code_b = %b  UNKNOWN", $realtime, step, code_a, code_b);
        else if (in_reset && (code_a !== CodeReset || code_b !== CodeReset)) begin
            wrong_codes++;
            $display("%8.1f ns  %-46s code_a = %0d  code_b = %0d  NOT 15", $realtime, step, code_a, code_b);
        end
    endtask

    // One carrier cycle: A on, A off (code_b steps), B on, B off (code_a steps).
    // pol_x is written a few ns after its own turn-off, as the polarity latch does.
    task automatic carrier_cycle(input logic next_pol_a, input logic next_pol_b);
        dl_a = 1'b1;
        #(0.40 * Period);
        dl_a = 1'b0;
        #4 pol_a = next_pol_a;
        #(0.10 * Period - 4);
        dl_b = 1'b1;
        #(0.40 * Period);
        dl_b = 1'b0;
        #4 pol_b = next_pol_b;
        #(0.10 * Period - 4);
    endtask

    initial begin
        // Power-up: inputs and registers unknown
        act18 = 1'bx;
        dl_a  = 1'bx;
        dl_b  = 1'bz;
        pol_a = 1'bx;
        pol_b = 1'bz;
        #20;

        // Reset asserted with no clock edge: the codes must be known at once
        act18 = 1'b0;
        #2 check("reset, no clock edge", 1);

        // Decisions settle from X and Z, pol still unknown
        dl_a = 1'b0;
        #2 check("reset, dl_a X to 0", 1);
        dl_b = 1'b0;
        #2 check("reset, dl_b Z to 0", 1);
        repeat (4) begin
            carrier_cycle(1'bx, 1'bz);
            check("reset, carrier with pol unknown", 1);
        end
        dl_a = 1'bx;
        #5 dl_a = 1'b0;
        dl_b = 1'bx;
        #5 dl_b = 1'b0;
        #5 check("reset, X pulses on dl_a and dl_b", 1);

        // Release with pol still unknown: two edges of each clock keep the codes at 15
        #10 act18 = 1'b1;
        #2 check("release, no clock edge", 1);
        carrier_cycle(1'bx, 1'bx);
        check("release, first edges, pol unknown", 1);
        carrier_cycle(1'bx, 1'b1);
        check("release, second edges, pol unknown", 1);

        // Running: A turns off early (steps down), B late (stays at 15)
        carrier_cycle(1'b1, 1'b0);
        check("running, first steps", 0);
        repeat (6) begin
            carrier_cycle(1'b1, 1'b0);
            check("running", 0);
        end
        if (code_a === CodeReset) begin
            wrong_codes++;
            $display("%8.1f ns  code_a did not step after the release", $realtime);
        end

        // Reset between edges: both codes back to 15 with no clock edge
        dl_a = 1'b1;
        #10 act18 = 1'b0;
        #2 check("reset while running, no clock edge", 1);
        #10 dl_a = 1'b0;
        pol_a = 1'bx;
        pol_b = 1'bx;
        #2 check("reset while running, dl_a edge, pol unknown", 1);
        repeat (2) begin
            carrier_cycle(1'bx, 1'bx);
            check("reset while running, carrier", 1);
        end

        $display("checks = %0d", checks);
        $display("reset_code_errors = %0d", wrong_codes);
        $display("unknown_outputs = %0d", $countones(unknown_bits));
        $finish;
    end

endmodule
