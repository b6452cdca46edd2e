// ---------------------------------------------------------------------------
// mt_cal_reset_tb.sv  mt_cal outputs known from reset to DONE
// ---------------------------------------------------------------------------
// The same bench runs on the RTL and on the flow's routed netlist, so it uses
// only the ports of mt_cal and nothing inside it.
`timescale 1ns/1fs

module mt_cal_reset_tb;

    localparam real REF_NS       = 31.25;    // CLK_REF 32 MHz
    localparam int  RESET_CYCLES = 8;        // EN low with the clock running
    localparam real RELEASE_NS   = 7.3;      // EN rises off the clock grid
    localparam int  LIMIT_CYCLES = 4000;     // 125 us, twice a calibration with every watchdog
    localparam int  AFTER_DONE   = 16;       // cycles checked with the result held
    localparam real START_NS     = 1000.0;   // replica start-up after KICK rises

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

    // -----------------------------------------------------------------------
    // Inputs
    // -----------------------------------------------------------------------
    initial begin
        CLK_REF = 1'b0;
        forever #(REF_NS / 2) CLK_REF = ~CLK_REF;
    end

    initial begin
        EN     = 1'b0;
        TARGET = 8'd131;
        #(RESET_CYCLES * REF_NS + RELEASE_NS);
        EN = 1'b1;
    end

    // -----------------------------------------------------------------------
    // Replica model
    // -----------------------------------------------------------------------
    // 1.2 MHz plus 25 kHz a code, so TARGET 131 lands near code 30. It runs
    // from KICK while OSC_EN is high; an unknown CODE or OSC_EN gives an
    // unknown OSC_CLK, as the replica's frequency would then be unknown.
    bit kicked = 0;

    always @(posedge KICK) kicked = 1;

    function automatic real half_period_ns(input logic [5:0] code);
        return 500.0 / (1.2 + 0.025 * code);
    endfunction

    initial begin
        OSC_CLK = 1'b0;
        wait (kicked);
        #(START_NS);
        forever begin
            if (OSC_EN === 1'b0) begin
                OSC_CLK = 1'b0;
                #(REF_NS);
            end else if (OSC_EN === 1'b1 && !$isunknown(CODE)) begin
                OSC_CLK = (OSC_CLK === 1'b1) ? 1'b0 : 1'b1;
                #(half_period_ns(CODE));
            end else begin
                OSC_CLK = 1'bx;
                #(REF_NS);
            end
        end
    end

    // -----------------------------------------------------------------------
    // Checks
    // -----------------------------------------------------------------------
    // Every output bit at every falling CLK_REF edge, from the first cycle
    // of reset until AFTER_DONE cycles after DONE rises.
    logic [9:0] outputs;
    logic [9:0] ever_unknown = '0;
    int         cycles = 0;
    int         done_cycles = 0;

    assign outputs = {CAL_ERR, DONE, KICK, OSC_EN, CODE};

    function automatic int bits_set(input logic [9:0] bits);
        int count = 0;
        for (int index = 0; index < 10; index++)
            if (bits[index] === 1'b1)
                count++;
        return count;
    endfunction

    initial begin
        forever begin
            @(negedge CLK_REF);
            cycles++;
            for (int index = 0; index < 10; index++)
                if (outputs[index] === 1'bx || outputs[index] === 1'bz)
                    ever_unknown[index] = 1'b1;
            if (DONE === 1'b1)
                done_cycles++;
            if (done_cycles == AFTER_DONE || cycles == LIMIT_CYCLES) begin
                // known outputs that never reach DONE leave the test undecided
                if (done_cycles == 0 && ever_unknown == '0)
                    $display("FAIL DONE not reached within %0d cycles", LIMIT_CYCLES);
                $display("reset_cycles = %0d", cycles);
                $display("unknown_outputs = %0d", bits_set(ever_unknown));
                $finish;
            end
        end
    end

endmodule
