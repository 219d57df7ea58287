`timescale 1ns / 1ps

// Trim search and event sequencer of one readout channel, clocked at 10 MHz.
// On trim_start the search sets the trim bits from the top down: each trial holds
// I1fC on for 1 us, then trim_mode (Ihalf) for 2 us, and keeps the bit if disc is
// high at the end. The discriminator puts the trim-mode threshold half an LSB below
// the code, so each decision falls midway between two codes and the search ends on
// the code nearest the balance point.
// The event sequencer holds the peak detector in reset until trim_done, then runs
// write, read and reset per disc rise; hit is high while read holds an amplitude
// and clears at read_done, pileup with it.
module channel_logic (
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
    localparam int HALF_CYCLES    = 20;   // 2 us with Ihalf
    localparam int TIMEOUT_CYCLES = 40;   // 4 us write limit
    localparam int RESET_CYCLES   = 10;   // 1 us reset pulse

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

    // trim search
    logic       searching;
    logic [1:0] bit_index;
    logic       half_phase;
    logic [4:0] search_timer;
    logic [3:0] kept;
    logic [3:0] candidate;
    logic [3:0] trial_bit;

    assign trial_bit = 4'b0001 << bit_index;
    assign candidate = kept | trial_bit;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            searching    <= 1'b0;
            bit_index    <= 2'd3;
            half_phase   <= 1'b0;
            search_timer <= '0;
            kept         <= 4'd8;
            trim         <= 4'd8;
            trim_mode    <= 1'b0;
            trim_done    <= 1'b0;
            trim_limit   <= 1'b0;
        end else if (!searching) begin
            if (trim_start) begin
                searching    <= 1'b1;
                bit_index    <= 2'd3;
                half_phase   <= 1'b0;
                search_timer <= '0;
                kept         <= 4'd0;
                trim         <= 4'd8;
                trim_mode    <= 1'b0;
                trim_done    <= 1'b0;
                trim_limit   <= 1'b0;
            end
        end else if (!half_phase) begin
            // I1fC phase
            if (search_timer == 5'(CURRENT_CYCLES - 1)) begin
                half_phase   <= 1'b1;
                search_timer <= '0;
                trim_mode    <= 1'b1;
            end else begin
                search_timer <= search_timer + 5'd1;
            end
        end else if (search_timer != 5'(HALF_CYCLES - 1)) begin
            // Ihalf phase
            search_timer <= search_timer + 5'd1;
        end else begin
            // decision
            half_phase   <= 1'b0;
            search_timer <= '0;
            trim_mode    <= 1'b0;
            if (bit_index == 2'd0) begin
                searching  <= 1'b0;
                kept       <= disc_now ? candidate : kept;
                trim       <= disc_now ? candidate : kept;
                trim_done  <= 1'b1;
                trim_limit <= disc_now ? (candidate == 4'd15) : (kept == 4'd0);
            end else begin
                kept      <= disc_now ? candidate : kept;
                bit_index <= bit_index - 2'd1;
                trim      <= (disc_now ? candidate : kept) | (trial_bit >> 1);
            end
        end
    end

    // event sequencer
    // state bits {idle, reset, read, write}
    typedef enum logic [3:0] {
        IDLE      = 4'b1100,
        ARMED     = 4'b0000,
        WRITING   = 4'b0001,
        READING   = 4'b0010,
        RESETTING = 4'b0100
    } phase_type;

    phase_type  phase;
    logic [5:0] event_timer;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase       <= IDLE;
            event_timer <= '0;
            pileup      <= 1'b0;
        end else if (searching || !trim_done || trim_start) begin
            phase       <= IDLE;
            event_timer <= '0;
            pileup      <= 1'b0;
        end else begin
            case (phase)
                IDLE: begin
                    phase <= ARMED;
                end
                ARMED: begin
                    event_timer <= '0;
                    if (disc_rise) phase <= WRITING;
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
