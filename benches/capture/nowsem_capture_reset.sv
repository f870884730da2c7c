// ------------------------------------------------------------------
// nowsem_capture_reset.sv  --  unknown outputs after reset
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module nowsem_capture_reset;

    localparam real PERIOD = 100.0;   // ns, 10 MHz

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

    // Reads every address between two clock edges, so that the
    // registers hold still while rdata is swept.
    task automatic sample();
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
    // Sequence
    // ------------------------------------------------------------------
    initial begin
        int count;

        // asynchronous assertion from an unknown level, before any clock edge
        #1;
        rst_n = 1'b0;
        #9;
        sample();

        // held in reset
        repeat (3) @(posedge clk);
        #10;
        sample();

        // release, then every cycle through the clear that follows it
        @(negedge clk);
        rst_n = 1'b1;
        repeat (40) begin
            @(posedge clk);
            #10;
            sample();
        end

        count = 0;
        for (int b = 0; b < OUTPUT_BITS; b++)
            count += unknown[b];
        $display("reset checkpoints: %0d, CLR at the end: %b", checkpoints, clr);
        $display("reset_unknowns = %0d", count);
        $display("reset test finished");
        $finish;
    end

endmodule
