// ------------------------------------------------------------------
// nowsem_head_model.sv  --  real-number model of one probe head
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module nowsem_head_model #(
`include "nowsem_head_parameters.svh"
    parameter real STEP                 = 1.0     // ns
) (
    input  real  rail,
    input  real  lgnd,
    input  real  vrefh,
    input  real  vrefl,
    input  logic en,
    input  logic sel,
    input  logic pol,
    input  logic clr,
    input  logic lockn,
    output logic flag
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real CHARGE    = 1.602176634e-19;
    localparam real UT        = BOLTZMANN * TEMPERATURE / CHARGE;

    initial begin
        if (FOLLOW_I_RAIL <= 0.0 || FOLLOW_I_GROUND <= 0.0 ||
            FOLLOW_C_RAIL_RISE <= 0.0 || FOLLOW_C_RAIL_FALL <= 0.0 ||
            FOLLOW_C_GROUND_RISE <= 0.0 || FOLLOW_C_GROUND_FALL <= 0.0 ||
            GAIN_RAIL <= 0.0 || GAIN_GROUND <= 0.0 ||
            COMPARE_Q_RISE <= 0.0 || COMPARE_Q_FALL <= 0.0 ||
            COMPARE_I <= 0.0 || COMPARE_N <= 0.0 ||
            COMPARE_T0_RISE < 0.0 || COMPARE_T0_FALL < 0.0 ||
            LOGIC_DELAY < 0.0 || STEP <= 0.0)
            $fatal(1, "nowsem_head_model %m: parameters not set");
    end

    // ------------------------------------------------------------------
    // Trip point of the selected input
    // ------------------------------------------------------------------
    real input_level;
    real trip_level;
    real gain;

    always @* begin
        input_level = sel ? lgnd : rail;
        gain        = sel ? GAIN_GROUND : GAIN_RAIL;
        case ({sel, pol})
            2'b00:   trip_level = vrefh + OFFSET_RAIL_RISE;
            2'b01:   trip_level = vrefh + OFFSET_RAIL_FALL;
            2'b10:   trip_level = vrefl + OFFSET_GROUND_RISE;
            default: trip_level = vrefl + OFFSET_GROUND_FALL;
        endcase
    end

    // ------------------------------------------------------------------
    // Shifted pair and comparator state
    // ------------------------------------------------------------------
    // shifted is the comparator's differential input (follower minus
    // replica), and it moves toward its target at I / C in either
    // direction. The comparator's first stage holds a charge between
    // -Q_RISE (CMP resting low) and +Q_FALL (CMP resting high) and
    // decides where it crosses zero, so a constant overdrive from rest
    // gives t0 + Q / (I tanh(Vod / (2 n Ut))) for that edge.
    //
    // Every pass advances the state over the time since the last pass,
    // with the target held from that pass, because a pass also runs on
    // each input change while the state is settled.
    real  shifted;
    real  target;
    real  charge;
    real  previous;
    real  elapsed;
    real  updated;
    real  current;
    real  capacitance;
    logic settled;
    logic cmp_decided;
    wire  cmp;

    initial begin
        #(STEP);
        target      = gain * (input_level - trip_level);
        shifted     = target;
        charge      = (target >= 0.0) ? COMPARE_Q_FALL : -COMPARE_Q_RISE;
        cmp_decided = (target >= 0.0);
        updated     = $realtime;

        forever begin
            elapsed = ($realtime - updated) * 1.0e-9;
            updated = $realtime;

            // follower and replica pair
            previous    = shifted;
            current     = sel ? FOLLOW_I_GROUND : FOLLOW_I_RAIL;
            if (target > shifted)
                capacitance = sel ? FOLLOW_C_GROUND_RISE : FOLLOW_C_RAIL_RISE;
            else
                capacitance = sel ? FOLLOW_C_GROUND_FALL : FOLLOW_C_RAIL_FALL;
            if (target > shifted + current / capacitance * elapsed)
                shifted = shifted + current / capacitance * elapsed;
            else if (target < shifted - current / capacitance * elapsed)
                shifted = shifted - current / capacitance * elapsed;
            else
                shifted = target;

            // comparator first stage, trapezoidal over the pass
            charge = charge + COMPARE_I * elapsed *
                     ($tanh(previous / (2.0 * COMPARE_N * UT)) +
                      $tanh(shifted / (2.0 * COMPARE_N * UT))) / 2.0;
            if (charge > COMPARE_Q_FALL)
                charge = COMPARE_Q_FALL;
            else if (charge < -COMPARE_Q_RISE)
                charge = -COMPARE_Q_RISE;
            if (charge > 0.0)
                cmp_decided = 1'b1;
            else if (charge < 0.0)
                cmp_decided = 1'b0;

            target  = gain * (input_level - trip_level);
            settled = (shifted == target) &&
                      ((shifted >= 0.0 && charge == COMPARE_Q_FALL) ||
                       (shifted <= 0.0 && charge == -COMPARE_Q_RISE));
            if (settled)
                @(input_level or trip_level or gain or sel);
            else
                #(STEP);
        end
    end

    // CMP takes each decision after that edge's t0. The delay is
    // inertial, so a new decision cancels a pending opposite edge,
    // because with transport delays a short decision's slower edge
    // could land after its reversal and leave CMP tripped.
    assign #(COMPARE_T0_RISE * 1.0e9, COMPARE_T0_FALL * 1.0e9) cmp = cmp_decided;

    // ------------------------------------------------------------------
    // Polarity, set gating and latch
    // ------------------------------------------------------------------
    logic trip;
    logic set;

    assign trip = cmp ^ pol;
    assign set  = trip & en & lockn & ~clr;

    always @(set or clr) begin
        if (clr)
            flag <= #(LOGIC_DELAY * 1.0e9) 1'b0;
        else if (set)
            flag <= #(LOGIC_DELAY * 1.0e9) 1'b1;
    end

endmodule
