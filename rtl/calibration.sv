// ============================================================================
// calibration.sv  Calibration logic top: sequencer, counter, lock, registers
// ============================================================================

module calibration (
    input  logic       reference,
    input  logic       reset_n,
    input  logic       tap,
    input  logic       feedback,
    input  logic       high,
    input  logic       outside,
    input  logic [2:0] addr,
    input  logic [7:0] wdata,
    input  logic       write,
    output logic       bias_enable,
    output logic       oscillator_enable,
    output logic [2:0] band,
    output logic [3:0] trim,
    output logic [1:0] amplitude,
    output logic [1:0] pump,
    output logic       hold,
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

    sequencer sequencer (
        .reference         (reference),
        .reset_n           (reference_reset_n),
        .start             (start),
        .high              (high_sync),
        .relock            (relock),
        .band_override     (band_override),
        .trim_override     (trim_override),
        .total             (total),
        .achieved          (achieved),
        .slip              (slip),
        .crowded           (crowded),
        .bias_enable       (bias_enable),
        .oscillator_enable (oscillator_enable),
        .band              (band_search),
        .trim              (trim_search),
        .hold              (hold),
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
        .reference   (reference),
        .reset_n     (reference_reset_n),
        .raw_reset_n (reset_n),
        .feedback    (feedback),
        .outside     (outside),
        .clear       (detector_clear),
        .achieved    (achieved),
        .slip        (slip),
        .crowded     (crowded)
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
        .start         (start),
        .relock        (relock),
        .band_override (band_override),
        .trim_override (trim_override),
        .band_value    (band_value),
        .trim_value    (trim_value),
        .amplitude     (amplitude),
        .pump          (pump),
        .rdata         (rdata)
    );

    // Overrides bypass calibration
    assign band = band_override ? band_value : band_search;
    assign trim = trim_override ? trim_value : trim_search;

endmodule
