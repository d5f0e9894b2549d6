`timescale 1ns / 1ps

// self-checking bench of cal_sar around the comparator part of the channel model
module sar_bench;

    localparam real STEP_MV = 1.0;
    localparam real DELAY_NS = 3.0;
    // worst corner of path_noise and slicer_trim (ss_hot): rms noise of each path in calibration and
    // its trim step, referred to the front end's input (path b through the allpass's gain of 0.99)
    localparam real NOISY_STEP_A_MV = 0.99;
    localparam real NOISY_STEP_B_MV = 2.06;
    localparam real NOISE_A_MV = 0.42;
    localparam real NOISE_B_MV = 1.46;
    localparam real LIMIT_MV = 1.5;
    localparam int NOISY_RUNS = 200;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cal_req = 1'b0;
    logic       cmp_a = 1'b0, cmp_b = 1'b0;
    logic       cal, cal_done;
    logic [5:0] trim_a, trim_b;
    real        offset_a = 0.0, offset_b = 0.0;
    real        noise_a = 0.0, noise_b = 0.0;
    real        step_a_mv = STEP_MV, step_b_mv = STEP_MV;
    int         seed = 20261222;
    int         failures = 0;
    int         runs = 0;
    int         last_cycles = 0;
    // settling wait, six bits of two cycles and the votes each, release, synchroniser
    int         search_cycles = dut.SETTLE_CYCLES + 6 * (2 + dut.VOTES) + 8 + 4;
    realtime    cal_fell = 0, done_rose = 0;

    cal_sar dut (.*);

    always #10 clk = ~clk;

    // comparator with its trim dac: a higher code pulls towards 0, the half step comes in with cal low
    function automatic logic decide(real offset, real step_mv, logic [5:0] code, logic in_cal);
        real correction = step_mv * (real'(code) - 32.0 + (in_cal ? 0.0 : 0.5));
        return offset - correction > 0.0;
    endfunction

    // a fresh gaussian noise sample each cycle, half a cycle before the synchroniser takes it
    function automatic real gaussian(real sigma);
        return sigma * real'($dist_normal(seed, 0, 1000000)) / 1.0e6;
    endfunction

    always @(offset_a, trim_a, cal) if (noise_a == 0.0) cmp_a <= #(DELAY_NS) decide(offset_a, step_a_mv, trim_a, cal);
    always @(offset_b, trim_b, cal) if (noise_b == 0.0) cmp_b <= #(DELAY_NS) decide(offset_b, step_b_mv, trim_b, cal);
    always @(negedge clk) begin
        if (noise_a != 0.0) cmp_a <= decide(offset_a + gaussian(noise_a), step_a_mv, trim_a, cal);
        if (noise_b != 0.0) cmp_b <= decide(offset_b + gaussian(noise_b), step_b_mv, trim_b, cal);
    end

    always @(posedge cal) runs++;
    always @(negedge cal) cal_fell = $realtime;
    always @(posedge cal_done) done_rose = $realtime;

    function automatic int expected_code(real offset);
        int code = 0;
        for (int c = 0; c < 64; c++)
            if (offset - STEP_MV * (real'(c) - 32.0) > 0.0) code = c;
        return code;
    endfunction

    task automatic fail(string what);
        failures++;
        $display("FAIL at %0t ps: %s", $time, what);
    endtask

    task automatic wait_done(int limit);
        int cycles = 0;
        while (!cal_done && cycles < limit) begin
            @(posedge clk);
            cycles++;
        end
        if (!cal_done) fail($sformatf("no cal_done within %0d cycles", limit));
        last_cycles = cycles;
    endtask

    task automatic check_codes(real a, real b);
        real residual_a = a - STEP_MV * (real'(trim_a) - 32.0 + 0.5);
        real residual_b = b - STEP_MV * (real'(trim_b) - 32.0 + 0.5);
        if (trim_a != expected_code(a)) fail($sformatf("offset %.2f mV: trim_a %0d, expected %0d", a, trim_a, expected_code(a)));
        if (trim_b != expected_code(b)) fail($sformatf("offset %.2f mV: trim_b %0d, expected %0d", b, trim_b, expected_code(b)));
        if (expected_code(a) > 0 && expected_code(a) < 63 && (residual_a > STEP_MV / 2 || residual_a < -STEP_MV / 2))
            fail($sformatf("offset %.2f mV: residual a %.3f mV", a, residual_a));
        if (expected_code(b) > 0 && expected_code(b) < 63 && (residual_b > STEP_MV / 2 || residual_b < -STEP_MV / 2))
            fail($sformatf("offset %.2f mV: residual b %.3f mV", b, residual_b));
        if (cal) fail("cal still high after cal_done");
    endtask

    task automatic power_up(real a, real b);
        offset_a = a;
        offset_b = b;
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        if (!cal || cal_done || trim_a != 6'd32 || trim_b != 6'd32) fail("reset state");
        #3 rst_n = 1'b1;
        wait_done(search_cycles);
        check_codes(a, b);
        if (done_rose - cal_fell < 8 * 20.0) fail("cal_done rose before the inputs had settled");
    endtask

    real offsets_a[] = '{0.3, -0.7, 12.4, -17.8, 29.6, -31.2, 5.05, 40.0, -45.0};
    real offsets_b[] = '{-0.3, 0.7, -12.4, 17.8, -29.6, 31.2, -5.05, -45.0, 40.0};

    // power-up with noisy comparators: only the residual after the half step is judged
    task automatic noisy_power_up(real a, real b, output int misses);
        real residual_a, residual_b;
        misses = 0;
        offset_a = a;
        offset_b = b;
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #3 rst_n = 1'b1;
        wait_done(search_cycles);
        residual_a = a - step_a_mv * (real'(trim_a) - 32.0 + 0.5);
        residual_b = b - step_b_mv * (real'(trim_b) - 32.0 + 0.5);
        if (residual_a > LIMIT_MV || residual_a < -LIMIT_MV) begin
            misses++;
            $display("noisy run: offset a %.2f mV left %.3f mV (code %0d)", a, residual_a, trim_a);
        end
        if (residual_b > LIMIT_MV || residual_b < -LIMIT_MV) begin
            misses++;
            $display("noisy run: offset b %.2f mV left %.3f mV (code %0d)", b, residual_b, trim_b);
        end
    endtask

    int misses, noisy_misses = 0;

    initial begin
        // search from reset, both paths, unequal offsets in both orders
        foreach (offsets_a[i]) power_up(offsets_a[i], offsets_b[i]);
        $display("calibration_cycles = %0d", last_cycles);

        // early release: the request drops as soon as cal_done falls
        runs = 0;
        offset_a = 7.3;
        offset_b = -3.4;
        @(negedge clk) cal_req = 1'b1;
        wait (!cal_done);
        @(negedge clk) cal_req = 1'b0;
        wait_done(search_cycles);
        check_codes(7.3, -3.4);
        repeat (60) @(posedge clk);
        if (runs != 1) fail($sformatf("early release gave %0d runs", runs));

        // late release: the request is held well past the end of the run
        runs = 0;
        offset_a = -9.6;
        offset_b = 14.2;
        @(negedge clk) cal_req = 1'b1;
        wait (!cal_done);
        wait_done(search_cycles);
        repeat (40) @(posedge clk);
        @(negedge clk) cal_req = 1'b0;
        repeat (60) @(posedge clk);
        check_codes(-9.6, 14.2);
        if (runs != 1) fail($sformatf("late release gave %0d runs", runs));

        // a request held through power-up must not start a second run
        runs = 0;
        cal_req = 1'b1;
        power_up(2.2, -2.2);
        repeat (60) @(posedge clk);
        if (runs != 1) fail($sformatf("request held through power-up gave %0d runs", runs));
        cal_req = 1'b0;

        // the product vote count against each path's noise, random offsets within the trim range
        noise_a = NOISE_A_MV;
        noise_b = NOISE_B_MV;
        step_a_mv = NOISY_STEP_A_MV;
        step_b_mv = NOISY_STEP_B_MV;
        for (int run = 0; run < NOISY_RUNS; run++) begin
            noisy_power_up(real'($dist_uniform(seed, -30000, 30000)) / 1000.0,
                           real'($dist_uniform(seed, -60000, 60000)) / 1000.0, misses);
            noisy_misses += misses;
        end
        if (noisy_misses != 0) fail($sformatf("%0d of %0d noisy residuals beyond %.1f mV with %0d votes",
                                              noisy_misses, 2 * NOISY_RUNS, LIMIT_MV, dut.VOTES));
        $display("votes = %0d", dut.VOTES);
        $display("noisy_residual_misses = %0d", noisy_misses);

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #20000000;
        fail("bench timed out");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
