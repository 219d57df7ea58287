`timescale 1ns / 1ps

// Self-checking bench of channel_logic with a fake discriminator and peak detector.
// In search cases disc is high while the applied threshold (code plus 8 LSB with
// I1fC, or code less half an LSB in trim mode) is below a balance point in LSB; the final code
// must be the one nearest the balance point. Prints one line per failed case,
// then unknown_outputs and failures.
module channel_logic_tb;

    // I1fC in LSB (20 mV / 2.5 mV)
    localparam real CURRENT_LSB = 8.0;

    logic       clk = 1'b0, rst_n = 1'bx, trim_start = 1'b0;
    logic       disc, peak = 1'b0, read_done = 1'b0;
    logic [3:0] trim;
    logic       trim_mode, write, read, reset, trim_done, trim_limit, hit, pileup;

    channel_logic dut (.*);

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
    assign disc = model_on ? model_disc : event_disc;

    // case bookkeeping
    integer failures = 0, case_errors = 0, unknown_outputs = 0;
    string  first_error;

    task automatic check(input logic condition, input string message);
        if (!condition) begin
            if (case_errors == 0) first_error = message;
            case_errors++;
        end
    endtask

    task automatic begin_case;
        case_errors = 0;
        first_error = "";
    endtask

    task automatic end_case(input string name);
        if (case_errors != 0) begin
            failures++;
            $display("FAIL %s: %s (%0d errors)", name, first_error, case_errors);
        end
    endtask

    // sequencer quiet before trim_done
    logic sequencer_violation = 1'b0;
    always @(negedge clk)
        if (rst_n && !trim_done && (write || read || !reset || hit || pileup))
            sequencer_violation = 1'b1;

    task automatic cycles(input integer count);
        repeat (count) @(negedge clk);
    endtask

    // one trim search with trial order checks
    task automatic run_search(input real point, input real delay,
                              output logic [3:0] code, output logic limit);
        integer cycle, low_run, high_run, trials;
        logic   last_mode, last_disc;
        balance    = point;
        rise_delay = delay;
        model_on   = 1'b1;
        sequencer_violation = 1'b0;
        @(negedge clk) trim_start = 1'b1;
        @(negedge clk) trim_start = 1'b0;
        check(!trim_done, "trim_done still high after trim_start");
        low_run = 1; high_run = 0; trials = 0;
        last_mode = trim_mode; last_disc = disc;
        for (cycle = 0; cycle < 200 && !trim_done; cycle++) begin
            @(negedge clk);
            if (trim_mode && !last_mode) begin
                check(low_run >= 9 && low_run <= 11,
                      $sformatf("I1fC phase %0d cycles, not 10", low_run));
                if (point < 15.0)
                    check(!last_disc, "disc high at the end of the I1fC phase");
                high_run = 0;
            end
            if (!trim_mode && last_mode) begin
                check(high_run >= 19 && high_run <= 21,
                      $sformatf("Ihalf phase %0d cycles, not 20", high_run));
                trials++;
                low_run = 0;
            end
            if (trim_mode) high_run++; else low_run++;
            last_mode = trim_mode;
            last_disc = disc;
        end
        check(trim_done, "no trim_done within 20 us");
        check(trials == 4, $sformatf("%0d trials, not 4", trials));
        check(!trim_mode, "trim_mode high after trim_done");
        check(!sequencer_violation, "sequencer left idle during the search");
        check(reset && !write && !read && !hit && !pileup, "sequencer not idle at trim_done");
        code  = trim;
        limit = trim_limit;
        model_on = 1'b0;
        rise_delay = 0.0;
        cycles(3);
    endtask

    function automatic logic [3:0] nearest(input real point);
        if (point <= 0.5) return 4'd0;
        if (point > 14.5) return 4'd15;
        return 4'($rtoi(point + 0.5));
    endfunction

    task automatic search_case(input real point, input real delay, input string name);
        logic [3:0] code, expected;
        logic       limit;
        begin_case;
        expected = nearest(point);
        run_search(point, delay, code, limit);
        check(code == expected, $sformatf("code %0d, expected %0d", code, expected));
        check(limit == (expected == 4'd0 || expected == 4'd15),
              $sformatf("trim_limit %0b at code %0d", limit, code));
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

    // read_done, 1 us reset, re-armed
    task automatic release_hold;
        integer taken, width;
        cycles(10);
        check(read && hit, "read or hit lost before read_done");
        read_done = 1'b1;
        @(negedge clk) read_done = 1'b0;
        wait_for(RESET_SIGNAL, 1'b1, 4, taken);
        check(reset && !read && !hit && !pileup, "no reset, or hit left, after read_done");
        peak = 1'b0;
        wait_for(RESET_SIGNAL, 1'b0, 20, width);
        check(width >= 9 && width <= 11, $sformatf("reset %0d cycles, not 10", width));
        check(!write && !read && !reset, "not re-armed after reset");
    endtask

    logic [3:0] code;
    logic       limit;
    integer     k, taken, width;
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
            search_case(k - 0.45, 0.0, "code");
            search_case(k + 0.45, 0.0, "code");
        end

        // rails
        search_case(-3.0, 0.0, "low rail");
        search_case(0.3, 0.0, "low rail");
        search_case(15.6, 0.0, "high rail");
        search_case(20.0, 0.0, "high rail, disc high all search");

        // slow discriminator
        search_case(5.3, 1500.0, "slow disc");
        search_case(10.7, 1500.0, "slow disc");

        // events after a trim at code 8
        search_case(8.2, 0.0, "trim before events");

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
        wait_for(RESET_SIGNAL, 1'b0, 20, width);
        check(width >= 9 && width <= 11, $sformatf("reset %0d cycles, not 10", width));
        event_disc = 1'b0;
        cycles(5);
        check(!write && !read && !reset, "not re-armed after timeout");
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

        begin_case;
        event_to_read;
        cycles(5);
        event_disc = 1'b1; cycles(4); event_disc = 1'b0;
        check(pileup && hit, "no pileup and hit before trim");
        balance = 8.2;
        end_case("hit and pileup before trim");
        search_case(8.2, 0.0, "trim clears hit and pileup");
        peak = 1'b0;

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

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
