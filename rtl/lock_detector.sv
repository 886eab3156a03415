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
    logic        half;
    logic        early_sample;
    logic        late_sample;
    logic        outside_sample;
    logic        late_last;
    logic        slip_found;
    logic        outside_cycle;
    logic [6:0]  run;
    logic [15:0] history;
    logic [4:0]  outside_count;

    // Feedback divided by two
    synchroniser release_reset (
        .clock        (feedback),
        .reset_n      (raw_reset_n),
        .data         (1'b1),
        .synchronised (feedback_reset_n)
    );

    always_ff @(posedge feedback or negedge feedback_reset_n) begin
        if (!feedback_reset_n)
            half <= 1'b0;
        else
            half <= ~half;
    end

    // Samples on both edges of the delayed reference, 1.85 to 4.1 ns
    // after each reference edge, in the gaps between feedback edges in
    // both modes
    always_ff @(posedge reference_delayed or negedge reset_n) begin
        if (!reset_n)
            early_sample <= 1'b0;
        else
            early_sample <= half;
    end

    always_ff @(negedge reference_delayed or negedge reset_n) begin
        if (!reset_n)
            late_sample <= 1'b0;
        else
            late_sample <= half;
    end

    // A slip leaves two equal samples in a row. With the doubler the
    // divided feedback toggles between every two samples, so one dropped
    // pulse is seen; in integer mode it toggles once a cycle, and the late
    // samples alone alternate. The samples are compared on the delayed
    // rising edge, half a cycle after the late one, so no path depends on
    // the line's length; doubler changes only as the loop is released or
    // held, where a stray verdict costs nothing.
    always_ff @(posedge reference_delayed or negedge reset_n) begin
        if (!reset_n) begin
            late_last  <= 1'b0;
            slip_found <= 1'b0;
        end else begin
            late_last  <= late_sample;
            slip_found <= doubler ? (early_sample == late_last || late_sample == early_sample)
                                  : (late_sample == late_last);
        end
    end

    // The PFD's window flag on the reference's falling edge
    always_ff @(negedge reference or negedge reset_n) begin
        if (!reset_n)
            outside_sample <= 1'b0;
        else
            outside_sample <= outside;
    end

    // The result crosses on one flop: it leaves 5.9 ns or more before the
    // next reference edge
    always_ff @(posedge reference or negedge reset_n) begin
        if (!reset_n) begin
            slip          <= 1'b0;
            outside_cycle <= 1'b0;
        end else begin
            slip          <= slip_found;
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
