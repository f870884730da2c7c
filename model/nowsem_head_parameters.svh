// ------------------------------------------------------------------
// nowsem_head_parameters.svh  --  head model parameters and their pass-through
// ------------------------------------------------------------------
// Included inside a parameter port list. Every declaration ends in a
// comma, so the including module must declare at least one more.

    // trip point offsets referred to the input, V, one a mode
    parameter real OFFSET_RAIL_RISE     = 0.0,
    parameter real OFFSET_RAIL_FALL     = 0.0,
    parameter real OFFSET_GROUND_RISE   = 0.0,
    parameter real OFFSET_GROUND_FALL   = 0.0,

    // shifted pair: slews at I / C, C for each follower and direction
    parameter real FOLLOW_I_RAIL        = 0.0,    // A
    parameter real FOLLOW_I_GROUND      = 0.0,    // A
    parameter real FOLLOW_C_RAIL_RISE   = 0.0,    // F
    parameter real FOLLOW_C_RAIL_FALL   = 0.0,    // F
    parameter real FOLLOW_C_GROUND_RISE = 0.0,    // F
    parameter real FOLLOW_C_GROUND_FALL = 0.0,    // F
    parameter real GAIN_RAIL            = 0.0,
    parameter real GAIN_GROUND          = 0.0,

    // comparator: t0 + Q / (I tanh(Vod / (2 n Ut))) for each CMP edge
    parameter real COMPARE_T0_RISE      = 0.0,    // s
    parameter real COMPARE_T0_FALL      = 0.0,    // s
    parameter real COMPARE_Q_RISE       = 0.0,    // C
    parameter real COMPARE_Q_FALL       = 0.0,    // C
    parameter real COMPARE_I            = 0.0,    // A
    parameter real COMPARE_N            = 0.0,

    parameter real LOGIC_DELAY          = 0.0,    // s
    parameter real TEMPERATURE          = 300.15, // K

`ifndef NOWSEM_HEAD_PARAMETERS_SVH
`define NOWSEM_HEAD_PARAMETERS_SVH

// every parameter above, passed on to a head of the including module
`define NOWSEM_HEAD_OVERRIDES \
    .OFFSET_RAIL_RISE(OFFSET_RAIL_RISE), .OFFSET_RAIL_FALL(OFFSET_RAIL_FALL), \
    .OFFSET_GROUND_RISE(OFFSET_GROUND_RISE), .OFFSET_GROUND_FALL(OFFSET_GROUND_FALL), \
    .FOLLOW_I_RAIL(FOLLOW_I_RAIL), .FOLLOW_I_GROUND(FOLLOW_I_GROUND), \
    .FOLLOW_C_RAIL_RISE(FOLLOW_C_RAIL_RISE), .FOLLOW_C_RAIL_FALL(FOLLOW_C_RAIL_FALL), \
    .FOLLOW_C_GROUND_RISE(FOLLOW_C_GROUND_RISE), .FOLLOW_C_GROUND_FALL(FOLLOW_C_GROUND_FALL), \
    .GAIN_RAIL(GAIN_RAIL), .GAIN_GROUND(GAIN_GROUND), \
    .COMPARE_T0_RISE(COMPARE_T0_RISE), .COMPARE_T0_FALL(COMPARE_T0_FALL), \
    .COMPARE_Q_RISE(COMPARE_Q_RISE), .COMPARE_Q_FALL(COMPARE_Q_FALL), \
    .COMPARE_I(COMPARE_I), .COMPARE_N(COMPARE_N), \
    .LOGIC_DELAY(LOGIC_DELAY), .TEMPERATURE(TEMPERATURE)

`endif
