// ------------------------------------------------------------------
// nowsem_capture_bench.sv  --  controller around the head model
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module nowsem_capture_bench;

    // ------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------
    localparam real PERIOD      = 100.0;   // ns, 10 MHz
    localparam real EDGE        = 10.0;    // ns, input edges
    localparam real EXCURSION   = 300.0;   // ns
    localparam real OVERDRIVE   = 0.040;   // V past the threshold
    localparam int  CLEAR       = 32;      // cycles of CLR after a write

    localparam logic [3:0] ADDR_CONFIG    = 4'd0;
    localparam logic [3:0] ADDR_CONTROL   = 4'd1;
    localparam logic [3:0] ADDR_STATUS    = 4'd2;
    localparam logic [3:0] ADDR_TIMESTAMP = 4'd3;
    localparam logic [3:0] ADDR_COUNTER   = 4'd4;

    // modes: {sel, pol}
    localparam logic [1:0] RAIL_OVER    = 2'b00;
    localparam logic [1:0] RAIL_UNDER   = 2'b01;
    localparam logic [1:0] GROUND_OVER  = 2'b10;
    localparam logic [1:0] GROUND_UNDER = 2'b11;

    // ------------------------------------------------------------------
    // Controller and head model
    // ------------------------------------------------------------------
    logic        clk = 1'b0;
    logic        rst_n;
    logic [3:0]  addr  = '0;
    logic [15:0] wdata = '0;
    logic        we    = 1'b0;
    logic [15:0] rdata;
    logic [3:0]  en, sel, pol, flag;
    logic        clr, irq, any;

    real rail [4];
    real lgnd [4];
    real vrefh [4];
    real vrefl [4];

    always #(PERIOD / 2.0) clk = ~clk;

    nowsem_capture dut (
        .clk(clk), .rst_n(rst_n), .flag(flag), .addr(addr), .wdata(wdata), .we(we),
        .rdata(rdata), .en(en), .sel(sel), .pol(pol), .clr(clr), .irq(irq)
    );

    // Bench settings, not fitted values: round numbers that give a
    // detection delay of about 150 ns, the order of the transistors',
    // and a lockout window of 2 ns.
    nowsem_top_model #(
        .OFFSET_RAIL_RISE     (0.005),
        .OFFSET_RAIL_FALL     (-0.005),
        .OFFSET_GROUND_RISE   (0.005),
        .OFFSET_GROUND_FALL   (-0.005),
        .FOLLOW_I_RAIL        (0.8e-6),
        .FOLLOW_I_GROUND      (0.8e-6),
        .FOLLOW_C_RAIL_RISE   (80e-15),
        .FOLLOW_C_RAIL_FALL   (80e-15),
        .FOLLOW_C_GROUND_RISE (80e-15),
        .FOLLOW_C_GROUND_FALL (80e-15),
        .GAIN_RAIL            (0.85),
        .GAIN_GROUND          (0.95),
        .COMPARE_T0_RISE      (10e-9),
        .COMPARE_T0_FALL      (10e-9),
        .COMPARE_Q_RISE       (50e-15),
        .COMPARE_Q_FALL       (50e-15),
        .COMPARE_I            (1e-6),
        .COMPARE_N            (1.5),
        .LOGIC_DELAY          (1e-9),
        .LOCKOUT_DELAY        (1e-9)
    ) heads (
        .rail0(rail[0]), .rail1(rail[1]), .rail2(rail[2]), .rail3(rail[3]),
        .lgnd0(lgnd[0]), .lgnd1(lgnd[1]), .lgnd2(lgnd[2]), .lgnd3(lgnd[3]),
        .vrefh0(vrefh[0]), .vrefh1(vrefh[1]), .vrefh2(vrefh[2]), .vrefh3(vrefh[3]),
        .vrefl0(vrefl[0]), .vrefl1(vrefl[1]), .vrefl2(vrefl[2]), .vrefl3(vrefl[3]),
        .en(en), .sel(sel), .pol(pol), .clr(clr), .flag(flag), .any(any)
    );

    // ------------------------------------------------------------------
    // Results
    // ------------------------------------------------------------------
    int failures      = 0;
    int index_errors  = 0;
    int events        = 0;
    int latency_min   = 1 << 30;
    int latency_max   = -(1 << 30);
    real wait_min     = 1.0e9;    // flag edge to IRQ, ns
    real wait_max     = -1.0e9;
    bit  near_before  = 1'b0;     // a flag edge within 1 ns before a clock edge
    bit  near_after   = 1'b0;     // and one within 1 ns after

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    // ------------------------------------------------------------------
    // Reference count and flag edges
    // ------------------------------------------------------------------
    // The count restarts while CLR is seen high at a clock edge, as the
    // counter's definition (cycles since the clear was released) reads
    // on the pins.
    logic [15:0] count = '0;
    real         last_edge = 0.0;

    always @(posedge clk) begin
        count     <= clr ? 16'd0 : count + 16'd1;
        last_edge  = $realtime;
    end

    real         flag_time  [4];
    logic [15:0] flag_count [4];
    bit          flag_seen  [4];

    for (genvar head = 0; head < 4; head++) begin : edges
        always @(posedge flag[head]) begin
            if (flag_seen[head] == 1'b0) begin
                flag_seen[head]  = 1'b1;
                flag_time[head]  = $realtime;
                flag_count[head] = count;
            end
        end
    end

    task automatic forget_flags();
        for (int head = 0; head < 4; head++)
            flag_seen[head] = 1'b0;
    endtask

    // ------------------------------------------------------------------
    // Modes change only under CLR
    // ------------------------------------------------------------------
    real clr_rise    = 0.0;
    real clr_fall    = 0.0;
    bit  watch_modes = 1'b0;

    real irq_rise = 0.0;

    always @(posedge clr) clr_rise = $realtime;
    always @(posedge irq) irq_rise = $realtime;
    always @(negedge clr) clr_fall = $realtime;

    always @(en or sel or pol)
        if (watch_modes)
            check(clr === 1'b1 && clr_rise < $realtime,
                  $sformatf("EN, SEL or POL changed to %b %b %b without CLR already high", en, sel, pol));

    // ------------------------------------------------------------------
    // CPU lines move only at falling clock edges
    // ------------------------------------------------------------------
    // Falling edges lie on whole periods, so the check needs neither the
    // clock nor an order between processes woken in one time step.
    int cpu_moves = 0;

    always @(addr or wdata or we) begin
        cpu_moves++;
        check($realtime == PERIOD * $floor($realtime / PERIOD),
              $sformatf("CPU lines changed %0.3f ns after a falling clock edge",
                        $realtime - PERIOD * $floor($realtime / PERIOD)));
    end

    // ------------------------------------------------------------------
    // Bus
    // ------------------------------------------------------------------
    task automatic write(input logic [3:0] address, input logic [15:0] value);
        @(negedge clk);
        addr  = address;
        wdata = value;
        we    = 1'b1;
        @(negedge clk);
        we    = 1'b0;
        wdata = '0;
    endtask

    task automatic read(input logic [3:0] address, output logic [15:0] value);
        @(negedge clk);
        addr = address;
        #(PERIOD / 4.0);
        value = rdata;
    endtask

    task automatic cycles(input int count_of);
        repeat (count_of) @(posedge clk);
    endtask

    // ------------------------------------------------------------------
    // Analog inputs
    // ------------------------------------------------------------------
    real idle_rail   = 1.80;
    real idle_ground = 0.00;

    // Steps the input to a level along a 10 ns edge, in 1 ns steps.
    task automatic move(input int head, input bit ground, input real level);
        real start;
        start = ground ? lgnd[head] : rail[head];
        for (int step = 1; step <= int'(EDGE); step++) begin
            if (ground)
                lgnd[head] = start + (level - start) * step / EDGE;
            else
                rail[head] = start + (level - start) * step / EDGE;
            #1;
        end
    endtask

    // thresholds of a mode: VREFH or VREFL
    function automatic real threshold(input logic [1:0] mode);
        case (mode)
            RAIL_OVER:    return 1.95;
            RAIL_UNDER:   return 1.55;
            GROUND_OVER:  return 0.25;
            default:      return -0.15;
        endcase
    endfunction

    function automatic real excursion_level(input logic [1:0] mode);
        case (mode)
            RAIL_OVER, GROUND_OVER: return threshold(mode) + OVERDRIVE;
            default:                return threshold(mode) - OVERDRIVE;
        endcase
    endfunction

    // One excursion of EXCURSION ns on one head, run by that head's own
    // process so that the caller goes on at once.
    logic [3:0] go = '0;
    logic [1:0] go_mode [4];

    for (genvar head = 0; head < 4; head++) begin : pulses
        always @(go[head]) begin
            move(head, go_mode[head][1], excursion_level(go_mode[head]));
            #(EXCURSION - EDGE);
            move(head, go_mode[head][1], go_mode[head][1] ? idle_ground : idle_rail);
        end
    end

    task automatic excursion(input int head, input logic [1:0] mode);
        go_mode[head] = mode;
        go[head]      = ~go[head];
    endtask

    // ------------------------------------------------------------------
    // Configuration
    // ------------------------------------------------------------------
    logic [1:0] mode_now;

    function automatic logic [15:0] config_word(input logic [3:0] enable, input logic [1:0] mode);
        return {4'd0, {4{mode[0]}}, {4{mode[1]}}, enable};
    endfunction

    task automatic wait_clear_release();
        int guard;
        guard = 0;
        while (clr !== 1'b0 && guard < 4 * CLEAR) begin
            @(posedge clk);
            guard++;
        end
        check(clr === 1'b0, "CLR never released");
        #1;
    endtask

    // Writes CONFIG, moves every threshold under the clear, waits for
    // the release and checks the clear's length and the modes.
    task automatic configure(input logic [3:0] enable, input logic [1:0] mode);
        logic [15:0] value;
        real         written;
        write(ADDR_CONFIG, config_word(enable, mode));
        written = last_edge;
        check(clr === 1'b1, "CLR not high after a CONFIG write");
        for (int head = 0; head < 4; head++) begin
            vrefh[head] = mode[1] ? 1.55 : threshold(mode);
            vrefl[head] = mode[1] ? threshold(mode) : -0.15;
        end
        wait_clear_release();
        check(clr_rise <= written && clr_fall - written == CLEAR * PERIOD,
              $sformatf("CLR released %0.1f ns after a CONFIG write, not %0d cycles", clr_fall - written, CLEAR));
        check(en == enable && sel == {4{mode[1]}} && pol == {4{mode[0]}},
              $sformatf("modes %b %b %b after writing %h", en, sel, pol, config_word(enable, mode)));
        read(ADDR_CONFIG, value);
        check(value == config_word(enable, mode), $sformatf("CONFIG reads %h", value));
        mode_now = mode;
        forget_flags();
    endtask

    task automatic clear();
        real written;
        write(ADDR_CONTROL, 16'h0001);
        written = last_edge;
        wait_clear_release();
        check(clr_rise == written && clr_fall - written == CLEAR * PERIOD,
              $sformatf("CLR released %0.1f ns after a CONTROL write, not %0d cycles", clr_fall - written, CLEAR));
        forget_flags();
    endtask

    // ------------------------------------------------------------------
    // Judging one event
    // ------------------------------------------------------------------
    // expected: the heads that should latch. The first head is the one
    // whose flag rose first; inside the lockout window both latch, and
    // the controller names the lowest latched index with MULTI.
    task automatic judge(input logic [3:0] expected, input string what);
        logic [15:0] status, stamp, counter_read;
        logic [3:0]  latched;
        int          first, latency;
        real         first_time, wait_time, phase;

        cycles(8);
        latched = '0;
        first   = -1;
        for (int head = 0; head < 4; head++)
            if (flag_seen[head]) begin
                latched[head] = 1'b1;
                if (first < 0 || flag_time[head] < first_time) begin
                    first      = head;
                    first_time = flag_time[head];
                end
            end
        check(latched == expected, $sformatf("%s: heads %b latched, not %b", what, latched, expected));
        check(flag == latched, $sformatf("%s: FLAG %b against edges %b", what, flag, latched));
        if (first < 0)
            return;
        if ($countones(latched) > 1)
            for (int head = 3; head >= 0; head--)
                if (latched[head])
                    first = head;

        read(ADDR_STATUS, status);
        read(ADDR_TIMESTAMP, stamp);
        events++;
        check(status[0] == 1'b1 && irq === 1'b1, $sformatf("%s: EVENT %b IRQ %b", what, status[0], irq));
        if (status[2:1] != first) begin
            index_errors++;
            $display("INDEX at %0.1f ns: %s: HEAD %0d, first head %0d", $realtime, what, status[2:1], first);
        end
        check(status[9] == ($countones(latched) > 1),
              $sformatf("%s: MULTI %b with heads %b latched", what, status[9], latched));
        check(status[7:4] == latched, $sformatf("%s: STATUS FLAG %b", what, status[7:4]));
        check(status[8] == 1'b0 && status[3] == 1'b0 && status[15:10] == '0,
              $sformatf("%s: STATUS %h has stray bits", what, status));

        // timestamp against the count at the flag edge
        first = -1;
        for (int head = 0; head < 4; head++)
            if (latched[head] && (first < 0 || flag_time[head] < flag_time[first]))
                first = head;
        latency = int'(16'(stamp - flag_count[first]));
        latency_min = (latency < latency_min) ? latency : latency_min;
        latency_max = (latency > latency_max) ? latency : latency_max;

        phase = flag_time[first] - 50.0;
        phase = phase - PERIOD * $floor(phase / PERIOD);
        check(phase > 0.05 && phase < PERIOD - 0.05, $sformatf("%s: flag edge on a clock edge", what));
        near_after  |= (phase < 1.0);
        near_before |= (phase > PERIOD - 1.0);
        wait_time = irq_rise - flag_time[first];
        wait_min = (wait_time < wait_min) ? wait_time : wait_min;
        wait_max = (wait_time > wait_max) ? wait_time : wait_max;

        read(ADDR_COUNTER, counter_read);
        check(counter_read == count, $sformatf("%s: COUNTER %0d, reference %0d", what, counter_read, count));
    endtask

    // No event after a clear that swallowed an excursion.
    task automatic judge_quiet(input string what);
        logic [15:0] status, stamp;
        cycles(8);
        read(ADDR_STATUS, status);
        read(ADDR_TIMESTAMP, stamp);
        check(flag === 4'b0000 && status == 16'h0000 && stamp == 16'h0000 && irq === 1'b0,
              $sformatf("%s: FLAG %b STATUS %h TIMESTAMP %h IRQ %b", what, flag, status, stamp, irq));
    endtask

    // ------------------------------------------------------------------
    // Aiming the flag edge at a clock phase
    // ------------------------------------------------------------------
    // Each mode's delay from the excursion's start to its flag edge is
    // measured once; later excursions start so that the edge falls at a
    // chosen time after a rising clock edge.
    real mode_delay [4];
    bit  mode_known [4];

    task automatic start_at_phase(input real phase);
        real offset;
        @(posedge clk);
        offset = phase - mode_delay[mode_now];
        offset = offset - PERIOD * $floor(offset / PERIOD);
        #(offset);
    endtask

    // rising clock edges from the start of an aimed excursion to its flag
    function automatic int edges_to_flag(input real phase);
        real offset;
        offset = phase - mode_delay[mode_now];
        offset = offset - PERIOD * $floor(offset / PERIOD);
        return int'($floor((offset + mode_delay[mode_now]) / PERIOD));
    endfunction

    task automatic single(input int head, input real phase);
        real start;
        if (mode_known[mode_now])
            start_at_phase(phase);
        else
            @(posedge clk);
        start = $realtime;
        excursion(head, mode_now);
        #(EXCURSION + 2 * EDGE + 400.0);
        if (flag_seen[head] && !mode_known[mode_now]) begin
            mode_delay[mode_now] = flag_time[head] - start;
            mode_known[mode_now] = 1'b1;
            $display("mode %b: delay %0.3f ns from the excursion's start", mode_now, mode_delay[mode_now]);
        end
        judge(4'b0001 << head, $sformatf("mode %b head %0d phase %0.1f", mode_now, head, phase));
        clear();
    endtask

    // Two excursions, the second `lag` ns after the first.
    task automatic pair(input int early, input int late, input real lag, input real phase,
                        input logic [3:0] expected, input string what);
        start_at_phase(phase);
        excursion(early, mode_now);
        #(lag);
        excursion(late, mode_now);
        #(EXCURSION + 2 * EDGE + 400.0);
        judge(expected, what);
        clear();
    endtask

    // ------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------
    real phases [5] = '{0.6, 25.0, 50.0, 75.0, 99.4};

    initial begin
        logic [15:0] value;
        logic [15:0] held;
        real         released;

        for (int head = 0; head < 4; head++) begin
            rail[head]  = idle_rail;
            lgnd[head]  = idle_ground;
            vrefh[head] = 1.55;
            vrefl[head] = -0.15;
        end
        forget_flags();
        mode_now = RAIL_UNDER;

        // reset, with an excursion during the clear that follows it
        rst_n = 1'b0;
        cycles(4);
        @(negedge clk);
        rst_n    = 1'b1;
        released = $realtime;
        cycles(3);
        excursion(2, RAIL_UNDER);
        wait_clear_release();
        check(clr_fall - released >= CLEAR * PERIOD,
              $sformatf("CLR released %0.1f ns after reset", clr_fall - released));
        check(en == 4'b1111 && sel == 4'b0000 && pol == 4'b1111,
              $sformatf("reset modes %b %b %b, not rails for undershoot", en, sel, pol));
        judge_quiet("excursion during the reset clear");
        watch_modes = 1'b1;

        // every register after reset
        for (int address = 0; address < 16; address++) begin
            read(4'(address), value);
            case (address)
                0:       check(value == 16'h0F0F, $sformatf("CONFIG reads %h after reset", value));
                4:       check(value == count, $sformatf("COUNTER reads %0d, reference %0d", value, count));
                default: check(value == 16'h0000, $sformatf("address %0d reads %h after reset", address, value));
            endcase
        end

        // single events, every head in every mode, five clock phases
        foreach (phases[p])
            for (int mode = 0; mode < 4; mode++) begin
                configure(4'b1111, 2'(mode));
                for (int head = 0; head < 4; head++)
                    single(head, phases[(p + head) % 5]);
            end
        check(near_before && near_after, "no flag edge within 1 ns on both sides of a clock edge");

        // ties inside the lockout window
        configure(4'b1111, RAIL_UNDER);
        pair(1, 3, 0.0, 40.0, 4'b1010, "tie, heads 1 and 3 together");
        pair(3, 1, 1.0, 40.0, 4'b1010, "tie, head 3 then head 1 after 1 ns");
        pair(2, 0, 1.0, 99.5, 4'b0101, "tie, head 2 then head 0 across a clock edge");
        configure(4'b1111, GROUND_OVER);
        pair(0, 1, 1.0, 99.5, 4'b0011, "tie, head 0 then head 1 across a clock edge");
        pair(2, 3, 0.0, 60.0, 4'b1100, "tie, heads 2 and 3 together, ground");

        // later heads locked out
        configure(4'b1111, RAIL_OVER);
        pair(0, 2, 400.0, 30.0, 4'b0001, "head 2 locked out by head 0");
        pair(3, 1, 400.0, 30.0, 4'b1000, "head 1 locked out by head 3");
        pair(1, 2, 20.0, 30.0, 4'b0010, "head 2 locked out 20 ns after head 1");

        // disarmed heads
        configure(4'b0101, GROUND_UNDER);
        pair(1, 2, 400.0, 30.0, 4'b0100, "head 1 disarmed, head 2 armed");

        // excursions during a clear and during a configuration write
        configure(4'b1111, RAIL_UNDER);
        write(ADDR_CONTROL, 16'h0001);
        excursion(0, RAIL_UNDER);
        cycles(10);
        excursion(3, RAIL_UNDER);
        wait_clear_release();
        judge_quiet("excursions during a clear");
        write(ADDR_CONFIG, config_word(4'b1111, RAIL_UNDER));
        cycles(5);
        excursion(1, RAIL_UNDER);
        wait_clear_release();
        judge_quiet("excursion during a configuration write");
        single(1, 50.0);

        // an event held through a CONFIG write, then another head alone
        start_at_phase(50.0);
        excursion(0, RAIL_UNDER);
        #(EXCURSION + 2 * EDGE + 400.0);
        judge(4'b0001, "head 0 held before a CONFIG write");
        read(ADDR_TIMESTAMP, held);
        configure(4'b1111, RAIL_UNDER);
        judge_quiet("head 0's event after a CONFIG write");
        cycles(20);
        start_at_phase(25.0);
        excursion(2, RAIL_UNDER);
        #(EXCURSION + 2 * EDGE + 400.0);
        judge(4'b0100, "head 2 after a CONFIG write cleared head 0");
        read(ADDR_TIMESTAMP, value);
        check(value != held && 16'(value - flag_count[2]) <= 16'd3,
              $sformatf("TIMESTAMP %0d after a CONFIG write, %0d held before it, count %0d at the flag edge",
                        value, held, flag_count[2]));
        clear();

        // writes that must not clear
        write(ADDR_CONTROL, 16'h0000);
        write(ADDR_STATUS, 16'hFFFF);
        write(ADDR_TIMESTAMP, 16'hFFFF);
        write(ADDR_COUNTER, 16'hFFFF);
        write(4'd9, 16'hFFFF);
        check(clr === 1'b0 && count > 5,
              "a write other than CONFIG or CONTROL bit 0 started a clear");
        read(ADDR_CONFIG, value);
        check(value == config_word(4'b1111, RAIL_UNDER), $sformatf("CONFIG reads %h after other writes", value));
        single(0, 25.0);

        // a second write restarts the clear
        write(ADDR_CONFIG, config_word(4'b1111, RAIL_OVER));
        cycles(20);
        configure(4'b1111, GROUND_OVER);

        // counter wrap, with an event stamped across it
        clear();
        while (count != 16'd65530)
            @(negedge clk);
        read(ADDR_COUNTER, value);
        check(value == count && value > 16'd65530, $sformatf("COUNTER %0d before the wrap", value));
        while (count != 16'd5)
            @(negedge clk);
        read(ADDR_COUNTER, value);
        check(value == count, $sformatf("COUNTER %0d after the wrap, reference %0d", value, count));
        while (count != 16'd65534 - 16'(edges_to_flag(50.0)))
            @(negedge clk);
        start_at_phase(50.0);
        excursion(3, mode_now);
        #(EXCURSION + 2 * EDGE + 400.0);
        check(flag_count[3] == 16'hFFFF, $sformatf("flag edge at count %0d, not the last before the wrap", flag_count[3]));
        judge(4'b1000, "event across the wrap");
        read(ADDR_TIMESTAMP, value);
        check(value < 16'd10, $sformatf("TIMESTAMP %0d did not wrap", value));
        clear();

        // figures
        check(events > 0, "no event was stamped");
        check(cpu_moves > 100, $sformatf("only %0d changes of the CPU lines", cpu_moves));
        $display("time from the flag edge to IRQ: %0.3f to %0.3f cycles",
                 wait_min / PERIOD, wait_max / PERIOD);
        $display("events stamped: %0d", events);
        $display("latency_min_cycles = %0d", latency_min);
        $display("latency_max_cycles = %0d", latency_max);
        $display("index_errors = %0d", index_errors);
        $display("failures = %0d", failures);
        $display("capture bench finished");
        $finish;
    end

    // run-away guard
    initial begin
        #20_000_000;
        $fatal(1, "capture bench did not finish within 20 ms");
    end

endmodule
