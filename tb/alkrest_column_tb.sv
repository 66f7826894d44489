// Alkrest column logic testbench

`timescale 1ns / 1ps

module alkrest_column_bracket #(
    parameter real CU       = 14.0e-15,
    parameter real CT       = 500.0e-15,
    parameter real OFFSET   = 0.0,
    parameter real DELAY_NS = 1.0,
    parameter bit  NARRATE  = 0
) (
    output bit done,
    output int passed,
    output int failed
);

    localparam real PERIOD      = 20.0;
    localparam real INPUT_DELAY = 0.5;
    localparam real PG_DELAY    = 40.0;
    localparam int  CYCLE_LIMIT = 40000;
    localparam int  PRINT_LIMIT = 60;

    real         vdd   = 1.8;
    real         vref  = 1.0;
    logic        clk   = 1'b0;
    logic        pd    = 1'b1;
    logic [14:0] act   = '0;
    logic        we    = 1'b0;
    logic [3:0]  waddr = '0;
    logic        wdata = 1'b0;
    logic [3:0]  code;
    logic        valid;

    alkrest_column #(
        .CU         (CU),
        .CT         (CT),
        .OFFSET     (OFFSET),
        .DELAY_NS   (DELAY_NS),
        .PG_DELAY_NS(PG_DELAY)
    ) column (
        .vdd  (vdd),
        .vref (vref),
        .clk  (clk),
        .pd   (pd),
        .act  (act),
        .we   (we),
        .waddr(waddr),
        .wdata(wdata),
        .code (code),
        .valid(valid)
    );

    // Clock, rising at 10 ns and every period after
    always #(PERIOD / 2) clk = ~clk;

    // Bracket name
    string bracket;

    initial bracket = $sformatf("delay %.1f ns, offset %+.0f mV, Ct %.0f fF", DELAY_NS, OFFSET * 1e3, CT * 1e15);

    // Stop a run that hangs
    // The figures come only at the end, so a run stopped here prints none.
    initial begin
        #(CYCLE_LIMIT * PERIOD);
        $display("FAIL %t (%s): cycle limit of %0d reached", $realtime, bracket, CYCLE_LIMIT);
        $fatal(1, "logic bench stopped before its end");
    end

    // Counters
    initial begin
        passed = 0;
        failed = 0;
        done   = 0;
    end

    task automatic check(input bit condition, input string what);
        if (condition) passed++;
        else begin
            failed++;
            if (failed <= PRINT_LIMIT) $display("FAIL %t (%s): %s", $realtime, bracket, what);
            if (failed == PRINT_LIMIT) $display("Further failures of %s are counted, not printed", bracket);
        end
    endtask

    // Progress, told once for every bracket
    // Every bracket runs the same stimulus at the same time, because the
    // stimulus follows the bench's own reference and never the model.
    task automatic say(input string what);
        if (NARRATE) $display("%s", what);
    endtask

    // Fixed-seed generator
    int unsigned seed = 32'd20260117;

    function automatic int unsigned random_below(input int unsigned limit);
        seed = seed * 32'd1664525 + 32'd1013904223;
        return (seed >> 8) % limit;
    endfunction

    function automatic logic [14:0] random_row_set();
        return random_below(32768);
    endfunction

    function automatic int ones(input logic [14:0] bits);
        ones = 0;
        for (int row = 0; row < 15; row++) ones += bits[row];
    endfunction

    // Power good as the model raises it
    real pd_fall_time = 0.0;

    always @(negedge pd) pd_fall_time = $realtime;

    function automatic bit pg_up();
        return pd === 1'b0 && $realtime - pd_fall_time >= PG_DELAY;
    endfunction

    // Reference sequence
    bit        released_model   = 0;
    int        edges_after_pg   = 0;
    int        cycle            = 0;
    int        conversion       = 0;
    bit        write_ok_model   = 0;
    bit        write_seen_model = 0;
    bit [14:0] weight_expected  = '0;
    bit [14:0] weight_known     = '0;
    int        count_captured   = 0;
    bit        count_known      = 0;
    bit [3:0]  code_expected    = '0;
    bit        code_known       = 1;
    bit        valid_expected   = 0;
    int        landing_row      = -1;
    real       landing_edge     = 0.0;
    bit        code_window      = 0;

    // Coverage
    int valid_codes[16];
    int writes_landed[5];
    int power_downs[5];
    int ignored_writes    = 0;
    int invalidated       = 0;
    int rows_cut          = 0;
    int releases          = 0;
    int wakes             = 0;
    int wake_valid_rises  = 0;

    // Release edges
    event release_edge;

    // Drop a landing write and restart the sequence on PD
    always @(posedge pd) begin
        if (landing_row >= 0 && $realtime < landing_edge + PERIOD) begin
            weight_known[landing_row] = 1'b0;
            rows_cut++;
        end
        if (released_model) power_downs[cycle]++;
        landing_row      = -1;
        released_model   = 0;
        edges_after_pg   = 0;
        write_ok_model   = 0;
        write_seen_model = 0;
        valid_expected   = 0;
        code_expected    = '0;
        code_known       = 1;
        code_window      = 0;
    end

    task automatic close_conversion();
        valid_expected = conversion >= 2 && !write_seen_model;
        code_known     = !write_seen_model && count_known;
        code_expected  = count_captured[3:0];
        if (conversion >= 2 && write_seen_model) invalidated++;
        if (conversion == 2) wakes++;
        if (valid_expected && code_known) valid_codes[count_captured]++;
        if (valid_expected) write_ok_model = 1;
        conversion++;
        write_seen_model = 0;
    endtask

    always @(posedge clk) begin
        bit accepted;

        // Sample the write port before this edge moves the sequence
        accepted = released_model && write_ok_model && we === 1'b1;
        if (we === 1'b1 && !accepted) ignored_writes++;

        // Advance the cycle, or count the edges to release
        if (released_model) begin
            cycle = (cycle + 1) % 5;
            if (cycle == 0) close_conversion();
        end else if (pg_up()) begin
            edges_after_pg++;
            if (edges_after_pg == 2) begin
                released_model   = 1;
                cycle            = 0;
                conversion       = 1;
                write_seen_model = 0;
                releases++;
                -> release_edge;
            end
        end

        // Capture the activations
        if (released_model && cycle == 1) begin
            count_captured = ones(act & weight_expected);
            count_known    = (act & ~weight_known) == 15'd0;
        end

        // Land the write in the cycle that starts here
        if (accepted) begin
            writes_landed[cycle]++;
            landing_row = -1;
            if (waddr != 4'd15) begin
                weight_expected[waddr] = wdata;
                weight_known[waddr]    = 1'b1;
                landing_row  = waddr;
                landing_edge = $realtime;
                if (cycle != 0) write_seen_model = 1;
            end
        end
    end

    // Open the code window for the high half of cycle 0
    always @(negedge clk) code_window = released_model && cycle == 4;

    // Output checks
    task automatic check_outputs(input string half);
        if (!pg_up() || !released_model) begin
            check(code === 4'd0 && valid === 1'b0,
                  $sformatf("code %b, valid %b while down or in reset (%s)", code, valid, half));
            return;
        end
        check(valid === valid_expected,
              $sformatf("valid %b, expected %b, conversion %0d cycle %0d (%s)",
                        valid, valid_expected, conversion, cycle, half));
        if (code_known)
            check(code === code_expected,
                  $sformatf("code %b, expected %0d, conversion %0d cycle %0d (%s)",
                            code, code_expected, conversion, cycle, half));
    endtask

    always @(posedge clk) begin
        #(PERIOD / 2 - 1.0) check_outputs("high half");
        #(PERIOD / 2) check_outputs("low half");
    end

    // Check PRE through the first cycle 0 after each release
    // PRE must join CL and RL to VREF from the releasing edge to the falling
    // edge that ends the high half, and let them go at that edge. A PD that
    // rises meanwhile cuts the check short, and the cut is counted.
    bit first_precharge    = 0;
    int precharges_checked = 0;
    int precharges_cut     = 0;

    always @(release_edge) begin
        first_precharge = 1;
        #(0.1);
        if (released_model)
            check(column.pre === 1'b1, $sformatf("pre %b just after release", column.pre));
        #(PERIOD / 2 - 0.2);
        if (released_model)
            check(column.pre === 1'b1, $sformatf("pre %b just before the first falling edge after release", column.pre));
        first_precharge = 0;
        #(1.0);
        if (released_model) begin
            check(column.pre === 1'b0, $sformatf("pre %b in the low half of the first cycle 0", column.pre));
            precharges_checked++;
        end else precharges_cut++;
    end

    always @(column.pre)
        if (first_precharge && released_model && column.pre !== 1'b1)
            check(0, $sformatf("pre %b in the high half of the first cycle 0", column.pre));

    // Catch code and valid moving outside the code gate
    always @(code or valid)
        if (pd === 1'b0 && released_model && !(clk === 1'b1 && code_window))
            check(0, $sformatf("code %b, valid %b changed in cycle %0d", code, valid, cycle));

    // Check the code each time valid rises
    always @(posedge valid) begin
        #(0.1);
        check(code_known && code === code_expected,
              $sformatf("valid rose with code %b, expected %0d", code, code_expected));
        if (conversion == 3) wake_valid_rises++;
    end

    // Stimulus
    task automatic advance();
        @(posedge clk);
        #(INPUT_DELAY);
    endtask

    task automatic to_cycle(input int target);
        while (!(released_model && cycle == target)) advance();
    endtask

    // Present one write for the next edge, leaving WE high for a burst
    task automatic write(input int row, input bit data);
        we    = 1'b1;
        waddr = row[3:0];
        wdata = data;
        advance();
    endtask

    task automatic stop_writing();
        we    = 1'b0;
        waddr = '0;
        wdata = 1'b0;
    endtask

    // Convert one activation set with no write in the way
    task automatic convert(input logic [14:0] pattern);
        to_cycle(0);
        act = pattern;
        advance();
        to_cycle(0);
        check(valid_expected && code_known,
              $sformatf("conversion of %b closed without a valid known code", pattern));
    endtask

    // Read every defined row on its own, then all of them together
    task automatic read_back();
        for (int row = 0; row < 15; row++)
            if (weight_known[row]) convert(15'd1 << row);
        convert(weight_known);
    endtask

    // Write every undefined row
    task automatic rewrite_undefined();
        while (!write_ok_model) advance();
        for (int row = 0; row < 15; row++)
            if (!weight_known[row]) write(row, random_below(2));
        stop_writing();
    endtask

    // Present writes that must be ignored, each the inverse of its row
    task automatic ignored_write();
        int row;
        row = random_below(15);
        write(row, weight_known[row] ? !weight_expected[row] : random_below(2));
    endtask

    // Release PD at an offset from the rising edge, then write until valid first rises
    // PD is asynchronous, so the bench moves it at several phases of the clock.
    task automatic wake(input real offset);
        #(offset) pd = 1'b0;
        while (!write_ok_model) begin
            act = random_row_set() & weight_known;
            ignored_write();
        end
        stop_writing();
    endtask

    // Write a random weight set with at least count ones and convert exactly count
    task automatic convert_count(input int count);
        logic [14:0] weights;
        logic [14:0] pattern;
        int          row;

        weights = random_row_set();
        pattern = '0;
        while (ones(weights) < count) weights[random_below(15)] = 1'b1;
        for (row = 0; row < 15; row++)
            if (!weight_known[row] || weight_expected[row] != weights[row]) write(row, weights[row]);
        stop_writing();

        while (ones(pattern & weights) < count) begin
            row = random_below(15);
            if (weights[row]) pattern[row] = 1'b1;
        end
        pattern |= random_row_set() & ~weights;
        convert(pattern);
        check(code_expected == count, $sformatf("count %0d planned, %0d converted", count, code_expected));
    endtask

    // Power-down entered in a given state, with or without a write landing
    task automatic power_down(input int state, input int variant, input real release_offset);
        case (variant)
            0: begin
                to_cycle(state);
                pd = 1'b1;
            end
            1: begin
                to_cycle((state + 4) % 5);
                write(random_below(15), random_below(2));
                pd = 1'b1;
            end
            default: begin
                to_cycle((state + 4) % 5);
                write(random_below(15), random_below(2));
                #(PERIOD / 2 + 3.0) pd = 1'b1;
            end
        endcase
        stop_writing();

        // Write and convert while down, all of it ignored
        repeat (6) begin
            act = random_row_set() & weight_known;
            ignored_write();
        end
        stop_writing();
        advance();
        wake(release_offset);
    endtask

    // Short PD pulse after a given time from the rising edge of a given state
    task automatic short_pulse(input int state, input real phase, input real width);
        int checked;
        int released;

        checked  = precharges_checked;
        released = releases;
        to_cycle((state + 4) % 5);
        @(posedge clk);
        #(phase) pd = 1'b1;
        wake(width);
        convert(random_row_set() & weight_known);
        check(releases == released + 1 && precharges_checked == checked + 1,
              $sformatf("%.1f ns pulse %.1f ns into cycle %0d left %0d releases and %0d first cycles checked",
                        width, phase, state, releases - released, precharges_checked - checked));
    endtask

    int          order[16];
    int          lengths[6] = '{1, 2, 3, 5, 8, 16};
    real         offsets[5] = '{0.0, 4.3, 9.1, 12.7, 17.5};
    real         phases[6]  = '{0.3, 4.3, 9.7, 10.3, 14.1, 19.6};
    real         widths[3]  = '{0.2, 1.0, 3.0};
    int          swap;
    int          other;

    initial begin
        say("Logic bench, the same stimulus at every bracket of delay, offset and Ct");
        say("Power-up with PD high and writes presented");
        advance();
        repeat (4) write(random_below(16), random_below(2));
        stop_writing();

        say("First release, writes ignored until valid first rises");
        wake(0.0);

        say("Write every row and read it back");
        for (int row = 0; row < 15; row++) write(row, random_below(2));
        stop_writing();
        read_back();

        say("Every count 0 to 15 from random weights and activations");
        for (int round = 0; round < 4; round++) begin
            for (int index = 0; index < 16; index++) order[index] = index;
            for (int index = 15; index > 0; index--) begin
                other        = random_below(index + 1);
                swap         = order[index];
                order[index] = order[other];
                order[other] = swap;
            end
            for (int index = 0; index < 16; index++) convert_count(order[index]);
        end

        say("Back-to-back writes starting in every sequencer state");
        for (int state = 0; state < 5; state++) begin
            for (int index = 0; index < 6; index++) begin
                to_cycle((state + 4) % 5);
                act = random_row_set();
                repeat (lengths[index]) write(random_below(16), random_below(2));
                stop_writing();
                convert(random_row_set());
            end
            read_back();
        end

        say("Single writes to address 15 in every sequencer state");
        for (int state = 0; state < 5; state++) begin
            to_cycle((state + 4) % 5);
            act = random_row_set();
            write(15, random_below(2));
            stop_writing();
            advance();
            to_cycle(0);
            check(valid_expected, $sformatf("address 15 written in cycle %0d held valid low", state));
        end

        say("Power-down entered in every sequencer state");
        for (int state = 0; state < 5; state++)
            for (int variant = 0; variant < 3; variant++) begin
                power_down(state, variant, offsets[(state + variant) % 5]);
                rewrite_undefined();
                read_back();
            end

        say("Short PD pulses in each clock phase");
        for (int phase = 0; phase < 6; phase++)
            for (int width = 0; width < 3; width++)
                short_pulse((3 * phase + width) % 5, phases[phase], widths[width]);

        say("Random traffic with power-downs");
        for (int index = 0; index < 6000; index++) begin
            act = random_row_set() & weight_known;
            if (random_below(4) == 0) begin
                we    = 1'b1;
                waddr = random_below(16);
                wdata = random_below(2);
            end else stop_writing();
            if (random_below(700) == 0) begin
                #(random_below(19) + 0.3) pd = 1'b1;
                repeat (3 + random_below(8)) begin
                    act = random_row_set() & weight_known;
                    ignored_write();
                end
                stop_writing();
                #(random_below(19) + 0.3) pd = 1'b0;
            end
            advance();
        end
        stop_writing();
        rewrite_undefined();
        read_back();

        say("Coverage");
        for (int count = 0; count < 16; count++)
            check(valid_codes[count] > 0, $sformatf("count %0d never returned with valid high", count));
        for (int state = 0; state < 5; state++) begin
            check(writes_landed[state] > 0, $sformatf("no write landed in cycle %0d", state));
            check(power_downs[state] >= 3, $sformatf("power-down in cycle %0d only %0d times", state, power_downs[state]));
        end
        check(invalidated > 0, "no conversion was held invalid by a write");
        check(ignored_writes > 0, "no write was presented while ignored");
        check(rows_cut > 0, "no write was cut short by PD");
        check(wakes > 0 && wake_valid_rises == wakes,
              $sformatf("valid rose after %0d of %0d wake-ups", wake_valid_rises, wakes));
        check(precharges_checked > 0 && precharges_checked + precharges_cut == releases,
              $sformatf("pre checked after %0d and cut after %0d of %0d releases",
                        precharges_checked, precharges_cut, releases));

        say($sformatf("Writes landed by cycle: %0d %0d %0d %0d %0d",
                      writes_landed[0], writes_landed[1], writes_landed[2], writes_landed[3], writes_landed[4]));
        say($sformatf("Power-downs by cycle: %0d %0d %0d %0d %0d",
                      power_downs[0], power_downs[1], power_downs[2], power_downs[3], power_downs[4]));
        say($sformatf("%0d releases, %0d with pre checked through the first cycle 0 and %0d cut by PD",
                      releases, precharges_checked, precharges_cut));
        say($sformatf("%0d conversions held invalid by a write, %0d writes ignored, %0d rows cut by PD",
                      invalidated, ignored_writes, rows_cut));
        $display("Bracket %s: %0d checks passed, %0d failed", bracket, passed, failed);
        done = 1;
    end

endmodule


module alkrest_column_tb;

    // Brackets
    `include "alkrest_brackets.svh"

    bit [BRACKETS-1:0] done;
    int                passed [BRACKETS];
    int                failed [BRACKETS];

    for (genvar index = 0; index < BRACKETS; index++) begin : bracket
        alkrest_column_bracket #(
            .CU      (CU),
            .CT      (index % 2 ? CT_HIGH : CT_LOW),
            .OFFSET  ((index / 2) % 2 ? OFFSET_LIMIT : -OFFSET_LIMIT),
            .DELAY_NS(index / 4 ? DELAY_LIMIT : DELAY_SHORT),
            .NARRATE (index == 0)
        ) bench (
            .done  (done[index]),
            .passed(passed[index]),
            .failed(failed[index])
        );
    end

    // Add up every bracket's checks
    initial begin
        int passed_total;
        int failed_total;

        $timeformat(-9, 1, " ns", 10);
        wait (&done);
        passed_total = 0;
        failed_total = 0;
        for (int index = 0; index < BRACKETS; index++) begin
            passed_total += passed[index];
            failed_total += failed[index];
        end
        $display("%0d checks passed, %0d failed", passed_total, failed_total);
        $display("failures = %0d", failed_total);
        $finish;
    end

endmodule
