// ============================================================================
// frequency_counter.sv  Both-edge tap count over a reference window
// ============================================================================

module frequency_counter (
    input  logic        reference,
    input  logic        reset_n,
    input  logic        raw_reset_n,
    input  logic        tap,
    input  logic        window,
    output logic [10:0] total
);

    logic       active_rise;
    logic       active_fall;
    logic [9:0] count_rise;
    logic [9:0] count_fall;
    logic       acknowledge_rise;
    logic       acknowledge_fall;
    logic       was_window;
    logic       armed_rise;
    logic       armed_fall;
    logic       seen_rise;
    logic       seen_fall;

    // One counter and one window synchroniser on each tap edge
    edge_counter rising (
        .clock   (tap),
        .reset_n (raw_reset_n),
        .window  (window),
        .active  (active_rise),
        .count   (count_rise)
    );

    edge_counter falling (
        .clock   (~tap),
        .reset_n (raw_reset_n),
        .window  (window),
        .active  (active_fall),
        .count   (count_fall)
    );

    // Acknowledge back into the reference domain
    synchroniser acknowledge_rise_sync (
        .clock        (reference),
        .reset_n      (reset_n),
        .data         (active_rise),
        .synchronised (acknowledge_rise)
    );

    synchroniser acknowledge_fall_sync (
        .clock        (reference),
        .reset_n      (reset_n),
        .data         (active_fall),
        .synchronised (acknowledge_fall)
    );

    // A count is used only if its counter was seen to open in this window,
    // so a tap that stops keeps no stale count from an earlier window.
    always_ff @(posedge reference or negedge reset_n) begin
        if (!reset_n) begin
            was_window <= 1'b0;
            armed_rise <= 1'b0;
            armed_fall <= 1'b0;
            seen_rise  <= 1'b0;
            seen_fall  <= 1'b0;
        end else begin
            was_window <= window;
            if (window && !was_window) begin
                armed_rise <= 1'b0;
                armed_fall <= 1'b0;
                seen_rise  <= 1'b0;
                seen_fall  <= 1'b0;
            end else if (window) begin
                if (!acknowledge_rise)
                    armed_rise <= 1'b1;
                if (!acknowledge_fall)
                    armed_fall <= 1'b1;
                if (armed_rise && acknowledge_rise)
                    seen_rise <= 1'b1;
                if (armed_fall && acknowledge_fall)
                    seen_fall <= 1'b1;
            end
        end
    end

    // Sum of the counters seen to stop; one still running (a tap too slow to
    // close its window by the read) adds nothing rather than a torn value.
    // The sum is registered, so its adder and the sequencer's comparison
    // each get a reference cycle. It is ready by the fifth cycle after the
    // window closes, and read on the sixth.
    always_ff @(posedge reference or negedge reset_n) begin
        if (!reset_n)
            total <= '0;
        else
            total <= (seen_rise && !acknowledge_rise ? {1'b0, count_rise} : 11'd0)
                   + (seen_fall && !acknowledge_fall ? {1'b0, count_fall} : 11'd0);
    end

endmodule
