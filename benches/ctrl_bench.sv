`timescale 1ns / 1ps

module ctrl_bench;

    localparam real WIDE_PERIOD = 1562.5;
    localparam real NARROW_PERIOD = 6250.0;
    localparam int STARTUP_EDGES = 128;
    localparam int CHANGE_EDGES = 64;
    localparam int RELEASE_EDGES = 2;
    localparam int SYNC_EDGES = 2;
    localparam int HOLD_EDGES = 320;
    localparam real VIN = 0.4;
    localparam real SETTLED_TOLERANCE = 0.02;
    localparam real GAIN_TOLERANCE = 0.03;

    // outputs are read this long after an edge, which also covers a gate netlist's delays
    localparam real READ_DELAY = 20.0;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic range_request = 1'b0;
    logic range;
    logic ready;
    logic fast = 1'b0;
    real vin = VIN;
    real vout;

    int checks = 0;
    int failures = 0;

    ctrl dut (
        .clk(clk),
        .rst_n(rst_n),
        .range_request(range_request),
        .range(range),
        .ready(ready)
    );

    ladder_model model (
        .clk(clk),
        .rst_n(rst_n),
        .range(range),
        .vin(vin),
        .vout(vout)
    );

    // clock, switched by the user around RANGE
    always #((fast ? WIDE_PERIOD : NARROW_PERIOD) / 2.0) clk = ~clk;

    // reference, in rising edges counted from the release of rst_n
    int edge_number = 0;
    int deadline = STARTUP_EDGES;
    int change_edge = 0;
    int rise_edge = 0;
    logic sampled_request = 1'b0;
    logic expected_range = 1'b0;

    task automatic check(input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            $display("fail at %0t ns, edge %0d: %s", $time, edge_number, what);
        end
    endtask

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            edge_number = 0;
            deadline = STARTUP_EDGES;
            sampled_request = 1'b0;
            expected_range = 1'b0;
        end else begin
            edge_number++;
            if (edge_number > RELEASE_EDGES) begin
                if (sampled_request != expected_range) begin
                    deadline = deadline > edge_number + CHANGE_EDGES ? deadline : edge_number + CHANGE_EDGES;
                    change_edge = edge_number;
                end
                expected_range = sampled_request;
                sampled_request = range_request;
            end
        end

    // every edge against the reference
    always @(posedge clk) begin
        #READ_DELAY;
        check(range === expected_range, $sformatf("range %b, expected %b", range, expected_range));
        check(ready === (rst_n && edge_number >= deadline),
              $sformatf("ready %b, due at edge %0d", ready, deadline));
    end

    always @(negedge rst_n) begin
        #READ_DELAY;
        check(ready === 1'b0, "ready still high after reset");
        check(range === 1'b0, "range still high after reset");
    end

    // model output at the rise of ready, against its value once settled
    real vout_at_ready;
    bit rose = 1'b0;

    always @(posedge ready) begin
        rise_edge = edge_number;
        #READ_DELAY;
        vout_at_ready = vout;
        rose = 1'b1;
    end

    task automatic edges(input int count);
        repeat (count) @(posedge clk);
    endtask

    // a quarter period after an edge, well away from both edges
    task automatic after_edge();
        @(posedge clk);
        #((fast ? WIDE_PERIOD : NARROW_PERIOD) / 4.0);
    endtask

    task automatic hold_and_compare(input string what);
        real error;
        edges(HOLD_EDGES);
        check(rose, {what, ": ready never rose"});
        error = vout_at_ready - vout;
        if (error < 0.0) error = -error;
        $display("%s: model output %.5f V at ready, %.5f V settled", what, vout_at_ready, vout);
        check(error <= SETTLED_TOLERANCE * VIN,
              $sformatf("%s: model output %.4f V at ready, %.4f V settled", what, vout_at_ready, vout));
        check(vout > (1.0 - GAIN_TOLERANCE) * VIN && vout < (1.0 + GAIN_TOLERANCE) * VIN,
              $sformatf("%s: settled model output %.4f V for %.4f V in", what, vout, VIN));
        rose = 1'b0;
    endtask

    task automatic expect_rise(input int edges_after, input int from_edge, input string what);
        int limit;
        limit = edges_after + 8;
        while (!ready && limit > 0) begin
            @(posedge clk);
            #READ_DELAY;
            limit--;
        end
        check(ready === 1'b1 && rise_edge - from_edge == edges_after,
              $sformatf("%s: ready rose %0d edges after edge %0d, expected %0d",
                        what, rise_edge - from_edge, from_edge, edges_after));
    endtask

    task automatic release_reset();
        after_edge();
        rst_n = 1'b1;
    endtask

    // the user slows the clock first, so RANGE falls at the slow clock
    task automatic assert_reset();
        fast = 1'b0;
        after_edge();
        rst_n = 1'b0;
        edges(3);
    endtask

    task automatic request(input logic level);
        int request_edge;
        int limit;
        if (!level) begin
            fast = 1'b0;
            edges(1);
        end
        after_edge();
        range_request = level;
        request_edge = edge_number;
        limit = SYNC_EDGES + 4;
        while (range !== level && limit > 0) begin
            @(posedge clk);
            #READ_DELAY;
            limit--;
        end
        check(range === level && edge_number - request_edge == SYNC_EDGES,
              $sformatf("range followed the request %0d edges later", edge_number - request_edge));
        if (level) fast = 1'b1;
    endtask

    // the request is set just after edge number - 2, so range moves on edge number
    task automatic request_at(input int number, input logic level);
        while (edge_number < number - SYNC_EDGES) begin
            @(posedge clk);
            #READ_DELAY;
        end
        range_request = level;
        wait (range === level);
        if (level) fast = 1'b1;
        check(change_edge == number, $sformatf("range moved on edge %0d, aimed at %0d", change_edge, number));
    endtask

    initial begin
        $display("ctrl_bench: rtl/ctrl.sv with model/ladder_model.sv, %0.1f V DC in", VIN);

        // start-up, request low
        edges(3);
        release_reset();
        expect_rise(STARTUP_EDGES, 0, "start-up, request low");
        hold_and_compare("start-up, request low");

        // changes both ways with ready high
        request(1'b1);
        expect_rise(CHANGE_EDGES, change_edge, "change to wide");
        hold_and_compare("change to wide");
        request(1'b0);
        expect_rise(CHANGE_EDGES, change_edge, "change to narrow");
        hold_and_compare("change to narrow");

        // start-up with the request high, the synchronised range changing at once
        assert_reset();
        range_request = 1'b1;
        release_reset();
        wait (range === 1'b1);
        fast = 1'b1;
        expect_rise(STARTUP_EDGES, 0, "start-up, request high");
        hold_and_compare("start-up, request high");

        // changes during the start-up count, early and late
        assert_reset();
        range_request = 1'b0;
        release_reset();
        edges(30);
        request(1'b1);
        expect_rise(STARTUP_EDGES, 0, "change at edge 30 of the start-up count");
        assert_reset();
        range_request = 1'b0;
        release_reset();
        edges(90);
        request(1'b1);
        check(change_edge + CHANGE_EDGES > STARTUP_EDGES, "late change came too early to test");
        expect_rise(CHANGE_EDGES, change_edge, "change at edge 90 of the start-up count");
        hold_and_compare("change late in the start-up count");
        request(1'b0);
        expect_rise(CHANGE_EDGES, change_edge, "change back to narrow");

        // request pulses shorter than a clock, narrow clock
        after_edge();
        range_request = 1'b1;
        #(NARROW_PERIOD / 2.0);
        range_request = 1'b0;
        edges(CHANGE_EDGES + 4);
        #READ_DELAY;
        check(range === 1'b0 && ready === 1'b1, "pulse between two edges reached range");
        @(posedge clk);
        #(NARROW_PERIOD * 0.75);
        range_request = 1'b1;
        #(NARROW_PERIOD / 2.0);
        range_request = 1'b0;
        edges(SYNC_EDGES - 1);
        #READ_DELAY;
        check(range === 1'b1 && ready === 1'b0, "pulse across an edge left range unchanged");
        @(posedge clk);
        #READ_DELAY;
        check(range === 1'b0, "range held the pulse for more than one clock");
        expect_rise(CHANGE_EDGES, change_edge, "pulse across an edge");

        // the same, a low pulse at the wide clock
        request(1'b1);
        expect_rise(CHANGE_EDGES, change_edge, "change to wide before the low pulse");
        @(posedge clk);
        #(WIDE_PERIOD * 0.75);
        range_request = 1'b0;
        #(WIDE_PERIOD / 2.0);
        range_request = 1'b1;
        edges(SYNC_EDGES);
        #READ_DELAY;
        check(range === 1'b1 && ready === 1'b0, "low pulse across an edge left ready high");
        expect_rise(CHANGE_EDGES, change_edge, "low pulse across an edge");

        // a second change during the 64-edge count
        request(1'b0);
        edges(30);
        request(1'b1);
        expect_rise(CHANGE_EDGES, change_edge, "second change during the count");
        hold_and_compare("second change during the count");

        // reset in the middle of a change count, then of the start-up count
        request(1'b0);
        request(1'b1);
        edges(20);
        assert_reset();
        range_request = 1'b0;
        release_reset();
        edges(60);
        assert_reset();
        release_reset();
        expect_rise(STARTUP_EDGES, 0, "reset during the start-up count");
        hold_and_compare("reset during the start-up count");

        // reset held and released at the wide clock with the request high
        request(1'b1);
        expect_rise(CHANGE_EDGES, change_edge, "change to wide before a wide-clock reset");
        after_edge();
        rst_n = 1'b0;
        edges(8);
        #READ_DELAY;
        check(range === 1'b0 && ready === 1'b0, "range or ready high in reset at the wide clock");
        release_reset();
        wait (range === 1'b1);
        check(edge_number == RELEASE_EDGES + SYNC_EDGES,
              $sformatf("range rose on edge %0d after a wide-clock reset", edge_number));
        expect_rise(STARTUP_EDGES, 0, "reset released at the wide clock, request high");
        hold_and_compare("reset released at the wide clock");

        // a change on each of the last edges of the start-up count
        for (int number = STARTUP_EDGES - 2; number <= STARTUP_EDGES + 1; number++) begin
            assert_reset();
            range_request = 1'b0;
            release_reset();
            request_at(number, 1'b1);
            expect_rise(CHANGE_EDGES, number, $sformatf("change at edge %0d of the start-up count", number));
        end
        hold_and_compare("change at the end of the start-up count");

        // two changes closer than 30 edges, then back to back
        request(1'b0);
        edges(10);
        request(1'b1);
        check(edge_number - change_edge < 30, "second change came too late to test");
        expect_rise(CHANGE_EDGES, change_edge, "two changes 13 edges apart");
        request(1'b0);
        request(1'b1);
        expect_rise(CHANGE_EDGES, change_edge, "two changes 3 edges apart");
        hold_and_compare("two close changes");

        edges(4);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // bound on the whole run, in simulated time
    initial begin
        #50_000_000;
        $fatal(1, "ctrl_bench did not finish within 50 ms of simulated time");
    end

endmodule
