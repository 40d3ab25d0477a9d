// =============================================================================
// husmo_reg.sv                Husmo code register
// =============================================================================
module husmo_reg (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       LOAD,
    input  logic [7:0] CODE,
    output logic [7:0] B
);

    // Reset to midscale, so that the DAC starts at half of its range
    localparam logic [7:0] RESET_CODE = 8'h80;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            B <= RESET_CODE;
        else if (LOAD)
            B <= CODE;
    end

endmodule
