// =============================================================================
// husmo_reg_tb.sv             Self-checking testbench of husmo_reg
// =============================================================================
`timescale 1ns / 1ps

module husmo_reg_tb;

    localparam real   PERIOD     = 20.0;
    localparam int    CYCLES     = 2000;
    localparam int    RESET_RATE = 40;
    localparam [7:0]  RESET_CODE = 8'h80;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       load = 1'b0;
    logic [7:0] code = 8'h00;
    logic [7:0] b;

    logic [7:0] expected;
    int         seed;
    int         state;
    int         failures = 0;
    int         cycles = 0;
    int         checks = 0;
    int         loads = 0;
    int         resets = 0;

    husmo_reg dut (.CLK(clk), .RST_N(rst_n), .LOAD(load), .CODE(code), .B(b));

    // ---------------------------------------------------------------------
    // Reference model
    // ---------------------------------------------------------------------
    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            expected <= RESET_CODE;
        else if (load)
            expected <= code;

    // ---------------------------------------------------------------------
    // Comparison
    // ---------------------------------------------------------------------
    task automatic check(input string where);
        checks++;
        if (b !== expected) begin
            failures++;
            if (failures <= 10)
                $display("FAIL %s at %t: B = %h, expected %h (LOAD %b, CODE %h, RST_N %b)",
                         where, $time, b, expected, load, code, rst_n);
        end
    endtask

    // ---------------------------------------------------------------------
    // Stimulus
    // ---------------------------------------------------------------------
    initial begin
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        state = seed;
        void'($urandom(state));
        $timeformat(-9, 1, " ns", 0);

        // power-on reset, released away from any clock edge
        #1 rst_n = 1'b0;
        #(PERIOD * 0.3);
        check("power-on reset");
        rst_n = 1'b1;

        repeat (CYCLES) begin
            // new inputs in the low phase
            #(PERIOD * 0.2);
            code = $urandom;
            load = $urandom_range(1, 0);
            if (load)
                loads++;

            // asynchronous reset pulse inside the low phase now and then
            if ($urandom_range(RESET_RATE - 1, 0) == 0) begin
                resets++;
                #(PERIOD * 0.05);
                rst_n = 1'b0;
                #0.1;
                check("reset assertion");
                #(PERIOD * 0.1);
                rst_n = 1'b1;
                #(PERIOD * 0.15);
            end else begin
                #(PERIOD * 0.3);
            end
            check("before the rising edge");

            // rising edge
            clk = 1'b1;
            #(PERIOD * 0.2);
            cycles++;
            check("after the rising edge");

            // falling edge, B must hold
            #(PERIOD * 0.3);
            clk = 1'b0;
            #0.1;
            check("after the falling edge");
        end

        // a rising edge while reset is held must not load
        load = 1'b1;
        code = ~RESET_CODE;
        rst_n = 1'b0;
        #(PERIOD * 0.5);
        clk = 1'b1;
        #(PERIOD * 0.2);
        check("rising edge under reset");
        clk = 1'b0;

        if (loads == 0 || loads == cycles || resets == 0) begin
            failures++;
            $display("FAIL stimulus: %0d loads and %0d resets in %0d cycles", loads, resets, cycles);
        end

        $display("seed %0d: %0d checks, %0d loads, %0d resets", seed, checks, loads, resets);
        $display("failures = %0d", failures);
        $display("cycles = %0d", cycles);
        $finish;
    end

endmodule
