// Reference Gray counter
`timescale 1ns / 1ps

module gray_counter #(
    parameter int WIDTH = 14
) (
    input  logic             ref_clk,
    input  logic             reset_n,
    output logic [WIDTH-1:0] gray
);

    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] next;

    assign next = count + 1'b1;

    // register the Gray code so that only one bit moves at a time
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            count <= '0;
            gray  <= '0;
        end else begin
            count <= next;
            gray  <= next ^ (next >> 1);
        end
    end

endmodule
