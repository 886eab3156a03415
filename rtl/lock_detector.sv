// ============================================================================
// lock_detector.sv  Cycle slip, phase window and lock run counts
// ============================================================================

module lock_detector (
    input  logic reference,
    input  logic reference_delayed,
    input  logic reset_n,
    input  logic raw_reset_n,
    input  logic feedback,
    input  logic outside,
    input  logic doubler,
    input  logic fractional,
    input  logic clear,
    output logic achieved,
    output logic slip,
    output logic crowded
);

    localparam int LOCK_CYCLES   = 64;
    localparam int OUTSIDE_LIMIT = 4;

    logic        feedback_reset_n;
    logic        doubler_sync;
    logic        second;
    logic        half;
    logic        half_sample;
    logic        outside_sample;
    logic        half_last;
    logic        outside_cycle;
    logic [6:0]  run;
    logic [15:0] history;
    logic [4:0]  outside_count;

    // Feedback divided by two, or by four with the doubler, so it toggles
    // once a reference cycle in both modes
    synchroniser release_reset (
        .clock        (feedback),
        .reset_n      (raw_reset_n),
        .data         (1'b1),
        .synchronised (feedback_reset_n)
    );

    synchroniser doubler_sync_flops (
        .clock        (feedback),
        .reset_n      (feedback_reset_n),
        .data         (doubler),
        .synchronised (doubler_sync)
    );

    always_ff @(posedge feedback or negedge feedback_reset_n) begin
        if (!feedback_reset_n) begin
            second <= 1'b0;
            half   <= 1'b0;
        end else begin
            second <= doubler_sync && !second;
            if (!doubler_sync || second)
                half <= ~half;
        end
    end

    // The divided feedback is sampled on the delayed reference's falling
    // edge, 7.5 ns into the cycle, in the gap between feedback edges in
    // both modes; the PFD's window flag on the reference's falling edge
    always_ff @(negedge reference_delayed or negedge reset_n) begin
        if (!reset_n)
            half_sample <= 1'b0;
        else
            half_sample <= half;
    end

    always_ff @(negedge reference or negedge reset_n) begin
        if (!reset_n)
            outside_sample <= 1'b0;
        else
            outside_sample <= outside;
    end

    // A slip leaves two equal samples in a row
    always_ff @(posedge reference or negedge reset_n) begin
        if (!reset_n) begin
            half_last     <= 1'b0;
            slip          <= 1'b0;
            outside_cycle <= 1'b0;
        end else begin
            half_last     <= half_sample;
            slip          <= (half_sample == half_last);
            // The modulator's excursion reaches the 1 ns window
            outside_cycle <= outside_sample && !fractional;
        end
    end

    // Consecutive good cycles and outside cycles among the last 16
    always_ff @(posedge reference or negedge reset_n) begin
        if (!reset_n) begin
            run           <= '0;
            history       <= '0;
            outside_count <= '0;
        end else if (clear) begin
            run           <= '0;
            history       <= '0;
            outside_count <= '0;
        end else begin
            if (slip || outside_cycle)
                run <= '0;
            else if (run != 7'(LOCK_CYCLES))
                run <= run + 7'd1;
            history       <= {history[14:0], outside_cycle};
            outside_count <= outside_count + {4'd0, outside_cycle} - {4'd0, history[15]};
        end
    end

    // The verdict registered on this edge is the last of the run, so a
    // slip or an outside cycle here withholds lock before run clears
    assign achieved = (run >= 7'(LOCK_CYCLES - 1)) && !slip && !outside_cycle;
    assign crowded  = (outside_count >= 5'(OUTSIDE_LIMIT));

endmodule
