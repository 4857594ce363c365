`timescale 1ns / 1ps

module ctrl_reset;

    localparam real PERIOD = 6250.0;
    localparam int RESET_EDGES = 4;
    localparam int RUN_EDGES = 200;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic range_request = 1'bx;
    wire range;
    wire ready;

    int unknown = 0;
    int samples = 0;
    string netlist = "rtl";

    ctrl dut (
        .clk(clk),
        .rst_n(rst_n),
        .range_request(range_request),
        .range(range),
        .ready(ready)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // every output bit, well after the edge so that gate delays have passed
    task automatic sample(input string when);
        logic [1:0] outputs;
        outputs = {range, ready};
        samples++;
        foreach (outputs[bit_index])
            if ($isunknown(outputs[bit_index])) begin
                unknown++;
                $display("unknown at %0t ns (%s): %s = %b", $time, when, bit_index ? "range" : "ready",
                         outputs[bit_index]);
            end
    endtask

    task automatic sample_edges(input int count, input string when);
        repeat (count) begin
            @(posedge clk);
            #(PERIOD / 4.0);
            sample(when);
        end
    endtask

    initial begin
        void'($value$plusargs("netlist=%s", netlist));

        // supply ramp: reset and request unknown
        repeat (2) @(posedge clk);
        #(PERIOD / 4.0);
        rst_n = 1'b0;
        #100;
        sample("reset asserted, no edge yet");
        sample_edges(RESET_EDGES, "in reset, request unknown");

        range_request = 1'b0;
        #(PERIOD / 4.0);
        rst_n = 1'b1;
        sample_edges(RUN_EDGES, "after release, request low");
        range_request = 1'b1;
        sample_edges(RUN_EDGES, "after release, request high");

        $display("ctrl_reset: %s netlist, %0d samples of 2 output bits", netlist, samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
