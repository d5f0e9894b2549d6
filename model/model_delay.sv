`timescale 1ns / 1ps

// group delay at DC of the allpass model, from its impulse response: sum(n h[n]) / sum(h[n])
module model_delay;

    localparam real SAMPLE_NS = 0.01;
    // impulse record of 100 times the rate's nominal delay
    localparam int SAMPLES_250M = 20000;

    logic clk = 1'b0;
    real  g1, gq, g12, g21, g2, c1, c2, gain_in, gain_bp, tau_out;
    real  vin = 0.0, vout;
    real  weighted = 0.0, total = 0.0;
    int   rate, samples;

    allpass_model #(.SAMPLE_NS(SAMPLE_NS)) filter (.*);

    always #(SAMPLE_NS / 2) clk = ~clk;

    function automatic real required(string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "no +%s=<value> given", name);
        return value;
    endfunction

    // read as text, since Icarus turns an empty or garbled decimal plusarg into 0 or x
    function automatic int line_rate();
        string text;
        if (!$value$plusargs("rate=%s", text)) $fatal(1, "no +rate=<0|1> given");
        if (text != "0" && text != "1") $fatal(1, "rate is '%s', not 0 or 1", text);
        return text.atoi();
    endfunction

    initial begin
        // line rate, 0 for 250 Mb/s and 1 for 125 Mb/s
        rate = line_rate();
        samples = SAMPLES_250M << rate;

        // siemens, farads and seconds, as measured at the rate
        g1      = required("g1");
        gq      = required("gq");
        g12     = required("g12");
        g21     = required("g21");
        g2      = required("g2");
        c1      = required("c1");
        c2      = required("c2");
        gain_in = required("gain_in");
        gain_bp = required("gain_bp");
        tau_out = required("tau_out");
        if (g1 <= 0.0 || gq <= 0.0 || g12 <= 0.0 || g21 <= 0.0 || c1 <= 0.0 || c2 <= 0.0 || gain_in <= 0.0 || gain_bp <= 0.0)
            $fatal(1, "every conductance, capacitance and gain must be positive");
        if (tau_out < 0.0) $fatal(1, "tau_out must not be negative");

        // unit impulse for one edge; between edges n and n+1 vout holds h[n]
        @(negedge clk) vin = 1.0;
        for (int n = 0; n < samples; n++) begin
            @(negedge clk) vin = 0.0;
            weighted += n * vout;
            total    += vout;
        end

        if (total < 0.5 || total > 1.5) $fatal(1, "gain at DC is %f, not an allpass", total);
        $display("model_delay_dc_ns = %.6f", weighted / total * SAMPLE_NS);
        $display("model_gain_dc = %.6f", total);
        $display("model_rate = %0d", rate);
        $finish;
    end

endmodule
