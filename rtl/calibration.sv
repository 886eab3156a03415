// ============================================================================
// calibration.sv  Calibration logic top: sequencer, counter, lock, modulator
// ============================================================================

module calibration (
    input  logic       reference,
    input  logic       reference_delayed,
    input  logic       reset_n,
    input  logic       tap,
    input  logic       feedback,
    input  logic       high,
    input  logic       outside,
    input  logic       window_high,
    input  logic       window_low,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       write,
    output logic       bias_enable,
    output logic       oscillator_enable,
    output logic [2:0] band,
    output logic [3:0] trim,
    output logic [1:0] amplitude,
    output logic [1:0] pump,
    output logic       hold,
    output logic       fractional,
    output logic       doubler,
    output logic [5:0] modulus,
    output logic       locked,
    output logic       search_fail,
    output logic       lock_fail,
    output logic       lock_lost,
    output logic [7:0] rdata
);

    logic        reference_reset_n;
    logic        high_sync;
    logic        start;
    logic        relock;
    logic        band_override;
    logic        trim_override;
    logic [2:0]  band_value;
    logic [3:0]  trim_value;
    logic [2:0]  band_search;
    logic [3:0]  trim_search;
    logic        window;
    logic [10:0] total;
    logic        detector_clear;
    logic        achieved;
    logic        slip;
    logic        crowded;
    logic        amplitude_short;
    logic [2:0]  step;
    logic [7:0]  count;
    logic        window_high_sync;
    logic        window_low_sync;
    logic [3:0]  window_flags;
    logic [29:0] word;
    logic [3:0]  mode;
    logic [10:0] trial_target;
    logic [10:0] check_target;
    logic [19:0] increment;

    // Reference-domain reset release
    synchroniser release_reset (
        .clock        (reference),
        .reset_n      (reset_n),
        .data         (1'b1),
        .synchronised (reference_reset_n)
    );

    // Peak detector comparator
    synchroniser high_sync_flops (
        .clock        (reference),
        .reset_n      (reference_reset_n),
        .data         (high),
        .synchronised (high_sync)
    );

    // Window comparators on vctrl
    synchroniser window_high_flops (
        .clock        (reference),
        .reset_n      (reference_reset_n),
        .data         (window_high),
        .synchronised (window_high_sync)
    );

    synchroniser window_low_flops (
        .clock        (reference),
        .reset_n      (reference_reset_n),
        .data         (window_low),
        .synchronised (window_low_sync)
    );

    sequencer sequencer (
        .reference         (reference),
        .reset_n           (reference_reset_n),
        .start             (start),
        .high              (high_sync),
        .relock            (relock),
        .band_override     (band_override),
        .trim_override     (trim_override),
        .fractional_mode   (mode[0]),
        .doubler_mode      (mode[1]),
        .trial_target      (trial_target),
        .check_target      (check_target),
        .window_high       (window_high_sync),
        .window_low        (window_low_sync),
        .total             (total),
        .achieved          (achieved),
        .slip              (slip),
        .crowded           (crowded),
        .bias_enable       (bias_enable),
        .oscillator_enable (oscillator_enable),
        .band              (band_search),
        .trim              (trim_search),
        .hold              (hold),
        .fractional        (fractional),
        .doubler           (doubler),
        .window_flags      (window_flags),
        .window            (window),
        .detector_clear    (detector_clear),
        .locked            (locked),
        .search_fail       (search_fail),
        .lock_fail         (lock_fail),
        .lock_lost         (lock_lost),
        .amplitude_short   (amplitude_short),
        .step              (step),
        .count             (count)
    );

    frequency_counter frequency_counter (
        .reference   (reference),
        .reset_n     (reference_reset_n),
        .raw_reset_n (reset_n),
        .tap         (tap),
        .window      (window),
        .total       (total)
    );

    lock_detector lock_detector (
        .reference         (reference),
        .reference_delayed (reference_delayed),
        .reset_n           (reference_reset_n),
        .raw_reset_n       (reset_n),
        .feedback          (feedback),
        .outside           (outside),
        .doubler           (doubler),
        .fractional        (fractional),
        .clear             (detector_clear),
        .achieved          (achieved),
        .slip              (slip),
        .crowded           (crowded)
    );

    // Fractional channel: search targets, spread step, modulator
    channel_setup channel_setup (
        .reference    (reference),
        .reset_n      (reference_reset_n),
        .start        (start),
        .word         (word),
        .fractional   (mode[0]),
        .doubler      (mode[1]),
        .spread       (mode[2]),
        .increment    (increment),
        .trial_target (trial_target),
        .check_target (check_target)
    );

    modulator modulator (
        .feedback    (feedback),
        .raw_reset_n (reset_n),
        .run         (fractional),
        .word        (word),
        .increment   (increment),
        .doubler     (mode[1]),
        .spread      (mode[2]),
        .dither      (mode[3]),
        .modulus     (modulus)
    );

    registers registers (
        .reference     (reference),
        .reset_n       (reference_reset_n),
        .addr          (addr),
        .wdata         (wdata),
        .write         (write),
        .band_in_use   (band),
        .trim_in_use   (trim),
        .status        ({step, amplitude_short, lock_lost, lock_fail, search_fail, locked}),
        .count         (count),
        .window_flags  (window_flags),
        .start         (start),
        .relock        (relock),
        .band_override (band_override),
        .trim_override (trim_override),
        .band_value    (band_value),
        .trim_value    (trim_value),
        .amplitude     (amplitude),
        .pump          (pump),
        .word          (word),
        .mode          (mode),
        .rdata         (rdata)
    );

    // Overrides bypass calibration
    assign band = band_override ? band_value : band_search;
    assign trim = trim_override ? trim_value : trim_search;

endmodule
