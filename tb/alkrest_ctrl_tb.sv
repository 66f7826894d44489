// Alkrest control testbench

`timescale 1ns / 1ps

module alkrest_ctrl_tb;

    localparam real PERIOD      = 20.0;
    localparam real INPUT_DELAY = 3.0;
    localparam real CMP_DELAY   = 1.5;

    logic        clk = 1'b0;
    logic        pg = 1'b0;
    logic [14:0] act = '0;
    logic        we = 1'b0;
    logic [3:0]  waddr = '0;
    logic        wdata = 1'b0;
    logic        cmp = 1'b0;
    logic        pre, cmp_en, half_low, bit_data, valid;
    logic [14:0] act_on, wl;
    logic [3:0]  sar, code;

    alkrest_ctrl dut (.*);

    // Clock, high in the first half
    initial forever begin
        clk = 1'b1;
        #(PERIOD / 2);
        clk = 1'b0;
        #(PERIOD / 2);
    end

    // Counters
    int passed = 0;
    int failed = 0;
    int unknown = 0;

    task automatic check(input bit condition, input string what);
        if (condition) passed++;
        else begin
            failed++;
            $display("FAIL %t: %s", $realtime, what);
        end
    endtask

    // Column model
    // The cells take bit_data when their word line falls, and the comparator
    // decides in the low half of a cycle with cmp_en set, holding otherwise.
    logic [14:0] weight = '0;

    for (genvar i = 0; i < 15; i++) begin : cell_model
        always @(negedge wl[i]) weight[i] = bit_data;
    end

    function automatic int ones(input logic [14:0] bits);
        ones = 0;
        for (int i = 0; i < 15; i++) ones += bits[i];
    endfunction

    int model_count;
    int model_trial;

    always @(negedge clk)
        if (cmp_en === 1'b1) begin
            model_count = ones(act_on & weight);
            model_trial = sar;
            #(CMP_DELAY) cmp = (2 * model_count + 1) > (2 * model_trial);
        end

    // Reference sequence
    bit          model_released = 0;
    int          edges_after_pg = 0;
    int          cycle = 0;
    int          conversion = 0;
    bit [3:0]    decided = '0;
    bit [3:0]    code_expected = '0;
    bit          valid_expected = 0;
    bit          write_ok_model = 0;
    bit          write_in_conversion = 0;
    bit          line_expected = 0;
    bit [3:0]    row_expected = '0;
    bit          data_expected = 0;
    bit [14:0]   weight_expected = '0;
    bit [14:0]   act_expected = '0;
    int          count_expected = 0;
    int          valid_codes[16];
    int          pre_rises = 0;
    int          written_rows = 0;

    always @(negedge pg) begin
        model_released = 0;
        edges_after_pg = 0;
        valid_expected = 0;
        code_expected = '0;
        write_ok_model = 0;
        line_expected = 0;
        data_expected = 0;
    end

    bit accepted;

    always @(posedge clk) begin
        accepted = we && write_ok_model;

        // Record the decision of the cycle that ends here
        if (model_released)
            case (cycle)
                1: decided[3] = cmp;
                2: decided[2] = cmp;
                3: decided[1] = cmp;
                4: decided[0] = cmp;
                default: ;
            endcase

        // Advance the cycle count and close a conversion
        if (model_released) begin
            cycle = (cycle + 1) % 5;
            if (cycle == 0) begin
                code_expected = decided;
                valid_expected = conversion >= 2 && !write_in_conversion;
                if (valid_expected) begin
                    check(decided == count_expected,
                          $sformatf("code %0d for count %0d", decided, count_expected));
                    valid_codes[count_expected]++;
                    write_ok_model = 1;
                end
                conversion++;
                write_in_conversion = 0;
            end
        end else if (pg) begin
            edges_after_pg++;
            if (edges_after_pg == 2) begin
                model_released = 1;
                cycle = 0;
                conversion = 1;
                write_in_conversion = 0;
            end
        end

        // Capture the activations
        if (model_released && cycle == 1) begin
            act_expected = act;
            count_expected = ones(act & weight_expected);
        end

        // Land a write in the cycle that starts here
        line_expected = model_released && accepted && waddr != 4'd15;
        if (model_released && accepted) begin
            row_expected = waddr;
            data_expected = wdata;
            if (waddr != 4'd15) weight_expected[waddr] = wdata;
            if (line_expected && cycle != 0) write_in_conversion = 1;
        end
    end

    // Output checks
    function automatic bit [3:0] sar_expected();
        case (cycle)
            1: sar_expected = 4'b1000;
            2: sar_expected = {decided[3], 3'b100};
            3: sar_expected = {decided[3:2], 2'b10};
            4: sar_expected = {decided[3:1], 1'b1};
            default: sar_expected = 4'b0000;
        endcase
    endfunction

    task automatic check_outputs(input bit high_half);
        logic [70:0] outputs = {pre, cmp_en, act_on, sar, half_low, wl, bit_data, code, valid};
        bit converting = model_released && cycle != 0;
        bit [14:0] lines = '0;

        if ($isunknown(outputs)) begin
            unknown++;
            check(0, $sformatf("unknown output %b", outputs));
            return;
        end
        if (!high_half && line_expected) lines[row_expected] = 1'b1;

        check(pre == (!model_released || (cycle == 0 && high_half)), "pre");
        check(cmp_en == converting, "cmp_en");
        check(half_low == !converting, "half_low");
        check(sar == (model_released ? sar_expected() : 4'b0000),
              $sformatf("sar %b in cycle %0d", sar, cycle));
        check(act_on == (converting ? act_expected : 15'd0), "act_on");
        check(wl == lines, $sformatf("wl %b, expected %b", wl, lines));
        check(bit_data == data_expected, "bit_data");
        check(valid == valid_expected, $sformatf("valid %b in conversion %0d", valid, conversion));
        check(code == code_expected, $sformatf("code %0d, expected %0d", code, code_expected));
    endtask

    always @(posedge clk) begin
        #(PERIOD / 2 - 1.0) check_outputs(1);
        #(PERIOD / 2) check_outputs(0);
    end

    // Glitch monitors
    always @(posedge pre) begin
        pre_rises++;
        check(pg !== 1'b1 || !model_released || (clk === 1'b1 && cycle == 0),
              $sformatf("pre rises in cycle %0d", cycle));
    end

    always @(posedge dut.wl[0] or posedge dut.wl[1] or posedge dut.wl[2] or posedge dut.wl[3]
             or posedge dut.wl[4] or posedge dut.wl[5] or posedge dut.wl[6] or posedge dut.wl[7]
             or posedge dut.wl[8] or posedge dut.wl[9] or posedge dut.wl[10] or posedge dut.wl[11]
             or posedge dut.wl[12] or posedge dut.wl[13] or posedge dut.wl[14]) begin
        written_rows++;
        check(line_expected && clk === 1'b0, "word line pulse");
    end

    // Stimulus
    task automatic step(input bit write, input int row = 0, input bit data = 0);
        @(posedge clk);
        #(INPUT_DELAY);
        we = write;
        waddr = row[3:0];
        wdata = data;
    endtask

    task automatic wait_cycle(input int target);
        do step(0); while (cycle != target);
    endtask

    task automatic set_act(input int count, input int unsigned seed);
        logic [14:0] bits = '0;
        int placed = 0;
        int position;
        while (placed < count) begin
            seed = seed * 1103515245 + 12345;
            position = (seed >> 16) % 15;
            if (!bits[position]) begin
                bits[position] = 1'b1;
                placed++;
            end
        end
        act = bits;
    endtask

    int          sweep_order[16] = '{4, 11, 6, 2, 8, 12, 3, 10, 9, 13, 0, 14, 7, 15, 1, 5};
    logic [14:0] previous_act;
    int          act_changes = 0;

    initial begin
        $timeformat(-9, 1, " ns", 10);
        $display("Reset with writes presented");
        repeat (3) step(1, 2, 1);
        step(0);

        $display("Release between edges");
        #(7.0) pg = 1'b1;
        for (int i = 0; i < 12; i++) step(1, i, 1);

        $display("Writes ignored until valid first rises");
        wait (valid_expected === 1'b1);
        check(weight_expected == 15'd0, "no write before the first valid code");
        check(written_rows == 0, "no word line before the first valid code");

        $display("Back-to-back writes of every row");
        for (int row = 0; row < 16; row++) step(1, row, 1);
        step(0);
        check(weight_expected == 15'h7fff, "all rows written");

        $display("Every count from 0 to 15");
        wait_cycle(4);
`ifdef ALKREST_VCD
        // Record the activity of plain conversions for the power report
        $dumpfile(`ALKREST_VCD);
        $dumpvars(0, dut);
`endif
        // Take the counts in a shuffled order, each from a random row set, so
        // that about half the activations change between conversions as with
        // random data.
        for (int index = 0; index < 16; index++) begin
            wait_cycle(0);
            previous_act = act;
            set_act(sweep_order[index], sweep_order[index] + 7);
            act_changes += ones(act ^ previous_act);
        end
        wait_cycle(0);
`ifdef ALKREST_VCD
        $dumpoff;
`endif
        $display("activation_changes_per_conversion = %0.2f", act_changes / 16.0);
        wait_cycle(1);
        for (int count = 0; count < 16; count++)
            check(valid_codes[count] > 0, $sformatf("count %0d returned with valid", count));

        $display("Writes in every cycle of a conversion");
        for (int state = 0; state < 5; state++) begin
            wait_cycle((state + 3) % 5);
            step(1, state + 3, 0);
            step(0);
            wait_cycle(4);
            set_act(15, 1);
            wait_cycle(0);
            wait_cycle(1);
            wait_cycle(0);
            wait_cycle(1);
        end

        $display("Restore the rows");
        for (int row = 0; row < 15; row++) step(1, row, row % 2);
        step(0);
        repeat (12) step(0);

        $display("Power-good drop mid-conversion");
        wait_cycle(2);
        #(5.0) pg = 1'b0;
        repeat (3) step(1, 4, 1);
        #(11.0) pg = 1'b1;
        repeat (30) step(0);

        $display("Counts after the second release");
        wait_cycle(4);
        for (int count = 0; count < 9; count++) begin
            wait_cycle(0);
            set_act(15, count);
        end
        repeat (10) step(0);

        $display("unknown_outputs = %0d", unknown);
        $display("pre_rises = %0d", pre_rises);
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
