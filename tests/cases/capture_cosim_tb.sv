// ------------------------------------------------------------------
// capture_cosim_tb.sv  --  wrapper around the controller, forced outputs
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module capture_cosim_tb;

    logic [26:0] pins_in = '0;
    logic [30:0] pins_out;

    // +unknown: 0 every output left alone, 1 rdata bits 7:4 forced to X
    // at 500 ns, 2 CLR forced to Z at 500 ns
    int unknown = 0;

    capture_cosim wrapper (.pins_in(pins_in), .pins_out(pins_out));

    always #50 pins_in[26] = ~pins_in[26];

    initial begin
        void'($value$plusargs("unknown=%d", unknown));
        pins_in[25] = 1'b1;
        #20 pins_in[25] = 1'b0;
        #10 $display("under reset before a clock edge: en %b", pins_out[28:25]);
        #290 pins_in[25] = 1'b1;
        #180;
        if (unknown == 1)
            force wrapper.capture.rdata = 16'h00x0;
        if (unknown == 2)
            force wrapper.capture.clr = 1'bz;
        #500;
        $display("halt %b", pins_out[30]);
        $finish;
    end

endmodule
