// ============================================================================
// spread_step.sv  Spread's offset step per feedback cycle
// ============================================================================

// The step carries 8 fraction bits: floor(D x 256 / H), with D the depth,
// W x 1311 / 2^18, and H the half period, 3175 cycles with the doubler and
// 1587 without. It is taken as W x 423 / 2^20 (or / 2^19), 0.04% above,
// in the reference domain, where the word changes only at a MODE write,
// in two cycles, since the whole sum takes most of one at the slow corner.

module spread_step (
    input  logic        reference,
    input  logic        reset_n,
    input  logic [29:0] word,
    input  logic        doubler,
    output logic [19:0] increment
);

    logic [38:0] wide;
    logic [38:0] upper;
    logic [38:0] lower;
    logic [38:0] product;

    // 423 = 512 - 128 + 32 + 8 - 1
    assign wide    = {9'd0, word};
    assign product = upper + lower;

    always_ff @(posedge reference or negedge reset_n) begin
        if (!reset_n) begin
            upper     <= '0;
            lower     <= '0;
            increment <= '0;
        end else begin
            upper     <= (wide << 9) - (wide << 7);
            lower     <= (wide << 5) + (wide << 3) - wide;
            increment <= doubler ? {1'b0, product[38:20]} : product[38:19];
        end
    end

endmodule
