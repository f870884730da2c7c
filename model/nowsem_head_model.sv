// ------------------------------------------------------------------
// nowsem_head_model.sv  --  real-number model of one probe head
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module nowsem_head_model #(
    // trip point offsets referred to the input, V, one a mode
    parameter real OFFSET_RAIL_RISE   = 0.0,
    parameter real OFFSET_RAIL_FALL   = 0.0,
    parameter real OFFSET_GROUND_RISE = 0.0,
    parameter real OFFSET_GROUND_FALL = 0.0,

    // follower slew in its current-limited direction
    parameter real FOLLOW_C           = 0.0,    // F
    parameter real FOLLOW_I           = 0.0,    // A
    parameter real GAIN_RAIL          = 0.0,
    parameter real GAIN_GROUND        = 0.0,

    // comparator: t0 + Q / (I tanh(Vod / (2 n Ut)))
    parameter real COMPARE_T0         = 0.0,    // s
    parameter real COMPARE_Q          = 0.0,    // C
    parameter real COMPARE_I          = 0.0,    // A
    parameter real COMPARE_N          = 0.0,

    parameter real LOGIC_DELAY        = 0.0,    // s
    parameter real TEMPERATURE        = 300.15, // K
    parameter real STEP               = 1.0     // ns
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
        if (FOLLOW_C <= 0.0 || FOLLOW_I <= 0.0 || GAIN_RAIL <= 0.0 || GAIN_GROUND <= 0.0 ||
            COMPARE_Q <= 0.0 || COMPARE_I <= 0.0 || COMPARE_N <= 0.0 ||
            COMPARE_T0 < 0.0 || LOGIC_DELAY < 0.0)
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
    // Follower and comparator state
    // ------------------------------------------------------------------
    // shifted is the comparator's differential input (follower minus
    // replica). The NMOS rail follower can only fall, and the PMOS
    // ground follower only rise, at I / C; the other direction follows
    // at once. charge runs from -Q/2 (CMP resting low) to +Q/2 (CMP
    // resting high), so a decision from either rail needs all of Q.
    real  shifted;
    real  target;
    real  charge;
    real  slew;
    real  overdrive_rate;
    logic settled;
    logic cmp_decided;
    logic cmp;
    logic started;

    initial begin
        started     = 1'b0;
        charge      = -COMPARE_Q / 2.0;
        cmp_decided = 1'b0;
        cmp         = 1'b0;
    end

    always begin
        if (!started)
            #(STEP);

        target = gain * (input_level - trip_level);
        slew   = FOLLOW_I / FOLLOW_C * STEP * 1.0e-9;

        // power up at rest on the side where the input lies
        if (!started) begin
            shifted     = target;
            charge      = (target >= 0.0) ? COMPARE_Q / 2.0 : -COMPARE_Q / 2.0;
            cmp_decided = (target >= 0.0);
            started     = 1'b1;
        end else if (!sel && target < shifted)
            shifted = (shifted - target > slew) ? shifted - slew : target;
        else if (sel && target > shifted)
            shifted = (target - shifted > slew) ? shifted + slew : target;
        else
            shifted = target;

        overdrive_rate = COMPARE_I * $tanh(shifted / (2.0 * COMPARE_N * UT));
        charge = charge + overdrive_rate * STEP * 1.0e-9;
        if (charge >= COMPARE_Q / 2.0) begin
            charge      = COMPARE_Q / 2.0;
            cmp_decided = 1'b1;
        end else if (charge <= -COMPARE_Q / 2.0) begin
            charge      = -COMPARE_Q / 2.0;
            cmp_decided = 1'b0;
        end

        settled = (shifted == target) &&
                  ((shifted >= 0.0 && charge == COMPARE_Q / 2.0) ||
                   (shifted <= 0.0 && charge == -COMPARE_Q / 2.0));
        if (settled)
            @(input_level or trip_level or gain or sel);
        else
            #(STEP);
    end

    always @(cmp_decided)
        cmp <= #(COMPARE_T0 * 1.0e9) cmp_decided;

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
