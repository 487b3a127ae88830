// Register block
`timescale 1ns / 1ps

module registers #(
    parameter logic [5:0]  RESET_CONTROL      = 6'b011111,
    parameter logic [3:0]  RESET_BAND         = 4'd1,
    parameter logic [9:0]  RESET_FINE         = 10'd512,
    parameter logic [4:0]  RESET_TRIM         = 5'd0,
    parameter logic [2:0]  RESET_GAIN         = 3'd3,
    parameter logic [7:0]  RESET_LOCK_COUNT   = 8'd32,
    parameter logic [3:0]  RESET_RELOCK_COUNT = 4'd8,
    parameter logic [3:0]  RESET_WINDOW_LOG2  = 4'd8,
    parameter logic [14:0] RESET_GAIN_TARGET  = 15'd6500
) (
    input  logic        clk,
    input  logic        reset_n,

    // request port, already synchronised
    input  logic        request,
    input  logic [3:0]  address,
    input  logic [7:0]  write_data,
    output logic        acknowledge,
    output logic [7:0]  read_data,

    // live values
    input  logic [3:0]  band,
    input  logic [9:0]  fine,
    input  logic [4:0]  trim,
    input  logic [2:0]  gain,
    input  logic [7:0]  status,
    input  logic [15:0] gain_delta,

    // settings
    output logic        search_enable,
    output logic        gain_enable,
    output logic        trim_enable,
    output logic        integral_enable,
    output logic        lor_enable,
    output logic        manual,
    output logic [3:0]  manual_band,
    output logic [9:0]  manual_fine,
    output logic [4:0]  manual_trim,
    output logic [2:0]  manual_gain,
    output logic        manual_write,
    output logic [7:0]  lock_count,
    output logic [3:0]  relock_count,
    output logic [3:0]  window_log2,
    output logic [14:0] gain_target
);

    logic [5:0] control;
    logic       request_seen;
    logic [7:0] value;

    assign {manual, lor_enable, integral_enable, trim_enable, gain_enable, search_enable} = control;

    // value of each address, as it would read after a write of write_data
    logic [7:0] written_six;
    logic [7:0] written_seven;
    logic [7:0] live_band;
    logic [7:0] live_fine;
    logic [7:0] delta_low;
    logic [7:0] delta_high;

    assign written_six   = {2'b00, write_data[5:0]};
    assign written_seven = {1'b0, write_data[6:0]};
    assign live_band     = {2'b00, fine[9:8], band};
    assign live_fine     = fine[7:0];
    assign delta_low     = gain_delta[7:0];
    assign delta_high    = gain_delta[15:8];

    always_comb begin
        case (address)
            4'h0: value = written_six;
            4'h1: value = written_six;
            4'h2: value = write_data;
            4'h3: value = write_data;
            4'h4: value = write_data;
            4'h5: value = write_data;
            4'h6: value = write_data;
            4'h7: value = written_seven;
            4'h8: value = live_band;
            4'h9: value = live_fine;
            4'ha: value = {gain, trim};
            4'hb: value = status;
            4'hc: value = delta_low;
            4'hd: value = delta_high;
            4'he: value = {2'b00, control};
            default: value = lock_count;
        endcase
    end

    // Four-phase handshake. address and write_data are stable while request is high, and request
    // reaches here two clk80 cycles after they settled, so they need no synchroniser.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            control      <= RESET_CONTROL;
            manual_band  <= RESET_BAND;
            manual_fine  <= RESET_FINE;
            manual_trim  <= RESET_TRIM;
            manual_gain  <= RESET_GAIN;
            lock_count   <= RESET_LOCK_COUNT;
            relock_count <= RESET_RELOCK_COUNT;
            window_log2  <= RESET_WINDOW_LOG2;
            gain_target  <= RESET_GAIN_TARGET;
            request_seen <= 1'b0;
            acknowledge  <= 1'b0;
            read_data    <= 8'h00;
            manual_write <= 1'b0;
        end else begin
            request_seen <= request;
            manual_write <= 1'b0;

            // serve a new request
            if (request && !request_seen) begin
                read_data   <= value;
                acknowledge <= 1'b1;
                case (address)
                    4'h0: control <= write_data[5:0];
                    4'h1: {manual_fine[9:8], manual_band} <= write_data[5:0];
                    4'h2: manual_fine[7:0] <= write_data;
                    4'h3: {manual_gain, manual_trim} <= write_data;
                    4'h4: lock_count <= write_data;
                    4'h5: {window_log2, relock_count} <= write_data;
                    4'h6: gain_target[7:0] <= write_data;
                    4'h7: gain_target[14:8] <= write_data[6:0];
                    default: ;
                endcase
                manual_write <= address == 4'h1 || address == 4'h2 || address == 4'h3;
            end

            // end the handshake
            if (!request && request_seen) acknowledge <= 1'b0;
        end
    end

endmodule
