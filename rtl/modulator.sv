// ============================================================================
// modulator.sv  MASH 1-1-1 with spread and dither, feedback clocked
// ============================================================================

// Bit-level pipeline: bit k of every sum is added a cycle after bit k-1,
// so each flop sees one full adder in the feedback's 3.75 ns; a 4-bit
// ripple already misses at the slow corner. Slot s handles cycle n's bit
// on edge s + n of the run.
//
//   slots 0-37   offset register v, bit s in slot s
//   slots 8-31   stage 1 input, bit i gated into a flop in slot i + 8
//   slots 9-32   stage 1, bit i in slot i + 9; stage 2 one slot later,
//                stage 3 two slots later
//   slots 33-35  cancellation network, y
//   slots 36-41  modulus = P + y, bit k in slot 36 + k
//   slot 42      modulus aligned and driven
//
// The offset is kept as v = 256 W0 + 255 - offset, whose bits [37:8] are
// W = W0 - (offset >> 8) with no subtractor. Every adder runs from the
// first edge of the run and is fed zeros until its slot, so no enable sits
// in a carry path: the step enters v through flops gated by the slot, and
// W enters stage 1 the same way. While run is low everything is held
// clear and the modulus is 32; from the run's first edge it holds INT for
// 42 edges, then P[n] + y[n].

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

    localparam int VALUE_BITS  = 38;
    localparam int STEP_BITS   = 20;
    localparam int OFFSET_BITS = 8;
    localparam int FRACTION    = 24;
    localparam int LAST        = FRACTION - 1;
    localparam int SLOTS       = OFFSET_BITS + FRACTION;
    localparam int TAIL        = SLOTS;

    localparam logic [5:0]  INTEGER_MODULUS = 6'd32;
    localparam logic [22:0] SEED            = 23'h5A3C17;

    // Half period of the spread, 3175 feedback cycles with the doubler and
    // 1587 without, counted by a 12-bit LFSR (x^12 + x^11 + x^10 + x^4 + 1)
    // from all ones; these are its states two cycles before each end
    localparam logic [11:0] COUNT_START   = 12'hFFF;
    localparam logic [11:0] AHEAD_DOUBLER = 12'h9B0;
    localparam logic [11:0] AHEAD_SINGLE  = 12'h3B5;

    logic                    feedback_reset_n;
    logic                    running;
    logic [SLOTS:0]          reached;
    logic [SLOTS-1:0]        slot;
    logic [VALUE_BITS-1:0]   clear;
    logic [STEP_BITS-1:0]    step;
    logic [11:0]             ahead;

    // Spread
    logic [11:0]             counter;
    logic                    turning;
    logic                    falling;
    logic                    rising_now;
    logic [VALUE_BITS-1:1]   rising_late;
    logic [VALUE_BITS-1:0]   rising;

    // Offset register v, its operand and carries
    logic [VALUE_BITS-1:0]   value;
    logic [VALUE_BITS-2:0]   value_carry;
    logic [STEP_BITS-1:1]    operand_late;
    logic [VALUE_BITS-1:0]   operand;

    // Dither
    logic [22:0]             lfsr;
    logic                    dither_bit;

    // Accumulators, the first one's input, and carries
    logic [LAST:0]           input_bits;
    logic [LAST:0]           first;
    logic [LAST:0]           second;
    logic [LAST:0]           third;
    logic [LAST:0]           first_carry;
    logic [LAST:0]           second_carry;
    logic [LAST:0]           third_carry;

    // Cancellation network
    logic [2:0]              stage_carries;
    logic [3:0]              late_sum;
    logic [1:0]              early_next;
    logic [1:0]              early;
    logic [3:0]              partial_next;
    logic [3:0]              more_next;
    logic [3:0]              partial;
    logic [3:0]              partial_more;
    logic [3:0]              correction;

    // Modulus
    logic [5:0]              addend;
    logic [5:0]              total;
    logic [4:0]              total_carry;
    logic [5:0]              modulus_stored;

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

    // reached[s] is set from edge s of the run, and clears a flop whose
    // first data arrives in slot s or later; the clear thus follows the
    // data, and no one net clears all 450 flops, which misses at the slow
    // corner. Before its data arrives a flop only ever adds zeros.
    always_ff @(posedge feedback or negedge feedback_reset_n) begin
        if (!feedback_reset_n)
            slot <= '0;
        else
            slot <= running ? {slot[SLOTS-2:0], 1'b1} : '0;
    end

    assign reached = {slot, running};

    // The word, the step and the mode are still while running
    assign step     = spread ? increment : '0;
    assign clear    = {word, 8'hFF};
    assign ahead    = doubler ? AHEAD_DOUBLER : AHEAD_SINGLE;

    // ------------------------------------------------ spread

    // Counter through each half period; turning, decoded a cycle ahead,
    // marks its last cycle. A binary counter's carry misses at the slow
    // corner. The offset rises by the step in the first half period and
    // falls by it in the second.
    assign rising_now = spread && !falling;
    assign rising     = {rising_late, rising_now};

    always_ff @(posedge feedback or negedge feedback_reset_n) begin
        if (!feedback_reset_n) begin
            counter <= '0;
            turning <= 1'b0;
            falling <= 1'b0;
        end else if (!running) begin
            counter <= COUNT_START;
            turning <= 1'b0;
            falling <= 1'b0;
        end else begin
            counter <= turning ? COUNT_START
                               : {counter[10:0], counter[11] ^ counter[10] ^ counter[9] ^ counter[3]};
            turning <= (counter == ahead);
            falling <= falling ^ turning;
        end
    end

    for (genvar s = 1; s < VALUE_BITS; s++) begin : direction_bit
        localparam int FROM = s - 1 < SLOTS ? s - 1 : SLOTS;

        always_ff @(posedge feedback or negedge feedback_reset_n) begin
            if (!feedback_reset_n)
                rising_late[s] <= 1'b0;
            else
                rising_late[s] <= reached[FROM] && rising[s-1];
        end
    end

    // ------------------------------------------------ offset

    // v falls by the step while the offset rises, v + ~step + 1. Bit s of
    // the operand is cycle n's in slot s and zero before: above the step it
    // is the sign alone, which fills with zeros; below, a flop gated by
    // the slot holds it.
    for (genvar s = 1; s < STEP_BITS; s++) begin : operand_bit
        always_ff @(posedge feedback or negedge feedback_reset_n) begin
            if (!feedback_reset_n)
                operand_late[s] <= 1'b0;
            else
                operand_late[s] <= reached[s-1] && (step[s] ^ rising[s-1]);
        end
    end

    assign operand = {rising_late[VALUE_BITS-1:STEP_BITS], operand_late, step[0] ^ rising_now};

    for (genvar s = 0; s < VALUE_BITS; s++) begin : offset_bit
        localparam int FROM = s < SLOTS ? s : SLOTS;
        logic carry_in;

        if (s == 0) begin : lowest
            assign carry_in = rising_now;
        end else begin : upper
            assign carry_in = value_carry[s-1];
        end

        always_ff @(posedge feedback or negedge feedback_reset_n) begin
            if (!feedback_reset_n)
                value[s] <= 1'b0;
            else if (!reached[FROM])
                value[s] <= clear[s];
            else
                value[s] <= value[s] ^ operand[s] ^ carry_in;
        end

        // The top bit's carry leaves the register
        if (s < VALUE_BITS - 1) begin : carried
            always_ff @(posedge feedback or negedge feedback_reset_n) begin
                if (!feedback_reset_n)
                    value_carry[s] <= 1'b0;
                else if (!reached[FROM])
                    value_carry[s] <= 1'b0;
                else
                    value_carry[s] <= (value[s] & operand[s]) | (carry_in & (value[s] ^ operand[s]));
            end
        end
    end

    // ------------------------------------------------ dither

    always_ff @(posedge feedback or negedge feedback_reset_n) begin
        if (!feedback_reset_n)
            lfsr <= SEED;
        else if (!reached[OFFSET_BITS])
            lfsr <= SEED;
        else
            lfsr <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};
    end

    // ------------------------------------------------ accumulators

    // W[n] mod 2^24 and the dither bit gated into flops in their slots
    always_ff @(posedge feedback or negedge feedback_reset_n) begin
        if (!feedback_reset_n) begin
            input_bits <= '0;
            dither_bit <= 1'b0;
        end else begin
            input_bits <= value[OFFSET_BITS+LAST:OFFSET_BITS] & reached[OFFSET_BITS+LAST:OFFSET_BITS];
            dither_bit <= dither && lfsr[0] && reached[OFFSET_BITS];
        end
    end

    // Stage 1 adds the input, stage 2 the new first accumulator, stage 3
    // the new second, each a slot after the one before
    for (genvar i = 0; i < FRACTION; i++) begin : accumulator_bit
        logic first_in;
        logic second_in;
        logic third_in;

        if (i == 0) begin : lowest
            assign first_in  = dither_bit;
            assign second_in = 1'b0;
            assign third_in  = 1'b0;
        end else begin : upper
            assign first_in  = first_carry[i-1];
            assign second_in = second_carry[i-1];
            assign third_in  = third_carry[i-1];
        end

        always_ff @(posedge feedback or negedge feedback_reset_n) begin
            if (!feedback_reset_n) begin
                first[i]        <= 1'b0;
                first_carry[i]  <= 1'b0;
                second[i]       <= 1'b0;
                second_carry[i] <= 1'b0;
                third[i]        <= 1'b0;
                third_carry[i]  <= 1'b0;
            end else if (!reached[i+OFFSET_BITS]) begin
                first[i]        <= 1'b0;
                first_carry[i]  <= 1'b0;
                second[i]       <= 1'b0;
                second_carry[i] <= 1'b0;
                third[i]        <= 1'b0;
                third_carry[i]  <= 1'b0;
            end else begin
                first[i]        <= first[i] ^ input_bits[i] ^ first_in;
                first_carry[i]  <= (first[i] & input_bits[i]) | (first_in & (first[i] ^ input_bits[i]));
                second[i]       <= second[i] ^ first[i] ^ second_in;
                second_carry[i] <= (second[i] & first[i]) | (second_in & (second[i] ^ first[i]));
                third[i]        <= third[i] ^ second[i] ^ third_in;
                third_carry[i]  <= (third[i] & second[i]) | (third_in & (third[i] ^ second[i]));
            end
        end
    end

    // ------------------------------------------------ cancellation

    // y = c1 + c2 - c2' + c3 - 2 c3' + c3'', in -3 .. +4, in three slots
    // of small tables, since a 6-input sum in one misses at the slow corner:
    // slot 33 sums c1 - c2' + c3'' (c1 leaves its stage two slots before
    // c3, c2 one slot before), slot 34 adds c2 - 2 c3' with and without c3,
    // and slot 35 picks one by c3. early holds the first sum plus one.
    assign stage_carries = {first_carry[LAST], second_carry[LAST], third_carry[LAST]};
    assign late_sum      = {early, second_carry[LAST], third_carry[LAST]};

    always_comb begin
        case (stage_carries)
            3'b000: early_next = 2'd1;
            3'b001: early_next = 2'd2;
            3'b010: early_next = 2'd0;
            3'b011: early_next = 2'd1;
            3'b100: early_next = 2'd2;
            3'b101: early_next = 2'd3;
            3'b110: early_next = 2'd1;
            3'b111: early_next = 2'd2;
            default: early_next = 2'd1;
        endcase

        case (late_sum)
            4'b0000: partial_next = -4'sd1;
            4'b0001: partial_next = -4'sd3;
            4'b0010: partial_next = 4'd0;
            4'b0011: partial_next = -4'sd2;
            4'b0100: partial_next = 4'd0;
            4'b0101: partial_next = -4'sd2;
            4'b0110: partial_next = 4'd1;
            4'b0111: partial_next = -4'sd1;
            4'b1000: partial_next = 4'd1;
            4'b1001: partial_next = -4'sd1;
            4'b1010: partial_next = 4'd2;
            4'b1011: partial_next = 4'd0;
            4'b1100: partial_next = 4'd2;
            4'b1101: partial_next = 4'd0;
            4'b1110: partial_next = 4'd3;
            4'b1111: partial_next = 4'd1;
            default: partial_next = 4'd0;
        endcase

        case (late_sum)
            4'b0000: more_next    = 4'd0;
            4'b0001: more_next    = -4'sd2;
            4'b0010: more_next    = 4'd1;
            4'b0011: more_next    = -4'sd1;
            4'b0100: more_next    = 4'd1;
            4'b0101: more_next    = -4'sd1;
            4'b0110: more_next    = 4'd2;
            4'b0111: more_next    = 4'd0;
            4'b1000: more_next    = 4'd2;
            4'b1001: more_next    = 4'd0;
            4'b1010: more_next    = 4'd3;
            4'b1011: more_next    = 4'd1;
            4'b1100: more_next    = 4'd3;
            4'b1101: more_next    = 4'd1;
            4'b1110: more_next    = 4'd4;
            4'b1111: more_next    = 4'd2;
            default: more_next    = 4'd1;
        endcase
    end

    always_ff @(posedge feedback or negedge feedback_reset_n) begin
        if (!feedback_reset_n) begin
            early        <= 2'd1;
            partial      <= '0;
            partial_more <= '0;
            correction   <= '0;
        end else if (!reached[TAIL]) begin
            early        <= 2'd1;
            partial      <= '0;
            partial_more <= '0;
            correction   <= '0;
        end else begin
            early        <= early_next;
            partial      <= partial_next;
            partial_more <= more_next;
            correction   <= third_carry[LAST] ? partial_more : partial;
        end
    end

    // ------------------------------------------------ modulus

    // Bit k of P + y in slot 36 + k: P's bit k leaves v in slot 32 + k and
    // waits 4 slots, y's bit k waits k slots, and bit k of the sum waits
    // 5 - k slots for the others
    assign addend = {{2{correction[3]}}, correction};

    for (genvar k = 0; k < 6; k++) begin : modulus_bit
        logic [3:0]   integer_late;
        logic [5-k:0] total_late;
        logic         addend_in;
        logic         carry_in;
        logic         sum;

        // y's bit k, k slots late
        if (k == 0) begin : lowest
            assign addend_in = addend[0];
            assign carry_in  = 1'b0;
        end else begin : upper
            logic [k-1:0] addend_late;

            always_ff @(posedge feedback or negedge feedback_reset_n) begin
                if (!feedback_reset_n)
                    addend_late <= '0;
                else if (!reached[TAIL])
                    addend_late <= '0;
                else begin
                    for (int j = k - 1; j > 0; j--)
                        addend_late[j] <= addend_late[j-1];
                    addend_late[0] <= addend[k];
                end
            end

            assign addend_in = addend_late[k-1];
            assign carry_in  = total_carry[k-1];
        end

        assign sum = integer_late[3] ^ addend_in ^ carry_in;

        always_ff @(posedge feedback or negedge feedback_reset_n) begin
            if (!feedback_reset_n) begin
                integer_late <= '0;
                total_late   <= '0;
            end else if (!reached[TAIL]) begin
                integer_late <= {4{word[24+k]}};
                total_late   <= {(6-k){word[24+k]}};
            end else begin
                integer_late <= {integer_late[2:0], value[32+k]};
                for (int j = 5 - k; j > 0; j--)
                    total_late[j] <= total_late[j-1];
                total_late[0] <= sum;
            end
        end

        if (k < 5) begin : carried
            always_ff @(posedge feedback or negedge feedback_reset_n) begin
                if (!feedback_reset_n)
                    total_carry[k] <= 1'b0;
                else if (!reached[TAIL])
                    total_carry[k] <= 1'b0;
                else
                    total_carry[k] <= (integer_late[3] & addend_in) | (carry_in & (integer_late[3] ^ addend_in));
            end
        end

        assign total[k] = total_late[5-k];
    end

    // Held as modulus less 32, so that every output flop resets to zero;
    // a set flop is 0.3 ns slower at the slow corner, where the divider's
    // budget leaves none
    always_ff @(posedge feedback or negedge feedback_reset_n) begin
        if (!feedback_reset_n)
            modulus_stored <= '0;
        else if (!running)
            modulus_stored <= '0;
        else
            modulus_stored <= total ^ INTEGER_MODULUS;
    end

    assign modulus = modulus_stored ^ INTEGER_MODULUS;

endmodule
