// Alkrest model conversion bench

`timescale 1ns / 1ps

module alkrest_model_conversion_tb #(
    parameter real CU        = 14.0e-15,
    parameter real CT        = 500.0e-15,
    parameter real OFFSET    = 0.0,
    parameter real DELAY_NS  = 1.0,
    parameter real VDD       = 1.8,
    parameter real VREF      = 1.0,
    parameter real PERIOD_NS = 20.0
);

    localparam real INPUT_DELAY = 1.0;
    localparam int  TIMEOUT_PERIODS = 100;

    logic        clk = 1'b1;
    logic        pd = 1'b1;
    logic [14:0] act = '0;
    logic        we = 1'b0;
    logic [3:0]  waddr = '0;
    logic        wdata = 1'b0;
    logic [3:0]  code;
    logic        valid;
    real         vdd;
    real         vref;

    initial begin
        vdd  = VDD;
        vref = VREF;
    end

    alkrest_column #(
        .CU      (CU),
        .CT      (CT),
        .OFFSET  (OFFSET),
        .DELAY_NS(DELAY_NS)
    ) dut (.*);

    // Clock, high in the first half
    initial forever begin
        clk = 1'b1;
        #(PERIOD_NS / 2);
        clk = 1'b0;
        #(PERIOD_NS / 2);
    end

    // Decisions
    // Print the line at each decision of a recorded conversion. The bit 0 trial
    // ends a conversion, and the next rising edge starts cycle 0.
    int   entry = -1;
    event conversion_done;

    always @(negedge clk)
        if (dut.cmp_en === 1'b1) begin
            if (entry >= 0)
                $display("decision %0d %b %.9e %.9e %.9e", entry, dut.sar, dut.cl, dut.rl, dut.offset);
            if (dut.sar[0] === 1'b1) -> conversion_done;
        end

    // Watchdog
    int periods_waiting = 0;

    always @(posedge clk) begin
        periods_waiting++;
        if (periods_waiting > TIMEOUT_PERIODS) begin
            $display("error no conversion ended within %0d periods", TIMEOUT_PERIODS);
            $finish(0);
        end
    end

    always @(conversion_done) periods_waiting = 0;

    task automatic next_cycle_zero;
        @(conversion_done);
        @(posedge clk);
        #(INPUT_DELAY);
    endtask

    // Write port
    task automatic write_rows(input logic [14:0] weights);
        for (int row = 0; row < 15; row++) begin
            we    = 1'b1;
            waddr = row[3:0];
            wdata = weights[row];
            @(posedge clk);
            #(INPUT_DELAY);
        end
        we = 1'b0;
    endtask

    function automatic int ones(input logic [14:0] bits);
        ones = 0;
        for (int row = 0; row < 15; row++) ones += bits[row];
    endfunction

    // Plan
    // Each line of the plan file is one of
    //   caps C0 .. C14 D0 D1 D2 D3 H   plate capacitances in farads
    //   offset V                       comparator offset in volts
    //   convert WEIGHTS ACT            one conversion, both in hex
    string       plan;
    string       kind;
    int          file;
    int          status;
    int          entries = 0;
    real         value;
    logic [14:0] weights;
    logic [14:0] activations;
    logic [14:0] written = '0;
    bit          any_written = 0;

    initial begin
        if (!$value$plusargs("plan=%s", plan)) begin
            $display("error no +plan given");
            $finish(0);
        end
        file = $fopen(plan, "r");
        if (file == 0) begin
            $display("error cannot open %s", plan);
            $finish(0);
        end

        // Release power-down between clock edges
        #(3.25 * PERIOD_NS);
        pd = 1'b0;
        wait (valid === 1'b1);
        next_cycle_zero();

        // Run the plan
        forever begin
            status = $fscanf(file, "%s", kind);
            if (status != 1) break;
            if (kind == "caps") begin
                for (int row = 0; row < 15; row++) begin
                    status = $fscanf(file, "%e", value);
                    dut.cell_cap[row] = value;
                end
                for (int bit_index = 0; bit_index < 4; bit_index++) begin
                    status = $fscanf(file, "%e", value);
                    dut.dac_cap[bit_index] = value;
                end
                status = $fscanf(file, "%e", value);
                dut.half_cap = value;
                if (status != 1) begin
                    $display("error short caps line");
                    $finish(0);
                end
            end else if (kind == "offset") begin
                status = $fscanf(file, "%e", value);
                if (status != 1) begin
                    $display("error short offset line");
                    $finish(0);
                end
                dut.offset = value;
            end else if (kind == "convert") begin
                status = $fscanf(file, "%h %h", weights, activations);
                if (status != 2) begin
                    $display("error short convert line");
                    $finish(0);
                end

                // Write new weights, then let one whole conversion pass without a write
                if (!any_written || weights !== written) begin
                    write_rows(weights);
                    written = weights;
                    any_written = 1;
                    next_cycle_zero();
                    next_cycle_zero();
                end

                // Convert once
                act = activations;
                entry = entries;
                next_cycle_zero();
                $display("code %0d %0d %0d %b", entry, ones(weights & activations), code, valid);
                entry = -1;
                entries++;
            end else begin
                $display("error unknown plan line %s", kind);
                $finish(0);
            end
        end

        $display("done %0d", entries);
        $finish(0);
    end

endmodule
