`timescale 1ns / 1ps

module sar_reset;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cal_req;
    logic       cmp_a, cmp_b;
    logic       cal, cal_done;
    logic [5:0] trim_a, trim_b;
    int         unknown = 0;
    int         samples = 0;

    cal_sar dut (.*);

    always #10 clk = ~clk;

    task automatic look;
        samples++;
        if ((^{cal, cal_done, trim_a, trim_b}) === 1'bx) begin
            unknown++;
            $display("unknown output at %0t ps: cal=%b cal_done=%b trim_a=%b trim_b=%b", $time, cal, cal_done, trim_a, trim_b);
        end
    endtask

    initial begin
        // inputs unknown until reset is asserted, as at power-up
        rst_n   = 1'bx;
        cal_req = 1'bx;
        cmp_a   = 1'bx;
        cmp_b   = 1'bx;
        #25 rst_n = 1'b0;
        #1 look();

        repeat (3) @(negedge clk) look();
        cal_req = 1'b0;
        cmp_a   = 1'b1;
        cmp_b   = 1'b0;
        @(negedge clk) rst_n = 1'b1;

        // whole search and its handshake, comparators toggling
        repeat (dut.SETTLE_CYCLES + 6 * (2 + dut.VOTES) + 20) begin
            @(negedge clk);
            cmp_a = $urandom_range(1);
            cmp_b = $urandom_range(1);
            look();
        end

        // reset again in the middle of a requested run
        cal_req = 1'b1;
        repeat (30) @(negedge clk) look();
        rst_n = 1'b0;
        #3 look();
        @(negedge clk) look();

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
