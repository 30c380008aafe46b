// ============================================================================
// bench.sv    records of the model for spectra, gain and linearity
// ============================================================================
`timescale 1ns/1fs

module bench;

    // ------------------------------------------------------------------------
    // Run settings
    // ------------------------------------------------------------------------
    // +mode=spectrum|track|gain|ramp  +out=FILE  +samples=N  +cycles=M
    // +vicm=V  +amplitude=V (differential peak)  +settle=N (samples dropped)
    // +code=N (trim code, 32 unless given)
    localparam real PERIOD = 200.0;
    localparam real PI     = 3.141592653589793;

    string  mode, out_path;
    integer samples, cycles, settle;
    real    vicm, amplitude, frequency;

    // the track record needs its sample times on the model's step grid
    localparam real TRACK_CYCLES  = 5.0;
    localparam real TRACK_SAMPLES = 1024.0;
    localparam real TRACK_FREQ    = 2.2998e6;
    localparam real TRACK_SPACING = TRACK_CYCLES / (TRACK_SAMPLES * TRACK_FREQ) * 1e9;
    localparam real STEP          = TRACK_SPACING / 8.0;
    // The transistor track deck refreshes the bootstraps until 100 ns and
    // then tracks, so the model starts its track phase at the phase that
    // the sine has there, and each side's gates take their boost at the
    // same level.
    localparam real TRACK_REFRESH = 100.0;
    real step;

    real        in_p [0:7];
    real        in_n [0:7];
    logic       phi1, phi1e, phi2, reset;
    logic [7:0] en;
    logic [5:0] code;
    real        out_p, out_n;

    rinth_model #(.STEP(STEP)) dut (
        .in_p(in_p), .in_n(in_n), .phi1(phi1), .phi1e(phi1e), .phi2(phi2),
        .en(en), .code(code), .reset(reset), .out_p(out_p), .out_n(out_n)
    );

    // ------------------------------------------------------------------------
    // Inputs
    // ------------------------------------------------------------------------
    real differential;

    task automatic drive(input real level);
        differential = level;
        in_p[0] = vicm + 0.5 * level;
        in_n[0] = vicm - 0.5 * level;
    endtask

    // The model steps every STEP from the rising edge of phi1 and reads its
    // inputs at each step. The sine is written half a step ahead with its
    // value at the coming step, so that no read races a write.
    logic sine_on;
    initial sine_on = 1'b0;

    real shift_ns;
    initial shift_ns = 0.0;

    function automatic real sine(input real time_ns);
        return amplitude * $sin(2.0 * PI * frequency * (time_ns + shift_ns) * 1e-9);
    endfunction

    always @(posedge phi1) begin : follow
        real origin;
        integer k;
        if (sine_on) begin
            origin = $realtime;
            #(step / 2.0);
            for (k = 1; phi1 === 1'b1; k = k + 1) begin
                drive(sine(origin + k * step));
                #(step);
            end
        end
    end

    // level for the start of the next track phase
    always @(negedge phi2) begin
        if (sine_on) drive(sine($realtime + 4.0));
    end

    // ------------------------------------------------------------------------
    // Phases at 5 MS/s
    // ------------------------------------------------------------------------
    task automatic one_period;
        phi1  = 1'b1;
        phi1e = 1'b1;
        #94  phi1e = 1'b0;
        #2   phi1  = 1'b0;
        #4   phi2  = 1'b1;
        #96  phi2  = 1'b0;
        #4;
    endtask

    function automatic real held;
        return out_p - out_n;
    endfunction

    // ------------------------------------------------------------------------
    // Records
    // ------------------------------------------------------------------------
    integer fd, k, trim;
    real    level;

    initial begin
        if (!$value$plusargs("mode=%s", mode)) begin $display("bench: no +mode"); $fatal(1); end
        if (!$value$plusargs("out=%s", out_path)) begin $display("bench: no +out"); $fatal(1); end
        if (!$value$plusargs("vicm=%f", vicm)) vicm = 0.9;
        step = STEP;
        if ($value$plusargs("model_step=%f", step) && mode == "track") begin
            $display("bench: the track record keeps its own step");
            $fatal(1);
        end
        if (!$value$plusargs("samples=%d", samples)) samples = 1024;
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 471;
        if (!$value$plusargs("settle=%d", settle)) settle = 4;
        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.4;
        frequency = cycles * 5.0e6 / samples;

        for (k = 0; k < 8; k = k + 1) begin
            in_p[k] = vicm;
            in_n[k] = vicm;
        end
        en    = 8'b0000_0001;
        if (!$value$plusargs("code=%d", trim)) trim = 32;
        code  = trim[5:0];
        reset = 1'b0;
        phi1  = 1'b0;
        phi1e = 1'b0;
        phi2  = 1'b0;
        fd = $fopen(out_path, "w");
        if (fd == 0) begin $display("bench: cannot write %s", out_path); $fatal(1); end
        #1;

        // coherent sine, one held sample a period
        if (mode == "spectrum") begin
            sine_on = 1'b1;
            drive(sine($realtime));
            for (k = 0; k < settle + samples; k = k + 1) begin
                one_period();
                if (k >= settle) $fdisplay(fd, "%0d %.9e", k - settle, held());
            end

        // continuous track, plate difference on a grid of 8 model steps
        end else if (mode == "track") begin
            frequency = TRACK_FREQ;
            shift_ns = TRACK_REFRESH - $realtime;
            sine_on = 1'b1;
            drive(sine($realtime));
            phi1  = 1'b1;
            phi1e = 1'b1;
            repeat (205 * 8) #(STEP);
            for (k = 0; k < TRACK_SAMPLES; k = k + 1) begin
                repeat (8) #(STEP);
                #0.000001;
                $fdisplay(fd, "%0d %.9e", k, dut.node_c[0] - dut.node_c[1]);
            end

        // two held levels, -400 and +400 mV
        end else if (mode == "gain") begin
            for (k = 0; k < 2 * settle; k = k + 1) begin
                drive(k < settle ? -0.4 : 0.4);
                one_period();
                if (k == settle - 1 || k == 2 * settle - 1)
                    $fdisplay(fd, "%0d %.9e %.9e", k / settle, differential, held());
            end

        // slow ramp over the full scale, one level a period
        end else if (mode == "ramp") begin
            for (k = 0; k < settle + samples; k = k + 1) begin
                level = -amplitude + 2.0 * amplitude * (k - settle) / (samples - 1);
                drive(k < settle ? -amplitude : level);
                one_period();
                if (k >= settle) $fdisplay(fd, "%0d %.9e %.9e", k - settle, differential, held());
            end

        end else begin
            $display("bench: unknown mode %s", mode);
            $fatal(1);
        end
        $fclose(fd);
        $finish;
    end

endmodule
