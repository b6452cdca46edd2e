// ---------------------------------------------------------------------------
// mt_cal.sv  replica frequency search and calibration sequencing
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module mt_cal #(
    parameter int SETTLE_CYCLES = 160
) (
    input  logic       CLK_REF,
    input  logic       EN,
    input  logic       OSC_CLK,
    input  logic [7:0] TARGET,
    output logic [5:0] CODE,
    output logic       OSC_EN,
    output logic       KICK,
    output logic       DONE,
    output logic       CAL_ERR
);

    localparam int TIMER_BITS = (SETTLE_CYCLES > 511) ? $clog2(SETTLE_CYCLES + 1) : 9;
    localparam int COUNT_BITS = 9;

    // last cycle or edge of each step
    localparam logic [TIMER_BITS-1:0] BIAS_LAST     = TIMER_BITS'(32 - 1);
    localparam logic [TIMER_BITS-1:0] KICK_LAST     = TIMER_BITS'(4 - 1);
    localparam logic [TIMER_BITS-1:0] SETTLE_LAST   = TIMER_BITS'(SETTLE_CYCLES - 1);
    localparam logic [TIMER_BITS-1:0] WATCHDOG_LAST = TIMER_BITS'(256 - 1);
    localparam logic [2:0]            WAIT_LAST     = 3'(2 - 1);
    localparam logic [2:0]            COUNT_LAST    = 3'(8 - 1);

    typedef enum logic [2:0] {
        S_IDLE,
        S_BIAS,
        S_KICK,
        S_SETTLE,
        S_WAIT,
        S_COUNT,
        S_DONE
    } state_t;

    // binary state: the first edge after EN rises moves only state[0] and
    // OSC_EN, so an edge close to the asynchronous reset release is harmless
    (* fsm_encoding = "none" *)
    state_t                 state;
    logic [1:0]             osc_sync;
    logic                   osc_last;
    logic [TIMER_BITS-1:0]  timer;
    logic [2:0]             edges;
    logic [COUNT_BITS-1:0]  count;
    logic [COUNT_BITS-1:0]  miss_last;
    logic [5:0]             trial_bit;
    logic                   above;
    logic [TIMER_BITS-1:0]  interval;

    // edge after synchroniser
    logic                   osc_edge;
    assign osc_edge = osc_sync[1] & ~osc_last;

    // From the second period of a count on, a period off its predecessor by
    // more than a quarter, and a cycle for the synchroniser, is a missed or
    // an extra OSC_CLK edge: a count taken across it would read a wrong
    // frequency, so the search ends there. The first period of a count is
    // only stored, since the replica may still be settling from the code
    // change before it. timer holds a period less one cycle at each edge.
    logic [TIMER_BITS:0]    tolerance;
    logic                   irregular;
    assign tolerance = {1'b0, interval >> 2} + 1'b1;
    assign irregular = (edges != 3'd0)
                    && (({1'b0, timer} > {1'b0, interval} + tolerance)
                     || ({1'b0, timer} + tolerance < {1'b0, interval}));

    // count at the 8th edge
    logic [COUNT_BITS-1:0]  count_end;
    assign count_end = (&count) ? count : count + 1'b1;

    // SAR decision
    logic                   slow;
    logic [5:0]             code_kept;
    logic [5:0]             trial_next;
    assign slow       = count_end > {1'b0, TARGET};
    assign code_kept  = slow ? CODE : (CODE & ~trial_bit);
    assign trial_next = trial_bit >> 1;

    // distance to TARGET
    logic [COUNT_BITS-1:0]  miss;
    logic                   neighbour_nearer;
    logic                   neighbour_farther;
    assign miss              = slow ? count_end - TARGET : TARGET - count_end;
    assign neighbour_nearer  = miss < miss_last;
    assign neighbour_farther = miss > miss_last;

    // The last trial code is already counted, so the final step counts only
    // its neighbour on the side of the search result. Ties keep the lower code.
    logic [5:0]             code_final;
    assign code_final = above ? (neighbour_nearer ? CODE : CODE - 1'b1)
                              : (neighbour_farther ? CODE + 1'b1 : CODE);

    // End of a count. The conditional operator carries an unknown search
    // register on to CODE, DONE and OSC_EN in simulation, where an if
    // statement would take its else branch and end the search quietly.
    logic                   searching;
    logic                   last_trial;
    logic                   at_top;
    logic                   search_ends;
    logic                   search_error;
    logic [5:0]             code_next;
    assign searching    = trial_bit != 6'd0;
    assign last_trial   = trial_next == 6'd0;
    assign at_top       = slow && (CODE == 6'd63);
    assign search_ends  = searching ? (last_trial && at_top) : 1'b1;
    assign search_error = searching ? 1'b1 : (code_final == 6'd0) || (code_final == 6'd63);
    assign code_next    = !searching  ? code_final
                        : !last_trial ? (code_kept | trial_next)
                        : !slow       ? CODE - 1'b1
                        : at_top      ? CODE
                        :               CODE + 1'b1;

    always_ff @(posedge CLK_REF or negedge EN) begin
        if (!EN) begin
            state      <= S_IDLE;
            osc_sync   <= '0;
            osc_last   <= 1'b0;
            timer      <= '0;
            edges      <= '0;
            count      <= '0;
            miss_last  <= '0;
            trial_bit  <= 6'b100000;
            above      <= 1'b0;
            interval   <= '0;
            CODE       <= 6'd32;
            OSC_EN     <= 1'b0;
            KICK       <= 1'b0;
            DONE       <= 1'b0;
            CAL_ERR    <= 1'b0;
        end else begin
            osc_sync <= {osc_sync[0], OSC_CLK};
            osc_last <= osc_sync[1];

            case (state)
                S_IDLE: begin
                    OSC_EN <= 1'b1;
                    state  <= S_BIAS;
                end

                // set again in case the first edge missed this flop
                S_BIAS: begin
                    OSC_EN <= 1'b1;
                    timer  <= timer + 1'b1;
                    if (timer == BIAS_LAST) begin
                        timer <= '0;
                        KICK  <= 1'b1;
                        state <= S_KICK;
                    end
                end

                S_KICK: begin
                    timer <= timer + 1'b1;
                    if (timer == KICK_LAST) begin
                        timer <= '0;
                        KICK  <= 1'b0;
                        state <= S_SETTLE;
                    end
                end

                S_SETTLE: begin
                    timer <= timer + 1'b1;
                    if (timer == SETTLE_LAST) begin
                        timer <= '0;
                        edges <= '0;
                        state <= S_WAIT;
                    end
                end

                // the second edge after a code change starts the count
                S_WAIT: begin
                    if (osc_edge) begin
                        timer <= '0;
                        edges <= edges + 1'b1;
                        if (edges == WAIT_LAST) begin
                            edges <= '0;
                            count <= '0;
                            state <= S_COUNT;
                        end
                    end else if (timer == WATCHDOG_LAST) begin
                        OSC_EN  <= 1'b0;
                        DONE    <= 1'b1;
                        CAL_ERR <= 1'b1;
                        state   <= S_DONE;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                S_COUNT: begin
                    count <= count_end;
                    if (osc_edge && irregular) begin
                        OSC_EN  <= 1'b0;
                        DONE    <= 1'b1;
                        CAL_ERR <= 1'b1;
                        state   <= S_DONE;
                    end else if (osc_edge) begin
                        timer    <= '0;
                        interval <= timer;
                        edges    <= edges + 1'b1;
                        // trial bit kept when the replica is slow; after the
                        // last trial its neighbour, then the result held
                        if (edges == COUNT_LAST) begin
                            edges     <= '0;
                            trial_bit <= trial_next;
                            miss_last <= miss;
                            above     <= slow;
                            CODE      <= code_next;
                            OSC_EN    <= !search_ends;
                            DONE      <= search_ends;
                            CAL_ERR   <= search_ends && search_error;
                            state     <= state_t'(search_ends ? S_DONE : S_WAIT);
                        end
                    end else if (timer == WATCHDOG_LAST) begin
                        OSC_EN  <= 1'b0;
                        DONE    <= 1'b1;
                        CAL_ERR <= 1'b1;
                        state   <= S_DONE;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                // hold until EN falls
                S_DONE: begin
                end

                default: state <= S_IDLE;
            endcase
        end
    end

endmodule
