// Reset test of the logic
`timescale 1ns / 1ps

module reset_tb;

    localparam real T_REF = 12.5;

    localparam int OUTPUTS = 17;

    logic       en;
    logic       stby;
    logic       ref_raw;
    logic       ring_clock;
    logic       reg_req;
    logic [3:0] reg_addr;
    logic [7:0] reg_wdata;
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

    // run as the analog's gates make it; the reference buffer and clk80 stop with it
    wire run     = en === 1'b1 && !(stby === 1'b1 && stby_ack === 1'b1);
    wire ref_clk = ref_raw && run;
    wire clk80   = ring_clock && run;

    mocrel_logic dut (
        .clk80       (clk80),
        .ref_clk     (ref_clk),
        .en          (en),
        .stby        (stby),
        .reg_req     (reg_req),
        .reg_addr    (reg_addr),
        .reg_wdata   (reg_wdata),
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

    // reference source
    logic ref_running;
    logic ref_hold;
    real  ref_delay;

    initial begin
        ref_raw     = 1'b0;
        ref_running = 1'b1;
        ref_hold    = 1'b0;
        ref_delay   = 0.0;
    end

    always begin
        if (ref_delay > 0.0) begin
            ref_raw = 1'b0;
            #(ref_delay);
            ref_delay = 0.0;
        end
        if (ref_running) begin
            ref_raw = 1'b1;
            #(T_REF / 2.0);
            ref_raw = 1'b0;
            #(T_REF / 2.0);
        end else begin
            ref_raw = ref_hold;
            #(T_REF / 2.0);
        end
    end

    // ring, divider, detector, pump and window comparator
    loop_model loop (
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

    // unknown outputs
    int  unknown_count [OUTPUTS];
    real unknown_first [OUTPUTS];
    int  checks;
    logic checking;

    function automatic string output_name(input int index);
        case (index)
            0: output_name = "reg_ack";
            1: output_name = "reg_rdata";
            2: output_name = "band";
            3: output_name = "fine";
            4: output_name = "trim";
            5: output_name = "gain";
            6: output_name = "cp_en";
            7: output_name = "preset";
            8: output_name = "preset_level";
            9: output_name = "arm";
            10: output_name = "comp_en";
            11: output_name = "bias_en";
            12: output_name = "out_en";
            13: output_name = "stby_ack";
            14: output_name = "lock";
            15: output_name = "lor";
            default: output_name = "cal_fail";
        endcase
    endfunction

    task automatic check_outputs();
        logic [OUTPUTS-1:0] unknown;
        unknown = {$isunknown(cal_fail), $isunknown(lor), $isunknown(lock), $isunknown(stby_ack),
                   $isunknown(out_en), $isunknown(bias_en), $isunknown(comp_en), $isunknown(arm),
                   $isunknown(preset_level), $isunknown(preset), $isunknown(cp_en),
                   $isunknown(gain), $isunknown(trim), $isunknown(fine), $isunknown(band),
                   $isunknown(reg_rdata), $isunknown(reg_ack)};
        checks = checks + 1;
        for (int i = 0; i < OUTPUTS; i++) begin
            if (unknown[i]) begin
                if (unknown_count[i] == 0) unknown_first[i] = $realtime;
                unknown_count[i] = unknown_count[i] + 1;
            end
        end
    endtask

    // every clk80 cycle, and every reference period while clk80 is stopped
    always @(posedge clk80) if (checking) check_outputs();

    always begin
        #(T_REF);
        if (checking && !run) check_outputs();
    end

    // scenario helpers
    real  mark;
    logic trace;

    // sequencer states during the first start
    always @(dut.control.state) begin
        if (trace)
            $display("reset test: state %0d from reference cycle %0d", dut.control.state,
                     $rtoi(($realtime - mark) / T_REF));
    end

    // the output that wait_for watches
    int   selected;
    logic watched;

    always_comb begin
        case (selected)
            0: watched = lock;
            1: watched = out_en;
            2: watched = stby_ack;
            3: watched = lor;
            4: watched = cal_fail;
            default: watched = !lock;
        endcase
    end

    task automatic wait_for(input string what, input int index, input int cycles, output logic reached);
        selected = index;
        reached  = 1'b0;
        #(0.001);
        fork
            begin
                wait (watched === 1'b1);
                reached = 1'b1;
            end
            #(cycles * T_REF);
        join_any
        disable fork;
        if (reached)
            $display("reset test: %s after %0d reference cycles", what, $rtoi(($realtime - mark) / T_REF));
        else
            $display("reset test: no %s within %0d reference cycles", what, cycles);
    endtask

    task automatic access(input logic [3:0] address, input logic [7:0] data, output logic [7:0] result);
        logic done;
        reg_addr  = address;
        reg_wdata = data;
        #(2.0);
        reg_req = 1'b1;
        fork
            wait (reg_ack === 1'b1);
            #(40 * T_REF);
        join_any
        disable fork;
        result  = reg_rdata;
        done    = reg_ack === 1'b1;
        reg_req = 1'b0;
        fork
            wait (reg_ack === 1'b0);
            #(40 * T_REF);
        join_any
        disable fork;
        if (!done || reg_ack !== 1'b0)
            $display("reset test: register request to %h not acknowledged", address);
    endtask

    task automatic show_codes(input string when);
        $display("reset test: %s band %0d fine %0d trim %0d gain %0d cal_fail %b vc %.3f V", when, band,
                 fine, $signed(trim), gain, cal_fail, loop.vc);
    endtask

    logic       reached;
    logic [7:0] value;
    int         unknown_outputs;

    initial begin
        for (int i = 0; i < OUTPUTS; i++) unknown_count[i] = 0;
        checks    = 0;
        checking  = 1'b0;
        trace     = 1'b0;
        stby      = 1'b0;
        reg_req   = 1'b0;
        reg_addr  = 4'h0;
        reg_wdata = 8'h00;
        en        = 1'bx;

        // reset with en low from power-up
        #(1.0);
        en = 1'b0;
        #(1.0);
        checking = 1'b1;
        $display("reset test: en low");
        #(16 * T_REF);

        // cold start, band search and calibration
        en    = 1'b1;
        mark  = $realtime;
        trace = 1'b1;
        $display("reset test: en high");
        wait_for("lock", 0, 20000, reached);
        trace = 1'b0;
        show_codes("locked with");
        wait_for("out_en", 1, 16, reached);

        // registers
        access(4'hb, 8'h00, value);
        $display("reset test: status %h", value);
        access(4'hc, 8'h00, value);
        $display("reset test: gain step low byte %0d", value);
        access(4'h4, 8'd24, value);
        $display("reset test: lock count written, read back %0d", value);
        access(4'h5, 8'h88, value);
        $display("reset test: relock count and window written, read back %h", value);

        // standby and relock
        #(50 * T_REF);
        stby = 1'b1;
        mark = $realtime;
        wait_for("stby_ack", 2, 16, reached);
        #(40 * T_REF);
        stby = 1'b0;
        mark = $realtime;
        wait_for("relock from standby", 0, 400, reached);
        show_codes("after standby");

        // reference stopped low, then high
        #(100 * T_REF);
        ref_hold    = 1'b0;
        ref_running = 1'b0;
        mark        = $realtime;
        wait_for("lor with the reference low", 3, 8, reached);
        #(30 * T_REF);
        ref_running = 1'b1;
        mark        = $realtime;
        wait_for("relock after the reference returned", 0, 400, reached);
        #(50 * T_REF);
        ref_hold    = 1'b1;
        ref_running = 1'b0;
        mark        = $realtime;
        wait_for("lor with the reference high", 3, 8, reached);
        #(30 * T_REF);
        ref_running = 1'b1;
        mark        = $realtime;
        wait_for("relock after the reference returned", 0, 400, reached);

        // phase jump of 2 ns while locked
        #(50 * T_REF);
        ref_delay = 2.0;
        mark      = $realtime;
        wait_for("lock dropped after a 2 ns phase jump", 5, 40, reached);
        wait_for("relock after the phase jump", 0, 2000, reached);

        // ring 2 % faster: the integral path recentres vc
        #(50 * T_REF);
        loop.speed = 1.02;
        mark  = $realtime;
        #(6000 * T_REF);
        show_codes("after the ring sped up");

        // ring 12 % faster: repeated missed windows start a new search
        loop.speed = 1.12;
        mark  = $realtime;
        wait_for("lock dropped with the ring 12 % fast", 5, 40, reached);
        wait_for("relock after a new search", 0, 20000, reached);
        show_codes("after the new search");

        // manual mode and a band write while locked
        access(4'h2, fine[7:0], value);
        access(4'h3, {gain, trim}, value);
        access(4'h1, {2'b00, fine[9:8], band}, value);
        access(4'h0, 8'h38, value);
        access(4'h1, {2'b00, fine[9:8], band + 4'd3}, value);
        mark = $realtime;
        wait_for("lock dropped after a band write", 5, 40, reached);
        #(200 * T_REF);
        access(4'h1, {2'b00, fine[9:8], band - 4'd3}, value);
        mark = $realtime;
        wait_for("relock after the band was written back", 0, 2000, reached);
        show_codes("in manual mode");

        // en low and high again with the reference held low
        en = 1'b0;
        #(16 * T_REF);
        loop.speed  = 1.0;
        ref_hold    = 1'b0;
        ref_running = 1'b0;
        en          = 1'b1;
        mark        = $realtime;
        wait_for("lor after en with no reference", 3, 40, reached);
        ref_running = 1'b1;
        mark        = $realtime;

        // standby during band search, and the reference lost during the gain calibration
        #(1000 * T_REF);
        stby = 1'b1;
        #(40 * T_REF);
        stby = 1'b0;
        #(5000 * T_REF);
        $display("reset test: state %0d when the reference stops", dut.control.state);
        ref_running = 1'b0;
        #(30 * T_REF);
        ref_running = 1'b1;
        wait_for("lock after standby and a lost reference during calibration", 0, 20000, reached);
        show_codes("locked with");

        // a ring that does not speed up with vc
        en = 1'b0;
        #(16 * T_REF);
        loop.kv = 0.0;
        en   = 1'b1;
        mark = $realtime;
        wait_for("cal_fail with a ring that ignores vc", 4, 20000, reached);
        show_codes("failed with");
        loop.kv = 0.3;

        // a ring too slow for any band
        en = 1'b0;
        #(16 * T_REF);
        loop.speed = 0.3;
        en    = 1'b1;
        mark  = $realtime;
        wait_for("cal_fail with a slow ring", 4, 20000, reached);
        show_codes("failed with");
        #(200 * T_REF);
        $display("reset test: out_en %b after cal_fail", out_en);

        // summary
        unknown_outputs = 0;
        for (int i = 0; i < OUTPUTS; i++) begin
            if (unknown_count[i] != 0) begin
                unknown_outputs = unknown_outputs + 1;
                $display("reset test: %s unknown in %0d checks, first at %.3f ns", output_name(i),
                         unknown_count[i], unknown_first[i]);
            end
        end
        $display("reset test: %0d unknown outputs in %0d checked cycles", unknown_outputs, checks);
        $finish;
    end

endmodule
