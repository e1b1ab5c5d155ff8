// Self-checking testbench of thalpix_logic against a reference model of the counter and sequencer

`timescale 1ns / 1ps

module logic_tb;

    localparam int SEED = 20261220;
    localparam int RANDOM_BURSTS = 400;
    localparam int MIN_PERIOD = 18;
    localparam int HIGH_CYCLES = 3;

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
    int seed = SEED;

    thalpix_logic dut (.*);

    always #50 clk = ~clk;

    task automatic check(input string name, input logic condition);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            if (failures <= 20)
                $display("FAIL %s: count=%0d inj=%b busy=%b at %0t", name, count, inj, busy, $time);
        end
    endtask

    function automatic int pick(input int low, input int high);
        int unsigned draw = $random(seed);
        return low + draw % (high - low + 1);
    endfunction

    function automatic int unsigned larger(input int unsigned a, input int unsigned b);
        return a > b ? a : b;
    endfunction

    function automatic int unsigned smaller(input int unsigned a, input int unsigned b);
        return a < b ? a : b;
    endfunction

    // Reference model
    // The sequencer is modelled as a schedule: a burst accepted at clk edge first has its pulses
    // rise at first + k * length and busy falls at first + pulses * length. A falling test_en
    // replaces that end by one that lets the pulse in flight finish its minimum period.
    int unsigned cycle = 0;
    logic        model_on = 1'b0;
    logic        model_busy, model_inj, model_start_before;
    int unsigned model_first, model_pulses, model_length;
    logic        model_stopping;
    int unsigned model_rise, model_end;
    logic [11:0] model_count;

    task automatic model_clear();
        model_busy = 1'b0;
        model_inj = 1'b0;
        model_start_before = 1'b1;
        model_stopping = 1'b0;
        model_count = '0;
    endtask

    task automatic model_edge(input int unsigned edge_number);
        if (!model_busy) begin
            if (test_en && start && !model_start_before && n_inj != 0) begin
                model_busy = 1'b1;
                model_first = edge_number;
                model_pulses = n_inj;
                model_length = larger(period, MIN_PERIOD);
                model_stopping = 1'b0;
            end
        end else if (!model_stopping && !test_en) begin
            model_rise = model_first + ((edge_number - 1 - model_first) / model_length) * model_length;
            if (edge_number == model_rise + model_length)
                model_end = edge_number;
            else
                model_end = larger(edge_number + 1, model_rise + smaller(model_length, MIN_PERIOD));
            model_stopping = 1'b1;
        end
        model_start_before = start;

        if (model_busy) begin
            if (model_stopping) begin
                model_busy = edge_number < model_end;
                model_inj = model_busy && edge_number - model_rise < HIGH_CYCLES;
            end else begin
                model_busy = edge_number < model_first + model_pulses * model_length;
                model_inj = model_busy && (edge_number - model_first) % model_length < HIGH_CYCLES;
            end
        end
    endtask

    always @(negedge rst_n) begin
        model_clear();
        model_on = 1'b1;
    end

    // Pulse monitor on the outputs alone
    logic        inj_before = 1'b0;
    logic        busy_before = 1'b0;
    logic        reset_seen = 1'b0;
    logic        risen = 1'b0;
    int unsigned high_cycles = 0;
    int unsigned low_cycles = 0;
    int unsigned rises = 0;
    int unsigned last_rise = 0;
    int unsigned spacing_min = 0;
    int unsigned spacing_max = 0;
    int unsigned busy_rise = 0;
    int unsigned busy_cycles = 0;

    task automatic monitor_clear();
        rises = 0;
        spacing_min = 0;
        spacing_max = 0;
        busy_cycles = 0;
    endtask

    always @(negedge rst_n) reset_seen = 1'b1;

    task automatic monitor_edge(input int unsigned edge_number);
        if (inj === 1'b1)
            check("inj only while busy", busy === 1'b1);

        if (inj === 1'b1 && inj_before !== 1'b1) begin
            if (risen && !reset_seen)
                check("at least 15 cycles low between pulses", low_cycles >= MIN_PERIOD - HIGH_CYCLES);
            if (rises > 0) begin
                spacing_min = rises == 1 ? edge_number - last_rise : smaller(spacing_min, edge_number - last_rise);
                spacing_max = larger(spacing_max, edge_number - last_rise);
            end
            rises++;
            last_rise = edge_number;
            high_cycles = 0;
            risen = 1'b1;
            reset_seen = 1'b0;
        end
        if (inj === 1'b0 && inj_before === 1'b1) begin
            if (!reset_seen)
                check("inj high for 3 cycles", high_cycles == HIGH_CYCLES);
            low_cycles = 0;
        end
        if (inj === 1'b1)
            high_cycles++;
        else
            low_cycles++;

        if (busy === 1'b1 && busy_before !== 1'b1)
            busy_rise = edge_number;
        if (busy === 1'b0 && busy_before === 1'b1)
            busy_cycles = edge_number - busy_rise;

        inj_before = inj;
        busy_before = busy;
    endtask

    // Every input changes at the falling clock edge or later, so both sides sample the same values,
    // and the outputs are compared 10 ns after each rising edge.
    always @(posedge clk) begin
        cycle++;
        if (model_on && rst_n === 1'b1)
            model_edge(cycle);
        #10;
        if (model_on) begin
            check("inj against the model", inj === model_inj);
            check("busy against the model", busy === model_busy);
            check("count against the model", count === model_count);
            monitor_edge(cycle);
        end
    end

    // Stimulus
    // A hit rises on a half nanosecond, so it never meets an edge of clk, rst_n or the comparison.
    task automatic pulse_hit(input int pulses, input int gap = 5);
        repeat (pulses) begin
            #(gap - 0.5) hit = 1'b1;
            if (rst_n === 1'b1 && model_count != 12'hfff)
                model_count++;
            #3 hit = 1'b0;
            #0.5;
        end
    endtask

    task automatic cycles(input int number);
        repeat (number) @(negedge clk);
    endtask

    task automatic reset_pulse(input int offset, input int length);
        @(posedge clk);
        #(offset) rst_n = 1'b0;
        #1;
        check("outputs cleared at once by reset", {inj, busy, count} === '0);
        cycles(length);
        rst_n = 1'b1;
    endtask

    task automatic wait_idle(input int limit);
        int waited = 0;
        while (busy !== 1'b0 && waited < limit) begin
            cycles(1);
            waited++;
        end
        check("busy falls in time", busy === 1'b0);
    endtask

    task automatic fire(input int pulses, input int cycles_apart, input int start_cycles = 1);
        n_inj = pulses;
        period = cycles_apart;
        test_en = 1'b1;
        cycles(1);
        monitor_clear();
        start = 1'b1;
        cycles(start_cycles);
        start = 1'b0;
    endtask

    task automatic burst(input string name, input int pulses, input int cycles_apart);
        int unsigned length = larger(cycles_apart, MIN_PERIOD);
        fire(pulses, cycles_apart);
        wait_idle(pulses * length + 10);
        cycles(2);
        check({name, ": pulses fired"}, rises == pulses);
        if (pulses > 1)
            check({name, ": period"}, spacing_min == length && spacing_max == length);
        if (pulses > 0)
            check({name, ": busy length"}, busy_cycles == pulses * length);
    endtask

    task automatic hit_stream(input int pulses);
        repeat (pulses)
            pulse_hit(1, pick(125, 3000));
    endtask

    initial begin
        // counter before and after reset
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
        cycles(400);
        check("clk does not count", count == 1000);

        // clear with hit held high
        @(negedge clk);
        #2.5 hit = 1'b1;
        model_count++;
        #3;
        check("count on the rising edge", count == 1001);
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
        #1 rst_n = 1'b1;
        pulse_hit(1);
        check("counts again after clear", count == 1);

        // bursts
        cycles(3);
        burst("testmode bench", 4, 20);
        burst("one pulse", 1, 20);
        burst("period 0", 3, 0);
        burst("period 1", 3, 1);
        burst("period 17", 3, 17);
        burst("period 18", 3, 18);
        burst("period 19", 3, 19);
        burst("255 pulses", 255, 18);
        burst("longest period", 2, 65535);
        burst("no pulse", 0, 20);
        check("no pulse leaves busy low", busy_cycles == 0);

        // start held high fires once
        fire(2, 25, 80);
        cycles(100);
        check("held start: one burst", rises == 2 && busy === 1'b0);

        // start while busy
        fire(3, 40);
        cycles(10);
        start = 1'b1;
        cycles(2);
        start = 1'b0;
        cycles(50);
        start = 1'b1;
        cycles(1);
        start = 1'b0;
        wait_idle(200);
        cycles(2);
        check("start while busy ignored", rises == 3 && busy_cycles == 120);

        // start in the cycle after busy falls
        fire(2, 20);
        wait_idle(100);
        monitor_clear();
        start = 1'b1;
        cycles(1);
        start = 1'b0;
        wait_idle(100);
        cycles(2);
        check("start right after busy", rises == 2);

        // start without test_en, and test_en raised under a held start
        test_en = 1'b0;
        cycles(1);
        monitor_clear();
        start = 1'b1;
        cycles(3);
        test_en = 1'b1;
        cycles(30);
        start = 1'b0;
        cycles(2);
        check("no burst without test_en", rises == 0 && busy === 1'b0);

        // inputs changed while busy
        fire(3, 25);
        cycles(5);
        n_inj = 8'd9;
        period = 16'd18;
        wait_idle(100);
        cycles(2);
        check("n_inj and period taken at start", rises == 3 && spacing_min == 25 && spacing_max == 25);

        // test_en falling
        fire(5, 30);
        cycles(69);
        test_en = 1'b0;
        cycles(3);
        test_en = 1'b1;
        wait_idle(60);
        cycles(2);
        check("test_en low late in a pulse's period", rises == 3);
        fire(3, 20);
        cycles(40);
        test_en = 1'b0;
        wait_idle(30);
        cycles(2);
        check("test_en low while inj is high", rises == 3 && busy_cycles == 58);
        fire(4, 100);
        cycles(5);
        test_en = 1'b0;
        wait_idle(30);
        cycles(2);
        check("test_en low early in a long period", rises == 1 && busy_cycles == MIN_PERIOD);
        fire(4, 100);
        cycles(250);
        test_en = 1'b0;
        wait_idle(30);
        cycles(2);
        check("test_en low late in a long period", rises == 3 && busy_cycles == 252);

        // reset in a burst
        fire(4, 20);
        cycles(20);
        reset_pulse(30, 2);
        check("no burst after reset", busy === 1'b0);
        burst("after reset", 2, 20);
        fire(4, 20);
        cycles(28);
        reset_pulse(70, 1);
        burst("after reset in the low time", 1, 20);

        // start held through a reset does not fire
        test_en = 1'b1;
        start = 1'b1;
        rst_n = 1'b0;
        cycles(2);
        monitor_clear();
        rst_n = 1'b1;
        cycles(30);
        check("start held through reset", rises == 0 && busy === 1'b0);
        start = 1'b0;

        // hits while sequencing, into saturation
        fire(255, 25);
        pulse_hit(30, 150);
        check("hits counted while sequencing", count == model_count);
        pulse_hit(4095, 125);
        check("saturated while sequencing", count == 4095);
        wait_idle(7000);

        // random bursts with hits, test_en drops and resets
        rst_n = 1'b0;
        cycles(1);
        rst_n = 1'b1;
        repeat (RANDOM_BURSTS) begin
            int pulses, cycles_apart, choice, action;

            choice = pick(0, 99);
            pulses = choice < 8 ? 0 : choice < 18 ? 1 : choice < 21 ? 255 : pick(2, 8);
            choice = pick(0, 99);
            cycles_apart = choice < 40 ? pick(0, 20) : choice < 90 ? pick(18, 60) : pick(60, 2000);
            if (pulses == 255)
                cycles_apart = pick(0, 25);
            n_inj = pulses;
            period = cycles_apart;
            test_en = pick(0, 9) != 0;
            cycles(1);
            start = 1'b1;
            cycles(pick(1, 4));
            start = 1'b0;

            action = pick(0, 99);
            fork
                hit_stream(pick(0, 6));
                begin
                    cycles(pick(0, 60));
                    if (action < 15) begin
                        test_en = 1'b0;
                    end else if (action < 25) begin
                        reset_pulse(pick(15, 45), pick(1, 3));
                    end else if (action < 45) begin
                        start = 1'b1;
                        cycles(pick(1, 3));
                        start = 1'b0;
                    end else if (action < 55) begin
                        n_inj = pick(0, 255);
                        period = pick(0, 100);
                    end
                end
            join
            wait_idle(256 * 2000);
            cycles(pick(0, 20));
        end

        // counter into saturation at the end, with the sequencer idle
        pulse_hit(4200, 7);
        check("saturated at the end", count == 4095);
        cycles(2);

        summary();
    end

    // A stimulus that waits forever would never print its figures.
    initial begin
        #60ms;
        check("run ends before 60 ms", 1'b0);
        summary();
    end

    task automatic summary();
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    endtask

endmodule
