// ------------------------------------------------------------------
// capture_cosim.sv  --  controller wrapper for ngspice d_cosim
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module capture_cosim (
    input  logic [26:0] pins_in,
    output logic [30:0] pins_out
);

    logic        clk;
    logic        rst_n;
    logic        we;
    logic [3:0]  addr;
    logic [15:0] wdata;
    logic [3:0]  flag;
    logic [15:0] rdata;
    logic [3:0]  en;
    logic [3:0]  sel;
    logic [3:0]  pol;
    logic        clr;
    logic        irq;
    logic        armed = 1'b0;
    logic        halt  = 1'b0;

    // ------------------------------------------------------------------
    // Pins
    // ------------------------------------------------------------------
    // d_cosim maps its first node to the most significant bit.
    assign {clk, rst_n, we, addr, wdata, flag} = pins_in;
    assign pins_out = {halt, clr, en, sel, pol, irq, rdata};

    nowsem_capture capture (
        .clk   (clk),
        .rst_n (rst_n),
        .flag  (flag),
        .addr  (addr),
        .wdata (wdata),
        .we    (we),
        .rdata (rdata),
        .en    (en),
        .sel   (sel),
        .pol   (pol),
        .clr   (clr),
        .irq   (irq)
    );

    // ------------------------------------------------------------------
    // Stop on an unknown output
    // ------------------------------------------------------------------
    // Outputs are judged from the first clock edge under reset, once the
    // reset has acted. HALT stops ngspice's transient. Icarus ends only
    // after d_cosim's 5 ns output delay, half the bridge's 1 ns edge and
    // more than one 2 ns step of the deck, so that HALT always reaches
    // ngspice before Icarus stops.
    localparam real HALT_WAIT = 10.0;   // ns

    initial begin
        wait (rst_n === 1'b0);
        @(posedge clk);
        #1 armed = 1'b1;
    end

    // The outputs are reduced by XOR, because Icarus 13's $isunknown kept
    // reading this concatenation as unknown after its bits had settled.
    always @* begin
        if (armed && !halt && (^{clr, en, sel, pol, irq, rdata}) === 1'bx) begin
            halt = 1'b1;
            $display("capture_cosim: X or Z output at %0.1f ns: clr %b en %b sel %b pol %b irq %b rdata %b",
                     $realtime, clr, en, sel, pol, irq, rdata);
        end
    end

    initial begin
        wait (halt);
        #(HALT_WAIT) $fatal(1, "capture_cosim: run stopped on an unknown output at %0.1f ns", $realtime);
    end

endmodule
