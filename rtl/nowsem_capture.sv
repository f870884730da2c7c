// ------------------------------------------------------------------
// nowsem_capture.sv  --  Nowsem event-capture controller
// ------------------------------------------------------------------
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

    // ------------------------------------------------------------------
    // Register map
    // ------------------------------------------------------------------
    localparam logic [3:0] ADDR_CONFIG    = 4'd0;
    localparam logic [3:0] ADDR_CONTROL   = 4'd1;
    localparam logic [3:0] ADDR_STATUS    = 4'd2;
    localparam logic [3:0] ADDR_TIMESTAMP = 4'd3;
    localparam logic [3:0] ADDR_COUNTER   = 4'd4;

    // all heads armed on their rails for undershoot
    localparam logic [3:0] EN_RESET  = 4'b1111;
    localparam logic [3:0] SEL_RESET = 4'b0000;
    localparam logic [3:0] POL_RESET = 4'b1111;

    // 32 cycles of 100 ns cover the newly biased follower pair's settling
    localparam int CLEAR_CYCLES = 32;

    // ------------------------------------------------------------------
    // Reset release
    // ------------------------------------------------------------------
    // Asserted at once, released two clock edges later, so that no
    // register leaves reset on a different cycle from the others.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // ------------------------------------------------------------------
    // Flag synchronisers
    // ------------------------------------------------------------------
    logic [3:0] flag_meta;
    logic [3:0] flag_sync;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            flag_meta <= '0;
            flag_sync <= '0;
        end else begin
            flag_meta <= flag;
            flag_sync <= flag_meta;
        end
    end

    // ------------------------------------------------------------------
    // Configuration and clear
    // ------------------------------------------------------------------
    logic       write_config;
    logic       write_clear;
    logic [5:0] clear_count;
    logic       clearing;

    assign write_config = we && (addr == ADDR_CONFIG);
    assign write_clear  = we && (addr == ADDR_CONTROL) && wdata[0];

    // A written configuration reaches EN, SEL and POL one cycle after
    // the write, once CLR is already high, so that the heads never see
    // the modes change at the edge where the clear starts.
    logic [11:0] config_written;
    logic        config_pending;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            config_written <= {POL_RESET, SEL_RESET, EN_RESET};
            config_pending <= 1'b0;
        end else begin
            if (write_config)
                config_written <= wdata[11:0];
            config_pending <= write_config;
        end
    end

    // Reset synchronously, at the first clock edge under reset. CLR is
    // set at once by the reset, so the heads see the modes change only
    // once CLR is already high, as after a write.
    always_ff @(posedge clk) begin
        if (!reset_n) begin
            en  <= EN_RESET;
            sel <= SEL_RESET;
            pol <= POL_RESET;
        end else if (config_pending) begin
            en  <= config_written[3:0];
            sel <= config_written[7:4];
            pol <= config_written[11:8];
        end
    end

    // The count restarts on every write, so CLR stays high for 32 cycles
    // after the last one and the heads only see EN, SEL and POL change
    // under the clear. It holds the cycles left after the current one,
    // because CLR is already high in the cycle of the write.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            clear_count <= 6'(CLEAR_CYCLES - 1);
        else if (write_config || write_clear)
            clear_count <= 6'(CLEAR_CYCLES - 1);
        else if (clear_count != 0)
            clear_count <= clear_count - 6'd1;
    end

    assign clearing = (clear_count != 0);

    // registered, so the pin to the heads is glitch-free
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            clr <= 1'b1;
        else
            clr <= clearing || write_config || write_clear;
    end

    // ------------------------------------------------------------------
    // Timestamp counter
    // ------------------------------------------------------------------
    logic [15:0] counter;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            counter <= '0;
        else if (clr)
            counter <= '0;
        else
            counter <= counter + 16'd1;
    end

    // ------------------------------------------------------------------
    // First event
    // ------------------------------------------------------------------
    logic        event_seen;
    logic [1:0]  event_head;
    logic        multi;
    logic [15:0] timestamp;
    logic [1:0]  first_head;
    logic        several;

    always_comb begin
        first_head = 2'd0;
        for (int head = 3; head >= 0; head--)
            if (flag_sync[head])
                first_head = 2'(head);
    end

    assign several = (flag_sync & (flag_sync - 4'd1)) != 4'd0;

    // Flags are only taken once the clear has been released, because the
    // latches may still be resetting while CLR is high. Two heads inside
    // the lockout window can reach the synchronisers a cycle apart, so
    // HEAD moves to the lowest latched index when MULTI is set later.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            event_seen <= 1'b0;
            event_head <= '0;
            multi      <= 1'b0;
            timestamp  <= '0;
        end else if (clr) begin
            event_seen <= 1'b0;
            event_head <= '0;
            multi      <= 1'b0;
            timestamp  <= '0;
        end else if (!event_seen) begin
            if (flag_sync != 4'd0) begin
                event_seen <= 1'b1;
                event_head <= first_head;
                multi      <= several;
                timestamp  <= counter;
            end
        end else if (several) begin
            multi      <= 1'b1;
            event_head <= first_head;
        end
    end

    assign irq = event_seen;

    // ------------------------------------------------------------------
    // Read port
    // ------------------------------------------------------------------
    always_comb begin
        case (addr)
            ADDR_CONFIG:    rdata = {4'd0, pol, sel, en};
            ADDR_STATUS:    rdata = {6'd0, multi, clr, flag_sync, 1'b0, event_head, event_seen};
            ADDR_TIMESTAMP: rdata = timestamp;
            ADDR_COUNTER:   rdata = counter;
            default:        rdata = '0;
        endcase
    end

endmodule
