// Flag driven from two places
module lint_multidriven (
    input  logic clk,
    input  logic set,
    input  logic clear,
    output logic flag
);

    always_ff @(posedge clk) begin
        if (set) flag <= 1'b1;
    end

    always_ff @(posedge clk) begin
        if (clear) flag <= 1'b0;
    end

endmodule
