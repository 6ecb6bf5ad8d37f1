{{ generated }}
// A testbench tells the model which branch carries the larger current by driving that branch's node low and the
// other node high at the rising clock edge. LEFT low and RIGHT high stand for I(left) > I(right), so Q rises.
`timescale 1ns/1ps

module sense_latch #(
    // Signed-off worst resolve time
    parameter real RESOLVE_NS = {{ resolve_ns }}
) (
    input  wire CLK,
    inout  wire LEFT,
    inout  wire RIGHT,
    output wire Q,
    output wire QB
`ifdef USE_POWER_PINS
  , inout  wire VDD
  , inout  wire VSS
`endif
);

`ifdef USE_POWER_PINS
    wire powered = VDD === 1'b1 && VSS === 1'b0;
`else
    wire powered = 1'b1;
`endif

    reg q_state = 1'b0;
    reg qb_state = 1'b0;
    reg [1:0] decision;

    // Precharge and cancel a pending decision whenever CLK leaves high
    always @(CLK) begin
        if (CLK !== 1'b1) begin
            disable resolve;
            {q_state, qb_state} = CLK === 1'b0 ? 2'b00 : 2'bxx;
        end
    end

    // Sample at the rising edge and resolve RESOLVE_NS later. Both outputs can rise together before the latch
    // regenerates, so they are unknown until then.
    always @(posedge CLK) begin : resolve
        if (CLK === 1'b1) begin
            {q_state, qb_state} = 2'bxx;
            if (LEFT === 1'b0 && RIGHT === 1'b1)
                decision = 2'b10;
            else if (LEFT === 1'b1 && RIGHT === 1'b0)
                decision = 2'b01;
            else
                decision = 2'bxx;
            #(RESOLVE_NS) {q_state, qb_state} = decision;
        end
    end

    assign Q = powered ? q_state : 1'bx;
    assign QB = powered ? qb_state : 1'bx;

endmodule
