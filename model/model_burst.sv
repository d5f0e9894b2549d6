`timescale 1ns / 1ps

// calibration, then a long random burst from idle through the channel model; transition pulse widths
module model_burst;

    localparam real SAMPLE_NS = 0.01;
    localparam real EDGE_NS = 0.5;
    localparam real SWING = 0.2;

    // timing at 250 Mb/s, doubled at 125 Mb/s with the edges kept
    localparam real UNIT_250M_NS = 4.0;
    localparam real RUNT_250M_NS = 0.5;
    // the channel bench's window: 0.88 of the 1.6 to 2.4 ns delay limits, and 0.2 ns about the burst's median
    localparam real MIN_WIDTH_250M_NS = 1.4;
    localparam real MAX_WIDTH_250M_NS = 2.1;
    localparam real MEDIAN_250M_NS = 0.2;

    int  rate;
    real scale, unit_ns, runt_ns, min_width_ns, max_width_ns, median_ns;

    logic       tick = 1'b0, clk = 1'b0, rst_n = 1'b0, cal_req = 1'b0;
    logic       dnow, dlate, pulse, cal, cal_done;
    logic [5:0] trim_a, trim_b;
    real        vin = 0.0;
    real        g1, gq, g12, g21, g2, c1, c2, gain_in, gain_bp, tau_out;
    real        offset_a_mv, offset_b_mv, step_a_mv, step_b_mv;
    real        delay_rise_a_ns, delay_fall_a_ns, delay_rise_b_ns, delay_fall_b_ns;
    real        noise_a_mv, noise_b_mv;
    int         noise_seed;

    channel_model #(.SAMPLE_NS(SAMPLE_NS)) channel (.*);

    always #(SAMPLE_NS / 2) tick = ~tick;
    always #10 clk = ~clk;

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

    // pulse widths, kept for the median of the burst
    realtime rose;
    real     widths[$];
    int      runts = 0, transitions = 0;
    logic    counting = 1'b0;

    always @(posedge pulse) rose = $realtime;

    always @(negedge pulse) if (counting) begin
        real width;
        width = $realtime - rose;
        if (width < runt_ns) runts++;
        else widths.push_back(width);
    end

    // median to 1 ps from a histogram, which needs no sort of the whole burst
    localparam int BINS = 10000;
    int counts[BINS];

    function automatic real median();
        int seen;
        seen = 0;
        foreach (counts[bin]) counts[bin] = 0;
        foreach (widths[n]) counts[widths[n] * 1e3 < BINS - 1 ? int'(widths[n] * 1e3) : BINS - 1]++;
        foreach (counts[bin]) begin
            seen += counts[bin];
            if (2 * seen >= widths.size()) return real'(bin) / 1e3;
        end
        return 0.0;
    endfunction

    // one bit with a linear edge of EDGE_NS, 0 to 100%, which is 400 ps from 10 to 90%
    task automatic send(real level);
        real start = vin;
        int steps = int'(EDGE_NS / SAMPLE_NS);
        for (int n = 1; n <= steps; n++) begin
            @(negedge tick) vin = start + (level - start) * n / steps;
        end
        repeat (int'((unit_ns - EDGE_NS) / SAMPLE_NS)) @(negedge tick);
    endtask

    int bits, seed;
    logic level = 1'b0, next;

    initial begin
        // line rate, 0 for 250 Mb/s and 1 for 125 Mb/s
        rate = line_rate();
        scale = rate ? 2.0 : 1.0;
        unit_ns = scale * UNIT_250M_NS;
        runt_ns = scale * RUNT_250M_NS;
        min_width_ns = scale * MIN_WIDTH_250M_NS;
        max_width_ns = scale * MAX_WIDTH_250M_NS;
        median_ns = scale * MEDIAN_250M_NS;

        // allpass parameters as measured at the rate
        g1 = required("g1");
        gq = required("gq");
        g12 = required("g12");
        g21 = required("g21");
        g2 = required("g2");
        c1 = required("c1");
        c2 = required("c2");
        gain_in = required("gain_in");
        gain_bp = required("gain_bp");
        tau_out = required("tau_out");
        offset_a_mv = required("offset_a_mv");
        offset_b_mv = required("offset_b_mv");
        step_a_mv = required("step_a_mv");
        step_b_mv = required("step_b_mv");
        delay_rise_a_ns = required("delay_rise_a_ns");
        delay_fall_a_ns = required("delay_fall_a_ns");
        delay_rise_b_ns = required("delay_rise_b_ns");
        delay_fall_b_ns = required("delay_fall_b_ns");
        noise_a_mv = required("noise_a_mv");
        noise_b_mv = required("noise_b_mv");
        if (!$value$plusargs("noise_seed=%d", noise_seed)) noise_seed = 1;
        if (!$value$plusargs("bits=%d", bits)) bits = 20000;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;

        // calibration from reset with the input idle at a low level
        vin = -SWING;
        #100 rst_n = 1'b1;
        fork
            wait (cal_done);
            #100000 $fatal(1, "no cal_done within 100 us");
        join_any
        disable fork;
        repeat (20) @(posedge clk);

        // burst from idle
        counting = 1'b1;
        for (int n = 0; n < bits; n++) begin
            next = $random(seed) & 1;
            if (next != level) transitions++;
            level = next;
            send(level ? SWING : -SWING);
        end
        repeat (int'(2 * unit_ns / SAMPLE_NS)) @(negedge tick);

        begin
            real middle, sum, squares, widest, narrowest;
            int pulses, misshapen;
            sum = 0.0;
            squares = 0.0;
            widest = 0.0;
            narrowest = 1e9;
            misshapen = 0;
            pulses = widths.size();
            middle = median();
            foreach (widths[n]) begin
                if (widths[n] < min_width_ns || widths[n] > max_width_ns || widths[n] < middle - median_ns ||
                    widths[n] > middle + median_ns) misshapen++;
                sum += widths[n];
                squares += widths[n] * widths[n];
                if (widths[n] > widest) widest = widths[n];
                if (widths[n] < narrowest) narrowest = widths[n];
            end
            $display("rate = %0d", rate);
            $display("trim_a = %0d", trim_a);
            $display("trim_b = %0d", trim_b);
            $display("bits = %0d", bits);
            $display("transitions = %0d", transitions);
            $display("pulses = %0d", pulses);
            $display("runt_pulses = %0d", runts);
            $display("misshapen_pulses = %0d", misshapen);
            $display("pulse_errors = %0d", (transitions > pulses ? transitions - pulses : pulses - transitions) + runts + misshapen);
            if (pulses > 1) begin
                $display("pulse_width_mean_ns = %.4f", sum / pulses);
                $display("pulse_width_median_ns = %.3f", middle);
                $display("pulse_width_sigma_ps = %.3f", 1e3 * $sqrt((squares - sum * sum / pulses) / (pulses - 1)));
                $display("pulse_width_min_ns = %.4f", narrowest);
                $display("pulse_width_max_ns = %.4f", widest);
                $display("pulse_width_spread_ps = %.3f", 1e3 * (widest - narrowest));
            end
        end
        $finish;
    end

endmodule
