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
    output logic [2:0] trim8a_b,   // arm codes, active low: the analog top's trim drivers
    output logic [2:0] trim8b_b,   // are single inverters
    output logic [2:0] trim16a_b,
    output logic [2:0] trim16b_b,
    output logic       cal_en,
    output logic       wake,
    output logic       nulling,    // null in the analog top, a keyword here
    output logic       hold,
    output logic       range,
    output logic       latch
);

    typedef enum logic [1:0] {WAKE, NULL_STEP, REF, TEST} step_t;

    localparam logic [2:0] POWER_UP_CODE = 3'd4;

    step_t      step;
    logic [2:0] count;
    logic [1:0] bit_index;
    logic [2:0] sar;
    logic       search16;
    logic       started;

    step_t      step_next;
    logic [2:0] count_next;
    logic [1:0] bit_index_next;
    logic [2:0] sar_next;
    logic       search16_next;
    logic       busy_next;
    logic [2:0] trim8_next;
    logic [2:0] trim16_next;

    logic [2:0] trial;
    logic [2:0] last_count;
    logic       last_clock;
    logic       testing_next;

    logic [5:0] att_cal;
    logic       clamp;         // Wake and Null
    logic       testing;       // Test
    logic       opening;       // 15 ns before Ref to 5 ns into it
    logic       released;      // 5 ns before Ref to 5 ns into it
    logic       window;        // 25 ns into Ref to 5 ns into Test
    logic       strobe;        // 25 ns into Test to 5 ns into the next step

    assign trial      = sar | (3'b001 << bit_index);
    // Wake and Null last four clocks, Ref and Test three. The first Null of a search lasts
    // six, so the front end's recovery from Wake has settled before the first null sample.
    always_comb begin
        case (step)
            REF, TEST: last_count = 3'd2;
            NULL_STEP: last_count = bit_index == 2'd2 ? 3'd5 : 3'd3;
            default:   last_count = 3'd3;
        endcase
    end
    assign last_clock = count == last_count;

    // NEXT STATE
    always_comb begin
        step_next      = step;
        count_next     = count;
        bit_index_next = bit_index;
        sar_next       = sar;
        search16_next  = search16;
        busy_next      = busy;
        trim8_next     = trim8;
        trim16_next    = trim16;

        if (!started) begin
            case (mode)
                2'd0: busy_next = 1'b1;
                2'd1: begin
                    busy_next     = 1'b1;
                    search16_next = 1'b1;
                    trim8_next    = trim8_in;
                end
                default: begin
                    trim8_next  = trim8_in;
                    trim16_next = trim16_in;
                end
            endcase
        end else if (busy) begin
            count_next = last_clock ? 3'd0 : count + 3'd1;
            if (last_clock) begin
                case (step)
                    WAKE:      step_next = NULL_STEP;
                    NULL_STEP: step_next = REF;
                    REF:       step_next = TEST;
                    TEST: begin
                        // Arm b sits one code low, so keeping on cmp rounds to the nearest code
                        if (cmp) sar_next = trial;
                        if (bit_index != 2'd0) begin
                            bit_index_next = bit_index - 2'd1;
                            step_next      = NULL_STEP;
                        end else begin
                            if (search16) begin
                                trim16_next = cmp ? trial : sar;
                                busy_next   = 1'b0;
                            end else begin
                                trim8_next    = cmp ? trial : sar;
                                search16_next = 1'b1;
                            end
                            sar_next       = 3'd0;
                            bit_index_next = 2'd2;
                            step_next      = WAKE;
                        end
                    end
                endcase
            end
        end
    end

    assign testing_next = busy_next && step_next == TEST;

    // RISING EDGE
    // Every control is registered from the next state, so it changes at the clock edge
    // that starts its step and never glitches on the way.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            started   <= 1'b0;
            busy      <= 1'b0;
            search16  <= 1'b0;
            step      <= WAKE;
            count     <= 3'd0;
            bit_index <= 2'd2;
            sar       <= 3'd0;
            trim8     <= POWER_UP_CODE;
            trim16    <= POWER_UP_CODE;
            trim8a_b  <= ~POWER_UP_CODE;
            trim8b_b  <= ~POWER_UP_CODE;
            trim16a_b <= ~POWER_UP_CODE;
            trim16b_b <= ~POWER_UP_CODE;
            att_cal   <= 6'd0;
            wake      <= 1'b0;
            range     <= 1'b0;
            clamp     <= 1'b0;
            testing   <= 1'b0;
        end else begin
            started   <= 1'b1;
            busy      <= busy_next;
            search16  <= search16_next;
            step      <= step_next;
            count     <= count_next;
            bit_index <= bit_index_next;
            sar       <= sar_next;
            trim8     <= trim8_next;
            trim16    <= trim16_next;

            trim8a_b  <= ~(testing_next && !search16_next ? trial         : trim8_next);
            trim8b_b  <= ~(testing_next && !search16_next ? trial - 3'd1  : trim8_next);
            trim16a_b <= ~(testing_next &&  search16_next ? trial         : trim16_next);
            trim16b_b <= ~(testing_next &&  search16_next ? trial - 3'd1  : trim16_next);

            case (step_next)
                REF:     att_cal <= search16_next ? 6'd31 : 6'd15;
                TEST:    att_cal <= search16_next ? 6'd32 : 6'd16;
                default: att_cal <= 6'd63;
            endcase

            wake    <= busy_next && step_next == WAKE;
            range   <= busy_next && !search16_next;
            clamp   <= busy_next && (step_next == WAKE || step_next == NULL_STEP);
            testing <= testing_next;
        end
    end

    // FALLING EDGE
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            opening  <= 1'b0;
            released <= 1'b0;
            window   <= 1'b0;
            strobe   <= 1'b0;
        end else begin
            opening  <= busy && step == NULL_STEP && count >= last_count - 3'd1;
            released <= busy && step == NULL_STEP && last_clock;
            window   <= busy && step == REF && last_clock;
            strobe   <= busy && step == TEST && last_clock;
        end
    end

    // CONTROLS
    // nulling and hold change at both clock edges. Each is a gate on rising-edge and
    // falling-edge flip-flops whose outputs never change within half a clock of each other,
    // so the gate cannot glitch. In Null the hold opens 10 ns before the clamps release and
    // tracks again 5 ns after, so the pedestal is stored with the offset whatever the skew.
    assign cal_en  = busy;
    assign nulling = clamp && !released;
    assign hold    = (clamp && opening) || window || testing;

    // latch stays high across the edge that reads cmp, since the StrongARM holds the decision
    assign latch   = strobe;

    // ATT drives att_q without the clock once calibration is over, so CLK may stop
    assign att_q = busy ? att_cal : att;

endmodule
