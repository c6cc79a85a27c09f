// ------------------------------------------------------------------
// logic_tb.sv   self-checking testbench of the TDC logic
// ------------------------------------------------------------------

`timescale 1ns/1ps

module logic_tb;

    localparam int    NPIX   = 12;
    localparam real   PERIOD = 2.0;
    localparam int    SEED   = 20261219;

    // ------------------------------------------------------------------
    // Design under test
    // ------------------------------------------------------------------

    logic clk = 1'b0, rst_n, sync, test;
    logic cken, win, load, clr, clkw, cken_held;
    logic [5:0] gray;

    // packed, because Icarus drops output ports bound to unpacked array elements
    logic [NPIX-1:0]        en, done, valid;
    logic [NPIX-1:0][16:1]  q;
    logic [NPIX-1:0][9:0]   code;

    always #(PERIOD / 2) clk = !clk;

    window_ctrl window (
        .CLK (clk), .RST_N (rst_n), .SYNC (sync), .TEST (test),
        .CKEN (cken), .WIN (win), .LOAD (load), .CLR (clr)
    );

    // clock gate, as in the array periphery
    always_latch if (!clk) cken_held = cken;
    assign clkw = clk & cken_held;

    gray_counter counter (.CLKW (clkw), .CKEN (cken), .GRAY (gray));

    for (genvar j = 0; j < NPIX; j++) begin : pixel
        pixel_logic logic_core (
            .RST_N (rst_n), .EN (en[j]), .DONE (done[j]), .LOAD (load),
            .GRAY (gray), .Q (q[j]), .CODE (code[j]), .VALID (valid[j])
        );
    end

    // ------------------------------------------------------------------
    // Reference and bookkeeping
    // ------------------------------------------------------------------

    int failures = 0;
    int clkw_edge = -1;

    always @(posedge clkw) clkw_edge++;

    function automatic logic [5:0] gray_of(int value);
        return 6'(value) ^ (6'(value) >> 1);
    endfunction

    // sense-latch outputs after the edge has passed m stages
    function automatic logic [16:1] thermometer(int m);
        logic [16:1] levels;
        for (int k = 1; k <= 16; k++)
            levels[k] = (k <= m) ? k[0] : !k[0];
        return levels;
    endfunction

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL %0t: %s", $realtime, what);
        end
    endtask

    // ------------------------------------------------------------------
    // Pixel stimulus
    // ------------------------------------------------------------------

    // A pixel strobed at edge N sees EN rise in the low phase before N,
    // its latches resolve and DONE rises after N, and CLR drops DONE.
    int          strobe_edge  [NPIX];   // 0 for no photon
    int          passed       [NPIX];   // stages passed at the strobe
    logic [16:1] bubble       [NPIX];   // stages read against the thermometer
    bit          decided      [NPIX];   // DONE follows EN
    bit          expect_valid [NPIX];
    int          expect_code  [NPIX];

    task automatic drive_pixel(int j);
        if (strobe_edge[j] == 0) return;
        wait (clkw_edge == strobe_edge[j] - 1);
        @(negedge clkw) #0.2 en[j] = 1'b1;
        @(posedge clkw) #0.3 begin
            q[j]    = thermometer(passed[j]) ^ bubble[j];
            done[j] = decided[j];
        end
        @(negedge clkw) #0.2 en[j] = 1'b0;
        @(posedge clr) #0.2 done[j] = 1'b0;
    endtask

    event window_opened;

    for (genvar j = 0; j < NPIX; j++) begin : driver
        always @(window_opened) drive_pixel(j);
    end

    task automatic photon(int j, int edge_number, int stages);
        strobe_edge[j]  = edge_number;
        passed[j]       = stages;
        bubble[j]       = '0;
        decided[j]      = 1'b1;
        expect_code[j]  = 16 * (edge_number - 1) + 15 - stages;
        expect_valid[j] = expect_code[j] >= 0;
    endtask

    // Holds the last code, with or without an EN pulse.
    task automatic no_photon(int j, bit strobed_without_done);
        strobe_edge[j]  = strobed_without_done ? 3 : 0;
        passed[j]       = 7;
        bubble[j]       = '0;
        decided[j]      = 1'b0;
        expect_code[j]  = code[j];
        expect_valid[j] = 1'b0;
    endtask

    // ------------------------------------------------------------------
    // One window with its timing checks
    // ------------------------------------------------------------------

    task automatic run_window(bit short_window, bit hold_sync, string name);
        int last = short_window ? 8 : 64;

        @(negedge clk) begin
            sync = 1'b1;
            test = short_window;
        end
        @(posedge clk) #0.1;
        check(cken && !win, {name, ": CKEN just after the SYNC edge"});
        check(gray == gray_of(63), {name, ": counter preset to 63"});
        if (!hold_sync) @(negedge clk) sync = 1'b0;

        clkw_edge = -1;
        -> window_opened;

        // edges 0 to last + 4
        for (int k = 0; k <= last + 4; k++) begin
            @(posedge clk) #0.1;
            if (k == 2) test = !short_window;
            check(win  == (k < last), $sformatf("%s: WIN after edge %0d", name, k));
            check(cken == (k < last), $sformatf("%s: CKEN after edge %0d", name, k));
            check(load == (k == last + 2), $sformatf("%s: LOAD after edge %0d", name, k));
            check(clr  == (k == last + 3), $sformatf("%s: CLR after edge %0d", name, k));
            if (k < last) begin
                @(negedge clk) #0.1;
                check(gray == gray_of(k), $sformatf("%s: GRAY holds %0d", name, k));
            end
        end
        check(clkw_edge == last, $sformatf("%s: %0d CLKW edges", name, clkw_edge + 1));
        check(gray == gray_of(63), {name, ": counter preset after the window"});

        for (int j = 0; j < NPIX; j++) begin
            check(valid[j] == expect_valid[j],
                  $sformatf("%s: pixel %0d VALID %b", name, j, valid[j]));
            if (expect_valid[j] || !decided[j])
                check(code[j] == 10'(expect_code[j]),
                      $sformatf("%s: pixel %0d CODE %0d, expected %0d",
                                name, j, code[j], expect_code[j]));
        end

        // SYNC held high is taken one period after CLR, and that window runs empty
        if (hold_sync) begin
            @(posedge clk) #0.1;
            check(cken, {name, ": SYNC accepted after CLR"});
            @(negedge clk) sync = 1'b0;
            @(negedge clr);
        end
    endtask

    // ------------------------------------------------------------------
    // Reset test
    // ------------------------------------------------------------------

    function automatic int unknown_outputs();
        int count = 0;
        count += $isunknown(cken) + $isunknown(win) + $isunknown(load) + $isunknown(clr);
        count += $isunknown(gray);
        for (int j = 0; j < NPIX; j++)
            count += $isunknown(code[j]) + $isunknown(valid[j]);
        return count;
    endfunction

    // ------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------

    int unknown_count;
    int random_state = SEED;
    bit short_window;

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // Inputs start unknown, so the reset alone must define every output.
        for (int j = 0; j < NPIX; j++) begin
            en[j] = 1'bx;  done[j] = 1'bx;  q[j] = 'x;
        end
        #1 rst_n = 1'b0;
        #(5 * PERIOD) unknown_count = unknown_outputs();

        for (int j = 0; j < NPIX; j++) begin
            en[j] = 1'b0;  done[j] = 1'b0;  q[j] = thermometer(0);
        end
        sync = 1'b0;
        test = 1'b0;
        #(2 * PERIOD) rst_n = 1'b1;
        #(3 * PERIOD) unknown_count += unknown_outputs();

        // end cases, full window
        photon(0, 64, 0);         // 1023
        photon(1, 1, 15);         // 0
        photon(2, 1, 16);         // before the window, code -1
        photon(3, 33, 16);        // late for edge 32
        photon(4, 32, 0);
        photon(5, 20, 7);
        photon(6, 2, 16);         // first period, m = 16
        photon(7, 63, 1);
        photon(8, 10, 9);
        photon(9, 47, 4);
        photon(10, 5, 11);
        photon(11, 40, 13);
        run_window(1'b0, 1'b0, "end cases");

        // bubble in the thermometer
        photon(0, 12, 6);
        bubble[0] = 16'b0000_0000_0101_0000;
        run_window(1'b0, 1'b0, "bubble");

        // no photon, and EN without DONE
        for (int j = 0; j < NPIX; j++)
            no_photon(j, j % 2);
        run_window(1'b0, 1'b1, "no photon");

        // random cases in both window lengths
        for (int w = 0; w < 16; w++) begin
            short_window = w % 4 == 3;
            for (int j = 0; j < NPIX; j++)
                photon(j, 1 + $unsigned($random(random_state)) % (short_window ? 8 : 64),
                       $unsigned($random(random_state)) % 17);
            run_window(short_window, w % 5 == 2, $sformatf("random %0d", w));
        end

        // asynchronous reset mid-window
        for (int j = 0; j < NPIX; j++)
            no_photon(j, 1'b0);
        @(negedge clk) sync = 1'b1;
        repeat (6) @(posedge clk);
        #0.3 rst_n = 1'b0;
        #0.1;
        check(!cken && !win && !load && clr, "reset stops the window and clears every DONE");
        check(gray == gray_of(63), "reset presets the counter");
        for (int j = 0; j < NPIX; j++)
            check(code[j] == 0 && !valid[j], $sformatf("reset clears pixel %0d", j));
        unknown_count += unknown_outputs();

        $display("failures = %0d", failures);
        $display("reset_unknown_outputs = %0d", unknown_count);
        $finish;
    end

    initial begin
        #100us;
        $display("FAIL timeout");
        $display("failures = %0d", failures + 1);
        $display("reset_unknown_outputs = %0d", unknown_count);
        $finish;
    end

endmodule
