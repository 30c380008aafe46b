// ============================================================================
// control_reset_tb.sv    control outputs after reset from unknown inputs
// ============================================================================
`timescale 1ns/1ps

module control_reset_tb;

    logic       phi2;
    logic       rst_n;
    logic [2:0] sel;
    logic [5:0] trim;
    wire  [7:0] en;
    wire  [5:0] code;
    wire        reset;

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

    // phi2 pulses from the start, with every other input unknown
    initial begin
        phi2 = 1'b0;
        forever begin
            #100 phi2 = 1'b1;
            #96  phi2 = 1'b0;
            #4;
        end
    end

    // ------------------------------------------------------------------------
    // Unknown output bits
    // ------------------------------------------------------------------------
    // A bit counts once if it is x or z at any check while rst_n is low,
    // with sel and trim still unknown and phi2 still running.
    logic [14:0] unknown = '0;

    task automatic look();
        logic [14:0] bits;
        bits = {reset, code, en};
        for (int k = 0; k < 15; k++)
            if ($isunknown(bits[k]))
                unknown[k] = 1'b1;
    endtask

    initial begin
        sel   = 'x;
        trim  = 'x;
        rst_n = 1'bx;
        #650 rst_n = 1'b0;
        #1   look();
        #99  look();
        #200 look();
        #200 look();
        $display("unknown bits %b (reset, code5..0, en7..0)", unknown);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
