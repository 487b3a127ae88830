// Start-up, calibration and lock sequencer
`timescale 1ns / 1ps

module sequencer #(
    parameter int          WIDTH      = 14,
    parameter logic [3:0]  RESET_BAND = 4'd1,
    parameter logic [9:0]  RESET_FINE = 10'd512,
    parameter logic [4:0]  RESET_TRIM = 5'd0,
    parameter logic [2:0]  RESET_GAIN = 3'd3
) (
    input  logic              clk,
    input  logic              reset_n,

    // synchronised and clocked inputs
    input  logic              stby,
    input  logic              early,
    input  logic              seen,
    input  logic              above,
    input  logic              below,
    input  logic [WIDTH-1:0]  reference,
    input  logic              advanced,
    input  logic              stalled,

    // settings
    input  logic              search_enable,
    input  logic              gain_enable,
    input  logic              trim_enable,
    input  logic              integral_enable,
    input  logic              lor_enable,
    input  logic              manual,
    input  logic [3:0]        manual_band,
    input  logic [9:0]        manual_fine,
    input  logic [4:0]        manual_trim,
    input  logic [2:0]        manual_gain,
    input  logic              manual_write,
    input  logic [7:0]        lock_count,
    input  logic [3:0]        relock_count,
    input  logic [3:0]        window_log2,
    input  logic [14:0]       gain_target,

    // codes and controls
    output logic [3:0]        band,
    output logic [9:0]        fine,
    output logic [4:0]        trim,
    output logic [2:0]        gain,
    output logic              cp_en,
    output logic              preset,
    output logic [1:0]        preset_level,
    output logic              arm,
    output logic              comp_en,
    output logic              out_en,
    output logic              stby_ack,
    output logic              lock,
    output logic              lor,
    output logic              cal_fail,
    output logic [3:0]        state_code,
    output logic signed [15:0] gain_delta,
    output logic              watch
);

    typedef enum logic [3:0] {
        START      = 4'd0,
        BAND       = 4'd1,
        FINE_COUNT = 4'd2,
        FINE_SIGN  = 4'd3,
        GAIN       = 4'd4,
        CLOSE      = 4'd5,
        SETTLE     = 4'd6,
        TRIM       = 4'd7,
        RUN        = 4'd8,
        STBY_ENTER = 4'd9,
        STBY       = 4'd10,
        FAIL       = 4'd11
    } state_t;

    // preset levels of vc
    localparam logic [1:0] LEVEL_VREF = 2'd0;
    localparam logic [1:0] LEVEL_LOW  = 2'd1;
    localparam logic [1:0] LEVEL_HIGH = 2'd2;

    // cycle counts
    localparam logic [7:0] SIGN_STEP     = 8'd127;
    localparam logic [7:0] SIGN_TALLY    = 8'd96;
    localparam logic [7:0] TRIM_STEP     = 8'd15;
    localparam logic [7:0] TRIM_TALLY    = 8'd12;
    localparam logic [7:0] SETTLE_CYCLES = 8'd63;
    localparam logic [7:0] CLOSE_CAL     = 8'd15;
    localparam logic [7:0] CLOSE_RELOCK  = 8'd1;
    localparam logic [7:0] CLOSE_LIMIT   = 8'd63;
    localparam logic [6:0] MISS_HOLD     = 7'd64;
    localparam logic [5:0] INTEGRAL_HOLD = 6'd63;

    state_t      state;
    logic [1:0]  phase;
    logic [2:0]  sar_bit;
    logic [5:0]  accumulator;
    logic [7:0]  step;
    logic [5:0]  tally_early;
    logic [5:0]  tally_seen;
    logic [15:0] saved;
    logic        measuring;
    logic        measure_start;
    logic        cal_done;
    logic        quick;
    logic [7:0]  seen_run;
    logic        missed;
    logic [6:0]  miss_age;
    logic [5:0]  holdoff;

    // measurement of the ring's rate
    logic        measure_done;
    logic [15:0] measure_count;
    logic        measure_abort;
    logic [3:0]  measure_window;

    assign measure_window = state == GAIN ? 4'd12 : window_log2;
    assign measure_abort  = lor || state == STBY_ENTER || state == STBY;

    rate_counter #(
        .WIDTH(WIDTH)
    ) rate (
        .clk        (clk),
        .reset_n    (reset_n),
        .start      (measure_start),
        .abort      (measure_abort),
        .settle_log2(4'd4),
        .window_log2(measure_window),
        .reference  (reference),
        .advanced   (advanced),
        .done       (measure_done),
        .count      (measure_count)
    );

    // decisions on a finished count
    logic [15:0]        target_count;
    logic               slow;
    logic signed [16:0] error_now;
    logic signed [16:0] error_saved;
    logic               next_band_nearer;
    logic signed [15:0] delta;
    logic [2:0]         code;
    logic               code_fail;

    assign target_count     = window_log2 > 4'd12 ? 16'd4096 : 16'd1 << window_log2;
    assign slow             = measure_count < target_count;
    assign error_now        = $signed({1'b0, measure_count}) - $signed({1'b0, target_count});
    assign error_saved      = $signed({1'b0, saved}) - $signed({1'b0, target_count});
    assign next_band_nearer = (error_now < 0 ? -error_now : error_now)
                            < (error_saved < 0 ? -error_saved : error_saved);
    assign delta            = $signed(measure_count) - $signed(saved);

    gain_code rule (
        .delta (gain_delta),
        .target(gain_target),
        .code  (code),
        .fail  (code_fail)
    );

    // decisions on the sampler's sign
    logic       sign_early;
    logic       sign_seen;
    logic       trim_early;
    logic [5:0] sign_low;
    logic [4:0] trim_offset;

    // majorities of 31 and 3 samples, so there are no ties
    assign sign_early  = tally_early >= 6'd16;
    assign sign_seen   = tally_seen >= 6'd16;
    assign trim_early  = tally_early >= 6'd2;
    assign sign_low    = sign_early ? accumulator : fine[5:0];
    assign trim_offset = trim_early ? accumulator[4:0] : trim ^ 5'h10;

    // lock target and counting
    logic [7:0] lock_target;
    logic [7:0] seen_next;

    assign lock_target = quick ? (relock_count == 4'd0 ? 8'd1 : {4'd0, relock_count})
                               : (lock_count == 8'd0 ? 8'd1 : lock_count);
    assign seen_next   = seen_run == 8'hff ? seen_run : seen_run + 8'd1;

    // where standby returns to
    state_t resume;

    always_comb begin
        if (cal_fail) resume = FAIL;
        else if (cal_done) resume = CLOSE;
        else resume = START;
    end

    assign state_code = state;
    assign watch      = state != STBY;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state         <= START;
            phase         <= 2'd0;
            sar_bit       <= 3'd0;
            accumulator   <= 6'd0;
            step          <= 8'd0;
            tally_early   <= 6'd0;
            tally_seen    <= 6'd0;
            saved         <= 16'd0;
            measuring     <= 1'b0;
            measure_start <= 1'b0;
            cal_done      <= 1'b0;
            quick         <= 1'b0;
            seen_run      <= 8'd0;
            missed        <= 1'b0;
            miss_age      <= MISS_HOLD;
            holdoff       <= 6'd0;
            band          <= RESET_BAND;
            fine          <= RESET_FINE;
            trim          <= RESET_TRIM;
            gain          <= RESET_GAIN;
            gain_delta    <= 16'd0;
            cp_en         <= 1'b0;
            preset        <= 1'b1;
            preset_level  <= LEVEL_VREF;
            arm           <= 1'b0;
            comp_en       <= 1'b0;
            out_en        <= 1'b0;
            stby_ack      <= 1'b0;
            lock          <= 1'b0;
            lor           <= 1'b0;
            cal_fail      <= 1'b0;
        end else begin
            measure_start <= 1'b0;

            // Age the last missed pair over closed-loop cycles only, so that a ring which never
            // realigns through the wait in CLOSE still counts as a repeat and is searched again.
            if (miss_age != MISS_HOLD && (state == SETTLE || state == TRIM || state == RUN))
                miss_age <= miss_age + 7'd1;

            if (stby && state != STBY_ENTER && state != STBY) begin
                // enter standby: close the gate first
                state     <= STBY_ENTER;
                step      <= 8'd0;
                out_en    <= 1'b0;
                lock      <= 1'b0;
                measuring <= 1'b0;
            end else if (state != STBY_ENTER && state != STBY && (lor || (stalled && lor_enable))) begin
                // lost reference: open the loop and pause
                out_en    <= 1'b0;
                lock      <= 1'b0;
                cp_en     <= 1'b0;
                measuring   <= 1'b0;
                step        <= 8'd0;
                tally_early <= 6'd0;
                tally_seen  <= 6'd0;
                lor         <= 1'b1;
                if (lor && (advanced || !lor_enable)) begin
                    lor <= 1'b0;
                    if (state == CLOSE || state == SETTLE || state == TRIM || state == RUN) begin
                        state <= CLOSE;
                        quick <= cal_done;
                    end
                end
            end else begin
                case (state)
                    START: begin
                        cp_en        <= 1'b0;
                        out_en       <= 1'b0;
                        lock         <= 1'b0;
                        comp_en      <= 1'b0;
                        preset       <= 1'b1;
                        preset_level <= LEVEL_VREF;
                        cal_done     <= 1'b0;

                        // Keep the ring unarmed while clk80 is counted, because realignment
                        // would pull the count onto its target within the window's capture range.
                        arm <= 1'b0;
                        measuring    <= 1'b0;
                        phase        <= 2'd0;
                        if (search_enable) begin
                            state       <= BAND;
                            band        <= 4'b1000;
                            fine        <= 10'd512;
                            accumulator <= 6'd0;
                            sar_bit     <= 3'd3;
                        end else begin
                            band  <= manual_band;
                            fine  <= manual_fine;
                            state <= GAIN;
                        end
                    end

                    BAND: begin
                        if (!measuring) begin
                            measure_start <= 1'b1;
                            measuring     <= 1'b1;
                        end else if (measure_done) begin
                            measuring <= 1'b0;
                            case (phase)
                                2'd0: begin
                                    // keep the trial bit while the ring is still slow
                                    if (sar_bit != 3'd0) begin
                                        accumulator <= slow ? {2'b00, band} : accumulator;
                                        band        <= (slow ? band : accumulator[3:0]) | (4'd1 << (sar_bit - 3'd1));
                                        sar_bit     <= sar_bit - 3'd1;
                                    end else if ((slow ? band : accumulator[3:0]) == 4'd15) begin
                                        band        <= 4'd15;
                                        state       <= FINE_COUNT;
                                        fine        <= 10'b1000_100000;
                                        accumulator <= 6'd0;
                                        sar_bit     <= 3'd3;
                                    end else begin
                                        accumulator <= slow ? {2'b00, band} : accumulator;
                                        band        <= slow ? band : accumulator[3:0];
                                        phase       <= 2'd1;
                                    end
                                end
                                2'd1: begin
                                    // then the band above it, and keep the nearer of the two
                                    saved <= measure_count;
                                    band  <= accumulator[3:0] + 4'd1;
                                    phase <= 2'd2;
                                end
                                default: begin
                                    band        <= next_band_nearer ? band : accumulator[3:0];
                                    state       <= FINE_COUNT;
                                    phase       <= 2'd0;
                                    fine        <= 10'b1000_100000;
                                    accumulator <= 6'd0;
                                    sar_bit     <= 3'd3;
                                end
                            endcase
                        end
                    end

                    FINE_COUNT: begin
                        if (!measuring) begin
                            measure_start <= 1'b1;
                            measuring     <= 1'b1;
                        end else if (measure_done) begin
                            measuring <= 1'b0;
                            if (sar_bit != 3'd0) begin
                                accumulator <= slow ? {2'b00, fine[9:6]} : accumulator;
                                fine[9:6]   <= (slow ? fine[9:6] : accumulator[3:0]) | (4'd1 << (sar_bit - 3'd1));
                                sar_bit     <= sar_bit - 3'd1;
                            end else begin
                                // the lower bits follow by the sampler's sign with the ring armed
                                fine        <= {slow ? fine[9:6] : accumulator[3:0], 6'b100000};
                                accumulator <= 6'd0;
                                sar_bit     <= 3'd5;
                                phase       <= 2'd0;
                                step        <= 8'd0;
                                tally_early <= 6'd0;
                                tally_seen  <= 6'd0;
                                arm         <= 1'b1;
                                state       <= FINE_SIGN;
                            end
                        end
                    end

                    FINE_SIGN: begin
                        step <= step + 8'd1;
                        if (step >= SIGN_TALLY) begin
                            tally_early <= tally_early + {5'd0, early};
                            tally_seen  <= tally_seen + {5'd0, seen};
                        end
                        if (step == SIGN_STEP) begin
                            step        <= 8'd0;
                            tally_early <= 6'd0;
                            tally_seen  <= 6'd0;
                            if (phase == 2'd0) begin
                                // drop the trial bit when the ring's edge came first
                                if (sar_bit != 3'd0) begin
                                    accumulator <= sign_low;
                                    fine[5:0]   <= sign_low | (6'd1 << (sar_bit - 3'd1));
                                    sar_bit     <= sar_bit - 3'd1;
                                end else begin
                                    fine[5:0] <= sign_low;
                                    phase     <= 2'd1;
                                end
                            end else if (!sign_seen || (fine == 10'd1023 && !sign_early)
                                         || (fine == 10'd0 && sign_early)) begin
                                // the code ran out before the ring reached the reference
                                cal_fail <= 1'b1;
                                state    <= FAIL;
                            end else begin
                                state <= GAIN;
                                phase <= 2'd0;
                            end
                        end
                    end

                    GAIN: begin
                        if (!gain_enable) begin
                            gain <= manual_gain;
                            state <= CLOSE;
                            step  <= 8'd0;
                            trim  <= trim_enable ? 5'd0 : manual_trim;
                            accumulator <= 6'd0;
                            sar_bit     <= 3'd4;
                        end else if (phase == 2'd2) begin
                            gain         <= code;
                            preset_level <= LEVEL_VREF;
                            phase        <= 2'd0;
                            if (code_fail) begin
                                cal_fail <= 1'b1;
                                state    <= FAIL;
                            end else begin
                                state       <= CLOSE;
                                step        <= 8'd0;
                                trim        <= trim_enable ? 5'd0 : manual_trim;
                                accumulator <= 6'd0;
                                sar_bit     <= 3'd4;
                            end
                        end else if (!measuring) begin
                            // free-running ring with vc held at one edge of the window
                            arm           <= 1'b0;
                            preset        <= 1'b1;
                            preset_level  <= phase == 2'd0 ? LEVEL_LOW : LEVEL_HIGH;
                            measure_start <= 1'b1;
                            measuring     <= 1'b1;
                        end else if (measure_done) begin
                            measuring <= 1'b0;
                            if (phase == 2'd0) begin
                                saved <= measure_count;
                                phase <= 2'd1;
                            end else begin
                                // the rule reads the registered step, so its products settle once
                                gain_delta <= delta;
                                phase      <= 2'd2;
                            end
                        end
                    end

                    CLOSE: begin
                        // Hold vc at vref with the ring armed, and close the loop only once a
                        // window has seen the reference, so that the pump does not act on the
                        // windows the ring needs to walk into line. Close anyway after 64 cycles.
                        arm          <= 1'b1;
                        preset       <= 1'b1;
                        preset_level <= LEVEL_VREF;
                        cp_en        <= 1'b0;
                        out_en       <= 1'b0;
                        lock         <= 1'b0;
                        step         <= step + 8'd1;
                        if (step >= (cal_done ? CLOSE_RELOCK : CLOSE_CAL) && (seen || step >= CLOSE_LIMIT)) begin
                            preset   <= 1'b0;
                            cp_en    <= 1'b1;
                            comp_en  <= 1'b1;
                            step     <= 8'd0;
                            seen_run <= 8'd0;
                            missed   <= 1'b0;
                            if (cal_done || !trim_enable) begin
                                cal_done <= 1'b1;
                                state    <= RUN;
                            end else begin
                                state <= SETTLE;
                            end
                        end
                    end

                    SETTLE: begin
                        step <= step + 8'd1;
                        if (step == SETTLE_CYCLES) begin
                            step        <= 8'd0;
                            tally_early <= 6'd0;
                            trim        <= (accumulator[4:0] | (5'd1 << sar_bit)) ^ 5'h10;
                            state       <= TRIM;
                        end
                    end

                    TRIM: begin
                        step <= step + 8'd1;
                        if (step >= TRIM_TALLY) tally_early <= tally_early + {5'd0, early};
                        if (step == TRIM_STEP) begin
                            // a ring edge first means too much up current
                            step        <= 8'd0;
                            tally_early <= 6'd0;
                            if (sar_bit != 3'd0) begin
                                accumulator <= {1'b0, trim_offset};
                                trim        <= (trim_offset | (5'd1 << (sar_bit - 3'd1))) ^ 5'h10;
                                sar_bit     <= sar_bit - 3'd1;
                            end else begin
                                trim     <= trim_offset ^ 5'h10;
                                cal_done <= 1'b1;
                                quick    <= 1'b0;
                                seen_run <= 8'd0;
                                state    <= RUN;
                            end
                        end
                    end

                    RUN: begin
                        cp_en   <= 1'b1;
                        comp_en <= 1'b1;

                        // lock after enough consecutive windows that saw the reference
                        if (seen) begin
                            seen_run <= seen_next;
                            if (seen_next >= lock_target) lock <= 1'b1;
                        end else begin
                            seen_run <= 8'd0;
                        end
                        out_en <= lock && !cal_fail;

                        // integral path
                        if (holdoff != 6'd0) begin
                            holdoff <= holdoff - 6'd1;
                        end else if (integral_enable && above && !below && fine != 10'd1023) begin
                            fine    <= fine + 10'd1;
                            holdoff <= INTEGRAL_HOLD;
                        end else if (integral_enable && below && !above && fine != 10'd0) begin
                            fine    <= fine - 10'd1;
                            holdoff <= INTEGRAL_HOLD;
                        end
                    end

                    STBY_ENTER: begin
                        step <= step + 8'd1;
                        if (stalled && lor_enable) lor <= 1'b1;
                        else if (advanced || !lor_enable) lor <= 1'b0;
                        if (!stby) begin
                            state <= resume;
                            quick <= 1'b1;
                            step  <= 8'd0;
                        end else if (step == 8'd1) begin
                            stby_ack <= 1'b1;
                            cp_en    <= 1'b0;
                            comp_en  <= 1'b0;
                            state    <= STBY;
                        end
                    end

                    STBY: begin
                        // codes stay as they are until the clock returns
                        if (!stby) begin
                            stby_ack <= 1'b0;
                            state    <= resume;
                            quick    <= 1'b1;
                            step     <= 8'd0;
                        end
                    end

                    FAIL: begin
                        cp_en   <= 1'b0;
                        out_en  <= 1'b0;
                        lock    <= 1'b0;
                        comp_en <= 1'b0;
                        preset  <= 1'b1;
                    end

                    default: state <= START;
                endcase

                // two missed windows in a row with the loop closed
                if (state == SETTLE || state == TRIM || state == RUN) begin
                    missed <= !seen;
                    if (missed && !seen) begin
                        missed   <= 1'b0;
                        miss_age <= 7'd0;
                        cp_en    <= 1'b0;
                        out_en   <= 1'b0;
                        lock     <= 1'b0;
                        step     <= 8'd0;
                        arm      <= 1'b0;
                        if (miss_age != MISS_HOLD && search_enable) state <= START;
                        else begin
                            state <= CLOSE;
                            quick <= 1'b0;
                        end
                    end
                end

                // manual codes take effect when written
                if (manual && manual_write) begin
                    band <= manual_band;
                    fine <= manual_fine;
                    trim <= manual_trim;
                    gain <= manual_gain;
                end
            end
        end
    end

endmodule
