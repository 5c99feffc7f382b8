// Directed checks of the calibration logic against a behavioural comparator.
`timescale 1ns / 1ps

module tb_prephase_cal;

    localparam real CLOCK_NS = 10.0;
    localparam int  SEARCH_CLOCKS = 36;

    logic       clk = 1'b0;
    logic       clock_on = 1'b1;
    logic       rst_n = 1'b1;
    logic [1:0] mode = 2'd0;
    logic [5:0] att = 6'd0;
    logic [2:0] trim8_in = 3'd0;
    logic [2:0] trim16_in = 3'd0;
    logic       cmp = 1'b0;
    logic       busy, cal_en, wake, nulling, hold, range, latch;
    logic [2:0] trim8, trim16, trim8a_b, trim8b_b, trim16a_b, trim16b_b;
    logic [2:0] trim8a, trim8b, trim16a, trim16b;   // arm codes, active high
    assign trim8a  = ~trim8a_b;
    assign trim8b  = ~trim8b_b;
    assign trim16a = ~trim16a_b;
    assign trim16b = ~trim16b_b;
    logic [5:0] att_q;

    real exact8 = 2.6;   // code at which each bit would be exact
    real exact16 = 5.3;

    int failures = 0;
    int latches = 0;
    int busy_clocks = 0;
    int state_errors = 0;
    int read_errors = 0;
    int unread_decisions = 0;
    int test_clock = 0;
    real busy_start = -1.0;

    prephase_cal dut (.*);

    always #5 if (clock_on) clk = ~clk;

    // COMPARATOR
    // The StrongARM decides at the latch's rising edge and resets when latch falls, so cmp is
    // unknown whenever latch is low and a logic that read it then would lose the search.
    always @(posedge latch) begin
        latches++;
        if (att_q == 6'd16)      cmp <= #1 (real'(trim8a) + real'(trim8b)) / 2.0 < exact8;
        else if (att_q == 6'd32) cmp <= #1 (real'(trim16a) + real'(trim16b)) / 2.0 < exact16;
        else                     cmp <= #1 1'bx;
    end

    always @(negedge latch) cmp <= #1 1'bx;

    // CONTROL EDGES
    string events[$];
    string expected[$];
    bit    recording = 1'b0;

    // Every change of the ordered controls, with its time, for the order and spacing checks
    string change_names[$];
    string change_kinds[$];
    real   change_times[$];

    task automatic note(input string name, input logic level);
        if (recording) events.push_back($sformatf("%s %s %0.3f", name, level ? "rise" : "fall", $realtime));
    endtask

    task automatic note_change(input string name, input string kind);
        if (!recording) return;
        change_names.push_back(name);
        change_kinds.push_back(kind);
        change_times.push_back($realtime);
    endtask

    always @(hold)    note("hold", hold);
    always @(nulling) note("nulling", nulling);
    always @(latch)   note("latch", latch);
    always @(wake)    note("wake", wake);
    always @(range)   note("range", range);
    always @(busy)    note("busy", busy);

    always @(hold)    note_change("hold", hold ? "rise" : "fall");
    always @(nulling) note_change("nulling", nulling ? "rise" : "fall");
    always @(latch)   note_change("latch", latch ? "rise" : "fall");
    always @(wake)    note_change("wake", wake ? "rise" : "fall");
    always @(att_q)   note_change("att_q", $sformatf("%0d", att_q));

    always @(posedge busy) if (recording) busy_start = $realtime;

    task automatic expect_edge(input string name, input bit rising, input real t);
        expected.push_back($sformatf("%s %s %0.3f", name, rising ? "rise" : "fall", t));
    endtask

    // Null, Ref and Test of each decision from its Null start, as the comparator needs them
    task automatic expect_search(input real start);
        real null_start, ref_start;
        expect_edge("wake", 1, start);
        expect_edge("wake", 0, start + 40.0);
        expect_edge("nulling", 1, start);
        // the first Null of a search lasts six clocks, the others four
        for (int decision = 0; decision < 3; decision++) begin
            null_start = start + 40.0 + (decision > 0 ? 20.0 : 0.0) + 100.0 * decision;
            ref_start = null_start + (decision > 0 ? 40.0 : 60.0);
            if (decision > 0) expect_edge("nulling", 1, null_start);
            expect_edge("hold", 1, ref_start - 15.0);
            expect_edge("nulling", 0, ref_start - 5.0);
            expect_edge("hold", 0, ref_start);
            expect_edge("hold", 1, ref_start + 25.0);
            expect_edge("latch", 1, ref_start + 55.0);
            expect_edge("hold", 0, ref_start + 60.0);
            expect_edge("latch", 0, ref_start + 65.0);
        end
    endtask

    task automatic expect_calibration(input logic [1:0] run_mode, input real start);
        real search = SEARCH_CLOCKS * CLOCK_NS;
        expected.delete();
        if (run_mode > 2'd1) return;
        expect_edge("busy", 1, start);
        expect_search(start);
        if (run_mode == 2'd0) begin
            expect_edge("range", 1, start);
            expect_edge("range", 0, start + search);
            expect_search(start + search);
            expect_edge("busy", 0, start + 2.0 * search);
        end else begin
            expect_edge("busy", 0, start + search);
        end
    endtask

    // Every expected edge must be seen once at its time, and no other
    task automatic compare_edges(input string name);
        int missing = 0;
        int found;
        foreach (expected[i]) begin
            found = -1;
            foreach (events[j]) if (found < 0 && events[j] == expected[i]) found = j;
            if (found < 0) begin
                missing++;
                if (missing <= 3) $display("  expected %s, not seen", expected[i]);
            end else begin
                events.delete(found);
            end
        end
        foreach (events[j]) if (j < 3) $display("  unexpected %s", events[j]);
        check(name, missing == 0 && events.size() == 0 && expected.size() > 0);
    endtask

    // ORDER AND SPACING
    // Time of the first change of name to kind after (or, with backward set, the last one
    // before) time t, or -1 when there is none. An empty kind matches any change.
    function automatic real find_change(input string name, input string kind, input real t, input bit backward);
        real found = -1.0;
        foreach (change_times[i]) begin
            if (change_names[i] != name || (kind != "" && change_kinds[i] != kind)) continue;
            if (backward && change_times[i] < t - 1e-3) found = change_times[i];
            if (!backward && change_times[i] > t + 1e-3 && found < 0.0) found = change_times[i];
        end
        return found;
    endfunction

    function automatic bit spaced(input real from, input real to, input real ns);
        return from >= 0.0 && to >= 0.0 && to - from > ns - 1e-3 && to - from < ns + 1e-3;
    endfunction

    // Each decision's hold, nulling and latch edges against the att_q steps that start Ref and
    // Test; returns the number of decisions whose edges are out of order or spacing.
    function automatic int misplaced_decisions(input int decisions_expected);
        int decisions = 0;
        int wrong = 0;
        real ref_start, test_start, read_edge;
        foreach (change_times[i]) begin
            if (change_names[i] != "att_q" || (change_kinds[i] != "15" && change_kinds[i] != "31")) continue;
            decisions++;
            ref_start  = change_times[i];
            test_start = find_change("att_q", "", ref_start, 0);
            read_edge  = find_change("att_q", "", test_start, 0);
            if (!spaced(find_change("hold", "rise", ref_start, 1), ref_start, 15.0)
                || !spaced(find_change("nulling", "fall", ref_start, 1), ref_start, 5.0)
                || !spaced(find_change("hold", "rise", ref_start, 1), find_change("nulling", "fall", ref_start, 1), 10.0)
                || !spaced(ref_start, find_change("hold", "fall", ref_start - 1.0, 0), 0.0)
                || !spaced(ref_start, test_start, 30.0)
                || !spaced(find_change("hold", "rise", test_start, 1), test_start, 5.0)
                || !spaced(test_start, find_change("hold", "fall", test_start, 0), 30.0)
                || !spaced(test_start, find_change("latch", "rise", test_start, 0), 25.0)
                || !spaced(test_start, read_edge, 30.0)
                || !spaced(read_edge, find_change("latch", "fall", test_start, 0), 5.0))
                wrong++;
        end
        return wrong + (decisions != decisions_expected);
    endfunction

    // The hold's openings, the clamps' release and both latch edges sit on falling clock edges
    // and must be the only change of any ordered control there. The rest move together at the
    // rising edge that starts a step, where no order between them is needed.
    function automatic int shared_edges();
        int shared = 0;
        foreach (change_times[i]) begin
            bit lone = change_names[i] == "latch"
                       || (change_names[i] == "nulling" && change_kinds[i] == "fall")
                       || (change_names[i] == "hold" && change_kinds[i] == "rise");
            if (!lone) continue;
            foreach (change_times[j])
                if (j != i && change_times[j] > change_times[i] - 1e-3 && change_times[j] < change_times[i] + 1e-3) begin
                    shared++;
                    if (shared <= 3)
                        $display("  %s %s shares %0.3f ns with %s %s", change_names[i], change_kinds[i],
                                 change_times[i], change_names[j], change_kinds[j]);
                end
        end
        return shared;
    endfunction

    // The logic reads cmp at the third rising edge of Test, where latch must still be high
    always @(posedge clk) begin
        if (busy && (att_q == 6'd16 || att_q == 6'd32)) begin
            test_clock++;
            if (test_clock == 3 && (latch !== 1'b1 || $isunknown(cmp))) unread_decisions++;
        end else begin
            test_clock = 0;
        end
    end

    // STATE OF EACH CLOCK
    // att_q and the Pi arms 1 ns after each rising edge, from the clock's place in the search
    always @(posedge clk) begin
        if (busy) busy_clocks++;
        #1;
        if (busy && busy_start >= 0.0) check_state(int'(($realtime - 1.0 - busy_start) / CLOCK_NS));
    end

    task automatic check_state(input int clock);
        int  place = clock % SEARCH_CLOCKS;
        bit  coarse = mode == 2'd0 && clock < SEARCH_CLOCKS;
        int  null_clocks = place < 16 ? 6 : 4;
        int  phase = place < 16 ? place - 4 : (place - 16) % 10;
        bit  test = place >= 4 && phase >= null_clocks + 3;
        logic [5:0] want;
        if (place < 4 || phase < null_clocks) want = 6'd63;
        else if (phase < null_clocks + 3)     want = coarse ? 6'd15 : 6'd31;
        else                        want = coarse ? 6'd16 : 6'd32;
        if (att_q !== want || cal_en !== 1'b1 || range !== coarse) state_errors++;
        if (test && coarse)
            begin if (trim8a == 3'd0 || trim8a - trim8b != 3'd1 || trim16a != trim16 || trim16b != trim16) state_errors++; end
        else if (test)
            begin if (trim16a == 3'd0 || trim16a - trim16b != 3'd1 || trim8a != trim8 || trim8b != trim8) state_errors++; end
        else if (trim8a != trim8 || trim8b != trim8 || trim16a != trim16 || trim16b != trim16)
            state_errors++;
    endtask

    task automatic check(input string name, input bit ok);
        if (ok) $display("PASS %s", name);
        else begin
            $display("FAIL %s", name);
            failures++;
        end
    endtask

    // RUNS
    task automatic calibrate(input logic [1:0] new_mode);
        rst_n = 1'b0;
        mode = new_mode;
        clock_on = 1'b1;
        #7;
        check($sformatf("mode %0d outputs known in reset", new_mode),
              !$isunknown({busy, trim8, trim16, att_q, trim8a_b, trim8b_b, trim16a_b, trim16b_b,
                           cal_en, wake, nulling, hold, range, latch}));
        latches = 0;
        busy_clocks = 0;
        state_errors = 0;
        unread_decisions = 0;
        busy_start = -1.0;
        events.delete();
        change_names.delete();
        change_kinds.delete();
        change_times.delete();
        recording = 1'b1;
        @(negedge clk) #3 rst_n = 1'b1;
        repeat (3) @(posedge clk);
        wait (!busy);
        @(negedge clk);
        clock_on = 1'b0;
        #50;
        recording = 1'b0;
    endtask

    task automatic passes_att(input string name);
        logic [5:0] words [4] = '{6'd0, 6'd32, 6'd45, 6'd63};
        int wrong = 0;
        foreach (words[i]) begin
            att = words[i];
            #1 if (att_q !== words[i]) wrong++;
        end
        check({name, " att drives att_q with CLK stopped"}, wrong == 0 && clk == 1'b0);
        check({name, " controls idle"}, !cal_en && !wake && !nulling && !hold && !range && !latch && !busy);
        check({name, " arms agree with the codes in use"},
              trim8a == trim8 && trim8b == trim8 && trim16a == trim16 && trim16b == trim16);
    endtask

    task automatic full_run(input string name, input logic [1:0] run_mode);
        calibrate(run_mode);
        expect_calibration(run_mode, busy_start);
        compare_edges({name, " control edges on the clock at every decision"});
        check({name, " hold, nulling and latch in order and spacing at every decision"},
              misplaced_decisions(run_mode == 2'd0 ? 6 : 3) == 0);
        check({name, " no two ordered controls change on one edge"},
              shared_edges() == 0 && change_times.size() > 0);
        check({name, " latch high across every read of cmp"}, unread_decisions == 0);
        check({name, " att_q and arms at every clock"}, state_errors == 0 && busy_clocks > 0);
        check({name, " busy starts at the first rising edge after reset"},
              busy_start > 0.0 && (int'(busy_start) % 10) == 5);
    endtask

    initial begin
        #2;

        // MODE 0: both searches, rounding to the nearest code
        exact8 = 2.6;
        exact16 = 5.3;
        full_run("mode 0", 2'd0);
        check("mode 0 trim8 rounds 2.6 up to 3", trim8 == 3'd3);
        check("mode 0 trim16 rounds 5.3 down to 5", trim16 == 3'd5);
        check("mode 0 six decisions", latches == 6);
        check("mode 0 lasts 72 clocks", busy_clocks == 72);
        passes_att("mode 0");

        exact8 = 6.9;
        exact16 = 0.6;
        full_run("mode 0 far codes", 2'd0);
        check("mode 0 trim8 reaches 7", trim8 == 3'd7);
        check("mode 0 trim16 rounds 0.6 to 1", trim16 == 3'd1);

        exact8 = -0.3;
        exact16 = 7.6;
        calibrate(2'd0);
        check("mode 0 trim8 reaches 0", trim8 == 3'd0);
        check("mode 0 trim16 reaches 7", trim16 == 3'd7);

        // ROUNDING EITHER SIDE OF A CODE BOUNDARY
        exact8 = 2.45;
        exact16 = 4.55;
        calibrate(2'd0);
        check("mode 0 trim8 2.45 just under the 2 to 3 boundary gives 2", trim8 == 3'd2);
        check("mode 0 trim16 4.55 just over the 4 to 5 boundary gives 5", trim16 == 3'd5);

        exact8 = 2.55;
        exact16 = 4.45;
        calibrate(2'd0);
        check("mode 0 trim8 2.55 just over the 2 to 3 boundary gives 3", trim8 == 3'd3);
        check("mode 0 trim16 4.45 just under the 4 to 5 boundary gives 4", trim16 == 3'd4);

        // MODE 1: trim8 preset, 16 dB search alone
        trim8_in = 3'd6;
        exact16 = 3.4;
        full_run("mode 1", 2'd1);
        check("mode 1 keeps trim8 preset", trim8 == 3'd6);
        check("mode 1 trim16 rounds 3.4 to 3", trim16 == 3'd3);
        check("mode 1 three decisions", latches == 3);
        check("mode 1 lasts 36 clocks", busy_clocks == 36);
        passes_att("mode 1");

        exact16 = 0.45;
        full_run("mode 1 low code", 2'd1);
        check("mode 1 trim16 0.45 just under the 0 to 1 boundary gives 0", trim16 == 3'd0);

        exact16 = 6.55;
        calibrate(2'd1);
        check("mode 1 trim16 6.55 just over the 6 to 7 boundary gives 7", trim16 == 3'd7);

        // MODE 2: both preset, no search
        trim8_in = 3'd1;
        trim16_in = 3'd2;
        calibrate(2'd2);
        check("mode 2 trims preset", trim8 == 3'd1 && trim16 == 3'd2);
        check("mode 2 no decisions", latches == 0 && busy_clocks == 0 && busy_start < 0.0);
        check("mode 2 no control edges", events.size() == 0);
        passes_att("mode 2");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
