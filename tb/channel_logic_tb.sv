`timescale 1ns / 1ps

// Self-checking bench of channel_logic: the same cases run on a short search (3 samples a bit,
// 5 settling cycles) and on the product's search (31 samples, 2000 cycles), each with its own
// clock and stimulus. Prints one line per failed case, then unknown_outputs and failures summed
// over both.
module channel_logic_tb;

    channel_logic_cases #(.MAJORITY_SAMPLES(3), .SETTLE_CYCLES(5)) short_search ();
    channel_logic_cases #(.MAJORITY_SAMPLES(31), .SETTLE_CYCLES(20000)) product_search ();

    initial begin
        wait (short_search.finished && product_search.finished);
        $display("unknown_outputs = %0d",
                 short_search.unknown_outputs + product_search.unknown_outputs);
        $display("failures = %0d", short_search.failures + product_search.failures);
        $finish(0);
    end

endmodule

// Cases around one channel_logic with a fake discriminator and peak detector.
// In search cases disc is high while the applied threshold (code plus 8 LSB with I1fC, or code
// less half an LSB in trim mode) is below a balance point in LSB, so the final code must be the one
// nearest the balance point. The discriminator may invert a fixed number of the samples of each
// trial at random places, as noise would near a decision level.
module channel_logic_cases #(
    parameter int MAJORITY_SAMPLES = 31,
    parameter int SETTLE_CYCLES    = 20000
);

    // I1fC in LSB (20 mV / 2.5 mV)
    localparam real CURRENT_LSB = 8.0;

    // search timing in cycles
    localparam integer SAMPLE_CYCLES = 40;
    localparam integer SEARCH_CYCLES = SETTLE_CYCLES + 4 * MAJORITY_SAMPLES * SAMPLE_CYCLES;

    // flipped samples per trial
    localparam integer MOST_FLIPS  = (MAJORITY_SAMPLES - 1) / 2;
    localparam integer SHARE_FLIPS = (3 * MAJORITY_SAMPLES + 5) / 10;   // 30 %

    logic       clk = 1'b0, rst_n = 1'bx, trim_start = 1'b0;
    logic       disc, peak = 1'b0, read_done = 1'b0;
    logic [3:0] trim;
    logic       trim_mode, write, read, reset, trim_done, trim_limit, hit, pileup;

    channel_logic #(
        .MAJORITY_SAMPLES (MAJORITY_SAMPLES),
        .SETTLE_CYCLES    (SETTLE_CYCLES)
    ) dut (.*);

    // clock
    logic clock_on = 1'b0;
    always #50 if (clock_on) clk = ~clk;

    // fake discriminator
    real    balance     = 0.0;
    real    rise_delay  = 0.0;
    logic   model_on    = 1'b0;
    logic   event_disc  = 1'b0;
    logic   model_level = 1'b0;
    logic   model_disc  = 1'b0;
    real    applied;
    integer true_time   = 0;

    always @* applied = trim + (trim_mode ? -0.5 : CURRENT_LSB);
    always @* model_level = (applied < balance);
    always #10 begin
        if (model_level) true_time = true_time + 10;
        else             true_time = 0;
        model_disc = model_level && (true_time > rise_delay);
    end

    // flips drawn at each trim-mode phase, so many per trial of MAJORITY_SAMPLES
    integer flips_per_trial = 0;
    integer flips_left      = 0;
    integer samples_left    = 0;
    integer seed            = 20240611;
    logic   flip            = 1'b0;

    assign disc = model_on ? model_disc ^ flip : event_disc;

    always @(posedge trim_mode) begin
        if (samples_left == 0) begin
            samples_left = MAJORITY_SAMPLES;
            flips_left   = flips_per_trial;
        end
        flip = ($unsigned($random(seed)) % samples_left) < flips_left;
        if (flip) flips_left--;
        samples_left--;
    end
    always @(negedge trim_mode) flip = 1'b0;

    // case bookkeeping
    integer failures = 0, case_errors = 0, unknown_outputs = 0;
    logic   finished = 1'b0;
    string  first_error;

    task automatic check(input logic condition, input string message);
        if (!condition) begin
            if (case_errors == 0) first_error = message;
            case_errors++;
        end
    endtask

    // sequencer quiet before trim_done
    logic sequencer_violation = 1'b0;
    always @(negedge clk)
        if (rst_n && !trim_done && (write || read || !reset || hit || pileup))
            sequencer_violation = 1'b1;

    // one peak detector phase at a time, pileup only with hit
    logic phase_violation = 1'b0;
    always @(negedge clk)
        if (rst_n === 1'b1 && (int'(write) + int'(read) + int'(reset) != 1 || hit !== read
                                || (pileup && !hit)))
            phase_violation = 1'b1;

    task automatic begin_case;
        case_errors = 0;
        first_error = "";
        phase_violation = 1'b0;
    endtask

    task automatic end_case(input string name);
        check(!phase_violation, "write, read and reset not one at a time, or pileup without hit");
        if (case_errors != 0) begin
            failures++;
            $display("FAIL %0d samples, %s: %s (%0d errors)",
                     MAJORITY_SAMPLES, name, first_error, case_errors);
        end
    endtask

    task automatic cycles(input integer count);
        repeat (count) @(negedge clk);
    endtask

    // one trim search with phase, sample and trial checks; trim_start high for held cycles
    task automatic run_search(input real point, input real delay, input integer flips,
                              input integer held, output logic [3:0] code, output logic limit);
        integer     cycle, low_run, high_run, samples, trials;
        logic       last_mode, last_disc;
        logic [3:0] trial_code;
        balance         = point;
        rise_delay      = delay;
        flips_per_trial = flips;
        samples_left    = 0;
        model_on        = 1'b1;
        sequencer_violation = 1'b0;
        @(negedge clk) trim_start = 1'b1;
        @(negedge clk);
        check(!trim_done && !trim_limit, "trim_done or trim_limit high after trim_start");
        check(trim == 4'd8 && !trim_mode, "search not started at code 8 with I1fC");
        check(reset && !write && !read && !hit && !pileup, "sequencer not idle after trim_start");
        low_run = 1; high_run = 0; samples = 0; trials = 0; trial_code = 4'd8;
        last_mode = trim_mode; last_disc = disc;
        for (cycle = 0; cycle < SEARCH_CYCLES + 20 && !trim_done; cycle++) begin
            if (cycle == held - 1) trim_start = 1'b0;
            @(negedge clk);
            if (trim_mode && !last_mode) begin
                if (trials == 0)
                    check(low_run == SETTLE_CYCLES + 10,
                          $sformatf("first I1fC phase %0d cycles, not %0d", low_run,
                                    SETTLE_CYCLES + 10));
                else
                    check(low_run == 10, $sformatf("I1fC phase %0d cycles, not 10", low_run));
                if (point < 15.0)
                    check(!last_disc, "disc high at the end of the I1fC phase");
                if (trials == 0 || trim != trial_code) begin
                    if (trials != 0)
                        check(samples == MAJORITY_SAMPLES,
                              $sformatf("%0d samples at code %0d", samples, trial_code));
                    trials++;
                    trial_code = trim;
                    samples = 0;
                end
                samples++;
                high_run = 0;
            end
            if (!trim_mode && last_mode) begin
                check(high_run == 30, $sformatf("Ihalf phase %0d cycles, not 30", high_run));
                low_run = 0;
            end
            if (trials == 0 && !trim_mode)
                check(trim == 4'd8, "code not 8 while settling");
            if (trim_mode) high_run++; else low_run++;
            last_mode = trim_mode;
            last_disc = disc;
        end
        check(trim_done, $sformatf("no trim_done within %0d cycles", SEARCH_CYCLES + 20));
        check(cycle == SEARCH_CYCLES,
              $sformatf("search %0d cycles, not %0d", cycle, SEARCH_CYCLES));
        check(trials == 4, $sformatf("%0d trials, not 4", trials));
        check(samples == MAJORITY_SAMPLES,
              $sformatf("%0d samples at code %0d", samples, trial_code));
        check(!trim_mode, "trim_mode high after trim_done");
        check(!sequencer_violation, "sequencer left idle during the search");
        check(reset && !write && !read && !hit && !pileup, "sequencer not idle at trim_done");
        code  = trim;
        limit = trim_limit;
        trim_start      = 1'b0;
        model_on        = 1'b0;
        rise_delay      = 0.0;
        flips_per_trial = 0;
        cycles(3);
    endtask

    function automatic logic [3:0] nearest(input real point);
        if (point <= 0.5) return 4'd0;
        if (point > 14.5) return 4'd15;
        return 4'($rtoi(point + 0.5));
    endfunction

    // the code a search reaches when every decision is inverted
    function automatic logic [3:0] inverted_search(input real point);
        logic [3:0] code;
        code = 4'd0;
        for (int index = 3; index >= 0; index--) begin
            code[index] = 1'b1;
            if (code - 0.5 < point) code[index] = 1'b0;
        end
        return code;
    endfunction

    task automatic checked_search(input real point, input real delay, input integer flips,
                                  input integer held);
        logic [3:0] code, expected;
        logic       limit;
        expected = (2 * flips > MAJORITY_SAMPLES) ? inverted_search(point) : nearest(point);
        run_search(point, delay, flips, held, code, limit);
        check(code == expected, $sformatf("code %0d, expected %0d", code, expected));
        check(limit == (expected == 4'd0 || expected == 4'd15),
              $sformatf("trim_limit %0b at code %0d", limit, code));
    endtask

    task automatic search_case(input real point, input real delay, input integer flips,
                               input string name);
        begin_case;
        checked_search(point, delay, flips, 1);
        end_case($sformatf("%s balance %.2f", name, point));
    endtask

    // wait for a level, up to a number of cycles
    task automatic wait_for(input integer signal_index, input logic level,
                            input integer limit_cycles, output integer taken);
        logic value;
        taken = 0;
        forever begin
            case (signal_index)
                0: value = write;
                1: value = read;
                2: value = reset;
                default: value = trim_done;
            endcase
            if (value == level || taken >= limit_cycles) break;
            @(negedge clk);
            taken++;
        end
    endtask

    localparam integer WRITE_SIGNAL = 0, READ_SIGNAL = 1, RESET_SIGNAL = 2;

    // disc rise to read, peak after 2 us
    task automatic event_to_read;
        integer taken;
        check(reset && !write && !read, "not armed in reset before the event");
        event_disc = 1'b1;
        wait_for(WRITE_SIGNAL, 1'b1, 6, taken);
        check(write, "no write after disc rise");
        check(taken <= 4, $sformatf("write %0d cycles after disc", taken));
        check(!reset && !read, "reset or read during write");
        cycles(20);
        peak = 1'b1;
        wait_for(READ_SIGNAL, 1'b1, 6, taken);
        check(read && hit, "no read and hit after peak");
        check(!write, "write still high in read");
        cycles(5);
        event_disc = 1'b0;
    endtask

    // read_done, then reset held through the re-arm
    task automatic release_hold;
        integer taken;
        cycles(10);
        check(read && hit, "read or hit lost before read_done");
        read_done = 1'b1;
        @(negedge clk) read_done = 1'b0;
        wait_for(RESET_SIGNAL, 1'b1, 4, taken);
        check(reset && !read && !hit && !pileup, "no reset, or hit left, after read_done");
        peak = 1'b0;
        cycles(15);
        check(reset && !write && !read, "reset not held once re-armed");
    endtask

    // re-trim, then an event to show the sequencer re-armed
    task automatic retrim(input real point);
        checked_search(point, 0.0, 0, 1);
        check(reset && !write && !read && trim_done, "not armed after the re-trim");
        event_to_read;
        release_hold;
    endtask

    logic [3:0]  code;
    logic        limit;
    integer      k, taken, width;
    logic [11:0] outputs;

    initial begin
        // reset test
        #1 rst_n = 1'b0;
        event_disc = 1'b0;
        #50;
        outputs = {trim, trim_mode, write, read, reset, trim_done, trim_limit, hit, pileup};
        for (k = 0; k < 12; k++)
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) unknown_outputs++;
        begin_case;
        check(trim == 4'd8 && !trim_mode && !write && !read && reset && !trim_done
              && !trim_limit && !hit && !pileup, "outputs not at reset values");
        end_case("reset values");
        clock_on = 1'b1;
        cycles(3);
        rst_n = 1'b1;
        cycles(3);

        // disc before any trim
        begin_case;
        sequencer_violation = 1'b0;
        event_disc = 1'b1; cycles(10);
        event_disc = 1'b0; cycles(10);
        check(!sequencer_violation && reset && !write, "disc armed write before trim_done");
        end_case("disc before trim");

        // final code on both sides of every code
        for (k = 0; k < 16; k++) begin
            search_case(k - 0.45, 0.0, 0, "code");
            search_case(k + 0.45, 0.0, 0, "code");
        end

        // rails
        search_case(-3.0, 0.0, 0, "low rail");
        search_case(0.3, 0.0, 0, "low rail");
        search_case(15.6, 0.0, 0, "high rail");
        search_case(20.0, 0.0, 0, "high rail, disc high all search");

        // slow discriminator
        search_case(5.3, 1500.0, 0, "slow disc");
        search_case(10.7, 1500.0, 0, "slow disc");

        // majority: 70 % of the samples high keeps a bit, 30 % clears it
        search_case(5.3, 0.0, SHARE_FLIPS, "70 % share");
        search_case(10.7, 0.0, SHARE_FLIPS, "70 % share");
        search_case(0.2, 0.0, SHARE_FLIPS, "70 % share, low rail");
        search_case(14.8, 0.0, SHARE_FLIPS, "70 % share, high rail");

        // near decision levels: the most flips a majority outvotes, then one more
        search_case(3.45, 0.0, MOST_FLIPS, "most flips");
        search_case(7.55, 0.0, MOST_FLIPS, "most flips");
        search_case(12.45, 0.0, MOST_FLIPS, "most flips");
        search_case(3.45, 0.0, MOST_FLIPS + 1, "flips inverting every decision");
        search_case(7.55, 0.0, MOST_FLIPS + 1, "flips inverting every decision");

        // trim_start held high starts one search
        begin_case;
        checked_search(6.7, 0.0, 0, 30);
        end_case("trim_start held 30 cycles");

        // trim_start during a search restarts it
        begin_case;
        balance = 13.3;
        model_on = 1'b1;
        @(negedge clk) trim_start = 1'b1;
        @(negedge clk) trim_start = 1'b0;
        cycles(SETTLE_CYCLES + MAJORITY_SAMPLES * SAMPLE_CYCLES + 15);
        check(!trim_done && trim == 4'd12 && trim_mode, "search not in its second trial");
        checked_search(2.6, 0.0, 0, 1);
        end_case("trim_start during a search");

        // events after a trim at code 8
        search_case(8.2, 0.0, 0, "trim before events");

        // reset held while armed, released by the disc rise that starts write
        begin_case;
        for (k = 0; k < 50; k++) begin
            @(negedge clk);
            check(reset && !write && !read, "reset low while armed");
        end
        event_to_read;
        release_hold;
        end_case("reset while armed");

        begin_case;
        event_to_read;
        release_hold;
        end_case("event");

        begin_case;
        event_disc = 1'b1;
        wait_for(WRITE_SIGNAL, 1'b1, 6, taken);
        check(write, "no write after disc rise");
        wait_for(WRITE_SIGNAL, 1'b0, 60, width);
        check(width >= 39 && width <= 41, $sformatf("write %0d cycles, not 40", width));
        check(reset && !read && !hit, "no reset after the write timeout");
        event_disc = 1'b0;
        cycles(15);
        check(reset && !write && !read, "reset not held after the timeout");
        event_to_read;
        release_hold;
        end_case("disc with no peak");

        begin_case;
        event_to_read;
        check(!pileup, "pileup before a second disc");
        cycles(10);
        event_disc = 1'b1;
        cycles(4);
        check(pileup && read && hit, "no pileup after disc rise during read");
        event_disc = 1'b0;
        release_hold;
        end_case("disc during read");

        // disc rises in the 1 us after read_done start no write
        begin_case;
        for (k = 0; k < 14; k++) begin
            event_to_read;
            cycles(10);
            read_done = 1'b1;
            @(negedge clk) read_done = 1'b0;
            peak = 1'b0;
            cycles(k);
            event_disc = 1'b1;
            wait_for(WRITE_SIGNAL, 1'b1, 6, taken);
            if (write) begin
                check(k + taken >= 10,
                      $sformatf("write %0d cycles after read_done", k + taken));
                wait_for(WRITE_SIGNAL, 1'b0, 60, width);
            end else begin
                check(k < 10, $sformatf("disc rise %0d cycles after read_done ignored", k));
            end
            event_disc = 1'b0;
            cycles(15);
        end
        end_case("reset phase after read_done");

        begin_case;
        event_to_read;
        cycles(5);
        event_disc = 1'b1; cycles(4); event_disc = 1'b0;
        check(pileup && hit, "no pileup and hit before trim");
        balance = 8.2;
        end_case("hit and pileup before trim");
        search_case(8.2, 0.0, 0, "trim clears hit and pileup");
        peak = 1'b0;

        // re-trim from each sequencer state
        begin_case;
        cycles(20);
        check(reset && !write && !read && trim_done, "not armed before the re-trim");
        retrim(6.3);
        end_case("re-trim from armed");

        begin_case;
        event_disc = 1'b1;
        wait_for(WRITE_SIGNAL, 1'b1, 6, taken);
        cycles(5);
        event_disc = 1'b0;
        check(write && trim_done, "not writing before the re-trim");
        retrim(11.6);
        end_case("re-trim from write");

        begin_case;
        event_to_read;
        cycles(5);
        event_disc = 1'b1; cycles(4); event_disc = 1'b0;
        peak = 1'b0;
        check(read && hit && pileup && trim_done, "not reading with pileup before the re-trim");
        retrim(1.4);
        end_case("re-trim from read");

        begin_case;
        event_to_read;
        #130 rst_n = 1'b0;
        #20;
        check(trim == 4'd8 && !trim_mode && !write && !read && reset && !trim_done
              && !trim_limit && !hit && !pileup, "outputs not at reset values");
        peak = 1'b0;
        cycles(2);
        rst_n = 1'b1;
        cycles(3);
        end_case("asynchronous reset during read");

        clock_on = 1'b0;
        finished = 1'b1;
    end

endmodule
