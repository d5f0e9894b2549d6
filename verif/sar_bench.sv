`timescale 1ns / 1ps

// self-checking bench of cal_sar around the comparator part of the channel model
module sar_bench;

    localparam real STEP_MV = 1.0;
    localparam real DELAY_NS = 3.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cal_req = 1'b0;
    logic       cmp_a = 1'b0, cmp_b = 1'b0;
    logic       cal, cal_done;
    logic [5:0] trim_a, trim_b;
    real        offset_a = 0.0, offset_b = 0.0;
    int         failures = 0;
    int         runs = 0;
    realtime    cal_fell = 0, done_rose = 0;

    cal_sar dut (.*);

    always #10 clk = ~clk;

    // comparator with its trim dac: a higher code pulls towards 0, the half step comes in with cal low
    function automatic logic decide(real offset, logic [5:0] code, logic in_cal);
        real correction = STEP_MV * (real'(code) - 32.0 + (in_cal ? 0.0 : 0.5));
        return offset - correction > 0.0;
    endfunction

    always @(offset_a, trim_a, cal) cmp_a <= #(DELAY_NS) decide(offset_a, trim_a, cal);
    always @(offset_b, trim_b, cal) cmp_b <= #(DELAY_NS) decide(offset_b, trim_b, cal);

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
        wait_done(100);
        check_codes(a, b);
        if (done_rose - cal_fell < 8 * 20.0) fail("cal_done rose before the inputs had settled");
    endtask

    real offsets_a[] = '{0.3, -0.7, 12.4, -17.8, 29.6, -31.2, 5.05, 40.0, -45.0};
    real offsets_b[] = '{-0.3, 0.7, -12.4, 17.8, -29.6, 31.2, -5.05, -45.0, 40.0};

    initial begin
        // search from reset, both paths, unequal offsets in both orders
        foreach (offsets_a[i]) power_up(offsets_a[i], offsets_b[i]);

        // early release: the request drops as soon as cal_done falls
        runs = 0;
        offset_a = 7.3;
        offset_b = -3.4;
        @(negedge clk) cal_req = 1'b1;
        wait (!cal_done);
        @(negedge clk) cal_req = 1'b0;
        wait_done(100);
        check_codes(7.3, -3.4);
        repeat (60) @(posedge clk);
        if (runs != 1) fail($sformatf("early release gave %0d runs", runs));

        // late release: the request is held well past the end of the run
        runs = 0;
        offset_a = -9.6;
        offset_b = 14.2;
        @(negedge clk) cal_req = 1'b1;
        wait (!cal_done);
        wait_done(100);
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

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #200000;
        fail("bench timed out");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
