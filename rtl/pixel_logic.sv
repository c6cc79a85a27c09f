// ------------------------------------------------------------------
// pixel_logic.sv   pixel capture register and code encoder
// ------------------------------------------------------------------

`timescale 1ns/1ps

module pixel_logic (
    input  logic        RST_N,
    input  logic        EN,
    input  logic        DONE,
    input  logic        LOAD,
    input  logic [5:0]  GRAY,
    input  logic [16:1] Q,
    output logic [9:0]  CODE,
    output logic        VALID
);

    // odd stages pass high, even stages pass low
    localparam logic [16:1] PASSED_LOW = 16'b1010_1010_1010_1010;

    logic [5:0]         captured;
    logic [5:0]         coarse;
    logic [16:1]        stage_passed;
    logic [4:0]         passed_count;
    logic signed [11:0] code;

    // capture on EN
    always_ff @(posedge EN or negedge RST_N) begin
        if (!RST_N)
            captured <= 6'd0;
        else
            captured <= GRAY;
    end

    // Gray to binary
    for (genvar i = 0; i < 6; i++)
        assign coarse[i] = ^captured[5:i];

    // The ones count tolerates a bubble where a transition search would not.
    assign stage_passed = Q ^ PASSED_LOW;

    always_comb begin
        passed_count = 5'd0;
        for (int k = 1; k <= 16; k++)
            passed_count = passed_count + {4'd0, stage_passed[k]};
    end

    assign code = $signed({2'b00, coarse, 4'b1111}) - $signed({7'd0, passed_count});

    // A photon already present at edge 0 is strobed at edge 1 with all 16
    // stages passed, which gives code -1 and VALID low.
    always_ff @(posedge LOAD or negedge RST_N) begin
        if (!RST_N) begin
            CODE  <= 10'd0;
            VALID <= 1'b0;
        end else if (DONE) begin
            CODE  <= code[9:0];
            VALID <= !code[11];
        end else begin
            VALID <= 1'b0;
        end
    end

endmodule
