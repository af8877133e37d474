// Maprex turn-off trim logic.
//
// Each high-side switch has a 4-bit turn-off advance code (code up = earlier turn-off). A few ns after each
// turn-off the comparator samples the switch node: pol = 1 means AC_x was still above VOUT (the switch turned
// off early), pol = 0 means the current had already reversed (late). Each code steps once a carrier cycle
// towards the zero-current point, as in the zero-current-switching loops of "Ultra-low Voltage Circuit
// Techniques for Energy Harvesting", section 6.4.6.
//
// Clocking (architecture, sections 1 and 3; review findings R5 and R6): code_a steps on channel B's turn-off
// (dl_b falling) and code_b on channel A's (dl_a falling). Each pol is then half a carrier period old and each
// code has half a period to reach its DAC before its own channel decides again.
//
// Reset: act18 low (passive mode) forces both codes to 15, the earliest turn-off, so that no reverse current
// flows before the loop has settled. Reset is asserted at once and released through two flops in each clock
// domain, so the first edge after hand-over cannot be a runt step (R6).
module maprex_trim (
    input  logic       act18,   // active mode, VDDL domain; low = reset
    input  logic       dl_a,    // decision of channel A (high while its switch is on)
    input  logic       dl_b,    // decision of channel B
    input  logic       pol_a,   // polarity of channel A's last turn-off: 1 = early, 0 = late
    input  logic       pol_b,   // polarity of channel B's last turn-off
    output logic [3:0] code_a,  // turn-off advance code of channel A
    output logic [3:0] code_b   // turn-off advance code of channel B
);

    localparam logic [3:0] CodeReset = 4'd15;

    // One step towards zero-current switching, saturating at both end stops.
    function automatic logic [3:0] step(input logic [3:0] code, input logic early);
        if (early) return (code == 4'd0) ? code : code - 4'd1;  // early: advance less
        else       return (code == 4'd15) ? code : code + 4'd1; // late: advance more
    endfunction

    // The two-flop reset synchronisers below are flopped with their own clock and then used as the
    // asynchronous reset of the codes: that is the intended structure, not a mixed sync/async net.
    /* verilator lint_off SYNCASYNCNET */
    // Reset release, synchronised to the falling edges of dl_b (code_a's clock).
    logic [1:0] run_a_sync;
    always_ff @(negedge dl_b or negedge act18)
        if (!act18) run_a_sync <= 2'b00;
        else        run_a_sync <= {run_a_sync[0], 1'b1};

    // Reset release, synchronised to the falling edges of dl_a (code_b's clock).
    logic [1:0] run_b_sync;
    always_ff @(negedge dl_a or negedge act18)
        if (!act18) run_b_sync <= 2'b00;
        else        run_b_sync <= {run_b_sync[0], 1'b1};
    /* verilator lint_on SYNCASYNCNET */

    always_ff @(negedge dl_b or negedge run_a_sync[1])
        if (!run_a_sync[1]) code_a <= CodeReset;
        else                code_a <= step(code_a, pol_a);

    always_ff @(negedge dl_a or negedge run_b_sync[1])
        if (!run_b_sync[1]) code_b <= CodeReset;
        else                code_b <= step(code_b, pol_b);

endmodule
