`timescale 1ns / 1ps

// the channel: allpass and comparator b on the delayed path, comparator a on the input,
// cal_sar trimming both, and the recovery xor that turns each transition into one pulse
module channel_model #(
    parameter real SAMPLE_NS = 0.01
) (
    input  logic       tick,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_req,
    input  real        vin,
    input  real        g1,
    input  real        gq,
    input  real        g12,
    input  real        g21,
    input  real        g2,
    input  real        c1,
    input  real        c2,
    input  real        gain_in,
    input  real        gain_bp,
    input  real        tau_out,
    input  real        offset_a_mv,
    input  real        offset_b_mv,
    input  real        step_a_mv,
    input  real        step_b_mv,
    input  real        delay_rise_a_ns,
    input  real        delay_fall_a_ns,
    input  real        delay_rise_b_ns,
    input  real        delay_fall_b_ns,
    input  real        noise_a_mv,
    input  real        noise_b_mv,
    input  int         noise_seed,
    output logic       dnow,
    output logic       dlate,
    output logic       pulse,
    output logic       cal,
    output logic       cal_done,
    output logic [5:0] trim_a,
    output logic [5:0] trim_b
);

    real ainput, delayed;

    // input switches: while cal is high the allpass and comparator a see vcm
    assign ainput = cal ? 0.0 : vin;

    allpass_model #(.SAMPLE_NS(SAMPLE_NS)) filter (
        .clk(tick), .g1, .gq, .g12, .g21, .g2, .c1, .c2, .gain_in, .gain_bp, .tau_out, .vin(ainput), .vout(delayed)
    );

    comparator_model comparator_a (
        .vin(ainput), .trim(trim_a), .cal, .offset_mv(offset_a_mv), .step_mv(step_a_mv), .delay_rise_ns(delay_rise_a_ns),
        .delay_fall_ns(delay_fall_a_ns), .redraw(clk), .noise_rms_mv(noise_a_mv), .seed(2 * noise_seed + 1), .out(dnow)
    );

    comparator_model comparator_b (
        .vin(delayed), .trim(trim_b), .cal, .offset_mv(offset_b_mv), .step_mv(step_b_mv), .delay_rise_ns(delay_rise_b_ns),
        .delay_fall_ns(delay_fall_b_ns), .redraw(clk), .noise_rms_mv(noise_b_mv), .seed(2 * noise_seed + 2), .out(dlate)
    );

    cal_sar search (.clk, .rst_n, .cal_req, .cmp_a(dnow), .cmp_b(dlate), .cal, .trim_a, .trim_b, .cal_done);

    assign pulse = dnow ^ dlate;

endmodule
