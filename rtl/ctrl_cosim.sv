module ctrl_cosim (
    input  logic [2:0] pins,
    output logic [1:0] outputs
);

    // vlnggen orders ports by its own rule, so the co-simulation sees one vector each way:
    // pins = {range_request, rst_n, clk} and outputs = {range, ready}
    ctrl logic_core (
        .clk(pins[0]),
        .rst_n(pins[1]),
        .range_request(pins[2]),
        .range(outputs[1]),
        .ready(outputs[0])
    );

endmodule
