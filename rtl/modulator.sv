// ============================================================================
// modulator.sv  MASH 1-1-1 with spread and dither, feedback clocked
// ============================================================================

// Every sum is split into 12-bit slices, each a cycle after the one below
// it, so no carry chain is longer than 12 bits at the feedback's 3.75 ns.
// Slot k of the pipeline handles cycle n's data on the k-th edge after n.
//
//   slot 0  spread counter, offset bits [7:0]
//   slot 1  offset [19:8], dither LFSR, stage 1 low
//   slot 2  offset [31:20], stage 1 high, stage 2 low
//   slot 3  offset [37:32] (the integer), stage 2 high, stage 3 low
//   slot 4  stage 3 high
//   slot 5  cancellation network
//   slot 6  modulus
//
// The offset is kept as v = 256 W0 + 255 - offset, whose bits [37:8] are
// W = W0 - (offset >> 8) with no subtractor.

module modulator (
    input  logic        feedback,
    input  logic        raw_reset_n,
    input  logic        run,
    input  logic [29:0] word,
    input  logic [19:0] increment,
    input  logic        doubler,
    input  logic        spread,
    input  logic        dither,
    output logic [5:0]  modulus
);

    localparam logic [5:0]  INTEGER_MODULUS = 6'd32;
    localparam logic [22:0] SEED            = 23'h5A3C17;

    // Half period of the spread, in feedback cycles
    localparam logic [11:0] HALF_DOUBLER = 12'd3175;
    localparam logic [11:0] HALF_SINGLE  = 12'd1587;

    logic        feedback_reset_n;
    logic        running;
    logic [4:0]  slot;
    logic [19:0] step;
    logic [11:0] half_end;

    // Spread
    logic [11:0] counter;
    logic        falling;
    logic        rising;
    logic        rising_a;
    logic        rising_b;
    logic        rising_p;

    // Offset register v in slices, and their carries
    logic [7:0]  value_f;
    logic [11:0] value_a;
    logic [11:0] value_b;
    logic [5:0]  value_p;
    logic        carry_f;
    logic        carry_a;
    logic        carry_b;
    logic [8:0]  sum_f;
    logic [12:0] sum_a;
    logic [12:0] sum_b;
    logic [5:0]  sum_p;

    // Dither
    logic [22:0] lfsr;
    logic        dither_bit;

    // Accumulators, low and high slices, and their carries
    logic [11:0] first_low;
    logic [11:0] first_high;
    logic [11:0] second_low;
    logic [11:0] second_high;
    logic [11:0] third_low;
    logic [11:0] third_high;
    logic        first_half;
    logic        second_half;
    logic        third_half;
    logic        first_carry;
    logic        second_carry;
    logic        third_carry;
    logic [12:0] first_low_sum;
    logic [12:0] first_high_sum;
    logic [12:0] second_low_sum;
    logic [12:0] second_high_sum;
    logic [12:0] third_low_sum;
    logic [12:0] third_high_sum;

    // Carries aligned for the cancellation network
    logic        first_carry_1;
    logic        first_carry_2;
    logic        second_carry_1;
    logic        second_carry_2;
    logic        third_carry_1;
    logic        third_carry_2;
    logic [3:0]  correction;
    logic [3:0]  correction_next;

    // Integer part aligned with the correction
    logic [5:0]  integer_3;
    logic [5:0]  integer_4;
    logic [5:0]  integer_5;

    // Feedback-domain reset release
    synchroniser release_reset (
        .clock        (feedback),
        .reset_n      (raw_reset_n),
        .data         (1'b1),
        .synchronised (feedback_reset_n)
    );

    // Run from the reference domain
    synchroniser run_sync (
        .clock        (feedback),
        .reset_n      (feedback_reset_n),
        .data         (run),
        .synchronised (running)
    );

    // Slot k enabled from the k-th edge of the run
    always_ff @(posedge feedback or negedge feedback_reset_n) begin
        if (!feedback_reset_n)
            slot <= '0;
        else
            slot <= running ? {slot[3:0], 1'b1} : 5'd0;
    end

    // The word, the increment and the mode are still while running
    assign step     = spread ? increment : 20'd0;
    assign half_end = doubler ? HALF_DOUBLER - 12'd1 : HALF_SINGLE - 12'd1;

    // ------------------------------------------------ slot 0

    // Offset rises by the step in the first half period, falls in the second
    assign rising = spread && !falling;
    assign sum_f  = {1'b0, value_f} + {1'b0, step[7:0] ^ {8{rising}}} + {8'd0, rising};

    always_ff @(posedge feedback or negedge feedback_reset_n) begin
        if (!feedback_reset_n) begin
            counter  <= '0;
            falling  <= 1'b0;
            value_f  <= 8'hFF;
            carry_f  <= 1'b0;
            rising_a <= 1'b0;
        end else if (!running) begin
            counter  <= '0;
            falling  <= 1'b0;
            value_f  <= 8'hFF;
            carry_f  <= 1'b0;
            rising_a <= 1'b0;
        end else begin
            counter  <= (counter == half_end) ? 12'd0 : counter + 12'd1;
            falling  <= falling ^ (counter == half_end);
            value_f  <= sum_f[7:0];
            carry_f  <= sum_f[8];
            rising_a <= rising;
        end
    end

    // ------------------------------------------------ slot 1

    assign dither_bit    = dither && lfsr[0];
    assign sum_a         = {1'b0, value_a} + {1'b0, step[19:8] ^ {12{rising_a}}} + {12'd0, carry_f};
    assign first_low_sum = {1'b0, first_low} + {1'b0, value_a} + {12'd0, dither_bit};

    always_ff @(posedge feedback or negedge feedback_reset_n) begin
        if (!feedback_reset_n) begin
            value_a    <= '0;
            carry_a    <= 1'b0;
            rising_b   <= 1'b0;
            lfsr       <= SEED;
            first_low  <= '0;
            first_half <= 1'b0;
        end else if (!running) begin
            value_a    <= word[11:0];
            carry_a    <= 1'b0;
            rising_b   <= 1'b0;
            lfsr       <= SEED;
            first_low  <= '0;
            first_half <= 1'b0;
        end else if (slot[0]) begin
            value_a    <= sum_a[11:0];
            carry_a    <= sum_a[12];
            rising_b   <= rising_a;
            lfsr       <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};
            first_low  <= first_low_sum[11:0];
            first_half <= first_low_sum[12];
        end
    end

    // ------------------------------------------------ slot 2

    assign sum_b          = {1'b0, value_b} + {1'b0, {12{rising_b}}} + {12'd0, carry_a};
    assign first_high_sum = {1'b0, first_high} + {1'b0, value_b} + {12'd0, first_half};
    assign second_low_sum = {1'b0, second_low} + {1'b0, first_low};

    always_ff @(posedge feedback or negedge feedback_reset_n) begin
        if (!feedback_reset_n) begin
            value_b     <= '0;
            carry_b     <= 1'b0;
            rising_p    <= 1'b0;
            first_high  <= '0;
            first_carry <= 1'b0;
            second_low  <= '0;
            second_half <= 1'b0;
        end else if (!running) begin
            value_b     <= word[23:12];
            carry_b     <= 1'b0;
            rising_p    <= 1'b0;
            first_high  <= '0;
            first_carry <= 1'b0;
            second_low  <= '0;
            second_half <= 1'b0;
        end else if (slot[1]) begin
            value_b     <= sum_b[11:0];
            carry_b     <= sum_b[12];
            rising_p    <= rising_b;
            first_high  <= first_high_sum[11:0];
            first_carry <= first_high_sum[12];
            second_low  <= second_low_sum[11:0];
            second_half <= second_low_sum[12];
        end
    end

    // ------------------------------------------------ slot 3

    assign sum_p           = value_p + {6{rising_p}} + {5'd0, carry_b};
    assign second_high_sum = {1'b0, second_high} + {1'b0, first_high} + {12'd0, second_half};
    assign third_low_sum   = {1'b0, third_low} + {1'b0, second_low};

    always_ff @(posedge feedback or negedge feedback_reset_n) begin
        if (!feedback_reset_n) begin
            value_p       <= '0;
            integer_3     <= '0;
            first_carry_1 <= 1'b0;
            second_high   <= '0;
            second_carry  <= 1'b0;
            third_low     <= '0;
            third_half    <= 1'b0;
        end else if (!running) begin
            value_p       <= word[29:24];
            integer_3     <= word[29:24];
            first_carry_1 <= 1'b0;
            second_high   <= '0;
            second_carry  <= 1'b0;
            third_low     <= '0;
            third_half    <= 1'b0;
        end else if (slot[2]) begin
            value_p       <= sum_p;
            integer_3     <= value_p;
            first_carry_1 <= first_carry;
            second_high   <= second_high_sum[11:0];
            second_carry  <= second_high_sum[12];
            third_low     <= third_low_sum[11:0];
            third_half    <= third_low_sum[12];
        end
    end

    // ------------------------------------------------ slot 4

    assign third_high_sum = {1'b0, third_high} + {1'b0, second_high} + {12'd0, third_half};

    always_ff @(posedge feedback or negedge feedback_reset_n) begin
        if (!feedback_reset_n) begin
            integer_4      <= '0;
            first_carry_2  <= 1'b0;
            second_carry_1 <= 1'b0;
            third_high     <= '0;
            third_carry    <= 1'b0;
        end else if (!running) begin
            integer_4      <= word[29:24];
            first_carry_2  <= 1'b0;
            second_carry_1 <= 1'b0;
            third_high     <= '0;
            third_carry    <= 1'b0;
        end else if (slot[3]) begin
            integer_4      <= integer_3;
            first_carry_2  <= first_carry_1;
            second_carry_1 <= second_carry;
            third_high     <= third_high_sum[11:0];
            third_carry    <= third_high_sum[12];
        end
    end

    // ------------------------------------------------ slot 5

    // y = c1 + c2 - c2' + c3 - 2 c3' + c3'', in -3 .. +4
    assign correction_next = {3'd0, first_carry_2}
                           + {3'd0, second_carry_1} - {3'd0, second_carry_2}
                           + {3'd0, third_carry} - {2'd0, third_carry_1, 1'b0} + {3'd0, third_carry_2};

    always_ff @(posedge feedback or negedge feedback_reset_n) begin
        if (!feedback_reset_n) begin
            integer_5      <= '0;
            correction     <= '0;
            second_carry_2 <= 1'b0;
            third_carry_1  <= 1'b0;
            third_carry_2  <= 1'b0;
        end else if (!running) begin
            integer_5      <= word[29:24];
            correction     <= '0;
            second_carry_2 <= 1'b0;
            third_carry_1  <= 1'b0;
            third_carry_2  <= 1'b0;
        end else if (slot[4]) begin
            integer_5      <= integer_4;
            correction     <= correction_next;
            second_carry_2 <= second_carry_1;
            third_carry_1  <= third_carry;
            third_carry_2  <= third_carry_1;
        end
    end

    // ------------------------------------------------ slot 6

    // The integer part alone until the first corrected cycle arrives
    always_ff @(posedge feedback or negedge feedback_reset_n) begin
        if (!feedback_reset_n)
            modulus <= INTEGER_MODULUS;
        else if (!running)
            modulus <= INTEGER_MODULUS;
        else
            modulus <= integer_5 + {{2{correction[3]}}, correction};
    end

endmodule
