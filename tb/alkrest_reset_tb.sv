// Alkrest column reset testbench

`timescale 1ns / 1ps

module alkrest_reset_bracket #(
    parameter real CU       = 14.0e-15,
    parameter real CT       = 500.0e-15,
    parameter real OFFSET   = 0.0,
    parameter real DELAY_NS = 1.0,
    parameter bit  NARRATE  = 0
) (
    output bit done,
    output int unknown_outputs
);

    localparam real PERIOD      = 20.0;
    localparam real INPUT_DELAY = 0.5;
    localparam real PG_DELAY    = 40.0;
    localparam int  CYCLE_LIMIT = 2000;
    localparam int  OUTPUTS     = 11;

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

    // Clock, started by the stimulus
    bit clock_on = 0;

    initial begin
        wait (clock_on);
        forever #(PERIOD / 2) clk = ~clk;
    end

    // Bracket name
    string bracket;

    initial bracket = $sformatf("delay %.1f ns, offset %+.0f mV, Ct %.0f fF", DELAY_NS, OFFSET * 1e3, CT * 1e15);

    // Stop a run that hangs
    initial begin
        #(CYCLE_LIMIT * PERIOD);
        $display("FAIL %t (%s): cycle limit of %0d reached", $realtime, bracket, CYCLE_LIMIT);
        $fatal(1, "reset test stopped before its end");
    end

    // Progress, told by the first bracket alone
    // Every bracket runs the same steps at the same time, and each reports its
    // own outputs.
    task automatic say(input string what);
        if (NARRATE) $display("%s", what);
    endtask

    // Outputs under test
    // The control outputs are read through the model's instance of the logic.
    string names[OUTPUTS] = '{"code", "valid", "pre", "cmp_en", "act_on", "sar", "half_low",
                              "wl", "bit_data", "logic code", "logic valid"};
    bit    unknown_seen[OUTPUTS];
    int    samples  = 0;
    bit    checking = 0;

    initial begin
        unknown_outputs = 0;
        done            = 0;
    end

    function automatic bit [OUTPUTS-1:0] unknown_now();
        unknown_now[0]  = $isunknown(code);
        unknown_now[1]  = $isunknown(valid);
        unknown_now[2]  = $isunknown(column.ctrl.pre);
        unknown_now[3]  = $isunknown(column.ctrl.cmp_en);
        unknown_now[4]  = $isunknown(column.ctrl.act_on);
        unknown_now[5]  = $isunknown(column.ctrl.sar);
        unknown_now[6]  = $isunknown(column.ctrl.half_low);
        unknown_now[7]  = $isunknown(column.ctrl.wl);
        unknown_now[8]  = $isunknown(column.ctrl.bit_data);
        unknown_now[9]  = $isunknown(column.ctrl.code);
        unknown_now[10] = $isunknown(column.ctrl.valid);
    endfunction

    task automatic sample();
        bit [OUTPUTS-1:0] unknown;
        if (!checking) return;
        samples++;
        unknown = unknown_now();
        for (int index = 0; index < OUTPUTS; index++)
            if (unknown[index] && !unknown_seen[index]) begin
                unknown_seen[index] = 1;
                $display("FAIL %t (%s): %s unknown after reset", $realtime, bracket, names[index]);
            end
    endtask

    // Sample just after each edge and at the end of each half
    always @(posedge clk) begin
        #(1.0) sample();
        #(PERIOD / 2 - 2.0) sample();
        #(2.0) sample();
        #(PERIOD / 2 - 2.0) sample();
    end

    // Release as the logic sees it
    // The logic leaves reset at the second rising edge after power good, which
    // rises PG_DELAY after PD falls. Checks start at that edge.
    real pd_fall_time = 0.0;
    int  edges_after_pg = 0;
    int  releases = 0;
    int  valid_rises = 0;

    always @(negedge pd) pd_fall_time = $realtime;

    always @(posedge pd) begin
        checking = 0;
        edges_after_pg = 0;
    end

    always @(posedge clk)
        if (pd === 1'b0 && $realtime - pd_fall_time >= PG_DELAY && !checking) begin
            edges_after_pg++;
            if (edges_after_pg == 2) begin
                checking = 1;
                releases++;
                say($sformatf("Logic out of reset at %t, checking outputs", $realtime));
            end
        end

    always @(posedge valid) valid_rises++;

    // Stimulus
    task automatic advance();
        @(posedge clk);
        #(INPUT_DELAY);
    endtask

    // Convert random activations on the written rows, and write every row once valid rises
    // The cells power up unknown, so an activation on a row never written would
    // make the code unknown through the data rather than through the logic.
    bit [14:0] written = '0;

    task automatic run_after_release(input int unsigned seed);
        int rises = valid_rises;
        while (valid_rises == rises) begin
            seed = seed * 32'd1664525 + 32'd1013904223;
            act = seed[22:8] & written;
            advance();
        end
        say($sformatf("Valid rose at %t, writing every row", $realtime));
        for (int row = 0; row < 15; row++) begin
            seed = seed * 32'd1664525 + 32'd1013904223;
            we    = 1'b1;
            waddr = row[3:0];
            wdata = seed[16];
            advance();
            written[row] = 1'b1;
        end
        we = 1'b0;
        repeat (20) begin
            seed = seed * 32'd1664525 + 32'd1013904223;
            act = seed[22:8];
            advance();
        end
    endtask

    initial begin
        // Start the clock with the release, so that no edge in power-down
        // hides a register that release does not reset
        say("PD held high with the inputs defined and the clock stopped");
        #(50.0);

        say("First release, the clock starting with it");
        pd = 1'b0;
        clock_on = 1;
        run_after_release(32'd7);

        say("PD pulse mid-conversion, released between edges");
        #(7.3) pd = 1'b1;
        repeat (4) advance();
        #(11.2) pd = 1'b0;
        run_after_release(32'd11);

        if (releases != 2 || samples == 0) begin
            $display("FAIL (%s): %0d releases and %0d samples checked", bracket, releases, samples);
            $fatal(1, "reset test did not run its checks");
        end
        for (int index = 0; index < OUTPUTS; index++) unknown_outputs += unknown_seen[index];
        $display("Bracket %s: %0d samples checked after %0d releases, valid rose %0d times, %0d outputs unknown",
                 bracket, samples, releases, valid_rises, unknown_outputs);
        done = 1;
    end

endmodule


module alkrest_reset_tb;

    // Brackets
    // The reset test runs at the logic bench's brackets.
    `include "alkrest_brackets.svh"

    bit [BRACKETS-1:0] done;
    int                unknown [BRACKETS];

    for (genvar index = 0; index < BRACKETS; index++) begin : bracket
        alkrest_reset_bracket #(
            .CU      (CU),
            .CT      (index % 2 ? CT_HIGH : CT_LOW),
            .OFFSET  ((index / 2) % 2 ? OFFSET_LIMIT : -OFFSET_LIMIT),
            .DELAY_NS(index / 4 ? DELAY_LIMIT : DELAY_SHORT),
            .NARRATE (index == 0)
        ) bench (
            .done           (done[index]),
            .unknown_outputs(unknown[index])
        );
    end

    // Add up every bracket's unknown outputs
    initial begin
        int unknown_total;

        $timeformat(-9, 1, " ns", 10);
        wait (&done);
        unknown_total = 0;
        for (int index = 0; index < BRACKETS; index++) unknown_total += unknown[index];
        $display("unknown_outputs = %0d", unknown_total);
        $finish;
    end

endmodule
