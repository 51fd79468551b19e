// on12_gdimux2_1: written by verilog/write_verilog.py from cells/on12_gdimux2_1/card.toml and build/lib/on12_tt_025C_0v50.lib
`timescale 1ns / 1ps
`default_nettype none

module on12_gdimux2_1 (
`ifdef USE_POWER_PINS
    inout wire VPWR,
    inout wire VGND,
`endif
    input wire A0,
    input wire A1,
    input wire S,
    output wire X
);
    assign X = (A0&~S)|(A1&S);

    specify
        (A0 => X) = (697.205, 4058.830);
        (A1 => X) = (5860.600, 3597.860);
        (S => X) = (6295.990, 4228.770);
    endspecify
endmodule

`default_nettype wire
