// ---------------------------------------------------------------------------
// mt_cal_tb.sv  self-checking bench of mt_cal with a replica model
// ---------------------------------------------------------------------------
// Replica edges sit half a picosecond off the CLK_REF grid, so no edge races
// a clock edge and every count is the floor or ceiling of its exact value.
`timescale 1ns/1fs

module mt_cal_tb;

    // timing
    localparam real REF_NS       = 31.25;       // CLK_REF 32 MHz
    localparam real OFF_GRID_NS  = 0.0005;
    localparam real CAL_LIMIT_NS = 60000.0;     // calibration time budget
    localparam real TIMEOUT_NS   = 400000.0;    // one calibration
    localparam real LIMIT_NS     = 50.0e6;      // the whole bench
    localparam real HOLD_NS      = 3000.0;      // longer than the slowest replica period
    localparam int  SETTLE       = 160;         // mt_cal's default, as murtrack uses it
    localparam int  BIAS         = 32;
    localparam int  KICK_CYCLES  = 4;
    localparam int  WATCHDOG     = 256;
    localparam int  START_PS     = 2000000;     // replica start-up after KICK rises

    // corners of doc/range.rst
    localparam int  TT = 0, SS_COLD = 1, SS_HOT = 2, FF_COLD = 3;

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

    // reference clock, rising edges at 15.625 ns + k * 31.25 ns
    initial begin
        CLK_REF = 1'b0;
        forever #(REF_NS / 2) CLK_REF = ~CLK_REF;
    end

    // -----------------------------------------------------------------------
    // Checks
    // -----------------------------------------------------------------------
    int failures = 0;
    int checks   = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    function automatic int distance(input int a, input int b);
        return (a > b) ? a - b : b - a;
    endfunction

    function automatic bit same_time(input realtime a, input realtime b);
        return (a > b ? a - b : b - a) < OFF_GRID_NS / 2;
    endfunction

    function automatic realtime next_edge(input realtime after);
        return REF_NS / 2 + REF_NS * $ceil((after - REF_NS / 2) / REF_NS);
    endfunction

    // -----------------------------------------------------------------------
    // Replica model
    // -----------------------------------------------------------------------
    // regulated frequency in MHz at codes 0, 8, ..., 56, 63
    real frequency [0:3][0:8];
    initial frequency = '{
        '{1.094, 1.521, 1.848, 2.116, 2.344, 2.542, 2.717, 2.874, 3.000},
        '{0.984, 1.382, 1.686, 1.937, 2.150, 2.337, 2.503, 2.651, 2.769},
        '{0.792, 1.087, 1.318, 1.506, 1.665, 1.803, 1.927, 2.034, 2.118},
        '{1.514, 2.107, 2.563, 2.938, 3.259, 3.539, 3.787, 4.011, 4.190}
    };

    // half period at each code, whole picoseconds
    int half_ps [0:63];

    task automatic load_corner(input int corner);
        int  point;
        int  low;
        int  high;
        real mhz;
        for (int code = 0; code < 64; code++) begin
            point = (code < 56) ? code / 8 : 7;
            low   = 8 * point;
            high  = (point == 7) ? 63 : low + 8;
            mhz   = frequency[corner][point] + (frequency[corner][point + 1] - frequency[corner][point])
                    * (code - low) / (high - low);
            half_ps[code] = $rtoi(5.0e5 / mhz + 0.5);
        end
    endtask

    // Counts set directly, falling by `step` a code. Each is a multiple of 8,
    // so its half period is whole picoseconds and the count exact.
    task automatic load_counts(input int top_code, input int step, input int top_count);
        int count;
        for (int code = 0; code < 64; code++) begin
            count = top_count - step * (code - top_code);
            count = (count < 24) ? 24 : count;
            half_ps[code] = count * 15625 / 8;
        end
    endtask

    // count over 8 periods at a code: floor or ceiling, saturated at 511
    function automatic int low_count(input int code);
        int count;
        count = 8 * half_ps[code] / 15625;
        return (count > 511) ? 511 : count;
    endfunction

    function automatic int high_count(input int code);
        int count;
        count = (8 * half_ps[code] + 15624) / 15625;
        return (count > 511) ? 511 : count;
    endfunction

    // replica controls and state
    bit      starts    = 1;      // 0: never oscillates
    int      phase_ps  = 0;      // added to the start-up, sets the edge phase
    int      die_step  = -1;     // code step at which it stops, -1 never
    int      die_edges = 0;      // rising edges at that step before it stops
    int      skip_step = -1;     // code step at which one edge is missed, -1 never
    int      skip_edge = 0;      // the rising edge at that step that is missed
    realtime resume_edge;        // the first rising edge after the missed one
    realtime after_resume;       // the rising edge after that
    bit      skipped;
    bit      stopped;
    int      step;               // code changes since start-up
    int      step_edges;         // rising edges at the present code
    logic [5:0] edge_code;
    logic [5:0] period_code;
    realtime last_edge;

    // Runs from KICK while OSC_EN is high and CODE is known. Each period takes
    // the code seen at the rising edge before, so the first period after a
    // code change is still at the old frequency, as the DAC and the replica
    // settle.
    initial begin
        OSC_CLK = 1'b0;
        forever begin
            @(posedge KICK);
            step       = 0;
            step_edges = 0;
            edge_code  = CODE;
            if (starts) begin
                #(START_PS / 1000.0 + phase_ps / 1000.0 + OFF_GRID_NS);
                while (OSC_EN === 1'b1 && !stopped && !$isunknown(CODE)) begin
                    period_code = edge_code;
                    if (CODE !== edge_code) begin
                        step++;
                        step_edges = 0;
                        edge_code  = CODE;
                    end
                    step_edges++;
                    if (step == skip_step && step_edges == skip_edge) begin
                        skipped = 1;
                    end else begin
                        OSC_CLK = 1'b1;
                        if (skipped && resume_edge > 0 && after_resume == 0)
                            after_resume = $realtime;
                        if (skipped && resume_edge == 0)
                            resume_edge = $realtime;
                        last_edge = $realtime;
                    end
                    if (step == die_step && step_edges == die_edges)
                        stopped = 1;
                    #(half_ps[period_code] / 1000.0);
                    OSC_CLK = 1'b0;
                    #(half_ps[period_code] / 1000.0);
                end
            end
        end
    end

    // -----------------------------------------------------------------------
    // Expected search result
    // -----------------------------------------------------------------------
    // Every code the search of section 5 can hold, and every code it can
    // try, when each count is the floor or the ceiling of its exact value
    // (one bit of `choice` a count).
    task automatic search(input int target, output logic [63:0] found, output logic [63:0] tried);
        int          code;
        int          trial;
        int          count;
        int          neighbour;
        int          trial_miss;
        int          neighbour_miss;
        int          held;
        bit          slow;
        found = '0;
        tried = '0;
        for (int choice = 0; choice < 128; choice++) begin
            code = 0;
            for (int b = 5; b >= 0; b--) begin
                trial = code | (1 << b);
                tried[trial] = 1'b1;
                count = choice[b] ? high_count(trial) : low_count(trial);
                slow  = count > target;
                if (slow)
                    code = trial;
            end
            if (slow && trial == 63) begin
                held = 63;
            end else begin
                neighbour      = slow ? trial + 1 : trial - 1;
                tried[neighbour] = 1'b1;
                trial_miss     = distance(count, target);
                neighbour_miss = distance(choice[6] ? high_count(neighbour) : low_count(neighbour), target);
                if (neighbour_miss < trial_miss)
                    held = neighbour;
                else if (neighbour_miss > trial_miss)
                    held = trial;
                else
                    held = (trial < neighbour) ? trial : neighbour;
            end
            found[held] = 1'b1;
        end
    endtask

    // The code is nearest TARGET for some choice of quantised counts: its
    // least miss is no more than every other code's largest.
    function automatic bit could_be_nearest(input int held, input int target);
        int worst;
        int least;
        int own;
        least = 1 << 20;
        for (int code = 0; code < 64; code++) begin
            worst = distance(low_count(code), target);
            if (distance(high_count(code), target) > worst)
                worst = distance(high_count(code), target);
            if (worst < least)
                least = worst;
        end
        own = (target < low_count(held))  ? low_count(held) - target :
              (target > high_count(held)) ? target - high_count(held) : 0;
        return own <= least;
    endfunction

    function automatic string code_list(input logic [63:0] codes);
        string text;
        text = "";
        for (int code = 0; code < 64; code++)
            if (codes[code])
                text = {text, $sformatf(" %0d", code)};
        return text;
    endfunction

    // -----------------------------------------------------------------------
    // Output events of one calibration
    // -----------------------------------------------------------------------
    realtime en_rise;
    realtime osc_en_rise;
    realtime osc_en_fall;
    realtime kick_rise;
    realtime kick_fall;
    realtime done_rise;
    realtime code_change;
    logic [63:0] codes_seen;
    int      osc_en_rises;
    int      osc_en_falls;
    int      kick_rises;
    int      kick_falls;
    int      done_rises;
    int      changes_after_done;

    always @(posedge OSC_EN) if (EN) begin osc_en_rises++; osc_en_rise = $realtime; end
    always @(negedge OSC_EN) if (EN) begin osc_en_falls++; osc_en_fall = $realtime; end
    always @(posedge KICK)   if (EN) begin kick_rises++;   kick_rise   = $realtime; end
    always @(negedge KICK)   if (EN) begin kick_falls++;   kick_fall   = $realtime; end
    always @(posedge DONE)   if (EN) begin done_rises++;   done_rise   = $realtime; end
    always @(CODE)           if (EN) begin code_change = $realtime; codes_seen[CODE] = 1'b1; end
    always @(CODE or CAL_ERR or OSC_EN or KICK)
        if (EN && done_rises > 0 && $realtime > done_rise)
            changes_after_done++;

    task automatic clear_events();
        en_rise            = 0;
        osc_en_rise        = 0;
        osc_en_fall        = 0;
        kick_rise          = 0;
        kick_fall          = 0;
        done_rise          = 0;
        code_change        = 0;
        codes_seen         = '0;
        osc_en_rises       = 0;
        osc_en_falls       = 0;
        kick_rises         = 0;
        kick_falls         = 0;
        done_rises         = 0;
        changes_after_done = 0;
    endtask

    // -----------------------------------------------------------------------
    // Calibration steps
    // -----------------------------------------------------------------------
    task automatic check_reset(input string label);
        check(CODE === 6'd32 && OSC_EN === 1'b0 && KICK === 1'b0 && DONE === 1'b0 && CAL_ERR === 1'b0,
              $sformatf({"%s: reset outputs CODE 32, OSC_EN KICK DONE CAL_ERR 0 expected, ",
                         "seen CODE %0d OSC_EN %b KICK %b DONE %b CAL_ERR %b"},
                        label, CODE, OSC_EN, KICK, DONE, CAL_ERR));
    endtask

    // EN low long enough for the replica to stop, then EN rising off the grid
    task automatic start(input int target, input int phase);
        EN = 1'b0;
        #(HOLD_NS);
        TARGET   = target;
        phase_ps = phase;
        stopped  = 0;
        skipped  = 0;
        resume_edge  = 0;
        after_resume = 0;
        clear_events();
        @(posedge CLK_REF);
        #(7.3);
        EN      = 1'b1;
        en_rise = $realtime;
    endtask

    task automatic wait_done(input string label);
        while (DONE !== 1'b1 && $realtime - en_rise < TIMEOUT_NS)
            @(posedge CLK_REF);
        check(DONE === 1'b1, $sformatf("%s: DONE expected within %0.0f us, not seen", label, TIMEOUT_NS / 1000));
    endtask

    // sequencing of section 5 up to DONE
    task automatic check_sequence(input string label);
        check(osc_en_rises == 1 && same_time(osc_en_rise, next_edge(en_rise)),
              $sformatf("%s: OSC_EN rising once at the first CLK_REF edge %0.3f ns expected, seen %0d rises, at %0.3f ns",
                        label, next_edge(en_rise), osc_en_rises, osc_en_rise));
        check(kick_rises == 1 && same_time(kick_rise - osc_en_rise, BIAS * REF_NS),
              $sformatf("%s: one KICK %0d cycles after OSC_EN expected, seen %0d, after %0.2f cycles",
                        label, BIAS, kick_rises, (kick_rise - osc_en_rise) / REF_NS));
        check(kick_falls == 1 && same_time(kick_fall - kick_rise, KICK_CYCLES * REF_NS),
              $sformatf("%s: KICK %0d cycles long expected, seen %0.2f cycles", label, KICK_CYCLES,
                        (kick_fall - kick_rise) / REF_NS));
        check(done_rises == 1 && osc_en_falls == 1 && same_time(osc_en_fall, done_rise),
              $sformatf("%s: OSC_EN falling once at DONE expected, seen %0d falls at %0.3f ns, DONE at %0.3f ns",
                        label, osc_en_falls, osc_en_fall, done_rise));
    endtask

    // outputs held after DONE, then the reset values once EN falls
    task automatic finish(input string label);
        #(HOLD_NS);
        check(changes_after_done == 0 && DONE === 1'b1 && OSC_EN === 1'b0,
              $sformatf("%s: outputs held after DONE expected, seen %0d changes, DONE %b OSC_EN %b",
                        label, changes_after_done, DONE, OSC_EN));
        #(2.1);
        EN = 1'b0;
        #(0.1);
        check_reset($sformatf("%s, EN low", label));
    endtask

    // one calibration with a running replica, checked against the search;
    // `exact` is the one code a case must hold, -1 for none
    task automatic calibrate(input int target, input int phase, input bit timed, input int exact,
                             input string label);
        logic [63:0] expected;
        logic [63:0] tried;
        start(target, phase);
        wait_done(label);
        check_sequence(label);
        if (timed)
            check(done_rise - en_rise <= CAL_LIMIT_NS,
                  $sformatf("%s: DONE within %0.0f us expected, seen %0.2f us", label, CAL_LIMIT_NS / 1000,
                            (done_rise - en_rise) / 1000));
        search(target, expected, tried);
        check(expected[CODE] === 1'b1,
              $sformatf("%s: CODE one of%s expected, seen %0d", label, code_list(expected), CODE));
        check((codes_seen & ~tried & ~expected) == '0,
              $sformatf("%s: trial codes among%s expected, seen%s", label, code_list(tried | expected),
                        code_list(codes_seen)));
        check(could_be_nearest(CODE, target),
              $sformatf("%s: CODE nearest TARGET %0d expected, seen %0d with count %0d to %0d",
                        label, target, CODE, low_count(CODE), high_count(CODE)));
        check(CAL_ERR === (CODE == 6'd0 || CODE == 6'd63),
              $sformatf("%s: CAL_ERR %b expected at CODE %0d, seen %b", label, CODE == 6'd0 || CODE == 6'd63,
                        CODE, CAL_ERR));
        if (exact >= 0)
            check(CODE === exact, $sformatf("%s: CODE %0d expected, seen %0d", label, exact, CODE));
        finish(label);
    endtask

    // A replica that stops: CAL_ERR, code held, DONE 256 cycles after the last
    // edge is seen, two flip-flops after the first CLK_REF edge that samples it,
    // or 256 cycles after the settle time if no edge comes after it.
    task automatic lose_replica(input int target, input bit live, input int at_step, input int at_edge,
                                input string label);
        realtime quiet;
        starts    = live;
        die_step  = at_step;
        die_edges = at_edge;
        start(target, 0);
        wait_done(label);
        check_sequence(label);
        quiet = kick_fall + SETTLE * REF_NS;
        if (live && next_edge(last_edge) + 2 * REF_NS > quiet)
            quiet = next_edge(last_edge) + 2 * REF_NS;
        check(same_time(done_rise - quiet, WATCHDOG * REF_NS),
              $sformatf("%s: DONE %0d cycles after the last edge is seen expected, seen %0.2f cycles",
                        label, WATCHDOG, (done_rise - quiet) / REF_NS));
        check(CAL_ERR === 1'b1, $sformatf("%s: CAL_ERR 1 expected, seen %b", label, CAL_ERR));
        check(code_change <= quiet + OFF_GRID_NS,
              $sformatf("%s: CODE held from the last edge seen expected, changed %0.2f cycles after it",
                        label, (code_change - quiet) / REF_NS));
        finish(label);
        starts    = 1;
        die_step  = -1;
        die_edges = 0;
    endtask

    // A replica that misses one comparator edge, as one whose envelope sags
    // below the comparator's offset: the period across the gap is off its
    // predecessor, so the search ends with CAL_ERR at the edge after the gap,
    // code held, and no count across the gap is taken. A gap in the first
    // period of a count is stored as that count's first period, and the next
    // period ends the search (`late`).
    task automatic miss_edge(input int target, input int at_step, input int at_edge, input bit late,
                             input string label);
        realtime seen;
        skip_step = at_step;
        skip_edge = at_edge;
        start(target, 0);
        wait_done(label);
        check_sequence(label);
        seen = next_edge(late ? after_resume : resume_edge) + 2 * REF_NS;
        check(skipped && resume_edge > 0, $sformatf("%s: the missed edge expected in the search, not reached", label));
        check(same_time(done_rise, seen),
              $sformatf("%s: DONE 2 cycles after the edge after the gap is seen expected at %0.3f ns, seen %0.3f ns",
                        label, seen, done_rise));
        check(CAL_ERR === 1'b1, $sformatf("%s: CAL_ERR 1 expected, seen %b", label, CAL_ERR));
        check(code_change <= resume_edge,
              $sformatf("%s: CODE held from the gap expected, changed %0.2f cycles after it",
                        label, (code_change - resume_edge) / REF_NS));
        finish(label);
        skip_step = -1;
        skip_edge = 0;
    endtask

    // -----------------------------------------------------------------------
    // Cases
    // -----------------------------------------------------------------------
    string corner_name [0:3] = '{"tt", "ss_cold", "ss_hot", "ff_cold"};

    initial begin
        EN     = 1'b0;
        TARGET = 8'd128;
        #(100.0);
        check_reset("start");

        // every TARGET at the four corners, the phase moving from case to case
        for (int corner = TT; corner <= FF_COLD; corner++) begin
            load_corner(corner);
            for (int target = 100; target <= 160; target++)
                calibrate(target, (target * 7919 + corner * 104729) % (2 * half_ps[32]), 1, -1,
                          $sformatf("%s target %0d", corner_name[corner], target));
        end

        // beyond both ends of the range: the search ends at code 0 or 63,
        // and at the slowest codes it may take longer than the budget
        for (int corner = TT; corner <= FF_COLD; corner++) begin
            load_corner(corner);
            calibrate(40, 777 * corner, 0, 63, $sformatf("%s target 40", corner_name[corner]));
            calibrate(255, 555 * corner, 0, (corner == SS_HOT) ? -1 : 0,
                      $sformatf("%s target 255", corner_name[corner]));
        end
        load_corner(FF_COLD);
        for (int target = 161; target <= 175; target++)
            calibrate(target, 333 * target, 1, -1, $sformatf("ff_cold target %0d", target));

        // ties in the final comparison keep the lower code
        load_counts(20, 16, 136);
        calibrate(128, 0, 0, 20, "tie, neighbour below");
        load_counts(21, 16, 136);
        calibrate(128, 0, 0, 21, "tie, neighbour above");

        // Counts past 511 saturate, every trial is slow and the search ends at
        // 63; a wrapped count of 56 would end it at 0.
        load_counts(0, 0, 568);
        calibrate(128, 0, 0, 63, "count past 511");

        // dead from the start and stopping in WAIT and in COUNT
        load_corner(TT);
        lose_replica(128, 0, -1, 0, "dead replica");
        lose_replica(128, 1, 1, 1, "replica stops in WAIT of step 1");
        lose_replica(128, 1, 3, 2, "replica stops at the count start of step 3");
        lose_replica(128, 1, 4, 6, "replica stops in COUNT of step 4");
        lose_replica(128, 1, 6, 9, "replica stops before the last neighbour edge");

        // one edge missed in the first period of a count, in its second,
        // mid-count and at the last edge of the neighbour's count
        miss_edge(128, 2, 3, 1, "edge missed in the first period of the count of step 2");
        miss_edge(128, 1, 4, 0, "edge missed in the second period of the count of step 1");
        miss_edge(128, 4, 6, 0, "edge missed in COUNT of step 4");
        miss_edge(128, 6, 10, 0, "edge missed at the last edge of the neighbour's count");
        load_corner(FF_COLD);
        miss_edge(175, 3, 7, 0, "edge missed in COUNT at ff_cold, 7 to 8 cycles a period");
        load_corner(TT);

        // EN falling during KICK and in COUNT of step 3, then clean calibrations
        start(128, 0);
        @(posedge KICK);
        #(40.0);
        EN = 1'b0;
        #(0.1);
        check_reset("EN low during KICK");
        start(128, 1234);
        while (!(step == 3 && step_edges == 5) && $realtime - en_rise < TIMEOUT_NS)
            @(posedge CLK_REF);
        check(step == 3 && step_edges == 5, "EN low mid-search: step 3 of the search expected, not reached");
        #(7.3);
        EN = 1'b0;
        #(0.1);
        check_reset("EN low mid-search");
        #(HOLD_NS);
        check_reset("EN held low");
        calibrate(128, 5678, 1, -1, "EN rising again");
        load_corner(SS_HOT);
        calibrate(150, 4321, 1, -1, "EN rising again at ss_hot");

        close();
    end

    // a search that never ends still closes the bench
    initial begin
        #(LIMIT_NS);
        check(0, $sformatf("bench end within %0.0f ms expected, not reached", LIMIT_NS / 1e6));
        close();
    end

    task automatic close();
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    endtask

endmodule
