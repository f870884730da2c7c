// ------------------------------------------------------------------
// capture_cosim_stub.sv  --  stand-in controller to test the wrapper
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module nowsem_capture (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  flag,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,
    output logic [3:0]  en,
    output logic [3:0]  sel,
    output logic [3:0]  pol,
    output logic        clr,
    output logic        irq
);

    // +unknown: 0 every output known, 1 rdata X at 500 ns, 2 clr Z at
    // 500 ns, 3 rdata X until reset only
    int unknown = 0;

    initial begin
        void'($value$plusargs("unknown=%d", unknown));
        en    = 4'hF;
        sel   = 4'h0;
        pol   = 4'hF;
        clr   = 1'b1;
        irq   = 1'b0;
        rdata = (unknown == 3) ? 16'bx : 16'h0;
        #500;
        if (unknown == 1)
            rdata = 16'h00x0;
        if (unknown == 2)
            clr = 1'bz;
    end

    always @(negedge rst_n)
        if (unknown == 3)
            rdata = 16'h0;

endmodule

module capture_cosim_tb;

    logic [26:0] pins_in = '0;
    logic [30:0] pins_out;

    capture_cosim wrapper (.pins_in(pins_in), .pins_out(pins_out));

    always #50 pins_in[26] = ~pins_in[26];

    initial begin
        pins_in[25] = 1'b1;
        #20 pins_in[25] = 1'b0;
        #300 pins_in[25] = 1'b1;
        #700;
        $display("halt %b", pins_out[30]);
        $finish;
    end

endmodule
