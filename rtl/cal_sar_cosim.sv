`timescale 1ns / 1ps

// one input and one output vector, because vlnggen orders ports by its own rule;
// d_cosim lists a vector's bits from the most significant down
module cal_sar_cosim (
    input  logic [4:0]  din,
    output logic [13:0] dout
);

    logic       cal, cal_done;
    logic [5:0] trim_a, trim_b;

    // devices are silent in a transient, so the transistor benches take one sample a bit
    // and keep their runs short; the product default is a majority of many. these benches
    // start from an operating point, so they keep the short settling wait
    cal_sar #(.SETTLE_CYCLES(16), .VOTES(1)) core (
        .clk      (din[4]),
        .rst_n    (din[3]),
        .cal_req  (din[2]),
        .cmp_a    (din[1]),
        .cmp_b    (din[0]),
        .cal      (cal),
        .trim_a   (trim_a),
        .trim_b   (trim_b),
        .cal_done (cal_done)
    );

    assign dout = {cal, trim_a, trim_b, cal_done};

endmodule
