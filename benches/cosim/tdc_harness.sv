// ------------------------------------------------------------------
// tdc_harness.sv   periphery and pixel logic for d_cosim
// ------------------------------------------------------------------

`timescale 1ns/1ps

// The d_cosim instance lists one input vector and one output vector in the
// node order below, pixel 0 first and every bus most significant bit first.
//
//   input node                          output node
//   0    CLK                            0    CKEN
//   1    SYNC                           1    WIN
//   2    TEST                           2    LOAD
//   3    RST_N                          3    CLR
//   4    CLKW                           4-9  GRAY[5] .. GRAY[0]
//   pixel j from p = 5 + 18 j           pixel j from p = 10 + 11 j
//   p         EN                        p .. p+9   CODE[9] .. CODE[0]
//   p+1       DONE                      p+10       VALID
//   p+2..p+17 Q[16] .. Q[1]
//
// The Icarus shim of d_cosim holds each port in one 32-bit word, so each
// vector is cut into ten ports of nearly equal width. The shim joins the
// ports in declaration order, which gives back the layout above.

module tdc_harness #(
    parameter  int NPIX     = 12,
    localparam int IN_BITS  = 5 + 18*NPIX,
    localparam int OUT_BITS = 10 + 11*NPIX,
    localparam int PORTS    = 10
) (
    input  logic [IN_BITS/PORTS + (IN_BITS%PORTS > 0) - 1:0]   IN_0,
    input  logic [IN_BITS/PORTS + (IN_BITS%PORTS > 1) - 1:0]   IN_1,
    input  logic [IN_BITS/PORTS + (IN_BITS%PORTS > 2) - 1:0]   IN_2,
    input  logic [IN_BITS/PORTS + (IN_BITS%PORTS > 3) - 1:0]   IN_3,
    input  logic [IN_BITS/PORTS + (IN_BITS%PORTS > 4) - 1:0]   IN_4,
    input  logic [IN_BITS/PORTS + (IN_BITS%PORTS > 5) - 1:0]   IN_5,
    input  logic [IN_BITS/PORTS + (IN_BITS%PORTS > 6) - 1:0]   IN_6,
    input  logic [IN_BITS/PORTS + (IN_BITS%PORTS > 7) - 1:0]   IN_7,
    input  logic [IN_BITS/PORTS + (IN_BITS%PORTS > 8) - 1:0]   IN_8,
    input  logic [IN_BITS/PORTS + (IN_BITS%PORTS > 9) - 1:0]   IN_9,
    output logic [OUT_BITS/PORTS + (OUT_BITS%PORTS > 0) - 1:0] OUT_0,
    output logic [OUT_BITS/PORTS + (OUT_BITS%PORTS > 1) - 1:0] OUT_1,
    output logic [OUT_BITS/PORTS + (OUT_BITS%PORTS > 2) - 1:0] OUT_2,
    output logic [OUT_BITS/PORTS + (OUT_BITS%PORTS > 3) - 1:0] OUT_3,
    output logic [OUT_BITS/PORTS + (OUT_BITS%PORTS > 4) - 1:0] OUT_4,
    output logic [OUT_BITS/PORTS + (OUT_BITS%PORTS > 5) - 1:0] OUT_5,
    output logic [OUT_BITS/PORTS + (OUT_BITS%PORTS > 6) - 1:0] OUT_6,
    output logic [OUT_BITS/PORTS + (OUT_BITS%PORTS > 7) - 1:0] OUT_7,
    output logic [OUT_BITS/PORTS + (OUT_BITS%PORTS > 8) - 1:0] OUT_8,
    output logic [OUT_BITS/PORTS + (OUT_BITS%PORTS > 9) - 1:0] OUT_9
);

    // The count reaches the pixels after the periphery flip-flops and the
    // array wire. The 150 ps used here is the least that the strobe gate may
    // rely on, so a capture just after a CLKW edge still reads the old count.
    // The output vector carries the undelayed count, because an output event
    // at a time of the logic's own choosing makes the shim report a time
    // reversal whenever ngspice then rejects a step.
    localparam realtime COUNT_DELAY = 0.15;

    if ((IN_BITS + PORTS - 1) / PORTS > 32)
        $error("NPIX is too large for the 32-bit ports of the d_cosim shim");

    logic [IN_BITS-1:0]  in_vector;
    logic [IN_BITS-1:0]  in_known;
    logic [OUT_BITS-1:0] out_vector;

    logic       clk, sync, test, rst_n, clkw;
    logic       cken, win, load, clr;
    logic [5:0] gray, gray_at_pixels;

    logic [0:NPIX-1][17:0] pixel_in;
    logic [0:NPIX-1][10:0] pixel_out;

    assign in_vector = {IN_0, IN_1, IN_2, IN_3, IN_4, IN_5, IN_6, IN_7, IN_8, IN_9};
    assign {OUT_0, OUT_1, OUT_2, OUT_3, OUT_4, OUT_5, OUT_6, OUT_7, OUT_8, OUT_9} = out_vector;

    // An adc_bridge with in_low below in_high passes x while its input is
    // between them, and 0 -> x -> 1 would clock every flip-flop twice. Each
    // input bit therefore keeps its last 0 or 1.
    for (genvar i = 0; i < IN_BITS; i++)
        always @(in_vector[i])
            if (!$isunknown(in_vector[i]))
                in_known[i] = in_vector[i];

    assign {clk, sync, test, rst_n, clkw, pixel_in} = in_known;
    assign out_vector = {cken, win, load, clr, gray, pixel_out};
    assign #(COUNT_DELAY) gray_at_pixels = gray;

    // periphery
    window_ctrl window (
        .CLK   (clk),
        .RST_N (rst_n),
        .SYNC  (sync),
        .TEST  (test),
        .CKEN  (cken),
        .WIN   (win),
        .LOAD  (load),
        .CLR   (clr)
    );

    gray_counter counter (
        .CLKW (clkw),
        .CKEN (cken),
        .GRAY (gray)
    );

    // pixels
    for (genvar j = 0; j < NPIX; j++) begin : pixel
        pixel_logic logic_core (
            .RST_N (rst_n),
            .EN    (pixel_in[j][17]),
            .DONE  (pixel_in[j][16]),
            .LOAD  (load),
            .GRAY  (gray_at_pixels),
            .Q     (pixel_in[j][15:0]),
            .CODE  (pixel_out[j][10:1]),
            .VALID (pixel_out[j][0])
        );
    end

endmodule
