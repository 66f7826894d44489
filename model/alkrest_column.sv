// Alkrest column model

`timescale 1ns / 1ps

module alkrest_column #(
    parameter real CU          = 14.0e-15,
    parameter real CT          = 500.0e-15,
    parameter real OFFSET      = 0.0,
    parameter real DELAY_NS    = 1.0,
    parameter real PG_DELAY_NS = 40.0
) (
    input  real         vdd,
    input  real         vref,
    input  logic        clk,
    input  logic        pd,
    input  logic [14:0] act,
    input  logic        we,
    input  logic [3:0]  waddr,
    input  logic        wdata,
    output logic [3:0]  code,
    output logic        valid
);

    // Plate capacitances
    // Each plate starts at its drawn share of CU. A bench may overwrite
    // cell_cap, dac_cap and half_cap before the first conversion to draw unit
    // mismatch. Ct moves with the sum of those changes, because the plates
    // are part of the line.
    real cell_cap [0:14];
    real dac_cap  [0:3];
    real half_cap;

    initial begin
        for (int row = 0; row < 15; row++) cell_cap[row] = CU;
        for (int bit_index = 0; bit_index < 4; bit_index++) dac_cap[bit_index] = CU * (1 << bit_index);
        half_cap = CU / 2.0;
    end

    // Power good
    // PG falls with PD and rises PG_DELAY_NS after the last release, once the
    // headers have charged the switched rails. Each release schedules a check
    // stamped with its own time, so a PD pulse within the delay starts it again.
    logic    pg;
    realtime release_time;
    realtime release_check;

    initial begin
        pg            = 1'b0;
        release_time  = -1.0;
        release_check = -1.0;

        // Start the delay for a PD held low from time zero, whose step from x
        // can come before the block below waits for it
        #0;
        if (pd === 1'b0) begin
            release_time = $realtime;
            release_check <= #(PG_DELAY_NS) release_time;
        end
    end

    always @(pd) begin
        pg = 1'b0;
        if (pd === 1'b0) begin
            release_time = $realtime;
            release_check <= #(PG_DELAY_NS) release_time;
        end
    end

    always @(release_check)
        if (pd === 1'b0 && release_check == release_time) pg = 1'b1;

    // Control logic
    logic        pre;
    logic        cmp_en;
    logic        cmp;
    logic [14:0] act_on;
    logic [3:0]  sar;
    logic        half_low;
    logic [14:0] wl;
    logic        bit_data;
    logic [3:0]  code_int;
    logic        valid_int;

    alkrest_ctrl ctrl (
        .clk     (clk),
        .pg      (pg),
        .act     (act),
        .we      (we),
        .waddr   (waddr),
        .wdata   (wdata),
        .cmp     (cmp),
        .pre     (pre),
        .cmp_en  (cmp_en),
        .act_on  (act_on),
        .sar     (sar),
        .half_low(half_low),
        .wl      (wl),
        .bit_data(bit_data),
        .code    (code_int),
        .valid   (valid_int)
    );

    // Cells
    // Word lines are clamped low while PG is low, so the weights survive
    // power-down. A row whose write PD cuts short is undefined.
    logic [14:0] weight;

    always @(wl or bit_data or pg)
        for (int row = 0; row < 15; row++)
            if (pg && wl[row]) weight[row] = bit_data;

    always @(posedge pd)
        for (int row = 0; row < 15; row++)
            if (wl[row]) weight[row] = 1'bx;

    // Plate levels
    // A cell plate rises when its activation and weight are both one. A DAC
    // plate is high while its trial bit is low, and the half plate is high
    // while half_low is low.
    logic [14:0] cell_plate;
    logic [3:0]  dac_plate;
    logic        half_plate;

    assign cell_plate = act_on & weight;
    assign dac_plate  = ~sar;
    assign half_plate = ~half_low;

    // Plate levels when the line leaves VREF
    logic [14:0] cell_start;
    logic [3:0]  dac_start;
    logic        half_start;

    always @(pre or cell_plate or dac_plate or half_plate)
        if (pre) begin
            cell_start = cell_plate;
            dac_start  = dac_plate;
            half_start = half_plate;
        end

    // Line charge equation
    // After release from VREF the line moves by VDDL times the sum over every
    // plate of its capacitance and its step, divided by Ct. An undefined plate
    // makes the line NaN, and the comparator then returns x.
    real ct_total;
    real cl;
    real rl;
    real not_a_number;

    initial not_a_number = $bitstoreal(64'h7ff8_0000_0000_0000);

    function automatic real plate_step(input logic level, input logic start);
        if (level !== 1'b0 && level !== 1'b1) return not_a_number;
        if (start !== 1'b0 && start !== 1'b1) return not_a_number;
        return (level ? 1.0 : 0.0) - (start ? 1.0 : 0.0);
    endfunction

    always @(pre or cell_plate or dac_plate or half_plate or cell_start or dac_start or half_start or vdd or vref) begin
        real charge;
        real drawn;

        // Sum plate steps
        charge = half_cap * plate_step(half_plate, half_start);
        drawn  = half_cap - CU / 2.0;
        for (int row = 0; row < 15; row++) begin
            charge += cell_cap[row] * plate_step(cell_plate[row], cell_start[row]);
            drawn  += cell_cap[row] - CU;
        end
        for (int bit_index = 0; bit_index < 4; bit_index++) begin
            charge += dac_cap[bit_index] * plate_step(dac_plate[bit_index], dac_start[bit_index]);
            drawn  += dac_cap[bit_index] - CU * (1 << bit_index);
        end

        ct_total = CT + drawn;
        rl = vref;
        cl = pre ? vref : vref + vdd * charge / ct_total;
    end

    // Comparator
    // It evaluates while CLK is low and cmp_en is high, and the RS latch
    // holds the decision through the reset half. offset starts at OFFSET, and
    // a bench may overwrite it between conversions to draw offset samples.
    real offset;

    initial begin
        offset = OFFSET;
        cmp = 1'b0;
    end

    always @(negedge clk)
        if (cmp_en === 1'b1) begin
            if (cl != cl)                    cmp <= #(DELAY_NS) 1'bx;
            else if (cl - rl + offset > 0.0) cmp <= #(DELAY_NS) 1'b1;
            else                             cmp <= #(DELAY_NS) 1'b0;
        end

    // Output clamps
    assign code  = pg ? code_int : 4'b0000;
    assign valid = pg ? valid_int : 1'b0;

endmodule
