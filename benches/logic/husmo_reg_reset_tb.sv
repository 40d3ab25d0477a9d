// =============================================================================
// husmo_reg_reset_tb.sv       Reset from unknown inputs
// =============================================================================
`timescale 1ns / 1ps

module husmo_reg_reset_tb;

    localparam [7:0] RESET_CODE = 8'h80;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic       load = 1'bx;
    logic [7:0] code = 8'hxx;
    wire  [7:0] b;

    int unknown = 0;

    husmo_reg dut (.CLK(clk), .RST_N(rst_n), .LOAD(load), .CODE(code), .B(b));

    initial begin
        #10;
        $display("B = %b before reset", b);

        // reset alone, every other input still unknown
        rst_n = 1'b0;
        #10;
        $display("B = %b after reset", b);

        for (int index = 0; index < 8; index++)
            if ($isunknown(b[index]))
                unknown++;
        if (unknown == 0 && b !== RESET_CODE)
            $fatal(1, "B resets to %h, not %h", b, RESET_CODE);

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
