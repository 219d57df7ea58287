`timescale 1ns / 1ps

// d_cosim wrapper
module channel_logic_cosim #(
    // The transistor benches' devices are silent in transient, so one sample decides
    // each trim bit, and they start from the operating point, so nothing needs to settle.
    parameter int MAJORITY_SAMPLES = 1,
    parameter int SETTLE_CYCLES    = 0
) (
    input  logic [5:0]  digital_in,
    output logic [11:0] digital_out
);

    channel_logic #(
        .MAJORITY_SAMPLES (MAJORITY_SAMPLES),
        .SETTLE_CYCLES    (SETTLE_CYCLES)
    ) logic_core (
        .clk        (digital_in[0]),
        .rst_n      (digital_in[1]),
        .trim_start (digital_in[2]),
        .disc       (digital_in[3]),
        .peak       (digital_in[4]),
        .read_done  (digital_in[5]),
        .trim       (digital_out[3:0]),
        .trim_mode  (digital_out[4]),
        .write      (digital_out[5]),
        .read       (digital_out[6]),
        .reset      (digital_out[7]),
        .trim_done  (digital_out[8]),
        .trim_limit (digital_out[9]),
        .hit        (digital_out[10]),
        .pileup     (digital_out[11])
    );

endmodule
