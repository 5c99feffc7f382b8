// Directed checks of the calibration logic against a behavioural comparator.
`timescale 1ns / 1ps

module tb_prephase_cal;

    logic       clk = 1'b0;
    logic       clock_on = 1'b1;
    logic       rst_n = 1'b0;
    logic [1:0] mode = 2'd0;
    logic [5:0] att = 6'd0;
    logic [2:0] trim8_in = 3'd0;
    logic [2:0] trim16_in = 3'd0;
    logic       cmp;
    logic       busy, cal_en, wake, nulling, track, range, latch;
    logic [2:0] trim8, trim16, trim8a, trim8b, trim16a, trim16b;
    logic [5:0] att_q;

    real exact8 = 2.6;   // code at which each bit would be exact
    real exact16 = 5.3;

    int failures = 0;
    int latches = 0;
    int busy_clocks = 0;

    prephase_cal dut (.*);

    always #5 if (clock_on) clk = ~clk;

    // Judged state: arm a at its code, arm b one lower, so half a code below arm a
    real judged;
    always @* begin
        if (att_q == 6'd16)      judged = (real'(trim8a) + real'(trim8b)) / 2.0;
        else if (att_q == 6'd32) judged = (real'(trim16a) + real'(trim16b)) / 2.0;
        else                     judged = 0.0;
        cmp = att_q == 6'd16 ? judged < exact8 : att_q == 6'd32 ? judged < exact16 : 1'b0;
    end

    always @(posedge latch) latches++;

    // Null must end half a clock before att_q leaves the null state
    int early_nulls = 0;
    int late_nulls = 0;
    always @(negedge nulling) begin
        #1;
        if (busy && att_q == 6'd63 && !clk) early_nulls++;
        else if (busy) late_nulls++;
    end
    always @(posedge clk) if (busy) busy_clocks++;

    task automatic check(input string name, input bit ok);
        if (ok) $display("PASS %s", name);
        else begin
            $display("FAIL %s", name);
            failures++;
        end
    endtask

    task automatic calibrate(input logic [1:0] new_mode);
        clock_on = 1'b1;
        mode = new_mode;
        rst_n = 1'b0;
        latches = 0;
        busy_clocks = 0;
        early_nulls = 0;
        late_nulls = 0;
        #23 rst_n = 1'b1;
        repeat (3) @(posedge clk);
        wait (!busy);
        @(negedge clk);
        clock_on = 1'b0;
        #50;
    endtask

    task automatic passes_att(input string name);
        att = 6'd0;
        #5 check({name, " att 0 without clock"}, att_q == 6'd0);
        att = 6'd32;
        #5 check({name, " att 32 without clock"}, att_q == 6'd32);
        att = 6'd45;
        #5 check({name, " att 45 without clock"}, att_q == 6'd45);
        check({name, " controls idle"}, !cal_en && !wake && !nulling && !track && !range && !latch);
    endtask

    initial begin
        // MODE 0: both searches, rounding to the nearest code
        exact8 = 2.6;
        exact16 = 5.3;
        calibrate(2'd0);
        check("mode 0 trim8 rounds 2.6 up to 3", trim8 == 3'd3);
        check("mode 0 trim16 rounds 5.3 down to 5", trim16 == 3'd5);
        check("mode 0 six decisions", latches == 6);
        check("mode 0 null ends half a clock before Ref", early_nulls == 6 && late_nulls == 0);
        check("mode 0 lasts 68 clocks", busy_clocks == 68);
        check("mode 0 arms agree after calibration", trim8a == trim8 && trim8b == trim8 && trim16a == trim16 && trim16b == trim16);
        passes_att("mode 0");

        exact8 = 6.9;
        exact16 = 0.6;
        calibrate(2'd0);
        check("mode 0 trim8 reaches 7", trim8 == 3'd7);
        check("mode 0 trim16 rounds 0.6 to 1", trim16 == 3'd1);

        exact8 = -0.3;
        exact16 = 7.6;
        calibrate(2'd0);
        check("mode 0 trim8 reaches 0", trim8 == 3'd0);
        check("mode 0 trim16 reaches 7", trim16 == 3'd7);

        // MODE 1: trim8 preset, 16 dB search alone
        trim8_in = 3'd6;
        exact16 = 3.4;
        calibrate(2'd1);
        check("mode 1 keeps trim8 preset", trim8 == 3'd6);
        check("mode 1 trim16 rounds 3.4 to 3", trim16 == 3'd3);
        check("mode 1 three decisions", latches == 3);
        check("mode 1 lasts 34 clocks", busy_clocks == 34);
        passes_att("mode 1");

        // MODE 2: both preset, no search
        trim8_in = 3'd1;
        trim16_in = 3'd2;
        calibrate(2'd2);
        check("mode 2 trims preset", trim8 == 3'd1 && trim16 == 3'd2);
        check("mode 2 no decisions", latches == 0 && busy_clocks == 0);
        passes_att("mode 2");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
