// d_cosim top of the trim logic: ngspice's vlnggen reorders the ports of a top module, so the analog side sees
// one input vector and one output vector whose bit order is fixed here (and in analog/logic_cosim.spice).
module maprex_trim_cosim (
    input  logic [4:0] din,   // {pol_b, pol_a, dl_b, dl_a, act18}
    output logic [7:0] dout   // {code_b, code_a}
);
    logic [3:0] code_a, code_b;

    maprex_trim trim (
        .act18 (din[0]),
        .dl_a  (din[1]),
        .dl_b  (din[2]),
        .pol_a (din[3]),
        .pol_b (din[4]),
        .code_a(code_a),
        .code_b(code_b)
    );

    assign dout = {code_b, code_a};
endmodule
