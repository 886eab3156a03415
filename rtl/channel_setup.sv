// ============================================================================
// channel_setup.sv  Spread step and search targets from the word, bit-serially
// ============================================================================

// Everything here is a constant times the operating word, which changes only
// at a MODE write, so it is worked out one bit a reference cycle, least
// significant first, after reset and after each start: 53 cycles, inside
// the bias step. A 41-bit adder ripples through more than a reference
// cycle at the slow corner.
//
//   depth D = W x 1311 / 2^18, the spread's depth in FRAC units
//   step  I = W x 423 / 2^20 with the doubler, / 2^19 without: the offset's
//             step a feedback cycle with 8 fraction bits, floor(D x 256 / H)
//             within 0.04%, H = 3175 or 1587 cycles
//   trial and check targets, both-edge tap counts at the channel: 32 N and
//             64 N rounded with the doubler, 16 N and 32 N without, N the
//             word or the spread's centre W - D/2; 512 and 1024 in integer
//             mode, and 2047 for any count past 11 bits
//
// Each product leaves a serial adder that sums the word's bits at the
// constant's signed digits (1311 = 1024 + 256 + 32 - 1, 423 = 512 - 128 +
// 32 + 8 - 1) with a small signed carry. Bit j of 2W - D + 2^(k-1), whose
// bits from k up are a rounded target, leaves in cycle 18 + j with D's.

module channel_setup (
    input  logic        reference,
    input  logic        reset_n,
    input  logic        start,
    input  logic [29:0] word,
    input  logic        fractional,
    input  logic        doubler,
    input  logic        spread,
    output logic [19:0] increment,
    output logic [10:0] trial_target,
    output logic [10:0] check_target
);

    localparam logic [5:0]  LAST_CYCLE    = 6'd52;
    localparam int          DEPTH_SHIFT   = 18;
    localparam logic [10:0] INTEGER_TRIAL = 11'd512;
    localparam logic [10:0] INTEGER_CHECK = 11'd1024;

    logic        pending;
    logic        busy;
    logic [5:0]  cycle;
    logic [29:0] bits;
    logic [18:0] history;
    logic        now;

    // Serial sums and their carries
    logic signed [3:0] depth_sum;
    logic signed [3:0] step_sum;
    logic signed [3:0] trial_sum;
    logic signed [3:0] check_sum;
    logic signed [2:0] depth_carry;
    logic signed [2:0] step_carry;
    logic signed [1:0] trial_carry;
    logic signed [1:0] check_carry;
    logic              depth_bit;
    logic              twice_bit;
    logic              trial_round;
    logic              check_round;

    // Results, shifted in from the top
    logic [19:0] step_bits;
    logic [12:0] trial_bits;
    logic [12:0] check_bits;
    logic [5:0]  step_first;
    logic [5:0]  trial_first;
    logic [5:0]  check_first;

    // Word bit of this cycle, and the ones before it
    assign now = bits[0];

    // 1311 W: bits 10, 8 and 5 cycles back, less this one
    assign depth_sum = 4'(depth_carry) + $signed({3'd0, history[9]}) + $signed({3'd0, history[7]})
                     + $signed({3'd0, history[4]}) - $signed({3'd0, now});

    // 423 W: bits 9, 5 and 3 cycles back, less 7 back and this one
    assign step_sum = 4'(step_carry) + $signed({3'd0, history[8]}) - $signed({3'd0, history[6]})
                    + $signed({3'd0, history[4]}) + $signed({3'd0, history[2]}) - $signed({3'd0, now});

    // 2W - D plus the rounding bit: bit j of 2W is the word's bit j - 1,
    // 19 cycles back when D's bit j leaves
    assign depth_bit   = depth_sum[0];
    assign twice_bit   = history[18];
    assign trial_first = doubler ? 6'd38 : 6'd39;
    assign check_first = doubler ? 6'd37 : 6'd38;
    assign trial_round = (cycle == trial_first - 6'd1);
    assign check_round = (cycle == check_first - 6'd1);
    assign trial_sum   = 4'(trial_carry) + $signed({3'd0, twice_bit}) + $signed({3'd0, trial_round})
                       - $signed({3'd0, spread && depth_bit && cycle >= 6'(DEPTH_SHIFT)});
    assign check_sum   = 4'(check_carry) + $signed({3'd0, twice_bit}) + $signed({3'd0, check_round})
                       - $signed({3'd0, spread && depth_bit && cycle >= 6'(DEPTH_SHIFT)});
    assign step_first  = doubler ? 6'd20 : 6'd19;

    always_ff @(posedge reference or negedge reset_n) begin
        if (!reset_n) begin
            pending      <= 1'b1;
            busy         <= 1'b0;
            cycle        <= '0;
            bits         <= '0;
            history      <= '0;
            depth_carry  <= '0;
            step_carry   <= '0;
            trial_carry  <= '0;
            check_carry  <= '0;
            step_bits    <= '0;
            trial_bits   <= '0;
            check_bits   <= '0;
            increment    <= '0;
            trial_target <= INTEGER_TRIAL;
            check_target <= INTEGER_CHECK;
        end else if (start || pending) begin
            pending     <= 1'b0;
            busy        <= 1'b1;
            cycle       <= '0;
            bits        <= word;
            history     <= '0;
            depth_carry <= '0;
            step_carry  <= '0;
            trial_carry <= '0;
            check_carry <= '0;
        end else if (busy) begin
            cycle       <= cycle + 6'd1;
            bits        <= {1'b0, bits[29:1]};
            history     <= {history[17:0], now};
            depth_carry <= 3'(depth_sum >>> 1);
            step_carry  <= 3'(step_sum >>> 1);

            // The step from product bit 20 or 19
            if (cycle >= step_first && cycle < step_first + 6'd20)
                step_bits <= {step_sum[0], step_bits[19:1]};

            // 2W - D rounded, from bit 0 in cycle 18
            if (cycle >= 6'(DEPTH_SHIFT)) begin
                trial_carry <= 2'(trial_sum >>> 1);
                check_carry <= 2'(check_sum >>> 1);
            end
            if (cycle >= trial_first && cycle < trial_first + 6'd13)
                trial_bits <= {trial_sum[0], trial_bits[12:1]};
            if (cycle >= check_first && cycle < check_first + 6'd13)
                check_bits <= {check_sum[0], check_bits[12:1]};

            if (cycle == LAST_CYCLE) begin
                busy      <= 1'b0;
                increment <= step_bits;
                if (!fractional) begin
                    trial_target <= INTEGER_TRIAL;
                    check_target <= INTEGER_CHECK;
                end else begin
                    trial_target <= (trial_bits[12:11] != 2'd0) ? 11'h7FF : trial_bits[10:0];
                    check_target <= (check_bits[12:11] != 2'd0) ? 11'h7FF : check_bits[10:0];
                end
            end
        end
    end

endmodule
