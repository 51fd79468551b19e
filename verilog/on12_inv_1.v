// on12_inv_1: written by verilog/write_verilog.py from cells/on12_inv_1/card.toml and build/lib/on12_tt_025C_0v50.lib
`timescale 1ns / 1ps
`default_nettype none

module on12_inv_1 (
`ifdef USE_POWER_PINS
    inout wire VPWR,
    inout wire VGND,
`endif
    input wire A,
    output wire Y
);
    assign Y = ~A;

    specify
        (A => Y) = (257.746, 139.532);
    endspecify
endmodule

`default_nettype wire
