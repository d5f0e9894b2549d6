`timescale 1ns / 1ps

// second-order allpass H(s) = (s^2 - s w0/q + w0^2) / (s^2 + s w0/q + w0^2), bilinear at one sample a tick
module allpass_model #(
    parameter real SAMPLE_NS = 0.01
) (
    input  logic clk,
    input  real  w0,
    input  real  q,
    input  real  vin,
    output real  vout
);

    real x1 = 0.0, x2 = 0.0, y1 = 0.0, y2 = 0.0;

    always @(posedge clk) begin
        real k, a, b, norm, n0, n1, y;
        k    = 2.0 / (SAMPLE_NS * 1e-9);
        a    = w0 / q;
        b    = w0 * w0;
        norm = k * k + a * k + b;
        n0   = (k * k - a * k + b) / norm;
        n1   = (2.0 * b - 2.0 * k * k) / norm;

        // numerator n0, n1, 1 and denominator 1, n1, n0: the zeros mirror the poles
        y    = n0 * vin + n1 * x1 + x2 - n1 * y1 - n0 * y2;
        vout <= y;
        y2   <= y1;
        y1   <= y;
        x2   <= x1;
        x1   <= vin;
    end

endmodule
