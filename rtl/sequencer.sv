// ============================================================================
// sequencer.sv  Start-up, amplitude trim, band search and lock states
// ============================================================================

module sequencer (
    input  logic        reference,
    input  logic        reset_n,
    input  logic        start,
    input  logic        high,
    input  logic        relock,
    input  logic        band_override,
    input  logic        trim_override,
    input  logic        fractional_mode,
    input  logic        doubler_mode,
    input  logic [10:0] trial_target,
    input  logic [10:0] check_target,
    input  logic        window_high,
    input  logic        window_low,
    input  logic [10:0] total,
    input  logic        achieved,
    input  logic        slip,
    input  logic        crowded,
    output logic        bias_enable,
    output logic        oscillator_enable,
    output logic [2:0]  band,
    output logic [3:0]  trim,
    output logic        hold,
    output logic        fractional,
    output logic        doubler,
    output logic [3:0]  window_flags,
    output logic        window,
    output logic        detector_clear,
    output logic        locked,
    output logic        search_fail,
    output logic        lock_fail,
    output logic        lock_lost,
    output logic        amplitude_short,
    output logic [2:0]  step,
    output logic [7:0]  count
);

    // Steps, as read in STATUS
    localparam logic [2:0] BIAS    = 3'd0;
    localparam logic [2:0] START   = 3'd1;
    localparam logic [2:0] TRIM    = 3'd2;
    localparam logic [2:0] SEARCH  = 3'd3;
    localparam logic [2:0] RELEASE = 3'd4;
    localparam logic [2:0] LOCKED  = 3'd5;
    localparam logic [2:0] LOST    = 3'd6;
    localparam logic [2:0] PARKED  = 3'd7;

    // Durations in reference cycles
    localparam logic [9:0] BIAS_CYCLES    = 10'd100;
    localparam logic [9:0] START_CYCLES   = 10'd50;
    localparam logic [9:0] TRIM_CYCLES    = 10'd30;
    localparam logic [9:0] SETTLE_CYCLES  = 10'd20;
    localparam logic [9:0] TRIAL_CYCLES   = 10'd128;
    localparam logic [9:0] CHECK_CYCLES   = 10'd256;
    localparam logic [9:0] READ_CYCLES    = 10'd6;
    localparam logic [9:0] RELEASE_CYCLES = 10'd800;
    localparam logic [9:0] STEP_CYCLES    = 10'd20;

    // Band search passes: three trial bits, the neighbour, the check
    localparam logic [2:0] NEIGHBOUR_PASS = 3'd3;
    localparam logic [2:0] CHECK_PASS     = 3'd4;

    // Trim starts in the middle, so the top codes run only where the
    // amplitude needs them; 15 stresses the pair most
    localparam logic [3:0] TRIM_START = 4'd8;

    // Samples of high at the end of each trim window, and the majority
    localparam logic [9:0] VOTE_CYCLES = 10'd7;
    localparam logic [2:0] MAJORITY    = 3'd4;

    logic [9:0]         timer;
    logic [1:0]         position;
    logic [2:0]         pass;
    logic [2:0]         prefix;
    logic [2:0]         last_band;
    logic signed [11:0] last_error;
    logic signed [11:0] error;
    logic [11:0]        last_magnitude;
    logic signed [12:0] lower_bound;
    logic signed [12:0] upper_bound;
    logic signed [12:0] count_wide;
    logic               kept;
    logic               closer;
    logic               on_bound;
    logic               better;
    logic               near;
    logic               saturated;
    logic [3:0]         trim_result;
    logic [2:0]         neighbour;
    logic               checking;
    logic [10:0]        target;
    logic [9:0]         window_end;
    logic [9:0]         read_end;
    logic [9:0]         hold_end;
    logic [2:0]         votes;
    logic [2:0]         tally;
    logic               amplitude_high;
    logic               stepping;
    logic               stepped;
    logic               window_out;
    logic               can_step;
    logic [2:0]         window_band;

    // Window of this pass
    assign checking   = (pass == CHECK_PASS);
    assign target     = checking ? check_target : trial_target;
    assign window_end = SETTLE_CYCLES + (checking ? CHECK_CYCLES : TRIAL_CYCLES) - 10'd1;
    assign read_end   = window_end + READ_CYCLES;

    // Count error, full width. The count is ready one cycle before it is
    // read, so every decision on it takes one adder: the neighbour's
    // comparison is against bounds worked out from the third trial while
    // the neighbour settles, and the check limit and COUNT's saturation
    // are read off the error's top bits.
    assign error      = $signed({1'b0, total}) - $signed({1'b0, target});
    assign count_wide = $signed({2'b0, total});
    assign kept       = !error[11];
    // Within 15 counts; 16 (50 MHz at 3.125 MHz a count) fails the check
    assign near       = (error[11:4] == 8'h00) || (error[11:4] == 8'hFF && error[3:0] != 4'd0);
    assign saturated  = (error[11:7] != 5'h00) && (error[11:7] != 5'h1F);

    // |error| below the third trial's, or equal with a lower band
    assign closer   = count_wide > lower_bound && count_wide < upper_bound;
    assign on_bound = count_wide == lower_bound || count_wide == upper_bound;
    assign better   = closer || (on_bound && band < last_band);

    // Majority of high over the last cycles of a start or trim window
    assign hold_end       = (step == START) ? START_CYCLES - 10'd1 : TRIM_CYCLES - 10'd1;
    assign tally          = votes + {2'd0, high};
    assign amplitude_high = (tally >= MAJORITY);

    // Trim bit kept set while the amplitude is short of the set point
    assign trim_result = amplitude_high ? (trim & ~(4'd1 << position)) : trim;

    // Neighbour of the last trial, across the target
    assign neighbour = kept ? ((band == 3'd7) ? 3'd6 : band + 3'd1) : band - 3'd1;

    // Window check: vctrl high means the band is too slow, so the code
    // falls by one; low, it rises. A band at either end, both flags at once
    // or an overridden band is not stepped.
    assign window_out  = window_high || window_low;
    assign can_step    = !band_override && (window_high ? band != 3'd0 : band != 3'd7)
                      && !(window_high && window_low);
    assign window_band = window_high ? band - 3'd1 : band + 3'd1;

    // Bounds of the neighbour's count, from the third trial's error
    always_ff @(posedge reference or negedge reset_n) begin
        if (!reset_n) begin
            last_magnitude <= '0;
            lower_bound    <= '0;
            upper_bound    <= '0;
        end else begin
            last_magnitude <= last_error[11] ? 12'(-last_error) : 12'(last_error);
            lower_bound    <= $signed({2'b0, target}) - $signed({1'b0, last_magnitude});
            upper_bound    <= $signed({2'b0, target}) + $signed({1'b0, last_magnitude});
        end
    end

    always_ff @(posedge reference or negedge reset_n) begin
        if (!reset_n) begin
            step              <= BIAS;
            timer             <= '0;
            bias_enable       <= 1'b0;
            oscillator_enable <= 1'b0;
            band              <= 3'd4;
            trim              <= 4'd15;
            hold              <= 1'b1;
            window            <= 1'b0;
            detector_clear    <= 1'b1;
            locked            <= 1'b0;
            search_fail       <= 1'b0;
            lock_fail         <= 1'b0;
            lock_lost         <= 1'b0;
            amplitude_short   <= 1'b0;
            fractional        <= 1'b0;
            doubler           <= 1'b0;
            window_flags      <= '0;
            stepping          <= 1'b0;
            stepped           <= 1'b0;
            position          <= 2'd3;
            votes             <= '0;
            pass              <= 3'd0;
            prefix            <= 3'd0;
            last_band         <= 3'd0;
            last_error        <= '0;
            count             <= '0;
        end else if (start) begin
            step              <= BIAS;
            timer             <= '0;
            bias_enable       <= 1'b1;
            oscillator_enable <= 1'b0;
            band              <= 3'd4;
            trim              <= 4'd15;
            hold              <= 1'b1;
            window            <= 1'b0;
            detector_clear    <= 1'b1;
            locked            <= 1'b0;
            search_fail       <= 1'b0;
            lock_fail         <= 1'b0;
            lock_lost         <= 1'b0;
            amplitude_short   <= 1'b0;
            fractional        <= 1'b0;
            doubler           <= 1'b0;
            window_flags      <= '0;
            stepping          <= 1'b0;
            stepped           <= 1'b0;
            count             <= '0;
            votes             <= '0;
        end else begin
            bias_enable    <= 1'b1;
            timer          <= timer + 10'd1;
            detector_clear <= !((step == RELEASE && !stepping) || step == LOCKED);

            // Votes of high, cleared as each window ends
            if ((step == START || step == TRIM) && timer > hold_end - VOTE_CYCLES)
                votes <= (timer == hold_end) ? 3'd0 : tally;

            case (step)

                // Bias alone
                BIAS: begin
                    if (timer == BIAS_CYCLES - 1) begin
                        step              <= START;
                        timer             <= '0;
                        oscillator_enable <= 1'b1;
                        trim              <= TRIM_START;
                        position          <= 2'd3;
                    end
                end

                // Oscillator at the middle trim code and the middle band;
                // the first trim window tries the same code
                START: begin
                    if (timer == START_CYCLES - 1) begin
                        timer <= '0;
                        if (!trim_override) begin
                            step <= TRIM;
                        end else if (!band_override) begin
                            step            <= SEARCH;
                            band            <= 3'b100;
                            prefix          <= 3'b000;
                            pass            <= 3'd0;
                            amplitude_short <= !amplitude_high;
                        end else begin
                            step            <= RELEASE;
                            hold            <= 1'b0;
                            detector_clear  <= 1'b1;
                            fractional      <= fractional_mode;
                            doubler         <= fractional_mode && doubler_mode;
                            stepped         <= 1'b0;
                            amplitude_short <= !amplitude_high;
                        end
                    end
                end

                // Highest trim code at or below the set point, by successive
                // approximation from 8: each bit from the top is tried set and
                // stays set while the amplitude is short. 15 is tried only
                // when 14 is short, and a result of 15 was itself short.
                TRIM: begin
                    if (timer == TRIM_CYCLES - 1) begin
                        timer <= '0;
                        if (position != 2'd0) begin
                            trim     <= trim_result | (4'd1 << (position - 2'd1));
                            position <= position - 2'd1;
                        end else begin
                            trim            <= trim_result;
                            amplitude_short <= (trim_result == 4'd15);
                            if (!band_override) begin
                                step   <= SEARCH;
                                band   <= 3'b100;
                                prefix <= 3'b000;
                                pass   <= 3'd0;
                            end else begin
                                step           <= RELEASE;
                                hold           <= 1'b0;
                                detector_clear <= 1'b1;
                                fractional     <= fractional_mode;
                                doubler        <= fractional_mode && doubler_mode;
                                stepped        <= 1'b0;
                            end
                        end
                    end
                end

                // Three trials, then the neighbour band; frequency falls as
                // the code rises, so a count at or above target keeps the
                // trial bit. A tie between the two goes to the lower code.
                // The band kept is counted again over the longer check
                // window, whose error alone decides search_fail.
                // The count is read 6 cycles after the window closes, since
                // both counters' acknowledgements take about 4 to fall at
                // 200 MHz; a counter not yet stopped then reads as zero.
                SEARCH: begin
                    if (timer == SETTLE_CYCLES - 1)
                        window <= 1'b1;
                    if (timer == window_end)
                        window <= 1'b0;
                    if (timer == read_end) begin
                        timer <= '0;
                        pass  <= pass + 3'd1;

                        // COUNT, error against this window's target
                        if (saturated)
                            count <= error[11] ? 8'h80 : 8'h7F;
                        else
                            count <= error[7:0];

                        case (pass)
                            3'd0, 3'd1: begin
                                prefix <= kept ? band : prefix;
                                band   <= (kept ? band : prefix) | (3'b010 >> pass[1:0]);
                            end
                            3'd2: begin
                                last_band  <= band;
                                last_error <= error;
                                band       <= neighbour;
                            end
                            NEIGHBOUR_PASS: begin
                                if (!better)
                                    band <= last_band;
                            end
                            default: begin
                                if (!near) begin
                                    step        <= PARKED;
                                    search_fail <= 1'b1;
                                end else begin
                                    step           <= RELEASE;
                                    hold           <= 1'b0;
                                    detector_clear <= 1'b1;
                                    fractional     <= fractional_mode;
                                    doubler        <= fractional_mode && doubler_mode;
                                    stepped        <= 1'b0;
                                end
                            end
                        endcase
                    end
                end

                // Loop acquires. Where lock would be declared the window
                // flags are read once a release: one set steps the band
                // toward the window, holds vctrl at vmid for 20 cycles and
                // releases again, with a new timeout, and lock waits for
                // the relock.
                RELEASE: begin
                    if (stepping) begin
                        if (timer == STEP_CYCLES - 1) begin
                            stepping       <= 1'b0;
                            hold           <= 1'b0;
                            detector_clear <= 1'b1;
                            timer          <= '0;
                        end
                    end else if (achieved && !detector_clear) begin
                        if (!stepped)
                            window_flags[1:0] <= {window_high, window_low};
                        if (!stepped && window_out && can_step) begin
                            window_flags[2] <= 1'b1;
                            stepped         <= 1'b1;
                            stepping        <= 1'b1;
                            band            <= window_band;
                            hold            <= 1'b1;
                            detector_clear  <= 1'b1;
                            timer           <= '0;
                        end else begin
                            window_flags[3] <= window_out;
                            step            <= LOCKED;
                            locked          <= 1'b1;
                        end
                    end else if (timer == RELEASE_CYCLES - 1) begin
                        step       <= PARKED;
                        lock_fail  <= 1'b1;
                        hold       <= 1'b1;
                        fractional <= 1'b0;
                        doubler    <= 1'b0;
                    end
                end

                // Loss is sticky; relock only when enabled
                LOCKED: begin
                    if (slip || crowded) begin
                        locked    <= 1'b0;
                        lock_lost <= 1'b1;
                        if (relock) begin
                            step           <= RELEASE;
                            timer          <= '0;
                            detector_clear <= 1'b1;
                            stepped        <= 1'b0;
                        end else begin
                            step <= LOST;
                        end
                    end
                end

                default: ;

            endcase
        end
    end

endmodule
