// Reference count and stall detector
`timescale 1ns / 1ps

module reference_monitor #(
    parameter int WIDTH = 14,
    parameter int GRACE = 4
) (
    input  logic             clk,
    input  logic             reset_n,
    input  logic             watch,
    input  logic [WIDTH-1:0] gray,
    output logic [WIDTH-1:0] count,
    output logic             advanced,
    output logic             stalled
);

    logic [WIDTH-1:0] previous;
    logic [2:0]       grace;
    logic             idle;

    // decode the synchronised Gray count
    for (genvar i = 0; i < WIDTH; i++) begin : decode
        assign count[i] = ^gray[WIDTH-1:i];
    end

    assign advanced = count != previous;

    // A second cycle without an advance is a lost reference. The first cycles after reset or
    // standby are not judged, because the reference side leaves its own reset later.
    assign stalled = watch && grace == 3'd0 && idle && !advanced;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            previous <= '0;
            grace    <= 3'(GRACE);
            idle     <= 1'b0;
        end else begin
            previous <= count;
            idle     <= watch && grace == 3'd0 && !advanced;
            if (!watch) grace <= 3'(GRACE);
            else if (grace != 3'd0) grace <= grace - 3'd1;
        end
    end

endmodule
