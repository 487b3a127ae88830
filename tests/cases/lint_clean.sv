// Registered hold
module lint_clean (
    input  logic       clk,
    input  logic       enable,
    input  logic [3:0] data,
    output logic [3:0] held
);

    always_ff @(posedge clk) begin
        if (enable) held <= data;
    end

endmodule
