// Level shifter model testbench
`timescale 1ns/1ps

module tb;
    parameter real RISE_NS = 0.0;
    parameter real FALL_NS = 0.0;

    // Delay bench: A crosses at 50.5 ns rising and 150.5 ns falling in each 200 ns period
    localparam real PERIOD_NS = 200.0;
    localparam real RISE_AT_NS = 50.5;
    localparam real FALL_AT_NS = 150.5;
    localparam real HALF_NS = 100.0;
    localparam real TOLERANCE_NS = 0.001;

    reg a_level = 1'b0;
    wire A = a_level;
    wire Y;
`ifdef USE_POWER_PINS
    reg vdd_level = 1'b1;
    reg vddio_level = 1'b1;
    reg vss_level = 1'b0;
    wire VDD = vdd_level;
    wire VDDIO = vddio_level;
    wire VSS = vss_level;
`endif

    integer errors = 0;
    integer changes = 0;
    realtime changed_at = 0.0;

    level_shifter dut (
        .A(A),
        .Y(Y)
`ifdef USE_POWER_PINS
      , .VDD(VDD)
      , .VDDIO(VDDIO)
      , .VSS(VSS)
`endif
    );

    always @(Y) begin
        changes = changes + 1;
        changed_at = $realtime;
    end

    task automatic fail(input string message);
        errors = errors + 1;
        $display("error at %0.3f ns: %s", $realtime, message);
    endtask

    task automatic wait_until(input realtime at);
        if (at > $realtime)
            #(at - $realtime);
    endtask

    task automatic expect_y(input logic expected, input string what);
        if (Y !== expected)
            fail($sformatf("%s: Y = %b, expected %b", what, Y, expected));
    endtask

    // One edge of A and the half period after it
    task automatic input_edge(input realtime edge_at, input logic level, input realtime delay, input string what);
        realtime arrival;
        arrival = edge_at + delay;

        wait_until(edge_at);
        expect_y(!level, {what, ", before the input edge"});
        a_level = level;
        changes = 0;

        wait_until(arrival - TOLERANCE_NS);
        expect_y(!level, {what, ", 1 ps before the expected delay"});
        wait_until(arrival + TOLERANCE_NS);
        expect_y(level, {what, ", 1 ps after the expected delay"});
        if (changed_at < arrival - TOLERANCE_NS || changed_at > arrival + TOLERANCE_NS)
            fail($sformatf("%s: Y changed at %0.3f ns, expected %0.3f ns", what, changed_at, arrival));

        wait_until(edge_at + HALF_NS);
        expect_y(level, {what, ", end of the half period"});
        if (changes != 1)
            fail($sformatf("%s: Y changed %0d times in the half period, expected once", what, changes));
    endtask

    realtime start;
    realtime settle;
    integer period;

    initial begin
        if (RISE_NS < 0.01 || RISE_NS > 90.0 || FALL_NS < 0.01 || FALL_NS > 90.0)
            fail($sformatf("RISE_NS = %0.3f ns or FALL_NS = %0.3f ns lies outside 0.01 to 90 ns", RISE_NS, FALL_NS));
        settle = (RISE_NS > FALL_NS ? RISE_NS : FALL_NS) + 0.01;

        // Delay bench, two periods
        for (period = 0; period < 2; period = period + 1) begin
            start = period * PERIOD_NS;
            input_edge(start + RISE_AT_NS, 1'b1, RISE_NS, $sformatf("rising edge %0d", period + 1));
            input_edge(start + FALL_AT_NS, 1'b0, FALL_NS, $sformatf("falling edge %0d", period + 1));
        end

        // Unknown and floating inputs
        start = $realtime;
        a_level = 1'bx;
        wait_until(start + settle);
        expect_y(1'bx, "A unknown");
        a_level = 1'b1;
        wait_until(start + 2 * settle);
        expect_y(1'b1, "A high after unknown");
        a_level = 1'bz;
        wait_until(start + 3 * settle);
        expect_y(1'bx, "A floating");
        a_level = 1'b1;
        wait_until(start + 4 * settle);
        expect_y(1'b1, "A high after floating");

`ifdef USE_POWER_PINS
        // Supplies off or swapped give an unknown output
        vddio_level = 1'b0;
        wait_until(start + 5 * settle);
        expect_y(1'bx, "VDDIO low");
        vddio_level = 1'b1;
        vdd_level = 1'b0;
        wait_until(start + 6 * settle);
        expect_y(1'bx, "VDD low");
        vdd_level = 1'bz;
        wait_until(start + 7 * settle);
        expect_y(1'bx, "VDD floating");
        vdd_level = 1'b1;
        vss_level = 1'b1;
        wait_until(start + 8 * settle);
        expect_y(1'bx, "VSS high");
        vss_level = 1'b0;
        wait_until(start + 9 * settle);
        expect_y(1'b1, "supplies back on");
`endif

        if (errors == 0)
            $display("PASS");
        else
            $display("FAIL: %0d errors", errors);
        $finish;
    end
endmodule
