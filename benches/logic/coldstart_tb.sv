// Cold start of the logic against the measured loop
`timescale 1ns / 1ps

module coldstart_tb;

    localparam real T_REF = 12.5;
    localparam int  LOCK_LIMIT = 32768;
    localparam int  HOLD = 4096;

    logic       en;
    logic       ref_raw;
    logic       ring_clock;
    logic       early;
    logic       seen;
    logic       above;
    logic       below;

    logic       reg_ack;
    logic [7:0] reg_rdata;
    logic [3:0] band;
    logic [9:0] fine;
    logic [4:0] trim;
    logic [2:0] gain;
    logic       cp_en;
    logic       preset;
    logic [1:0] preset_level;
    logic       arm;
    logic       comp_en;
    logic       bias_en;
    logic       out_en;
    logic       stby_ack;
    logic       lock;
    logic       lor;
    logic       cal_fail;

    wire run     = en === 1'b1;
    wire ref_clk = ref_raw && run;
    wire clk80   = ring_clock && run;

    // the register port stays idle, so every setting keeps its reset value
    mocrel_logic dut (
        .clk80       (clk80),
        .ref_clk     (ref_clk),
        .en          (en),
        .stby        (1'b0),
        .reg_req     (1'b0),
        .reg_addr    (4'h0),
        .reg_wdata   (8'h00),
        .reg_ack     (reg_ack),
        .reg_rdata   (reg_rdata),
        .early       (early),
        .seen        (seen),
        .above       (above),
        .below       (below),
        .band        (band),
        .fine        (fine),
        .trim        (trim),
        .gain        (gain),
        .cp_en       (cp_en),
        .preset      (preset),
        .preset_level(preset_level),
        .arm         (arm),
        .comp_en     (comp_en),
        .bias_en     (bias_en),
        .out_en      (out_en),
        .stby_ack    (stby_ack),
        .lock        (lock),
        .lor         (lor),
        .cal_fail    (cal_fail)
    );

    // ring, divider, detector, pump and comparator with the netlists' figures
    loop_model #(.MEASURED(1'b1)) loop (
        .run         (run),
        .ref_clk     (ref_clk),
        .clk80       (clk80),
        .band        (band),
        .fine        (fine),
        .trim        (trim),
        .gain        (gain),
        .cp_en       (cp_en),
        .preset      (preset),
        .preset_level(preset_level),
        .arm         (arm),
        .comp_en     (comp_en),
        .ring_clock  (ring_clock),
        .early       (early),
        .seen        (seen),
        .above       (above),
        .below       (below)
    );

    // reference
    initial begin
        ref_raw = 1'b0;
        forever begin
            #(T_REF / 2.0);
            ref_raw = !ref_raw;
        end
    end

    // sequencer states
    real mark;

    always @(dut.control.state) begin
        if (run)
            $display("coldstart: state %0d from reference cycle %0d", dut.control.state,
                     $rtoi(($realtime - mark) / T_REF));
    end

    always @(preset_level) begin
        if (run && preset === 1'b1 && dut.control.state == 4'd4)
            $display("coldstart: gain step presets vc to %.4f V at level %0d", loop.level(preset_level),
                     preset_level);
    end

    logic reached;
    logic held;
    logic locked;
    real  out_en_at;

    initial begin
        en     = 1'bx;
        mark   = 0.0;
        locked = 1'b0;

        // reset with en low
        #(1.0);
        en = 1'b0;
        #(16 * T_REF);
        $display("coldstart: control register %h at reset", dut.register_block.control);
        $display("coldstart: preset levels %.4f %.4f %.4f V, window %.4f to %.4f V", loop.level_mid,
                 loop.level_low, loop.level_high, loop.threshold_low, loop.threshold_high);
        for (int k = 0; k < 8; k++)
            $display("coldstart: gain code %0d steps vc %.3e V/ps up, %.3e V/ps dn", k, loop.up_step[k],
                     loop.dn_step[k]);

        // start and wait for the output
        en   = 1'b1;
        mark = $realtime;
        $display("coldstart: en high");
        reached = 1'b0;
        fork
            begin
                wait (out_en === 1'b1);
                reached = 1'b1;
            end
            begin
                wait (cal_fail === 1'b1);
                #(64 * T_REF);
            end
            #(LOCK_LIMIT * T_REF);
        join_any
        disable fork;
        out_en_at = $realtime;

        // hold lock and the output
        held = 1'b0;
        if (reached) begin
            $display("coldstart: out_en after %0d reference cycles with band %0d fine %0d trim %0d gain %0d",
                     $rtoi((out_en_at - mark) / T_REF), band, fine, $signed(trim), gain);
            held = 1'b1;
            fork
                begin
                    wait (lock !== 1'b1 || out_en !== 1'b1);
                    held = 1'b0;
                end
                #(HOLD * T_REF);
            join_any
            disable fork;
            if (held)
                $display("coldstart: lock and out_en held for %0d reference cycles", HOLD);
            else
                $display("coldstart: lock or out_en fell %0d reference cycles after out_en",
                         $rtoi(($realtime - out_en_at) / T_REF));
        end else if (cal_fail === 1'b1) begin
            $display("coldstart: cal_fail, no out_en");
        end else begin
            $display("coldstart: no out_en within %0d reference cycles", LOCK_LIMIT);
        end
        locked = reached && held;

        // result
        $display("coldstart: gain step of %0d counts gives gain code %0d", $signed(dut.gain_delta), gain);
        if (locked)
            $display("coldstart: result locked 1 out_en_us %.3f gain %0d cal_fail %0d state %0d step %0d",
                     (out_en_at - mark) / 1000.0, gain, cal_fail, dut.control.state, $signed(dut.gain_delta));
        else
            $display("coldstart: result locked 0 out_en_us - gain %0d cal_fail %0d state %0d step %0d",
                     gain, cal_fail, dut.control.state, $signed(dut.gain_delta));
        $finish;
    end

endmodule
