`timescale 1ns / 1ps

// Trim search and event sequencer of one readout channel, clocked at 10 MHz.
// A trim_start rise holds code 8 with I1fC on for SETTLE_CYCLES, then sets the trim bits from the
// top down, keeping each if most of MAJORITY_SAMPLES samples of disc are high; a sample applies the
// trial code with I1fC on for 1 us, then trim_mode (Ihalf) for 3 us, and takes disc at the end. The
// trim-mode threshold lies half an LSB below the code, so the search ends on the code nearest the
// balance point. The event sequencer keeps the peak detector in reset from trim_start to trim_done
// and while armed, runs write and read per disc rise, then resets for 1 us after read_done or a 4 us
// write time-out; hit is high while read holds an amplitude, pileup marks a disc rise during read.
module channel_logic #(
    parameter int MAJORITY_SAMPLES = 31,    // samples per trim bit, odd
    parameter int SETTLE_CYCLES    = 20000  // 2 ms at code 8 before the first sample, after the recorded power-up
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_start,
    input  logic       disc,
    input  logic       peak,
    input  logic       read_done,
    output logic [3:0] trim,
    output logic       trim_mode,
    output logic       write,
    output logic       read,
    output logic       reset,
    output logic       trim_done,
    output logic       trim_limit,
    output logic       hit,
    output logic       pileup
);

    // timing in clock cycles
    localparam int CURRENT_CYCLES = 10;   // 1 us with I1fC
    localparam int HALF_CYCLES    = 30;   // 3 us with Ihalf
    localparam int TIMEOUT_CYCLES = 40;   // 4 us write limit
    localparam int RESET_CYCLES   = 10;   // 1 us reset phase

    // counter widths
    localparam int FIRST_CYCLES = SETTLE_CYCLES + CURRENT_CYCLES;
    localparam int TIMER_WIDTH  = $clog2(FIRST_CYCLES > HALF_CYCLES ? FIRST_CYCLES : HALF_CYCLES);
    localparam int COUNT_WIDTH  = $clog2(MAJORITY_SAMPLES + 1);

    // input synchronisers
    logic [1:0] disc_synchroniser, peak_synchroniser;
    logic       disc_last, peak_last;
    logic       disc_now, peak_now, disc_rise, peak_rise;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            disc_synchroniser <= 2'b00;
            peak_synchroniser <= 2'b00;
            disc_last <= 1'b0;
            peak_last <= 1'b0;
        end else begin
            disc_synchroniser <= {disc_synchroniser[0], disc};
            peak_synchroniser <= {peak_synchroniser[0], peak};
            disc_last <= disc_synchroniser[1];
            peak_last <= peak_synchroniser[1];
        end
    end

    assign disc_now  = disc_synchroniser[1];
    assign peak_now  = peak_synchroniser[1];
    assign disc_rise = disc_now & ~disc_last;
    assign peak_rise = peak_now & ~peak_last;

    // trim search, trim_mode marks the Ihalf phase
    logic                   trim_start_last, start;
    logic                   searching;
    logic [1:0]             bit_index;
    logic [TIMER_WIDTH-1:0] search_timer;
    logic [COUNT_WIDTH-1:0] samples_left, high_samples, high_total;
    logic [3:0]             trial_bit, decided;
    logic                   keep;

    assign start      = trim_start & ~trim_start_last;
    assign trial_bit  = 4'b0001 << bit_index;
    assign high_total = high_samples + COUNT_WIDTH'(disc_now);
    assign keep       = high_total > COUNT_WIDTH'(MAJORITY_SAMPLES / 2);
    assign decided    = keep ? trim : trim & ~trial_bit;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim_start_last <= 1'b0;
            searching       <= 1'b0;
            bit_index       <= 2'd3;
            search_timer    <= '0;
            samples_left    <= '0;
            high_samples    <= '0;
            trim            <= 4'd8;
            trim_mode       <= 1'b0;
            trim_done       <= 1'b0;
            trim_limit      <= 1'b0;
        end else begin
            trim_start_last <= trim_start;
            if (start) begin
                // the settling time lengthens the first I1fC phase, whose trial code is 8
                searching    <= 1'b1;
                bit_index    <= 2'd3;
                search_timer <= TIMER_WIDTH'(FIRST_CYCLES - 1);
                samples_left <= COUNT_WIDTH'(MAJORITY_SAMPLES - 1);
                high_samples <= '0;
                trim         <= 4'd8;
                trim_mode    <= 1'b0;
                trim_done    <= 1'b0;
                trim_limit   <= 1'b0;
            end else if (searching && search_timer != '0) begin
                search_timer <= search_timer - 1'b1;
            end else if (searching && !trim_mode) begin
                // I1fC phase over
                trim_mode    <= 1'b1;
                search_timer <= TIMER_WIDTH'(HALF_CYCLES - 1);
            end else if (searching) begin
                // sample
                trim_mode    <= 1'b0;
                search_timer <= TIMER_WIDTH'(CURRENT_CYCLES - 1);
                if (samples_left != '0) begin
                    samples_left <= samples_left - 1'b1;
                    high_samples <= high_total;
                end else begin
                    // decision
                    samples_left <= COUNT_WIDTH'(MAJORITY_SAMPLES - 1);
                    high_samples <= '0;
                    if (bit_index == 2'd0) begin
                        searching  <= 1'b0;
                        trim       <= decided;
                        trim_done  <= 1'b1;
                        trim_limit <= decided == 4'd0 || decided == 4'd15;
                    end else begin
                        bit_index <= bit_index - 2'd1;
                        trim      <= decided | (trial_bit >> 1);
                    end
                end
            end
        end
    end

    // event sequencer
    // state bits {idle, armed, reset, read, write}
    typedef enum logic [4:0] {
        IDLE      = 5'b10100,
        ARMED     = 5'b01100,
        WRITING   = 5'b00001,
        READING   = 5'b00010,
        RESETTING = 5'b00100
    } phase_type;

    phase_type  phase;
    logic [5:0] event_timer;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase       <= IDLE;
            event_timer <= '0;
            pileup      <= 1'b0;
        end else if (start || !trim_done) begin
            phase       <= IDLE;
            pileup      <= 1'b0;
        end else begin
            case (phase)
                IDLE: begin
                    phase <= ARMED;
                end
                ARMED: begin
                    if (disc_rise) begin
                        phase       <= WRITING;
                        event_timer <= '0;
                    end
                end
                WRITING: begin
                    if (peak_rise) begin
                        phase <= READING;
                    end else if (event_timer == 6'(TIMEOUT_CYCLES - 1)) begin
                        phase       <= RESETTING;
                        event_timer <= '0;
                    end else begin
                        event_timer <= event_timer + 6'd1;
                    end
                end
                READING: begin
                    if (disc_rise) pileup <= 1'b1;
                    if (read_done) begin
                        phase       <= RESETTING;
                        event_timer <= '0;
                        pileup      <= 1'b0;
                    end
                end
                RESETTING: begin
                    if (event_timer == 6'(RESET_CYCLES - 1)) begin
                        phase <= ARMED;
                    end else begin
                        event_timer <= event_timer + 6'd1;
                    end
                end
                default: phase <= IDLE;
            endcase
        end
    end

    // peak detector phases
    assign write = phase[0];
    assign read  = phase[1];
    assign hit   = phase[1];
    assign reset = phase[2];

endmodule
