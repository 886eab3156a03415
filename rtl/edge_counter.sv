// ============================================================================
// edge_counter.sv  Saturating edge counter gated by a synchronised window
// ============================================================================

module edge_counter (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       window,
    output logic       active,
    output logic [9:0] count
);

    logic local_reset_n;
    logic was_active;

    // Reset and window into this clock's domain
    synchroniser release_reset (
        .clock        (clock),
        .reset_n      (reset_n),
        .data         (1'b1),
        .synchronised (local_reset_n)
    );

    synchroniser window_sync (
        .clock        (clock),
        .reset_n      (local_reset_n),
        .data         (window),
        .synchronised (active)
    );

    // Count edges while the window is open
    always_ff @(posedge clock or negedge local_reset_n) begin
        if (!local_reset_n) begin
            was_active <= 1'b0;
            count      <= '0;
        end else begin
            was_active <= active;
            if (active && !was_active)
                count <= 10'd1;
            else if (active && count != 10'h3ff)
                count <= count + 10'd1;
        end
    end

endmodule
