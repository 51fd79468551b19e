// on12_mux2_1: written by verilog/write_verilog.py from cells/on12_mux2_1/card.toml and build/lib/on12_tt_025C_0v50.lib
`timescale 1ns / 1ps
`default_nettype none

module on12_mux2_1 (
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
        (A0 => X) = (482.278, 371.332);
        (A1 => X) = (484.556, 369.196);
        (S => X) = (593.980, 535.803);
    endspecify
endmodule

`default_nettype wire
