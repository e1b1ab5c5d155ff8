// Self-checking testbench of the hit counter in thalpix_logic

`timescale 1ns / 1ps

module counter_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        hit = 1'b0;
    logic        test_en = 1'b0;
    logic        start = 1'b0;
    logic [7:0]  n_inj = 8'd4;
    logic [15:0] period = 16'd20;
    logic        inj, busy;
    logic [11:0] count;

    int checks = 0;
    int failures = 0;

    thalpix_logic dut (.*);

    always #50 clk = ~clk;

    task automatic check(input string name, input logic condition);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL %s: count=%0d inj=%b busy=%b at %0t", name, count, inj, busy, $time);
        end
    endtask

    task automatic pulse_hit(input int pulses);
        repeat (pulses) begin
            #2 hit = 1'b1;
            #3 hit = 1'b0;
        end
        #1;
    endtask

    initial begin
        // outputs before and after reset
        #10;
        check("count unknown before reset", $isunknown(count));
        rst_n = 1'b0;
        #1;
        check("outputs known in reset", !$isunknown({inj, busy, count}) && count == 0);
        pulse_hit(3);
        check("hit ignored in reset", count == 0);
        #10 rst_n = 1'b1;
        #1;
        check("outputs known after reset", !$isunknown({inj, busy, count}) && {inj, busy, count} == 0);

        // counting
        pulse_hit(1);
        check("one hit", count == 1);
        pulse_hit(6);
        check("seven hits", count == 7);
        pulse_hit(993);
        check("1000 hits", count == 1000);
        repeat (400) @(posedge clk);
        check("clk does not count", count == 1000);

        // reset without a hit edge, hit held high
        #2 hit = 1'b1;
        #3;
        check("count on rising edge", count == 1001);
        rst_n = 1'b0;
        #1;
        check("asynchronous clear", count == 0);
        #5 rst_n = 1'b1;
        #5;
        check("release with hit high does not count", count == 0);
        hit = 1'b0;
        #2;
        check("falling edge does not count", count == 0);

        // saturation
        pulse_hit(4094);
        check("4094 hits", count == 4094);
        pulse_hit(1);
        check("full at 4095", count == 4095);
        pulse_hit(5);
        check("held at 4095", count == 4095);
        rst_n = 1'b0;
        #1;
        check("clear from full", count == 0);
        rst_n = 1'b1;
        #1;
        pulse_hit(1);
        check("counts again after clear", count == 1);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
