// Sense latch model testbench
`timescale 1ns/1ps

module tb;
    parameter real RESOLVE_NS = 0.0;

    // Decision bench: CLK rises 40.5 ns into each 100 ns window and falls at its end
    localparam real EDGE_NS = 40.5;
    localparam real WINDOW_NS = 100.0;
    // Power bench: 1 MHz, rising at 500.5 ns and falling at 1000.5 ns of each period
    localparam real PERIOD_NS = 1000.0;
    localparam real HIGH_NS = 500.0;

    reg clock = 1'b0;
    reg left_level = 1'b1;
    reg right_level = 1'b1;
    wire LEFT = left_level;
    wire RIGHT = right_level;
    wire Q;
    wire QB;
`ifdef USE_POWER_PINS
    reg vdd_level = 1'b1;
    reg vss_level = 1'b0;
    wire VDD = vdd_level;
    wire VSS = vss_level;
`endif

    integer errors = 0;
    realtime changed_at = 0.0;

    sense_latch dut (
        .CLK(clock),
        .LEFT(LEFT),
        .RIGHT(RIGHT),
        .Q(Q),
        .QB(QB)
`ifdef USE_POWER_PINS
      , .VDD(VDD)
      , .VSS(VSS)
`endif
    );

    always @(Q or QB) changed_at = $realtime;

    task automatic fail(input string message);
        errors = errors + 1;
        $display("error at %0.3f ns: %s", $realtime, message);
    endtask

    task automatic wait_until(input realtime at);
        if (at > $realtime)
            #(at - $realtime);
    endtask

    task automatic expect_outputs(input logic [1:0] expected, input string what);
        if ({Q, QB} !== expected)
            fail($sformatf("%s: Q = %b and QB = %b, expected %b and %b", what, Q, QB, expected[1], expected[0]));
    endtask

    task automatic expect_change(input realtime at, input string what);
        if (changed_at < at - 0.0005 || changed_at > at + 0.0005)
            fail($sformatf("%s: Q and QB last changed at %0.3f ns, expected %0.3f ns", what, changed_at, at));
    endtask

    task automatic expect_no_change(input realtime since, input string what);
        if (changed_at > since)
            fail($sformatf("%s: Q and QB changed at %0.3f ns, expected no change after %0.3f ns",
                           what, changed_at, since));
    endtask

    // One evaluation: branches set in precharge and changed while CLK is high
    task automatic evaluate(input realtime rise_at, input realtime fall_at, input logic left, input logic right,
                            input logic [1:0] expected, input string what);
        realtime decided_at;
        realtime settled_at;
        decided_at = rise_at + RESOLVE_NS;
        settled_at = expected === 2'bxx ? rise_at : decided_at;

        wait_until(rise_at - 30.0);
        left_level = left;
        right_level = right;
        wait_until(rise_at - 0.5);
        expect_outputs(2'b00, {what, ", precharge"});
        wait_until(rise_at);
        clock = 1'b1;

        wait_until(rise_at + RESOLVE_NS / 2);
        left_level = right;
        right_level = left;
        wait_until(decided_at - 0.1);
        expect_outputs(2'bxx, {what, ", before the decision"});
        wait_until(decided_at + 0.01);
        expect_outputs(expected, {what, ", decision"});
        expect_change(settled_at, {what, ", decision"});

        wait_until(decided_at + 1.0);
        left_level = 1'b1;
        right_level = 1'b1;
        wait_until(decided_at + 2.0);
        left_level = right;
        right_level = left;
        wait_until(fall_at - 1.5);
        expect_outputs(expected, {what, ", held"});
        expect_change(settled_at, {what, ", held"});

        wait_until(fall_at);
        clock = 1'b0;
        wait_until(fall_at + 0.01);
        expect_outputs(2'b00, {what, ", after the falling edge"});
    endtask

    realtime start;
    realtime rise_at;
    realtime fall_at;
    integer index;

    initial begin
        if (RESOLVE_NS < 0.2 || RESOLVE_NS > 50.0)
            fail($sformatf("RESOLVE_NS = %0.3f ns is outside 0.2 to 50 ns; set it with -P tb.RESOLVE_NS", RESOLVE_NS));

        // Decision bench at +8 %, -8 %, +2 % and -2 %
        evaluate(EDGE_NS, WINDOW_NS, 1'b0, 1'b1, 2'b10, "dI = +8 %");
        evaluate(WINDOW_NS + EDGE_NS, 2 * WINDOW_NS, 1'b1, 1'b0, 2'b01, "dI = -8 %");
        evaluate(2 * WINDOW_NS + EDGE_NS, 3 * WINDOW_NS, 1'b0, 1'b1, 2'b10, "dI = +2 %");
        evaluate(3 * WINDOW_NS + EDGE_NS, 4 * WINDOW_NS, 1'b1, 1'b0, 2'b01, "dI = -2 %");

        // Power bench, with the larger current changing sides every cycle
        start = 4 * WINDOW_NS;
        for (index = 0; index < 5; index = index + 1) begin
            rise_at = start + index * PERIOD_NS + HIGH_NS + 0.5;
            evaluate(rise_at, rise_at + HIGH_NS, index % 2, !(index % 2), index % 2 ? 2'b01 : 2'b10,
                     $sformatf("1 MHz cycle %0d", index + 1));
        end

        // Equal, unknown and floating branches give no decision
        start = start + 5 * PERIOD_NS;
        evaluate(start + EDGE_NS, start + WINDOW_NS, 1'b1, 1'b1, 2'bxx, "both branches high");
        evaluate(start + WINDOW_NS + EDGE_NS, start + 2 * WINDOW_NS, 1'b0, 1'b0, 2'bxx, "both branches low");
        evaluate(start + 2 * WINDOW_NS + EDGE_NS, start + 3 * WINDOW_NS, 1'bx, 1'b1, 2'bxx, "LEFT unknown");
        evaluate(start + 3 * WINDOW_NS + EDGE_NS, start + 4 * WINDOW_NS, 1'b0, 1'bz, 2'bxx, "RIGHT floating");

        // A clock pulse shorter than the resolve time cancels its decision, whether CLK stays low or rises again
        start = start + 4 * WINDOW_NS;
        rise_at = start + EDGE_NS;
        fall_at = rise_at + RESOLVE_NS / 2;
        left_level = 1'b0;
        right_level = 1'b1;
        wait_until(rise_at);
        clock = 1'b1;
        wait_until(fall_at);
        clock = 1'b0;
        wait_until(rise_at + RESOLVE_NS + 0.01);
        expect_outputs(2'b00, "short pulse, CLK low");
        expect_no_change(fall_at, "short pulse, CLK low");

        start = start + WINDOW_NS;
        rise_at = start + EDGE_NS;
        fall_at = rise_at + RESOLVE_NS / 2;
        left_level = 1'b0;
        right_level = 1'b1;
        wait_until(rise_at);
        clock = 1'b1;
        wait_until(fall_at);
        clock = 1'b0;
        wait_until(fall_at + 0.5);
        left_level = 1'b1;
        right_level = 1'b0;
        wait_until(fall_at + 1.0);
        clock = 1'b1;
        wait_until(rise_at + RESOLVE_NS + 0.01);
        expect_outputs(2'bxx, "short pulse, CLK high again");
        expect_no_change(fall_at + 1.0, "short pulse, CLK high again");
        wait_until(fall_at + 1.0 + RESOLVE_NS + 0.01);
        expect_outputs(2'b01, "after the short pulse");
        expect_change(fall_at + 1.0 + RESOLVE_NS, "after the short pulse");
        fall_at = fall_at + 1.0 + RESOLVE_NS + 5.0;
        wait_until(fall_at);
        clock = 1'b0;
        wait_until(fall_at + 0.01);
        expect_outputs(2'b00, "after the short pulse, after the falling edge");

`ifdef USE_POWER_PINS
        // Supplies off or swapped give unknown outputs
        start = $realtime;
        rise_at = start + EDGE_NS;
        wait_until(rise_at - 30.0);
        left_level = 1'b0;
        right_level = 1'b1;
        wait_until(rise_at);
        clock = 1'b1;
        wait_until(rise_at + RESOLVE_NS + 1.0);
        expect_outputs(2'b10, "supplies on");
        vdd_level = 1'b0;
        #0.01 expect_outputs(2'bxx, "VDD low");
        vdd_level = 1'bz;
        #0.01 expect_outputs(2'bxx, "VDD floating");
        vdd_level = 1'b1;
        vss_level = 1'b1;
        #0.01 expect_outputs(2'bxx, "VSS high");
        vss_level = 1'b0;
        #0.01 expect_outputs(2'b10, "supplies back on");
        #1 clock = 1'b0;
`endif

        if (errors == 0)
            $display("PASS");
        else
            $display("FAIL: %0d errors", errors);
        $finish;
    end
endmodule
