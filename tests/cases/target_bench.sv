// ============================================================================
// target_bench.sv  Search targets and spread step of channel_setup
// ============================================================================

module target_bench;
    logic        reference = 1'b0;
    logic        reset_n   = 1'b0;
    logic [29:0] word;
    logic [3:0]  mode;
    logic [19:0] increment;
    logic [10:0] trial_target;
    logic [10:0] check_target;

    channel_setup setup (
        .reference    (reference),
        .reset_n      (reset_n),
        .start        (1'b0),
        .word         (word),
        .fractional   (mode[0]),
        .doubler      (mode[1]),
        .spread       (mode[2]),
        .increment    (increment),
        .trial_target (trial_target),
        .check_target (check_target)
    );

    always #5 reference = ~reference;

    initial begin
        if (!$value$plusargs("word=%d", word) || !$value$plusargs("mode=%d", mode))
            $fatal(1, "+word and +mode are needed");
        #12 reset_n = 1'b1;
        #600 $display("targets %0d %0d step %0d", trial_target, check_target, increment);
        $finish;
    end
endmodule
