// clk80 count over reference cycles
`timescale 1ns / 1ps

module rate_counter #(
    parameter int WIDTH = 14
) (
    input  logic             clk,
    input  logic             reset_n,
    input  logic             start,
    input  logic             abort,
    input  logic [3:0]       settle_log2,
    input  logic [3:0]       window_log2,
    input  logic [WIDTH-1:0] reference,
    input  logic             advanced,
    output logic             done,
    output logic [15:0]      count
);

    typedef enum logic [1:0] {
        IDLE,
        ALIGN,
        SETTLE,
        COUNT
    } phase_t;

    phase_t           phase;
    logic [WIDTH-1:0] origin;
    logic [WIDTH-1:0] elapsed;
    logic [WIDTH-1:0] settle_cycles;
    logic [WIDTH-1:0] window_cycles;

    // windows of 2^n reference cycles, at most 4096
    assign settle_cycles = settle_log2 > 4'd12 ? WIDTH'(4096) : WIDTH'(1) << settle_log2;
    assign window_cycles = window_log2 > 4'd12 ? WIDTH'(4096) : WIDTH'(1) << window_log2;
    assign elapsed       = reference - origin;

    // Each phase begins on a cycle in which the reference count advanced, so the count is not
    // offset by the phase of the reference within a clk80 cycle.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase  <= IDLE;
            origin <= '0;
            done   <= 1'b0;
            count  <= '0;
        end else begin
            done <= 1'b0;
            if (abort) begin
                phase <= IDLE;
            end else if (start) begin
                phase <= ALIGN;
                count <= '0;
            end else begin
                case (phase)
                    ALIGN:
                        if (advanced) begin
                            origin <= reference;
                            phase  <= SETTLE;
                        end
                    SETTLE:
                        if (elapsed >= settle_cycles) begin
                            origin <= reference;
                            count  <= '0;
                            phase  <= COUNT;
                        end
                    COUNT: begin
                        if (count != 16'hffff) count <= count + 16'd1;
                        if (elapsed >= window_cycles) begin
                            done  <= 1'b1;
                            phase <= IDLE;
                        end
                    end
                    default: ;
                endcase
            end
        end
    end

endmodule
