// ------------------------------------------------------------------
// head_model_tb.sv  --  one excursion through the head model
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module head_model_tb #(
    parameter real OFFSET_RAIL_RISE     = 0.0,
    parameter real OFFSET_RAIL_FALL     = 0.0,
    parameter real OFFSET_GROUND_RISE   = 0.0,
    parameter real OFFSET_GROUND_FALL   = 0.0,
    parameter real FOLLOW_I_RAIL        = 0.0,
    parameter real FOLLOW_I_GROUND      = 0.0,
    parameter real FOLLOW_C_RAIL_RISE   = 0.0,
    parameter real FOLLOW_C_RAIL_FALL   = 0.0,
    parameter real FOLLOW_C_GROUND_RISE = 0.0,
    parameter real FOLLOW_C_GROUND_FALL = 0.0,
    parameter real GAIN_RAIL            = 0.0,
    parameter real GAIN_GROUND          = 0.0,
    parameter real COMPARE_T0_RISE      = 0.0,
    parameter real COMPARE_T0_FALL      = 0.0,
    parameter real COMPARE_Q_RISE       = 0.0,
    parameter real COMPARE_Q_FALL       = 0.0,
    parameter real COMPARE_I            = 0.0,
    parameter real COMPARE_N            = 0.0,
    parameter real LOGIC_DELAY          = 0.0,
    parameter real TEMPERATURE          = 300.15,
    parameter real STEP                 = 1.0
);

    // schedule, ns: clear released, excursion edge, its length
    localparam real CLEAR_END  = 1010.0;
    localparam real START      = 1500.0;
    localparam real EDGE       = 10.0;
    localparam real LENGTH     = 300.0;
    localparam real STOP       = 2200.0;
    localparam int  EDGE_STEPS = 100;

    real  rail  = 1.8;
    real  lgnd  = 0.0;
    real  vrefh = 1.55;
    real  vrefl = -0.15;
    logic en    = 1'b1;
    logic sel   = 1'b0;
    logic pol   = 1'b0;
    logic clr   = 1'b1;
    logic lockn = 1'b1;
    logic flag;

    nowsem_head_model #(
        .OFFSET_RAIL_RISE(OFFSET_RAIL_RISE), .OFFSET_RAIL_FALL(OFFSET_RAIL_FALL),
        .OFFSET_GROUND_RISE(OFFSET_GROUND_RISE), .OFFSET_GROUND_FALL(OFFSET_GROUND_FALL),
        .FOLLOW_I_RAIL(FOLLOW_I_RAIL), .FOLLOW_I_GROUND(FOLLOW_I_GROUND),
        .FOLLOW_C_RAIL_RISE(FOLLOW_C_RAIL_RISE), .FOLLOW_C_RAIL_FALL(FOLLOW_C_RAIL_FALL),
        .FOLLOW_C_GROUND_RISE(FOLLOW_C_GROUND_RISE), .FOLLOW_C_GROUND_FALL(FOLLOW_C_GROUND_FALL),
        .GAIN_RAIL(GAIN_RAIL), .GAIN_GROUND(GAIN_GROUND),
        .COMPARE_T0_RISE(COMPARE_T0_RISE), .COMPARE_T0_FALL(COMPARE_T0_FALL),
        .COMPARE_Q_RISE(COMPARE_Q_RISE), .COMPARE_Q_FALL(COMPARE_Q_FALL),
        .COMPARE_I(COMPARE_I), .COMPARE_N(COMPARE_N),
        .LOGIC_DELAY(LOGIC_DELAY), .TEMPERATURE(TEMPERATURE), .STEP(STEP)
    ) dut (.*);

    // ------------------------------------------------------------------
    // Case from the command line
    // ------------------------------------------------------------------
    int  sel_arg;
    int  pol_arg;
    real threshold;
    real idle;
    real level;
    real step_size;

    initial begin
        if (!$value$plusargs("sel=%d", sel_arg) || !$value$plusargs("pol=%d", pol_arg) ||
            !$value$plusargs("threshold=%f", threshold) || !$value$plusargs("idle=%f", idle) ||
            !$value$plusargs("level=%f", level))
            $fatal(1, "head_model_tb: needs +sel +pol +threshold +idle +level");
        sel = sel_arg[0];
        pol = pol_arg[0];
        if (sel) begin
            vrefl = threshold;
            lgnd  = idle;
        end else begin
            vrefh = threshold;
            rail  = idle;
        end
        step_size = (level - idle) / EDGE_STEPS;

        #(CLEAR_END) clr = 1'b0;

        // 10 ns edges in a hundred steps
        #(START - CLEAR_END);
        repeat (EDGE_STEPS) begin
            if (sel) lgnd = lgnd + step_size; else rail = rail + step_size;
            #(EDGE / EDGE_STEPS);
        end
        if (sel) lgnd = level; else rail = level;
        #(LENGTH - EDGE);
        repeat (EDGE_STEPS) begin
            if (sel) lgnd = lgnd - step_size; else rail = rail - step_size;
            #(EDGE / EDGE_STEPS);
        end
        if (sel) lgnd = idle; else rail = idle;

        #(STOP - START - LENGTH - EDGE);
        if (flag !== 1'b1)
            $display("model_flag none");
        $finish;
    end

    // ------------------------------------------------------------------
    // FLAG
    // ------------------------------------------------------------------
    always @(flag) begin
        if ($realtime > CLEAR_END && flag === 1'b1) begin
            if ($realtime < START)
                $display("model_flag early %.4f", $realtime);
            else
                $display("model_flag %.4f", $realtime);
        end
    end

endmodule
