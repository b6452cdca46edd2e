// ---------------------------------------------------------------------------
// mt_cal_reset_tb.sv  unknown outputs of mt_cal after reset
// ---------------------------------------------------------------------------
`timescale 1ns/1fs

module mt_cal_reset_tb;

    localparam real REF_NS = 31.25;     // CLK_REF 32 MHz
    localparam int  CYCLES = 4;         // CLK_REF cycles before the outputs are read

    logic       CLK_REF;
    logic       EN;
    logic       OSC_CLK;
    logic [7:0] TARGET;
    logic [5:0] CODE;
    logic       OSC_EN;
    logic       KICK;
    logic       DONE;
    logic       CAL_ERR;

    mt_cal dut (
        .CLK_REF (CLK_REF),
        .EN      (EN),
        .OSC_CLK (OSC_CLK),
        .TARGET  (TARGET),
        .CODE    (CODE),
        .OSC_EN  (OSC_EN),
        .KICK    (KICK),
        .DONE    (DONE),
        .CAL_ERR (CAL_ERR)
    );

    // EN low from time 0; the replica and TARGET unknown, the clock unknown
    // until it starts
    initial begin
        EN      = 1'b0;
        OSC_CLK = 1'bx;
        TARGET  = 8'bx;
        CLK_REF = 1'bx;
        #(10.0);
        forever begin
            CLK_REF = 1'b0;
            #(REF_NS / 2);
            CLK_REF = 1'b1;
            #(REF_NS / 2);
        end
    end

    // unknown or floating output bits
    function automatic int unknown_bits(input logic [9:0] outputs);
        int count;
        count = 0;
        for (int index = 0; index < 10; index++)
            if (outputs[index] === 1'bx || outputs[index] === 1'bz)
                count++;
        return count;
    endfunction

    initial begin
        #(10.0 + CYCLES * REF_NS + 1.0);
        $display("unknown_outputs = %0d", unknown_bits({CAL_ERR, DONE, KICK, OSC_EN, CODE}));
        $finish;
    end

endmodule
