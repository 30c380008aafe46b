// ============================================================================
// logic_tb.sv    self-checking bench of control around the model
// ============================================================================
`timescale 1ns/1ps

// Icarus does not hand a string parameter of this module on to the model, so
// the parameter file comes in as a macro (iverilog -DMODEL_PARAMS=...).
`ifndef MODEL_PARAMS
`define MODEL_PARAMS "model.par"
`endif

module logic_tb #(
    parameter integer SEED    = 17,
    parameter integer PERIODS = 400
);

    localparam integer SHOWN_ERRORS = 20;

    // ------------------------------------------------------------------------
    // Stimulus and outputs
    // ------------------------------------------------------------------------
    real        in_p [0:7];
    real        in_n [0:7];
    logic       phi1, phi1e, phi2;
    logic       rst_n;
    logic [2:0] sel;
    logic [5:0] trim;
    logic [7:0] en;
    logic [5:0] code;
    logic       reset;
    real        out_p, out_n;

    control dut (
        .phi2 (phi2), .rst_n (rst_n),
        .sel0 (sel[0]), .sel1 (sel[1]), .sel2 (sel[2]),
        .trim0 (trim[0]), .trim1 (trim[1]), .trim2 (trim[2]),
        .trim3 (trim[3]), .trim4 (trim[4]), .trim5 (trim[5]),
        .en0 (en[0]), .en1 (en[1]), .en2 (en[2]), .en3 (en[3]),
        .en4 (en[4]), .en5 (en[5]), .en6 (en[6]), .en7 (en[7]),
        .code0 (code[0]), .code1 (code[1]), .code2 (code[2]),
        .code3 (code[3]), .code4 (code[4]), .code5 (code[5]),
        .reset (reset)
    );

    rinth_model #(.PARAMS(`MODEL_PARAMS), .SEED(SEED)) macro (
        .in_p (in_p), .in_n (in_n),
        .phi1 (phi1), .phi1e (phi1e), .phi2 (phi2),
        .en (en), .code (code), .reset (reset),
        .out_p (out_p), .out_n (out_n)
    );

    // ------------------------------------------------------------------------
    // Model figures from the run script
    // ------------------------------------------------------------------------
    real vos, step, tolerance;

    initial begin
        if (!$value$plusargs("vos=%f", vos) || !$value$plusargs("step=%f", step)
                || !$value$plusargs("tolerance=%f", tolerance)) begin
            $display("logic_tb: +vos, +step and +tolerance are required");
            $finish;
        end
    end

    // ------------------------------------------------------------------------
    // Phases, 200 ns period
    // ------------------------------------------------------------------------
    initial begin
        phi1  = 1'b1;
        phi1e = 1'b1;
        phi2  = 1'b0;
        forever begin
            #94 phi1e = 1'b0;
            #2  phi1  = 1'b0;
            #4  phi2  = 1'b1;
            #96 phi2  = 1'b0;
            #4  phi1  = 1'b1;
                phi1e = 1'b1;
        end
    end

    // ------------------------------------------------------------------------
    // Failure count
    // ------------------------------------------------------------------------
    integer checks   = 0;
    integer failures = 0;
    real    worst_mv = 0.0;

    task automatic judge(input bit good, input string what);
        checks++;
        if (!good) begin
            failures++;
            if (failures <= SHOWN_ERRORS)
                $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    // ------------------------------------------------------------------------
    // Expected control state
    // ------------------------------------------------------------------------
    // The bench keeps its own copy of the registers, so a wrong control fails
    // both the output checks and the held-output checks.
    logic [7:0] want_en;
    logic [5:0] want_code;
    logic       want_reset;
    realtime    last_edge;
    realtime    last_reset;
    bit         watching;

    initial begin
        want_en    = '0;
        want_code  = 6'd32;
        want_reset = 1'b1;
        last_edge  = -1.0;
        last_reset = -1.0;
        watching   = 1'b0;
    end

    always @(negedge rst_n) begin
        want_en    = '0;
        want_code  = 6'd32;
        want_reset = 1'b1;
        last_reset = $realtime;
    end

    always @(posedge phi2) begin
        last_edge = $realtime;
        if (rst_n === 1'b1) begin
            want_en    = 8'b1 << sel;
            want_code  = trim;
            want_reset = 1'b0;
        end
    end

    task automatic compare_outputs(input string moment);
        judge(en === want_en && code === want_code && reset === want_reset,
              $sformatf("%s: en %b code %0d reset %b, expected en %b code %0d reset %b",
                        moment, en, code, reset, want_en, want_code, want_reset));
    endtask

    // Outputs change only at a rising phi2 edge or when rst_n falls.
    always @(en or code or reset) begin
        if (watching && $realtime != last_edge && $realtime != last_reset)
            judge(1'b0, $sformatf("outputs changed away from a phi2 edge (en %b code %0d reset %b)",
                                  en, code, reset));
    end

    // ------------------------------------------------------------------------
    // Channel inputs
    // ------------------------------------------------------------------------
    // Differential levels 80 mV apart, shuffled now and then, so a wrong
    // channel moves the held output by 160 mV or more.
    integer seed = SEED;
    real    levels [0:7];

    task automatic shuffle_inputs();
        integer order [0:7];
        integer pick, swap;
        real    common;
        for (int k = 0; k < 8; k++)
            order[k] = k;
        for (int k = 7; k > 0; k--) begin
            pick        = $unsigned($random(seed)) % (k + 1);
            swap        = order[k];
            order[k]    = order[pick];
            order[pick] = swap;
        end
        for (int k = 0; k < 8; k++) begin
            levels[k] = -0.28 + 0.08 * order[k];
            common    = 0.3 + 0.6 * ($unsigned($random(seed)) % 3);
            in_p[k]   = common + levels[k] / 2.0;
            in_n[k]   = common - levels[k] / 2.0;
        end
    endtask

    // ------------------------------------------------------------------------
    // Held output
    // ------------------------------------------------------------------------
    // The hold that a rising edge starts shows the channel loaded one edge
    // earlier, sampled when phi1e fell, and the code loaded at this edge.
    integer sampled_channel = -1;
    real    sampled_level   = 0.0;

    always @(negedge phi1e) begin
        sampled_channel = -1;
        if (want_reset === 1'b0 && $onehot(want_en)) begin
            for (int k = 0; k < 8; k++)
                if (want_en[k])
                    sampled_channel = k;
            sampled_level = in_p[sampled_channel] - in_n[sampled_channel];
        end
    end

    task automatic check_held();
        real held, expected, error_mv;
        held = out_p - out_n;
        if (want_reset === 1'b1) begin
            judge(held < tolerance && held > -tolerance,
                  $sformatf("held %0.2f mV in reset, expected 0", 1000.0 * held));
        end else if (sampled_channel >= 0) begin
            expected = 2.0 * (sampled_level + vos - ($itor(want_code) - 32.0) * step);
            error_mv = 1000.0 * (held - expected);
            if (error_mv > worst_mv)
                worst_mv = error_mv;
            if (-error_mv > worst_mv)
                worst_mv = -error_mv;
            judge(held - expected < tolerance && expected - held < tolerance,
                  $sformatf("held %0.2f mV, expected %0.2f mV (channel %0d, code %0d)",
                            1000.0 * held, 1000.0 * expected, sampled_channel, want_code));
        end
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    // Inputs and rst_n change 50 ns before the rising edge of phi2, channel
    // levels 50 ns after it. Checks fall 1 ns either side of each edge.
    integer  reset_periods = 0;
    integer  draw;
    realtime start;

    task automatic wait_until(input realtime moment);
        #(moment - $realtime);
    endtask

    initial begin
        sel   = 3'd0;
        trim  = 6'd0;
        rst_n = 1'b0;
        shuffle_inputs();
        #1 watching = 1'b1;
        compare_outputs("reset at start");

        for (int period = 0; period < PERIODS; period++) begin
            start = 200.0 * period;

            // New inputs
            wait_until(start + 50.0);
            draw = $unsigned($random(seed)) % 100;
            if (rst_n === 1'b0) begin
                if (reset_periods > 0)
                    reset_periods--;
                else
                    rst_n = 1'b1;
            end else if (draw < 6 && period > 2) begin
                rst_n         = 1'b0;
                reset_periods = $unsigned($random(seed)) % 3;
            end
            if (draw % 5 != 0)
                sel = $unsigned($random(seed)) % 8;
            draw = $unsigned($random(seed)) % 100;
            case (draw % 8)
                0:       trim = 6'd0;
                1:       trim = 6'd63;
                2:       trim = 6'd32 + $unsigned($random(seed)) % 3 - 1;
                3:       ;
                default: trim = $unsigned($random(seed)) % 64;
            endcase
            wait_until(start + 51.0);
            compare_outputs("after inputs changed");

            // Rising edge of phi2
            wait_until(start + 99.0);
            compare_outputs("before rising phi2");
            wait_until(start + 101.0);
            compare_outputs("after rising phi2");

            // Channel levels in mid hold
            wait_until(start + 150.0);
            if (period % 25 == 24)
                shuffle_inputs();

            // End of hold and falling edge of phi2
            wait_until(start + 195.0);
            check_held();
            wait_until(start + 197.0);
            compare_outputs("after falling phi2");
        end
        wait_until(200.0 * PERIODS);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("worst held error %0.3f mV, tolerance %0.3f mV", worst_mv, 1000.0 * tolerance);
        $finish;
    end

endmodule
