// ------------------------------------------------------------------
// nowsem_top_model.sv  --  four head models and the lockout
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module nowsem_top_model #(
`include "nowsem_head_parameters.svh"
    parameter real LOCKOUT_DELAY        = 0.0     // s, NOR4 and inverter
) (
    input  real        rail0, rail1, rail2, rail3,
    input  real        lgnd0, lgnd1, lgnd2, lgnd3,
    input  real        vrefh0, vrefh1, vrefh2, vrefh3,
    input  real        vrefl0, vrefl1, vrefl2, vrefl3,
    input  logic [3:0] en,
    input  logic [3:0] sel,
    input  logic [3:0] pol,
    input  logic       clr,
    output logic [3:0] flag,
    output logic       any
);

    logic lockn;

    // ------------------------------------------------------------------
    // Heads
    // ------------------------------------------------------------------
    nowsem_head_model #(`NOWSEM_HEAD_OVERRIDES) head0 (
        .rail(rail0), .lgnd(lgnd0), .vrefh(vrefh0), .vrefl(vrefl0),
        .en(en[0]), .sel(sel[0]), .pol(pol[0]), .clr(clr), .lockn(lockn), .flag(flag[0])
    );

    nowsem_head_model #(`NOWSEM_HEAD_OVERRIDES) head1 (
        .rail(rail1), .lgnd(lgnd1), .vrefh(vrefh1), .vrefl(vrefl1),
        .en(en[1]), .sel(sel[1]), .pol(pol[1]), .clr(clr), .lockn(lockn), .flag(flag[1])
    );

    nowsem_head_model #(`NOWSEM_HEAD_OVERRIDES) head2 (
        .rail(rail2), .lgnd(lgnd2), .vrefh(vrefh2), .vrefl(vrefl2),
        .en(en[2]), .sel(sel[2]), .pol(pol[2]), .clr(clr), .lockn(lockn), .flag(flag[2])
    );

    nowsem_head_model #(`NOWSEM_HEAD_OVERRIDES) head3 (
        .rail(rail3), .lgnd(lgnd3), .vrefh(vrefh3), .vrefl(vrefl3),
        .en(en[3]), .sel(sel[3]), .pol(pol[3]), .clr(clr), .lockn(lockn), .flag(flag[3])
    );

    // ------------------------------------------------------------------
    // Lockout
    // ------------------------------------------------------------------
    always @(flag)
        lockn <= #(LOCKOUT_DELAY * 1.0e9) ~|flag;

    assign any = ~lockn;

endmodule
