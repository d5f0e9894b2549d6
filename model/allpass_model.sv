`timescale 1ns / 1ps

// gm-C allpass as drawn, one half circuit, trapezoidal at one sample a tick
//   bandpass node  c1 dv1/dt = g1 vin - gq v1 - g21 v2
//   lowpass node   c2 dv2/dt = g12 v1 - g2 v2
//   summer         tau_out dvout/dt = gain_in vin - gain_bp v1 - vout
// with g1 = gq, g12 = g21 = gq/sqrt(3), c1 = c2, g2 = 0, gain_in = 1, gain_bp = 2 and tau_out = 0
// this is H(s) = (s^2 - s w0/q + w0^2) / (s^2 + s w0/q + w0^2) with w0 = g12/c1 and q^2 = 1/3
module allpass_model #(
    parameter real SAMPLE_NS = 0.01
) (
    input  logic clk,
    input  real  g1,
    input  real  gq,
    input  real  g12,
    input  real  g21,
    input  real  g2,
    input  real  c1,
    input  real  c2,
    input  real  gain_in,
    input  real  gain_bp,
    input  real  tau_out,
    input  real  vin,
    output real  vout
);

    real v1 = 0.0, v2 = 0.0, vin_last = 0.0, sum_last = 0.0;

    initial vout = 0.0;

    always @(posedge clk) begin
        real h, a11, a12, a21, a22, r1, r2, det, v1_next, v2_next, sum_next;
        h = SAMPLE_NS * 1e-9 / 2.0;

        // state matrix
        a11 = -gq / c1;
        a12 = -g21 / c1;
        a21 = g12 / c2;
        a22 = -g2 / c2;

        // (I - h A) x' = (I + h A) x + h b (vin + vin')
        r1 = v1 + h * (a11 * v1 + a12 * v2) + h * g1 / c1 * (vin_last + vin);
        r2 = v2 + h * (a21 * v1 + a22 * v2);
        det = (1.0 - h * a11) * (1.0 - h * a22) - h * a12 * h * a21;
        v1_next = ((1.0 - h * a22) * r1 + h * a12 * r2) / det;
        v2_next = (h * a21 * r1 + (1.0 - h * a11) * r2) / det;

        // summer and its output pole
        sum_next = gain_in * vin - gain_bp * v1_next;
        vout <= ((tau_out - h) * vout + h * (sum_last + sum_next)) / (tau_out + h);

        v1 <= v1_next;
        v2 <= v2_next;
        vin_last <= vin;
        sum_last <= sum_next;
    end

endmodule
