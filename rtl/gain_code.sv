// Pump gain code from the ring's count step
`timescale 1ns / 1ps

module gain_code (
    input  logic signed [15:0] delta,
    input  logic        [14:0] target,
    output logic        [2:0]  code,
    output logic               fail
);

    // code boundaries in 64ths of the unit pump current
    localparam logic [48:0] BOUNDARY = {7'd109, 7'd92, 7'd77, 7'd65, 7'd54, 7'd46, 7'd38};

    logic [14:0] magnitude;

    assign fail      = delta <= 16'sd0;
    assign magnitude = delta[14:0];

    // count the boundaries whose product with the step stays below the target
    always_comb begin
        code = 3'd0;
        if (fail) begin
            code = 3'd3;
        end else begin
            for (int k = 0; k < 7; k++) begin
                if (22'(magnitude) * 22'(BOUNDARY[7*k +: 7]) < 22'(target)) code = code + 3'd1;
            end
        end
    end

endmodule
