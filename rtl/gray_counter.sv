// ------------------------------------------------------------------
// gray_counter.sv   shared coarse Gray count on CLKW
// ------------------------------------------------------------------

`timescale 1ns/1ps

module gray_counter (
    input  logic       CLKW,
    input  logic       CKEN,
    output logic [5:0] GRAY
);

    // Gray code of 63, so edge 0 advances the count to 0
    localparam logic [5:0] PRESET = 6'b100000;

    logic [5:0] binary;
    logic [5:0] next_binary;

    for (genvar i = 0; i < 6; i++)
        assign binary[i] = ^GRAY[5:i];

    assign next_binary = binary + 6'd1;

    // Only the registered Gray bits leave the block, so no pixel sees a decode glitch.
    always_ff @(posedge CLKW or negedge CKEN) begin
        if (!CKEN)
            GRAY <= PRESET;
        else
            GRAY <= next_binary ^ (next_binary >> 1);
    end

endmodule
