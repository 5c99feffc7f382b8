// Power-up trim search of the 8 and 16 dB bits, and the attenuation word once it is done.
`timescale 1ns / 1ps

module prephase_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] mode,       // 0 full, 1 preset trim8, 2 and 3 preset both
    input  logic [5:0] att,
    input  logic [2:0] trim8_in,
    input  logic [2:0] trim16_in,
    input  logic       cmp,
    output logic       busy,
    output logic [2:0] trim8,
    output logic [2:0] trim16,
    output logic [5:0] att_q,
    output logic [2:0] trim8a,
    output logic [2:0] trim8b,
    output logic [2:0] trim16a,
    output logic [2:0] trim16b,
    output logic       cal_en,
    output logic       wake,
    output logic       nulling,    // null in the analog top, a keyword here
    output logic       track,
    output logic       range,
    output logic       latch
);

    typedef enum logic [1:0] {WAKE, NULL_STEP, REF, TEST} step_t;

    localparam logic [2:0] POWER_UP_CODE = 3'd4;

    step_t      step;
    logic [1:0] count;
    logic [1:0] bit_index;
    logic [2:0] sar;
    logic       search16;
    logic       started;
    logic       latch_armed;
    logic       null_released;

    logic [2:0] trial;
    logic [2:0] trial_low;
    logic       last_clock;
    logic       testing;

    assign trial     = sar | (3'b001 << bit_index);
    assign trial_low = trial - 3'd1;
    assign testing   = busy && step == TEST;

    // Wake, Null and Ref last four clocks and Test two. The tap sees about 5 kOhm
    // into its 1.2 pF hold, so it needs four clocks to settle within 0.7%.
    assign last_clock = step == TEST ? count == 2'd1 : count == 2'd3;

    // SEQUENCE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy      <= 1'b0;
            started   <= 1'b0;
            search16  <= 1'b0;
            step      <= WAKE;
            count     <= 2'd0;
            bit_index <= 2'd2;
            sar       <= 3'd0;
            trim8     <= POWER_UP_CODE;
            trim16    <= POWER_UP_CODE;
        end else if (!started) begin
            started <= 1'b1;
            case (mode)
                2'd0: begin
                    busy <= 1'b1;
                end
                2'd1: begin
                    busy     <= 1'b1;
                    search16 <= 1'b1;
                    trim8    <= trim8_in;
                end
                default: begin
                    trim8  <= trim8_in;
                    trim16 <= trim16_in;
                end
            endcase
        end else if (busy) begin
            count <= last_clock ? 2'd0 : count + 2'd1;
            if (last_clock) begin
                case (step)
                    WAKE:      step <= NULL_STEP;
                    NULL_STEP: step <= REF;
                    REF:       step <= TEST;
                    TEST: begin
                        // Arm b sits one code low, so keeping on cmp rounds to the nearest code
                        sar <= cmp ? trial : sar;
                        if (bit_index != 2'd0) begin
                            bit_index <= bit_index - 2'd1;
                            step      <= NULL_STEP;
                        end else begin
                            if (search16) begin
                                trim16 <= cmp ? trial : sar;
                                busy   <= 1'b0;
                            end else begin
                                trim8    <= cmp ? trial : sar;
                                search16 <= 1'b1;
                            end
                            sar       <= 3'd0;
                            bit_index <= 2'd2;
                            step      <= WAKE;
                        end
                    end
                endcase
            end
        end
    end

    // NULL RELEASE
    // Null ends at the falling edge in the last Null clock, so the comparator takes its
    // null sample before the Ref state reaches RFOUT through the switch gate delays.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) null_released <= 1'b0;
        else        null_released <= busy && step == NULL_STEP && last_clock;
    end

    // LATCH STROBE
    // Rises at the falling edge in the second Test clock and falls at the rising
    // edge where cmp is read, so the comparator sees 15 ns of settled Test state.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) latch_armed <= 1'b0;
        else        latch_armed <= testing && count == 2'd1;
    end

    assign latch = latch_armed && testing && count == 2'd1;

    // CONTROLS
    assign cal_en  = busy;
    assign wake    = busy && step == WAKE;
    assign nulling = busy && (step == WAKE || step == NULL_STEP) && !null_released;
    assign track   = busy && step != TEST;
    assign range   = busy && !search16;

    // ATT drives att_q without the clock once calibration is over, so CLK may stop
    always_comb begin
        if (!busy)
            att_q = att;
        else if (step == WAKE || step == NULL_STEP)
            att_q = 6'd63;
        else if (step == REF)
            att_q = search16 ? 6'd31 : 6'd15;
        else
            att_q = search16 ? 6'd32 : 6'd16;
    end

    assign trim8a  = testing && !search16 ? trial     : trim8;
    assign trim8b  = testing && !search16 ? trial_low : trim8;
    assign trim16a = testing &&  search16 ? trial     : trim16;
    assign trim16b = testing &&  search16 ? trial_low : trim16;

endmodule
