// Reset synchroniser
`timescale 1ns / 1ps

module reset_sync (
    input  logic clk,
    input  logic en,
    output logic reset_n
);

    logic stage;

    // assert at once on en low, release on the clock
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            stage   <= 1'b0;
            reset_n <= 1'b0;
        end else begin
            stage   <= 1'b1;
            reset_n <= stage;
        end
    end

endmodule
