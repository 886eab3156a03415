// ============================================================================
// modulator_bench.sv  Modulator alone, its modulus stream to a file
// ============================================================================

// Plusargs: +word=W0 +mode=MODE +cycles=N. Writes modulus.txt, one value a
// line: the modulus after each rising feedback edge from the first with
// the modulator running.

`timescale 1ns / 1ps

module modulator_bench;

    logic        reference = 1'b0;
    logic        feedback  = 1'b0;
    logic        reset_n   = 1'b0;
    logic        run       = 1'b0;
    logic [29:0] word;
    logic [3:0]  mode;
    logic [19:0] increment;
    logic [5:0]  modulus;
    logic        live      = 1'b0;
    integer      cycles;
    integer      written   = 0;
    integer      file;

    always #5.0 reference = ~reference;
    always #2.5 feedback  = ~feedback;

    channel_setup setup (
        .reference    (reference),
        .reset_n      (reset_n),
        .start        (1'b0),
        .word         (word),
        .fractional   (mode[0]),
        .doubler      (mode[1]),
        .spread       (mode[2]),
        .increment    (increment),
        .trial_target (),
        .check_target ()
    );

    modulator dut (
        .feedback    (feedback),
        .raw_reset_n (reset_n),
        .run         (run),
        .word        (word),
        .increment   (increment),
        .doubler     (mode[1]),
        .spread      (mode[2]),
        .dither      (mode[3]),
        .modulus     (modulus)
    );

    // Running before each rising edge
    always @(negedge feedback)
        live = dut.running;

    always @(posedge feedback) begin
        #1;
        if (live && written < cycles) begin
            $fdisplay(file, "%0d", modulus);
            written = written + 1;
            if (written == cycles) begin
                $fclose(file);
                $finish;
            end
        end
    end

    initial begin
        if (!$value$plusargs("word=%d", word) || !$value$plusargs("mode=%d", mode)
            || !$value$plusargs("cycles=%d", cycles)) begin
            $display("error: +word, +mode and +cycles are needed");
            $fatal(1);
        end
        file = $fopen("modulus.txt", "w");
        // The step is worked out over 53 reference cycles after reset
        #23 reset_n = 1'b1;
        #700 run = 1'b1;
    end

endmodule
