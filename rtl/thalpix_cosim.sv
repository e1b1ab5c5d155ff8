// thalpix_logic with one input and one output vector for d_cosim

`timescale 1ns / 1ps

// d_cosim carries only logic levels. The injection count and period are therefore
// fixed when the vvp is built, and the defaults fire 4 injections at 2 us (20 clk cycles).
module thalpix_cosim #(
    parameter logic [7:0]  INJECTIONS = 8'd4,
    parameter logic [15:0] PERIOD     = 16'd20
) (
    input  logic [4:0]  pins_in,
    output logic [13:0] pins_out
);

    // An a-device maps a bus from its leftmost bit. A bench lists the nodes in the
    // order of these concatenations: [hit rst_n clk test_en start] in and
    // [count11 ... count0 inj busy] out.
    logic        hit, rst_n, clk, test_en, start;
    logic        inj, busy;
    logic [11:0] count;

    // d_cosim passes the outputs on when they change, and the registers' X from time 0 is no
    // change, so the outputs are held at 0 until the first delta. ngspice then gets the X.
    logic settled = 1'b0;
    initial #0 settled = 1'b1;

    assign {hit, rst_n, clk, test_en, start} = pins_in;
    assign pins_out = settled ? {count, inj, busy} : '0;

    thalpix_logic logic_core (
        .clk     (clk),
        .rst_n   (rst_n),
        .hit     (hit),
        .test_en (test_en),
        .start   (start),
        .n_inj   (INJECTIONS),
        .period  (PERIOD),
        .inj     (inj),
        .busy    (busy),
        .count   (count)
    );

endmodule
