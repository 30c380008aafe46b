// ============================================================================
// control.sv    channel enable and trim code registers
// ============================================================================

module control (
    input  logic phi2,
    input  logic rst_n,
    input  logic sel0,
    input  logic sel1,
    input  logic sel2,
    input  logic trim0,
    input  logic trim1,
    input  logic trim2,
    input  logic trim3,
    input  logic trim4,
    input  logic trim5,
    output logic en0,
    output logic en1,
    output logic en2,
    output logic en3,
    output logic en4,
    output logic en5,
    output logic en6,
    output logic en7,
    output logic code0,
    output logic code1,
    output logic code2,
    output logic code3,
    output logic code4,
    output logic code5,
    output logic reset
);

    localparam logic [5:0] CODE_MID = 6'd32;

    logic [2:0] select;
    logic [7:0] enable;
    logic [5:0] code;

    assign select = {sel2, sel1, sel0};

    // Registers on phi2
    // Reset leaves the steered DAC at mid code, so half a step of offset remains.
    always_ff @(posedge phi2 or negedge rst_n) begin
        if (!rst_n) begin
            enable <= '0;
            code   <= CODE_MID;
            reset  <= 1'b1;
        end else begin
            enable <= 8'b1 << select;
            code   <= {trim5, trim4, trim3, trim2, trim1, trim0};
            reset  <= 1'b0;
        end
    end

    // Scalar outputs
    assign {en7, en6, en5, en4, en3, en2, en1, en0} = enable;
    assign {code5, code4, code3, code2, code1, code0} = code;

endmodule
