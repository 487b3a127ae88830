// Known answers of the gain rule and the rate counter
`timescale 1ns / 1ps

module logic_units_tb;

    // gain rule over a range of steps and targets
    logic signed [15:0] delta;
    logic        [14:0] target;
    logic        [2:0]  code;
    logic               fail;

    gain_code rule (
        .delta (delta),
        .target(target),
        .code  (code),
        .fail  (fail)
    );

    // rate counter between a reference and a clk80 of known ratio
    localparam int WIDTH = 14;

    real              clk_period = 12.5;
    logic             clk;
    logic             ref_clk;
    logic             reset_n;
    logic             start;
    logic [3:0]       window_log2;
    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] gray;
    logic [WIDTH-1:0] gray_sync;
    logic [WIDTH-1:0] reference;
    logic             advanced;
    logic             stalled;
    logic             done;
    logic [15:0]      measured;

    gray_counter #(.WIDTH(WIDTH)) counter (.ref_clk(ref_clk), .reset_n(reset_n), .gray(gray));
    sync2 #(.WIDTH(WIDTH)) synchroniser (.clk(clk), .reset_n(reset_n), .d(gray), .q(gray_sync));
    reference_monitor #(.WIDTH(WIDTH)) monitor (
        .clk(clk), .reset_n(reset_n), .watch(1'b1), .gray(gray_sync), .count(reference),
        .advanced(advanced), .stalled(stalled)
    );
    rate_counter #(.WIDTH(WIDTH)) rate (
        .clk(clk), .reset_n(reset_n), .start(start), .abort(1'b0), .settle_log2(4'd4),
        .window_log2(window_log2), .reference(reference), .advanced(advanced), .done(done),
        .count(measured)
    );

    initial begin
        ref_clk = 1'b0;
        #(3.1);
        forever #(6.25) ref_clk = !ref_clk;
    end

    initial begin
        clk = 1'b0;
        forever #(clk_period / 2.0) clk = !clk;
    end

    real ratios [3] = '{0.9, 1.0, 1.1};

    initial begin
        // every step from -3 to 400 at three targets
        for (int t = 0; t < 3; t++) begin
            target = t == 0 ? 15'd6500 : t == 1 ? 15'd3000 : 15'd20000;
            for (int d = -3; d <= 400; d++) begin
                delta = 16'(d);
                #(1);
                $display("gain %0d %0d %0d %0d", d, target, code, fail);
            end
        end

        // windows of 256 and 4096 reference cycles with clk80 at 0.9, 1 and 1.1 times the reference
        start = 1'b0;
        for (int w = 0; w < 2; w++) begin
            for (int r = 0; r < 3; r++) begin
                reset_n     = 1'b0;
                clk_period  = 12.5 / ratios[r];
                window_log2 = w == 0 ? 4'd8 : 4'd12;
                #(40);
                reset_n = 1'b1;
                repeat (8) @(posedge clk);
                start = 1'b1;
                @(posedge clk);
                start = 1'b0;
                @(posedge done);
                @(posedge clk);
                $display("rate %.2f %0d %0d", ratios[r], 1 << window_log2, measured);
            end
        end
        $finish;
    end

endmodule
