// Photon counter and test-mode sequencer of one thalpix channel.
// count advances on every rising edge of hit, which carries the fire latch output, stops at 4095 and is cleared
// asynchronously while rst_n is low. The test-mode sequencer is not built yet, so inj and busy are held low.
// Once built, it runs on clk (10 MHz) and fires n_inj injections at the programmed period, and every inj pulse
// stays high for about 0.3 us and then low for at least 1.5 us whatever period is programmed.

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

    // hit counter
    always_ff @(posedge hit or negedge rst_n) begin
        if (!rst_n)
            count <= '0;
        else if (count != 12'hfff)
            count <= count + 12'd1;
    end

    // test sequencer
    assign inj  = 1'b0;
    assign busy = 1'b0;

endmodule
