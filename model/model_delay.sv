`timescale 1ns / 1ps

// group delay at DC of the allpass model, from its impulse response: sum(n h[n]) / sum(h[n])
module model_delay;

    localparam real SAMPLE_NS = 0.01;
    localparam int SAMPLES = 20000;

    logic clk = 1'b0;
    real  w0, q, vin = 0.0, vout;
    real  weighted = 0.0, total = 0.0;

    allpass_model #(.SAMPLE_NS(SAMPLE_NS)) filter (.clk, .w0, .q, .vin, .vout);

    always #(SAMPLE_NS / 2) clk = ~clk;

    initial begin
        if (!$value$plusargs("w0=%f", w0) || !$value$plusargs("q=%f", q)) begin
            $display("error: give +w0=<rad/s> and +q=<quality factor>");
            $finish;
        end
        if (w0 <= 0.0 || q <= 0.0) begin
            $display("error: w0 and q must be positive");
            $finish;
        end

        // unit impulse for one edge; between edges n and n+1 vout holds h[n]
        @(negedge clk) vin = 1.0;
        for (int n = 0; n < SAMPLES; n++) begin
            @(negedge clk) vin = 0.0;
            weighted += n * vout;
            total    += vout;
        end

        if (total < 0.5 || total > 1.5) $display("error: gain at DC is %f, not an allpass", total);
        else $display("model_delay_dc_ns = %.6f", weighted / total * SAMPLE_NS);
        $display("model_gain_dc = %.6f", total);
        $finish;
    end

endmodule
