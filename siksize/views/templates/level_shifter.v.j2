{{ generated }}
`timescale 1ns/1ps

module level_shifter #(
    // Signed-off worst delays
    parameter real RISE_NS = {{ rise_ns }},
    parameter real FALL_NS = {{ fall_ns }}
) (
    input  wire A,
    output wire Y
`ifdef USE_POWER_PINS
  , inout  wire VDD
  , inout  wire VDDIO
  , inout  wire VSS
`endif
);

`ifdef USE_POWER_PINS
    wire powered = VDD === 1'b1 && VDDIO === 1'b1 && VSS === 1'b0;
`else
    wire powered = 1'b1;
`endif

    wire level = A === 1'b1 ? 1'b1 : A === 1'b0 ? 1'b0 : 1'bx;

    assign #(RISE_NS, FALL_NS) Y = powered ? level : 1'bx;

endmodule
