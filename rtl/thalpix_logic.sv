// Photon counter and test-mode sequencer of one thalpix channel. The 12-bit counter advances on every
// rising edge of hit (the fire latch output), stops at 4095 and is cleared while rst_n is low. A rising
// start with test_en high makes the sequencer fire n_inj pulses on inj, one every period clk cycles, with
// busy high until the last pulse has recovered. Each pulse is high for 3 cycles and low for at least 15,
// because its falling edge injects the opposite charge and the Krummenacher needs about 1.5 us to remove
// it, so a period under 18 cycles is stretched to 18.

`timescale 1ns / 1ps

module thalpix_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        hit,
    input  logic        test_en,
    input  logic        start,
    input  logic [7:0]  n_inj,
    input  logic [15:0] period,
    output logic        inj,
    output logic        busy,
    output logic [11:0] count
);

    localparam logic [15:0] HIGH_CYCLES = 16'd3;
    localparam logic [15:0] MIN_PERIOD  = 16'd18;

    // hit counter
    always_ff @(posedge hit or negedge rst_n) begin
        if (!rst_n)
            count <= '0;
        else if (count != 12'hfff)
            count <= count + 12'd1;
    end

    // test sequencer
    // start and test_en are synchronous to clk. Only a rising start counts, so a start held high
    // fires one burst, and one already high when rst_n rises fires none. A start while busy, with
    // test_en low or with n_inj = 0 is ignored. n_inj and period are taken at the start.
    logic        start_seen;
    logic [7:0]  remaining;
    logic [15:0] length;
    logic [15:0] age;

    wire trigger    = test_en && start && !start_seen && n_inj != 8'd0;
    wire period_end = age >= length - 16'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_seen <= 1'b1;
            busy       <= 1'b0;
            inj        <= 1'b0;
            remaining  <= '0;
            length     <= MIN_PERIOD;
            age        <= '0;
        end else begin
            start_seen <= start;

            if (!busy) begin
                if (trigger) begin
                    busy      <= 1'b1;
                    inj       <= 1'b1;
                    age       <= '0;
                    remaining <= n_inj - 8'd1;
                    length    <= period < MIN_PERIOD ? MIN_PERIOD : period;
                end
            end else begin
                if (age == HIGH_CYCLES - 16'd1)
                    inj <= 1'b0;

                if (period_end) begin
                    if (remaining != 8'd0 && test_en) begin
                        inj       <= 1'b1;
                        age       <= '0;
                        remaining <= remaining - 8'd1;
                    end else begin
                        busy <= 1'b0;
                    end
                end else begin
                    age <= age + 16'd1;
                end

                // A falling test_en ends the burst, and it is not resumed. The pulse in flight still
                // gets its 3 high and 15 low cycles before busy falls.
                if (!test_en) begin
                    remaining <= '0;
                    if (length > MIN_PERIOD)
                        length <= MIN_PERIOD;
                end
            end
        end
    end

endmodule
