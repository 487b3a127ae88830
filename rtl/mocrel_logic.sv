// mocrel logic top level
`timescale 1ns / 1ps

module mocrel_logic #(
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
    input  logic       clk80,
    input  logic       ref_clk,
    input  logic       en,
    input  logic       stby,

    input  logic       reg_req,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic       reg_ack,
    output logic [7:0] reg_rdata,

    input  logic       early,
    input  logic       seen,
    input  logic       above,
    input  logic       below,

    output logic [3:0] band,
    output logic [9:0] fine,
    output logic [4:0] trim,
    output logic [2:0] gain,

    output logic       cp_en,
    output logic       preset,
    output logic [1:0] preset_level,
    output logic       arm,
    output logic       comp_en,
    output logic       bias_en,
    output logic       out_en,
    output logic       stby_ack,

    output logic       lock,
    output logic       lor,
    output logic       cal_fail
);

    localparam int WIDTH = 14;

    logic             reset_n;
    logic             ref_reset_n;
    logic [WIDTH-1:0] gray;
    logic [WIDTH-1:0] gray_sync;
    logic [WIDTH-1:0] reference;
    logic             advanced;
    logic             stalled;
    logic             watch;
    logic             stby_sync;
    logic             request_sync;
    logic             early_sync;
    logic             seen_sync;

    // resets, released on each clock
    reset_sync clk80_reset (
        .clk    (clk80),
        .en     (en),
        .reset_n(reset_n)
    );

    reset_sync ref_reset (
        .clk    (ref_clk),
        .en     (en),
        .reset_n(ref_reset_n)
    );

    // reference count
    gray_counter #(
        .WIDTH(WIDTH)
    ) counter (
        .ref_clk(ref_clk),
        .reset_n(ref_reset_n),
        .gray   (gray)
    );

    // synchronisers
    sync2 #(
        .WIDTH(WIDTH)
    ) gray_synchroniser (
        .clk    (clk80),
        .reset_n(reset_n),
        .d      (gray),
        .q      (gray_sync)
    );

    sync2 #(
        .WIDTH(4)
    ) input_synchroniser (
        .clk    (clk80),
        .reset_n(reset_n),
        .d      ({stby, reg_req, early, seen}),
        .q      ({stby_sync, request_sync, early_sync, seen_sync})
    );

    reference_monitor #(
        .WIDTH(WIDTH)
    ) monitor (
        .clk     (clk80),
        .reset_n (reset_n),
        .watch   (watch),
        .gray    (gray_sync),
        .count   (reference),
        .advanced(advanced),
        .stalled (stalled)
    );

    // registers
    logic        search_enable;
    logic        gain_enable;
    logic        trim_enable;
    logic        integral_enable;
    logic        lor_enable;
    logic        manual;
    logic [3:0]  manual_band;
    logic [9:0]  manual_fine;
    logic [4:0]  manual_trim;
    logic [2:0]  manual_gain;
    logic        manual_write;
    logic [7:0]  lock_count;
    logic [3:0]  relock_count;
    logic [3:0]  window_log2;
    logic [14:0] gain_target;
    logic [3:0]  state_code;
    logic [15:0] gain_delta;

    registers #(
        .RESET_CONTROL     (RESET_CONTROL),
        .RESET_BAND        (RESET_BAND),
        .RESET_FINE        (RESET_FINE),
        .RESET_TRIM        (RESET_TRIM),
        .RESET_GAIN        (RESET_GAIN),
        .RESET_LOCK_COUNT  (RESET_LOCK_COUNT),
        .RESET_RELOCK_COUNT(RESET_RELOCK_COUNT),
        .RESET_WINDOW_LOG2 (RESET_WINDOW_LOG2),
        .RESET_GAIN_TARGET (RESET_GAIN_TARGET)
    ) register_block (
        .clk            (clk80),
        .reset_n        (reset_n),
        .request        (request_sync),
        .address        (reg_addr),
        .write_data     (reg_wdata),
        .acknowledge    (reg_ack),
        .read_data      (reg_rdata),
        .band           (band),
        .fine           (fine),
        .trim           (trim),
        .gain           (gain),
        .status         ({state_code, stby_ack, cal_fail, lor, lock}),
        .gain_delta     (gain_delta),
        .search_enable  (search_enable),
        .gain_enable    (gain_enable),
        .trim_enable    (trim_enable),
        .integral_enable(integral_enable),
        .lor_enable     (lor_enable),
        .manual         (manual),
        .manual_band    (manual_band),
        .manual_fine    (manual_fine),
        .manual_trim    (manual_trim),
        .manual_gain    (manual_gain),
        .manual_write   (manual_write),
        .lock_count     (lock_count),
        .relock_count   (relock_count),
        .window_log2    (window_log2),
        .gain_target    (gain_target)
    );

    // sequencer
    sequencer #(
        .WIDTH     (WIDTH),
        .RESET_BAND(RESET_BAND),
        .RESET_FINE(RESET_FINE),
        .RESET_TRIM(RESET_TRIM),
        .RESET_GAIN(RESET_GAIN)
    ) control (
        .clk            (clk80),
        .reset_n        (reset_n),
        .stby           (stby_sync),
        .early          (early_sync),
        .seen           (seen_sync),
        .above          (above),
        .below          (below),
        .reference      (reference),
        .advanced       (advanced),
        .stalled        (stalled),
        .search_enable  (search_enable),
        .gain_enable    (gain_enable),
        .trim_enable    (trim_enable),
        .integral_enable(integral_enable),
        .lor_enable     (lor_enable),
        .manual         (manual),
        .manual_band    (manual_band),
        .manual_fine    (manual_fine),
        .manual_trim    (manual_trim),
        .manual_gain    (manual_gain),
        .manual_write   (manual_write),
        .lock_count     (lock_count),
        .relock_count   (relock_count),
        .window_log2    (window_log2),
        .gain_target    (gain_target),
        .band           (band),
        .fine           (fine),
        .trim           (trim),
        .gain           (gain),
        .cp_en          (cp_en),
        .preset         (preset),
        .preset_level   (preset_level),
        .arm            (arm),
        .comp_en        (comp_en),
        .out_en         (out_en),
        .stby_ack       (stby_ack),
        .lock           (lock),
        .lor            (lor),
        .cal_fail       (cal_fail),
        .state_code     (state_code),
        .gain_delta     (gain_delta),
        .watch          (watch)
    );

    // The bias must start with en, before clk80 runs, and stop with the ring in standby
    // (run = en and not (stby and stby_ack)), when the logic has no clock.
    assign bias_en = en && !(stby && stby_ack);

endmodule
