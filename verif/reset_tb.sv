// Reset test of thalpix_logic: every output must be known from the reset edge on

`timescale 1ns / 1ps

module reset_tb;

    localparam int SEED = 20261221;
    localparam int TRIALS = 40;

    logic        clk, rst_n, hit, test_en, start;
    logic [7:0]  n_inj;
    logic [15:0] period;
    logic        inj, busy;
    logic [11:0] count;

    int seed = SEED;
    int samples = 0;
    logic [13:0] unknown = '0;

    thalpix_logic dut (.*);

    function automatic int pick(input int low, input int high);
        int unsigned draw = $random(seed);
        return low + draw % (high - low + 1);
    endfunction

    function automatic logic level_or_unknown();
        int choice = pick(0, 2);
        return choice == 0 ? 1'b0 : choice == 1 ? 1'b1 : 1'bx;
    endfunction

    task automatic sample(input string phase);
        logic [13:0] outputs = {inj, busy, count};
        samples++;
        for (int bit_index = 0; bit_index < 14; bit_index++) begin
            if ($isunknown(outputs[bit_index]) && !unknown[bit_index]) begin
                unknown[bit_index] = 1'b1;
                $display("UNKNOWN %s: inj=%b busy=%b count=%b at %0t", phase, inj, busy, count, $time);
            end
        end
    endtask

    // While rst_n is low every other input may be anything, clocks included.
    task automatic hold_reset(input int steps);
        repeat (steps) begin
            clk = level_or_unknown();
            hit = level_or_unknown();
            test_en = level_or_unknown();
            start = level_or_unknown();
            n_inj = 'x;
            period = 'x;
            #(pick(1, 40));
            sample("in reset");
        end
    endtask

    // After reset clk runs at 10 MHz and hits come at least 125 ns apart. While test_en is low,
    // start, n_inj and period do not matter and stay unknown.
    task automatic run_idle(input int clk_cycles);
        test_en = 1'b0;
        start = 'x;
        n_inj = 'x;
        period = 'x;
        hit = 1'b0;
        repeat (clk_cycles) begin
            #50 clk = 1'b1;
            if (pick(0, 3) == 0)
                hit = 1'b1;
            #10 sample("idle after reset");
            #40 clk = 1'b0;
            hit = 1'b0;
            #10 sample("idle after reset");
        end
    endtask

    task automatic run_random(input int clk_cycles);
        n_inj = pick(0, 6);
        period = pick(0, 30);
        repeat (clk_cycles) begin
            #50 clk = 1'b1;
            if (pick(0, 3) == 0)
                hit = 1'b1;
            #10 sample("running");
            #40 clk = 1'b0;
            hit = 1'b0;
            test_en = pick(0, 9) != 0;
            start = pick(0, 3) == 0;
            #10 sample("running");
        end
    endtask

    initial begin
        // From time 0 every input and register is unknown until rst_n falls.
        clk = 'x;
        rst_n = 'x;
        hit = 'x;
        test_en = 'x;
        start = 'x;
        n_inj = 'x;
        period = 'x;
        #20 rst_n = 1'b0;
        #1 sample("at the reset edge");

        for (int trial = 0; trial < TRIALS; trial++) begin
            hold_reset(pick(1, 20));
            clk = 1'b0;
            hit = 1'b0;
            #(pick(1, 40)) rst_n = 1'b1;
            #1 sample("at release");
            run_idle(pick(1, 30));
            run_random(pick(1, 200));

            // next reset at any phase of clk
            #(pick(0, 99)) rst_n = 1'b0;
            #1 sample("at the reset edge");
        end

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
