// ============================================================================
// channel_target.sv  Band search targets from the operating word
// ============================================================================

// Both-edge counts of the tap (the output over 16) at the channel: 32 N
// over the 128-cycle trial window and 64 N over the check, rounded, with
// the output 200 MHz x N (100 MHz x N without the doubler) and N the
// spread's centre, W - D/2 with the depth D = W x 1311 / 2^18. Integer
// mode keeps 512 and 1024.

module channel_target (
    input  logic        reference,
    input  logic        reset_n,
    input  logic [29:0] word,
    input  logic        fractional,
    input  logic        doubler,
    input  logic        spread,
    output logic [10:0] trial_target,
    output logic [10:0] check_target
);

    localparam logic [10:0] INTEGER_TRIAL = 11'd512;
    localparam logic [10:0] INTEGER_CHECK = 11'd1024;

    logic [40:0] wide;
    logic [40:0] upper;
    logic [40:0] lower;
    logic [40:0] product;
    logic [22:0] depth;
    logic [30:0] twice_centre;
    logic [31:0] rounded_fine;
    logic [31:0] rounded_coarse;
    logic [12:0] trial;
    logic [12:0] check;

    // 1311 = 1024 + 256 + 32 - 1, summed over two cycles, then the target
    // in a third; the word changes only at a MODE write
    assign wide    = {11'd0, word};
    assign product = upper + lower;

    // Twice the centre in FRAC units, 2 W - D
    assign twice_centre = {word, 1'b0} - (spread ? {8'd0, depth} : 31'd0);

    // 32 N = (2 W - D) / 2^20, 64 N = (2 W - D) / 2^19, each rounded;
    // without the doubler each is half
    assign rounded_fine   = {1'b0, twice_centre} + (doubler ? 32'd1 << 18 : 32'd1 << 19);
    assign rounded_coarse = {1'b0, twice_centre} + (doubler ? 32'd1 << 19 : 32'd1 << 20);
    assign check = doubler ? rounded_fine[31:19]   : {1'b0, rounded_fine[31:20]};
    assign trial = doubler ? {1'b0, rounded_coarse[31:20]} : {2'd0, rounded_coarse[31:21]};

    always_ff @(posedge reference or negedge reset_n) begin
        if (!reset_n) begin
            upper        <= '0;
            lower        <= '0;
            depth        <= '0;
            trial_target <= INTEGER_TRIAL;
            check_target <= INTEGER_CHECK;
        end else begin
            upper <= (wide << 10) + (wide << 8);
            lower <= (wide << 5) - wide;
            depth <= product[40:18];
            if (!fractional) begin
                trial_target <= INTEGER_TRIAL;
                check_target <= INTEGER_CHECK;
            end else begin
                // A count past 11 bits saturates
                trial_target <= (trial[12:11] != 2'd0) ? 11'h7FF : trial[10:0];
                check_target <= (check[12:11] != 2'd0) ? 11'h7FF : check[10:0];
            end
        end
    end

endmodule
