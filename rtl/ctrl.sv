module ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic range_request,
    output logic range,
    output logic ready
);

    // ready rises on the STARTUP_CYCLES-th rising edge of clk after rst_n rises (the first
    // edge that samples rst_n high is number one), and on the CHANGE_CYCLES-th rising edge
    // after the edge that changes range
    localparam int STARTUP_CYCLES = 128;
    localparam int CHANGE_CYCLES = 64;
    localparam int RELEASE_EDGES = 2;
    localparam int WIDTH = $clog2(STARTUP_CYCLES);

    logic [RELEASE_EDGES-1:0] release_sync;
    logic reset_n;
    logic request_sync;
    logic [WIDTH-1:0] remaining;
    logic [WIDTH-1:0] left;

    // reset synchroniser
    // rst_n follows the supply ramp and is released at any phase of clk. Its assertion acts at
    // once, and its release passes two flip-flops, so that every register leaves reset on the
    // same edge and none sees the release inside its recovery or removal window. The first
    // stage samples rst_n itself instead of a constant one to avoid a tie cell.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) release_sync <= '0;
        else release_sync <= {release_sync[RELEASE_EDGES-2:0], rst_n};

    assign reset_n = release_sync[RELEASE_EDGES-1];

    // range synchroniser
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) {range, request_sync} <= 2'b00;
        else {range, request_sync} <= {request_sync, range_request};

    // ready count
    // remaining holds the edges still to come before ready rises. A range change keeps the
    // larger of that and CHANGE_CYCLES, so a change during the start-up count never shortens it.
    assign left = remaining - WIDTH'(remaining != 0);

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            remaining <= WIDTH'(STARTUP_CYCLES - RELEASE_EDGES);
            ready <= 1'b0;
        end else if (request_sync != range) begin
            remaining <= left > WIDTH'(CHANGE_CYCLES) ? left : WIDTH'(CHANGE_CYCLES);
            ready <= 1'b0;
        end else begin
            remaining <= left;
            ready <= left == 0;
        end

endmodule
