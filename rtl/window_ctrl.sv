// ------------------------------------------------------------------
// window_ctrl.sv   conversion window sequencer
// ------------------------------------------------------------------

`timescale 1ns/1ps

module window_ctrl (
    input  logic CLK,
    input  logic RST_N,
    input  logic SYNC,
    input  logic TEST,
    output logic CKEN,
    output logic WIN,
    output logic LOAD,
    output logic CLR
);

    localparam logic [6:0] LONG_LAST  = 7'd64;
    localparam logic [6:0] SHORT_LAST = 7'd8;

    typedef enum logic [2:0] {IDLE, ARMED, OPEN, TAIL, LOADING, CLEARING} state_t;

    state_t     state;
    logic       short_window;
    logic [6:0] edge_index;
    logic [6:0] last_edge;
    logic [6:0] next_index;

    assign last_edge  = short_window ? SHORT_LAST : LONG_LAST;
    assign next_index = edge_index + 7'd1;

    // TEST is latched with SYNC, so it cannot change a window in progress.
    always_ff @(posedge CLK or negedge RST_N) begin
        // CLR stays high through reset and one period after it, so every pixel's
        // DONE flag, which powers up at random, is cleared before the first window.
        if (!RST_N) begin
            state        <= CLEARING;
            short_window <= 1'b0;
            edge_index   <= 7'd0;
            CKEN         <= 1'b0;
            WIN          <= 1'b0;
            LOAD         <= 1'b0;
            CLR          <= 1'b1;
        end else begin
            case (state)
                IDLE: if (SYNC) begin
                    short_window <= TEST;
                    CKEN         <= 1'b1;
                    state        <= ARMED;
                end

                // edge 0
                ARMED: begin
                    edge_index <= 7'd0;
                    WIN        <= 1'b1;
                    state      <= OPEN;
                end

                OPEN: begin
                    edge_index <= next_index;
                    if (next_index == last_edge) begin
                        WIN   <= 1'b0;
                        CKEN  <= 1'b0;
                        state <= TAIL;
                    end
                end

                // two periods for the latches and the capture to settle
                TAIL: begin
                    edge_index <= next_index;
                    if (next_index == last_edge + 7'd2) begin
                        LOAD  <= 1'b1;
                        state <= LOADING;
                    end
                end

                LOADING: begin
                    LOAD  <= 1'b0;
                    CLR   <= 1'b1;
                    state <= CLEARING;
                end

                CLEARING: begin
                    CLR   <= 1'b0;
                    state <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
