// ------------------------------------------------------------------
// nowsem_capture_reset.sv  --  unknown outputs and modes under reset
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module nowsem_capture_reset;

    localparam real PERIOD = 100.0;   // ns, 10 MHz

    // {POL, SEL, EN}: reset values, and a word with every field moved
    localparam logic [11:0] MODES_RESET = 12'hF0F;
    localparam logic [11:0] MODES_OTHER = 12'h5A3;

    logic        clk   = 1'b0;
    logic        rst_n;
    logic [3:0]  flag  = '0;
    logic [3:0]  addr  = '0;
    logic [15:0] wdata = '0;
    logic        we    = 1'b0;
    logic [15:0] rdata;
    logic [3:0]  en, sel, pol;
    logic        clr, irq;

    always #(PERIOD / 2.0) clk = ~clk;

    nowsem_capture dut (
        .clk(clk), .rst_n(rst_n), .flag(flag), .addr(addr), .wdata(wdata), .we(we),
        .rdata(rdata), .en(en), .sel(sel), .pol(pol), .clr(clr), .irq(irq)
    );

    // ------------------------------------------------------------------
    // Unknown bits, each counted once
    // ------------------------------------------------------------------
    // bits 0 to 13: en, sel, pol, clr, irq; then rdata at each address
    localparam int OUTPUT_BITS = 14 + 16 * 16;

    bit unknown [OUTPUT_BITS];
    int checkpoints = 0;

    task automatic mark(input int first, input logic [15:0] value, input int width);
        for (int b = 0; b < width; b++)
            if (value[b] !== 1'b0 && value[b] !== 1'b1)
                unknown[first + b] = 1'b1;
    endtask

    // Sweeps every address in the low half of the clock, away from the
    // rising edge, so that the registers hold still while rdata is read.
    task automatic sample();
        @(negedge clk);
        mark(0,  16'(en),  4);
        mark(4,  16'(sel), 4);
        mark(8,  16'(pol), 4);
        mark(12, 16'(clr), 1);
        mark(13, 16'(irq), 1);
        for (int address = 0; address < 16; address++) begin
            addr = 4'(address);
            #1;
            mark(14 + 16 * address, rdata, 16);
        end
        addr = '0;
        checkpoints++;
    endtask

    // ------------------------------------------------------------------
    // Modes against the rise of CLR
    // ------------------------------------------------------------------
    // Times are listed and compared at the end, because two processes
    // woken in one time step run in no defined order.
    real clr_rises  [$];
    real mode_moves [$];
    int  mode_errors = 0;

    always @(posedge clr) clr_rises.push_back($realtime);
    always @(en or sel or pol) mode_moves.push_back($realtime);

    task automatic expect_modes(input logic [11:0] value, input string what);
        if ({pol, sel, en} !== value) begin
            mode_errors++;
            $display("FAIL at %0.1f ns: %s: POL %b SEL %b EN %b, not %h", $realtime, what, pol, sel, en, value);
        end
    endtask

    // ------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------
    initial begin
        int count;

        // asynchronous assertion from an unknown level, before any clock edge
        #10;
        rst_n = 1'b0;
        @(posedge clk);
        #1 expect_modes(MODES_RESET, "first clock edge under reset");
        repeat (3) sample();

        // release, then every cycle through the clear that follows it
        rst_n = 1'b1;
        repeat (40) sample();

        // modes away from their reset values, written after the clear
        @(negedge clk);
        addr  = '0;
        wdata = 16'(MODES_OTHER);
        we    = 1'b1;
        @(negedge clk);
        we    = 1'b0;
        wdata = '0;
        repeat (40) sample();
        expect_modes(MODES_OTHER, "after a CONFIG write");
        if (clr !== 1'b0) begin
            mode_errors++;
            $display("FAIL at %0.1f ns: CLR %b after the write's clear", $realtime, clr);
        end

        // second reset, in the high half of the clock
        @(posedge clk);
        #30 rst_n = 1'b0;
        @(posedge clk);
        #1 expect_modes(MODES_RESET, "first clock edge under the second reset");
        repeat (2) sample();
        rst_n = 1'b1;
        repeat (40) sample();

        // EN, SEL or POL moving in the time step where CLR rose
        if (clr_rises.size() != 3) begin
            mode_errors++;
            $display("FAIL: CLR rose %0d times, not 3", clr_rises.size());
        end
        foreach (clr_rises[i])
            foreach (mode_moves[j])
                if (mode_moves[j] == clr_rises[i]) begin
                    mode_errors++;
                    $display("FAIL at %0.1f ns: EN, SEL or POL changed as CLR rose", clr_rises[i]);
                end

        count = 0;
        for (int b = 0; b < OUTPUT_BITS; b++)
            count += unknown[b];
        $display("reset checkpoints: %0d, CLR rises: %0d, mode changes: %0d, CLR at the end: %b",
                 checkpoints, clr_rises.size(), mode_moves.size(), clr);
        $display("reset_unknowns = %0d", count);
        $display("reset_mode_errors = %0d", mode_errors);
        $display("reset test finished");
        $finish;
    end

endmodule
