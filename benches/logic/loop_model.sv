// Behavioural loop of the logic benches
`timescale 1ns / 1ps

module loop_model #(
    parameter bit MEASURED = 1'b0
) (
    input  logic       run,
    input  logic       ref_clk,
    input  logic       clk80,
    input  logic [3:0] band,
    input  logic [9:0] fine,
    input  logic [4:0] trim,
    input  logic [2:0] gain,
    input  logic       cp_en,
    input  logic       preset,
    input  logic [1:0] preset_level,
    input  logic       arm,
    input  logic       comp_en,
    output logic       ring_clock,
    output logic       early,
    output logic       seen,
    output logic       above,
    output logic       below
);

    // ring model: 640 MHz at band 1.5, fine 512 and vc 0.9 V
    localparam real F_NOMINAL  = 640.0;
    localparam real BAND_RATIO = 1.08;
    localparam real FINE_SPAN  = 0.17;

    // loop model: vc step per picosecond of error at unit pump multiplier, detector offset
    localparam real STEP_PER_PS = 4.9e-5;
    localparam real OFFSET_PS   = -15.0;
    localparam real TRIM_PS     = 2.5;

    // preset levels, comparator thresholds and pump steps (V per ps of error) for each code
    real level_mid;
    real level_low;
    real level_high;
    real threshold_low;
    real threshold_high;
    real up_step [8];
    real dn_step [8];
    real up_ua [8];
    real dn_ua [8];
    real cap_pf;
    real vc;
    real speed;
    real kv;

    function automatic real multiplier(input logic [2:0] code);
        case (code)
            3'd0: multiplier = 35.0;
            3'd1: multiplier = 42.0;
            3'd2: multiplier = 50.0;
            3'd3: multiplier = 59.0;
            3'd4: multiplier = 71.0;
            3'd5: multiplier = 84.0;
            3'd6: multiplier = 100.0;
            default: multiplier = 119.0;
        endcase
    endfunction

    task automatic require(input string name, output real value);
        if (!$value$plusargs({name, "=%f"}, value)) begin
            $display("loop model: no +%s given", name);
            $fatal(1, "loop model: measured figures missing");
        end
    endtask

    // load the reset test's model, or the figures measured on the netlists
    initial begin
        if (!MEASURED) begin
            level_mid      = 0.9;
            level_low      = 0.86;
            level_high     = 0.94;
            threshold_low  = 0.86;
            threshold_high = 0.94;
            for (int k = 0; k < 8; k++) begin
                up_step[k] = STEP_PER_PS * multiplier(3'(k)) / 64.0;
                dn_step[k] = up_step[k];
            end
        end else begin
            require("preset_mid_v", level_mid);
            require("preset_low_v", level_low);
            require("preset_high_v", level_high);
            require("ladder_low_v", threshold_low);
            require("ladder_high_v", threshold_high);
            require("loop_cap_pf", cap_pf);
            for (int k = 0; k < 8; k++) begin
                require($sformatf("pump_up_ua_%0d", k), up_ua[k]);
                require($sformatf("pump_dn_ua_%0d", k), dn_ua[k]);
                up_step[k] = up_ua[k] * 1.0e-6 * 1.0e-12 / (cap_pf * 1.0e-12);
                dn_step[k] = dn_ua[k] * 1.0e-6 * 1.0e-12 / (cap_pf * 1.0e-12);
            end
        end
        vc = level_mid;
    end

    // last reference edge
    real ref_last;

    initial ref_last = -1.0e9;

    always @(posedge ref_clk) ref_last = $realtime;

    // ring, divider and detector
    real t_start;
    real t_end;
    real t_seen;
    real period;
    real error_ps;
    real window_closed;
    logic got_reference;
    logic skip_pulse;

    function automatic real level(input logic [1:0] code);
        case (code)
            2'd1: level = level_low;
            2'd2: level = level_high;
            default: level = level_mid;
        endcase
    endfunction

    function automatic real ring_period();
        real f;
        f = F_NOMINAL * $pow(BAND_RATIO, $itor(band) - 1.5)
          * (1.0 + FINE_SPAN * ($itor(fine) - 512.0) / 1024.0)
          * (1.0 + kv * (vc - 0.9)) * speed;
        ring_period = 1000.0 / f;
    endfunction

    // The net error after the detector's offset picks the source, because up and dn can differ.
    task automatic pump(input real error);
        real net;
        if (cp_en === 1'b1) begin
            net = error - (OFFSET_PS - TRIM_PS * $itor($signed(trim)));
            vc  = vc + (net >= 0.0 ? up_step[gain] : dn_step[gain]) * net;
            if (vc < 0.5) vc = 0.5;
            if (vc > 1.3) vc = 1.3;
        end
    endtask

    initial begin
        ring_clock    = 1'b0;
        early         = 1'b0;
        seen          = 1'b0;
        speed         = 1.0;
        kv            = 0.3;
        skip_pulse    = 1'b1;
        window_closed = 0.0;
        wait (run);
        t_start = $realtime;
        forever begin
            if (preset === 1'b1) vc = level(preset_level);
            period = ring_period();
            t_end  = t_start + 8.0 * period;

            // clk80 rises half a reference period from the restart
            #(t_start + 4.0 * period - $realtime);
            if (!skip_pulse) ring_clock = 1'b1;
            #(t_end - period / 2.0 - $realtime);

            // window: the reference restarts the ring, or the hold times out
            got_reference = 1'b0;
            if (arm === 1'b1 && run) begin
                fork
                    begin
                        @(posedge ref_clk);
                        got_reference = 1'b1;
                        t_seen        = $realtime;
                    end
                    #(period);
                join_any
                disable fork;
            end else begin
                #(period / 2.0);
            end
            ring_clock = 1'b0;
            skip_pulse = 1'b0;

            if (got_reference) begin
                error_ps = (t_end - t_seen) * 1000.0;
                early    = t_end < t_seen;
                seen     = 1'b1;
                pump(error_ps);
                t_start = t_seen;
            end else if (arm === 1'b1) begin
                // an earlier reference is read as a slow ring, none as a fast one
                seen = 1'b0;
                if (ref_last > window_closed) begin
                    early = 1'b0;
                    pump(period * 500.0);
                end else begin
                    early = 1'b1;
                    pump(-period * 500.0);
                end
                t_start = $realtime;
            end else begin
                seen    = 1'b0;
                t_start = t_end;
            end
            window_closed = $realtime;

            // halt in the window while run is low, and wait for the reference when armed
            if (!run) begin
                wait (run);
                if (arm === 1'b1) begin
                    fork
                        @(posedge ref_clk);
                        #(20.0);
                    join_any
                    disable fork;
                end
                t_start    = $realtime;
                skip_pulse = 1'b1;
            end
        end
    end

    // window comparator, clocked by clk80
    always @(posedge clk80) begin
        above <= comp_en === 1'b1 && vc > threshold_high;
        below <= comp_en === 1'b1 && vc < threshold_low;
    end

endmodule
