// Hold register written as a latch
module lint_latch (
    input  logic       enable,
    input  logic [3:0] data,
    output logic [3:0] held
);

    always_comb begin
        if (enable) held = data;
    end

endmodule
