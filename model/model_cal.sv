`timescale 1ns / 1ps

// power-up calibrations with offsets drawn from each path's mismatch spread and noisy comparators
module model_cal;

    logic       clk = 1'b0, rst_n = 1'b0, cal_req = 1'b0;
    logic       dnow, dlate, cal, cal_done;
    logic [5:0] trim_a, trim_b;
    real        offset_a_mv = 0.0, offset_b_mv = 0.0;
    real        mean_a_mv, sigma_a_mv, mean_b_mv, sigma_b_mv, step_a_mv, step_b_mv, noise_a_mv, noise_b_mv;
    real        delay_a_ns, delay_b_ns;
    int         powerups, seed, noise_seed;

    // in calibration the allpass input is tied to vcm, so both comparators see their own offset alone;
    // path b's offset here is the allpass's and comparator b's together, at comparator b's pins
    comparator_model comparator_a (
        .vin(0.0), .trim(trim_a), .cal, .offset_mv(offset_a_mv), .step_mv(step_a_mv), .delay_rise_ns(delay_a_ns),
        .delay_fall_ns(delay_a_ns), .redraw(clk), .noise_rms_mv(noise_a_mv), .seed(2 * noise_seed + 1), .out(dnow)
    );

    comparator_model comparator_b (
        .vin(0.0), .trim(trim_b), .cal, .offset_mv(offset_b_mv), .step_mv(step_b_mv), .delay_rise_ns(delay_b_ns),
        .delay_fall_ns(delay_b_ns), .redraw(clk), .noise_rms_mv(noise_b_mv), .seed(2 * noise_seed + 2), .out(dlate)
    );

    cal_sar search (.clk, .rst_n, .cal_req, .cmp_a(dnow), .cmp_b(dlate), .cal, .trim_a, .trim_b, .cal_done);

    always #10 clk = ~clk;

    function automatic real required(string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "no +%s=<value> given", name);
        return value;
    endfunction

    function automatic real gaussian(real mean, real sigma);
        return mean + sigma * real'($dist_normal(seed, 0, 1000000)) / 1.0e6;
    endfunction

    initial begin
        real count;
        mean_a_mv = required("mean_a_mv");
        sigma_a_mv = required("sigma_a_mv");
        mean_b_mv = required("mean_b_mv");
        sigma_b_mv = required("sigma_b_mv");
        step_a_mv = required("step_a_mv");
        step_b_mv = required("step_b_mv");
        noise_a_mv = required("noise_a_mv");
        noise_b_mv = required("noise_b_mv");
        delay_a_ns = required("delay_a_ns");
        delay_b_ns = required("delay_b_ns");
        count = required("powerups");
        powerups = int'(count);
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (!$value$plusargs("noise_seed=%d", noise_seed)) noise_seed = 1;

        for (int n = 1; n <= powerups; n++) begin
            rst_n = 1'b0;
            offset_a_mv = gaussian(mean_a_mv, sigma_a_mv);
            offset_b_mv = gaussian(mean_b_mv, sigma_b_mv);
            repeat (5) @(posedge clk);
            rst_n = 1'b1;
            fork
                wait (cal_done);
                #100000 $fatal(1, "no cal_done within 100 us at power-up %0d", n);
            join_any
            disable fork;
            $display("powerup %0d offset_a_mv = %.4f offset_b_mv = %.4f trim_a = %0d trim_b = %0d", n, offset_a_mv,
                     offset_b_mv, trim_a, trim_b);
        end
        $display("votes = %0d", search.VOTES);
        $finish;
    end

endmodule
