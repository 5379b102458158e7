// =============================================================================
// rx_seq.sv   training sequencer on clk_div
// =============================================================================

module rx_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        clock_stopped,
    input  logic        valid,
    input  logic        at_target,
    input  logic        cal_done,
    input  logic        cal_failed,
    input  logic        locked,
    input  logic [3:0]  bit_errors,
    input  logic        window_end,
    input  logic        sparse,
    output logic        restart,
    output logic        progress,
    output logic [5:0]  target,
    output logic        cal,
    output logic        lms_run,
    output logic        lms_seed,
    output logic [2:0]  state,
    output logic        checked,
    output logic [6:0]  cause,
    output logic [2:0]  failed_in,
    output logic [31:0] error_count,
    output logic [31:0] bit_count
);

    // ---------------------------------------------------------------------------
    // States, causes and times (clk_div cycles of 5 ns)
    // ---------------------------------------------------------------------------

    localparam logic [2:0] IDLE   = 3'd0;
    localparam logic [2:0] CAL    = 3'd1;
    localparam logic [2:0] COARSE = 3'd2;
    localparam logic [2:0] CENTRE = 3'd3;
    localparam logic [2:0] ADAPT  = 3'd4;
    localparam logic [2:0] READY  = 3'd5;
    localparam logic [2:0] FAIL   = 3'd6;

    localparam int CAUSE_CAL     = 0;
    localparam int CAUSE_LOCK    = 1;
    localparam int CAUSE_EYE     = 2;
    localparam int CAUSE_CHECK   = 3;
    localparam int CAUSE_TIMEOUT = 4;
    localparam int CAUSE_TRAIN   = 5;
    localparam int CAUSE_CLOCK   = 6;

    // Time-outs are four times the nominal state times of 31, 40, 87, 20 and
    // 41 us; training as a whole has 1 ms from the start bit.
    localparam logic [16:0] LIMIT_CAL    = 17'd24800;
    localparam logic [16:0] LIMIT_COARSE = 17'd32000;
    localparam logic [16:0] LIMIT_CENTRE = 17'd69600;
    localparam logic [16:0] LIMIT_ADAPT  = 17'd16000;
    localparam logic [16:0] LIMIT_CHECK  = 17'd32800;
    localparam logic [17:0] LIMIT_TRAIN  = 18'd200000;

    localparam logic [4:0]  SETTLE       = 5'd16;     // re-lock after a code change
    localparam logic [8:0]  MEASURE      = 9'd256;    // 2048 bits
    localparam logic [13:0] LMS_COARSE   = 14'd5600;
    localparam logic [13:0] LMS_ADAPT    = 14'd4000;
    localparam logic [13:0] CHECK        = 14'd8192;  // 2^16 bits

    // ---------------------------------------------------------------------------
    // Progress and time-outs
    // ---------------------------------------------------------------------------

    // Every count of the states below advances only while the interpolator
    // holds its target and bits arrive.
    assign progress = at_target && valid;

    logic [16:0] state_time;
    logic [17:0] train_time;
    logic [16:0] state_limit;
    logic        state_expired;
    logic        train_expired;
    logic        training;

    assign training = (state == CAL) || (state == COARSE) || (state == CENTRE) || (state == ADAPT)
                      || (state == READY && !checked);

    always_comb begin
        case (state)
            CAL:     state_limit = LIMIT_CAL;
            COARSE:  state_limit = LIMIT_COARSE;
            CENTRE:  state_limit = LIMIT_CENTRE;
            ADAPT:   state_limit = LIMIT_ADAPT;
            default: state_limit = LIMIT_CHECK;
        endcase
    end

    assign state_expired = training && state_time >= state_limit;
    assign train_expired = training && train_time >= LIMIT_TRAIN;

    // ---------------------------------------------------------------------------
    // Measurement of one interpolator code
    // ---------------------------------------------------------------------------

    // Steps within COARSE and CENTRE
    localparam logic [2:0] MEASURE_STEP = 3'd0;
    localparam logic [2:0] CHOOSE       = 3'd1;
    localparam logic [2:0] SEARCH       = 3'd2;
    localparam logic [2:0] MOVE         = 3'd3;
    localparam logic [2:0] ADAPT_STEP   = 3'd4;

    // Phases of a measurement: walk to the target, settle, count 2048 bits, judge
    localparam logic [1:0] WALK   = 2'd0;
    localparam logic [1:0] SETTLE_PHASE = 2'd1;
    localparam logic [1:0] COUNT  = 2'd2;
    localparam logic [1:0] JUDGE  = 2'd3;

    logic [2:0]  step;
    logic [1:0]  phase;
    logic [8:0]  cycle;
    logic [11:0] errors;
    logic        dirty;
    logic        seen_lock;
    logic        measuring;
    logic        measured;
    logic        good;

    assign measuring = (state == COARSE || state == CENTRE) && step == MEASURE_STEP;
    assign restart   = measuring && phase == SETTLE_PHASE && progress && cycle == 9'(SETTLE - 1);
    assign measured  = measuring && phase == JUDGE;
    assign good      = seen_lock && !dirty;

    // ---------------------------------------------------------------------------
    // Sequencer
    // ---------------------------------------------------------------------------

    logic [7:0]  index;
    logic [5:0]  best_code;
    logic [11:0] best_errors;
    logic        any_lock;
    logic [13:0] steps;
    logic [63:0] clean;
    logic [6:0]  run_length;
    logic [6:0]  run_next;
    logic [6:0]  best_length;
    logic [5:0]  best_end;
    logic [5:0]  centre;

    assign run_next = (run_length == 7'd64) ? run_length : run_length + 7'd1;
    assign centre   = best_end - 6'((best_length - 7'd1) >> 1);
    assign cal      = (state == CAL);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            checked     <= 1'b0;
            cause       <= '0;
            failed_in   <= IDLE;
            error_count <= '0;
            bit_count   <= '0;
            state_time  <= '0;
            train_time  <= '0;
            target      <= '0;
            lms_run     <= 1'b0;
            lms_seed    <= 1'b0;
            step        <= MEASURE_STEP;
            phase       <= WALK;
            cycle       <= '0;
            errors      <= '0;
            dirty       <= 1'b0;
            seen_lock   <= 1'b0;
            index       <= '0;
            best_code   <= '0;
            best_errors <= '1;
            any_lock    <= 1'b0;
            steps       <= '0;
            clean       <= '0;
            run_length  <= '0;
            best_length <= '0;
            best_end    <= '0;
        end else begin
            lms_seed <= 1'b0;

            // time-outs
            if (training) begin
                state_time <= state_time + 1'b1;
                train_time <= train_time + 1'b1;
            end

            // code measurement
            if (measuring) begin
                case (phase)
                    WALK: if (progress) begin
                        phase <= SETTLE_PHASE;
                        cycle <= '0;
                    end
                    SETTLE_PHASE: if (progress) begin
                        cycle <= cycle + 1'b1;
                        if (cycle == 9'(SETTLE - 1)) begin
                            phase     <= COUNT;
                            cycle     <= '0;
                            errors    <= '0;
                            dirty     <= 1'b0;
                            seen_lock <= 1'b0;
                        end
                    end
                    COUNT: if (progress) begin
                        cycle     <= cycle + 1'b1;
                        errors    <= errors + 12'(bit_errors);
                        seen_lock <= seen_lock | locked;
                        if (window_end && sparse)
                            dirty <= 1'b1;
                        if (cycle == MEASURE - 9'd1)
                            phase <= JUDGE;
                    end
                    default: phase <= WALK;
                endcase
            end

            case (state)
                IDLE: if (start) begin
                    state      <= CAL;
                    state_time <= '0;
                    train_time <= '0;
                end

                CAL: if (cal_failed) begin
                    state     <= FAIL;
                    failed_in <= CAL;
                    cause[CAUSE_CAL] <= 1'b1;
                end else if (cal_done) begin
                    state       <= COARSE;
                    state_time  <= '0;
                    step        <= MEASURE_STEP;
                    phase       <= WALK;
                    index       <= '0;
                    target      <= '0;
                    best_errors <= '1;
                    any_lock    <= 1'b0;
                end

                // eight codes, then LMS at the best of them
                COARSE: case (step)
                    MEASURE_STEP: if (measured) begin
                        if (good)
                            any_lock <= 1'b1;
                        if (good && errors < best_errors) begin
                            best_errors <= errors;
                            best_code   <= target;
                        end
                        if (index == 8'd7) begin
                            step <= CHOOSE;
                        end else begin
                            index  <= index + 1'b1;
                            target <= target + 6'd8;
                        end
                    end
                    CHOOSE: if (!any_lock) begin
                        state     <= FAIL;
                        failed_in <= COARSE;
                        cause[CAUSE_LOCK] <= 1'b1;
                    end else begin
                        target <= best_code;
                        step   <= MOVE;
                    end
                    MOVE: if (progress) begin
                        step     <= ADAPT_STEP;
                        lms_seed <= 1'b1;
                        lms_run  <= 1'b1;
                        steps    <= '0;
                    end
                    default: if (progress) begin
                        steps <= steps + 1'b1;
                        if (steps == LMS_COARSE - 14'd1) begin
                            lms_run    <= 1'b0;
                            state      <= CENTRE;
                            state_time <= '0;
                            step       <= MEASURE_STEP;
                            phase      <= WALK;
                            index      <= '0;
                        end
                    end
                endcase

                // all 64 codes from the coarse one, then the centre of the
                // widest clean run, found over two laps so that it may wrap
                CENTRE: case (step)
                    MEASURE_STEP: if (measured) begin
                        clean[target] <= good && errors == 12'd0;
                        if (index == 8'd63) begin
                            step        <= SEARCH;
                            index       <= '0;
                            run_length  <= '0;
                            best_length <= '0;
                        end else begin
                            index  <= index + 1'b1;
                            target <= target + 6'd1;
                        end
                    end
                    SEARCH: if (index == 8'd128) begin
                        if (best_length == 7'd0) begin
                            state     <= FAIL;
                            failed_in <= CENTRE;
                            cause[CAUSE_EYE] <= 1'b1;
                        end else begin
                            target <= centre;
                            step   <= MOVE;
                        end
                    end else begin
                        index <= index + 1'b1;
                        if (clean[index[5:0]]) begin
                            run_length <= run_next;
                            if (run_next > best_length) begin
                                best_length <= run_next;
                                best_end    <= index[5:0];
                            end
                        end else begin
                            run_length <= '0;
                        end
                    end
                    default: if (progress) begin
                        state      <= ADAPT;
                        state_time <= '0;
                        lms_run    <= 1'b1;
                        steps      <= '0;
                    end
                endcase

                ADAPT: if (progress) begin
                    steps <= steps + 1'b1;
                    if (steps == LMS_ADAPT - 14'd1) begin
                        lms_run     <= 1'b0;
                        state       <= READY;
                        state_time  <= '0;
                        steps       <= '0;
                        error_count <= '0;
                        bit_count   <= '0;
                    end
                end

                // first check of 2^16 bits, then errors counted while READY holds
                READY: begin
                    if (progress || checked) begin
                        if (error_count != '1)
                            error_count <= error_count + 32'(bit_errors);
                        if (bit_count != '1)
                            bit_count <= bit_count + 32'd8;
                    end
                    if (!checked && progress) begin
                        steps <= steps + 1'b1;
                        if (steps == CHECK - 14'd1) begin
                            if (error_count + 32'(bit_errors) == 32'd0) begin
                                checked <= 1'b1;
                            end else begin
                                state     <= FAIL;
                                failed_in <= READY;
                                cause[CAUSE_CHECK] <= 1'b1;
                            end
                        end
                    end
                    if (checked && (!locked || (window_end && sparse))) begin
                        state     <= FAIL;
                        failed_in <= READY;
                        cause[CAUSE_LOCK] <= 1'b1;
                    end
                end

                default: ;
            endcase

            // failures that override every state
            if (state != FAIL && state != IDLE) begin
                if (train_expired) begin
                    state     <= FAIL;
                    failed_in <= state;
                    cause[CAUSE_TRAIN] <= 1'b1;
                end else if (state_expired) begin
                    state     <= FAIL;
                    failed_in <= state;
                    cause[CAUSE_TIMEOUT] <= 1'b1;
                end
            end
            if (clock_stopped && state != FAIL) begin
                state     <= FAIL;
                failed_in <= state;
                cause[CAUSE_CLOCK] <= 1'b1;
            end
            if (state == FAIL)
                lms_run <= 1'b0;
        end
    end

endmodule
