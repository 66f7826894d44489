// Alkrest conversion control

module alkrest_ctrl (
    input  logic        clk,
    input  logic        pg,
    input  logic [14:0] act,
    input  logic        we,
    input  logic [3:0]  waddr,
    input  logic        wdata,
    input  logic        cmp,
    output logic        pre,
    output logic        cmp_en,
    output logic [14:0] act_on,
    output logic [3:0]  sar,
    output logic        half_low,
    output logic [14:0] wl,
    output logic        bit_data,
    output logic [3:0]  code,
    output logic        valid
);

    // Clock cells
    // Every cell that sees clk is placed here by hand, so that synthesis cannot
    // spread the clock into other gates. A low-half gate is ~clk & enable and
    // changes its enable only while clk is high. A high-half gate is clk & enable
    // and changes its enable only while clk is low. Neither can glitch, and a
    // closed gate keeps the clock away from the latches and flops behind it.
    localparam int TRIAL3 = 0;
    localparam int TRIAL2 = 1;
    localparam int TRIAL1 = 2;
    localparam int DUE    = 3;
    localparam int HOLD   = 4;
    localparam int LINE   = 5;
    localparam int SEEN   = 6;

    localparam int CODE  = 0;
    localparam int WRITE = 1;

    logic [6:0] low_enable;
    logic [6:0] low_open;
    logic [2:0] capture_open;
    logic [1:0] high_enable;
    logic [1:0] high_open;
    logic       write_clear_n;
    logic       sync_clock;
    logic       late_clock;
    logic       released;
    logic       released_late;
    logic       hold;
    logic       write_active;
    logic       converting;

    // Input hold delays
    // A CPU's flops change these inputs right after the sampling edge, while the
    // capture latches and the write flops close a gate delay later. A delay cell
    // on each input keeps hold met with zero input delay at every corner. The
    // activations switch every conversion and take the shorter dlygate4sd1, which
    // the fast split capture gates allow. The write port keeps dlygate4sd3.
    logic [14:0] act_late;
    logic        we_late;
    logic [3:0]  waddr_late;
    logic        wdata_late;
    logic [20:0] inputs;
    logic [20:0] inputs_late;

    assign inputs = {wdata, waddr, we, act};
    assign {wdata_late, waddr_late, we_late, act_late} = inputs_late;

`ifdef SYNTHESIS
    for (genvar i = 0; i < 15; i++) begin : act_delay
        sky130_fd_sc_hd__dlygate4sd1_1 cell (
            .A(inputs[i]),
            .X(inputs_late[i])
        );
    end

    for (genvar i = 15; i < 21; i++) begin : write_delay
        sky130_fd_sc_hd__dlygate4sd3_1 cell (
            .A(inputs[i]),
            .X(inputs_late[i])
        );
    end
`else
    assign inputs_late = inputs;
`endif

`ifdef SYNTHESIS
    for (genvar g = 0; g < 7; g++) begin : low_gate
        sky130_fd_sc_hd__nor2_1 cell (
            .A(clk),
            .B(~low_enable[g]),
            .Y(low_open[g])
        );
    end

    // Split the activation capture gate three ways, so that it closes fast
    // and the activations need only a short hold delay
    for (genvar g = 0; g < 3; g++) begin : capture_gate
        sky130_fd_sc_hd__nor2_1 cell (
            .A(clk),
            .B(converting),
            .Y(capture_open[g])
        );
    end

    for (genvar g = 0; g < 2; g++) begin : high_gate
        sky130_fd_sc_hd__and2b_1 cell (
            .A_N(~high_enable[g]),
            .B  (clk),
            .X  (high_open[g])
        );
    end

    // Clear write_active in a high half without a write
    // The reset pulse ends itself when write_active falls. The write gate stays
    // closed meanwhile, so the latch has nothing to race.
    sky130_fd_sc_hd__a31oi_1 write_clear (
        .A1(clk),
        .A2(~hold),
        .A3(write_active),
        .B1(~released),
        .Y (write_clear_n)
    );

    sky130_fd_sc_hd__or2_1 sync_gate (
        .A(clk),
        .B(released),
        .X(sync_clock)
    );

    sky130_fd_sc_hd__or2_1 late_gate (
        .A(clk),
        .B(released_late),
        .X(late_clock)
    );
`else
    assign low_open      = {7{~clk}} & low_enable;
    assign capture_open  = {3{~clk & ~converting}};
    assign high_open     = {2{clk}} & high_enable;
    assign write_clear_n = ~((clk & ~hold & write_active) | ~released);
    assign sync_clock    = clk | released;
    assign late_clock    = clk | released_late;
`endif

    // Power-good synchroniser
    // Its clock stays high once it has released the logic. released rises
    // while clk is high, so the OR cannot cut a pulse short.
    logic [1:0] sync;

    always_ff @(posedge sync_clock or negedge pg)
        if (!pg) sync <= 2'b00;
        else     sync <= {sync[0], 1'b1};

    assign released = sync[1];

    // Late release
    // released_late rises at the falling edge after release, so that pre spans
    // the whole high half of the first cycle 0. Its clock then stops as well.
    always_ff @(negedge late_clock or negedge pg)
        if (!pg) released_late <= 1'b0;
        else     released_late <= released;

    // Sequencer
    // The five states are a Johnson count with 100 skipped, 000 001 011 111 110.
    // Each decode reads only the bits that tell its state apart from the other
    // four and from 100 and 010, which the 110 to 000 step can pass through, so
    // every decode moves at most once on each step. Two-bit decodes charge fewer
    // gate inputs on the state nets than the full three-bit ones.
    logic [2:0] state;
    logic [2:0] state_next;

    assign state_next = {state[1] & state[0], state[0], ~state[2]};

    always_ff @(posedge clk or negedge released)
        if (!released) state <= 3'b000;
        else           state <= state_next;

    // Cycle decodes
    logic cycle1, cycle2, cycle3, cycle4;

    assign cycle1 = state[0] & ~state[1];
    assign cycle2 = state[1] & state[0] & ~state[2];
    assign cycle3 = state[2] & state[0];
    assign cycle4 = state[2] & ~state[0];
    assign converting = state[0] | state[1];

    assign low_enable[TRIAL3] = cycle1;
    assign low_enable[TRIAL2] = cycle2;
    assign low_enable[TRIAL1] = cycle3;

    // Precharge and code gate
    // code_due follows state[1] in the low halves of cycles 4 and 0, the only
    // states with state[0] low, so it holds 1 through the high half of cycle 0
    // alone. It stays low at release, where released_late holds pre high instead.
    logic code_due;

    assign low_enable[DUE] = ~state[0];

    always_latch
        if (!released)          code_due = 1'b0;
        else if (low_open[DUE]) code_due = state[1];

    assign high_enable[CODE] = code_due;

    assign pre    = high_open[CODE] | ~released_late;
    assign cmp_en = converting;

    // Drive half_low and the 15 activation output gates from one inverter
    // A clkinv_1 left the activation plates 0.11 ns late for their 7 ns settling
    // budget at the slow corner, so the inverter is a clkinv_2.
`ifdef SYNTHESIS
    sky130_fd_sc_hd__clkinv_2 half_low_driver (
        .A(converting),
        .Y(half_low)
    );
`else
    assign half_low = ~converting;
`endif

    // Activation capture
    // The latches follow act in the low half of cycle 0 and close on the edge
    // that starts cycle 1.
    logic [14:0] act_held;

`ifdef SYNTHESIS
    for (genvar i = 0; i < 15; i++) begin : capture
        sky130_fd_sc_hd__dlxtp_1 cell (
            .D   (act_late[i]),
            .GATE(capture_open[i / 5]),
            .Q   (act_held[i])
        );
    end
`else
    always_latch
        if (capture_open[0]) act_held = act_late;
`endif

    assign act_on = act_held & ~{15{half_low}};

    // Decision latches
    // Each follows cmp in the low half of its trial cycle and holds the decision
    // from the next rising edge. The trial term masks it until then.
    logic [3:1] decision;

    always_latch
        if (low_open[TRIAL3]) decision[3] = cmp;

    always_latch
        if (low_open[TRIAL2]) decision[2] = cmp;

    always_latch
        if (low_open[TRIAL1]) decision[1] = cmp;

    // Trial code
    assign sar[3] = converting & (cycle1 | decision[3]);
    assign sar[2] = state[1] & (cycle2 | decision[2]);
    assign sar[1] = state[2] & (cycle3 | decision[1]);
    assign sar[0] = cycle4;

    // Write capture
    // hold takes WE in the low half before each edge, but its gate opens only
    // while WE is accepted or a write is landing, so an idle port costs no clock.
    // A WE that rises late in a low half opens the gate late, which is clean.
    // WE can fall in a low half only after an accepted write, while write_active
    // holds the gate open, so no WE edge cuts a gate pulse short. The write clock
    // sets write_active, and the next high half without a write clears it.
    logic       write_ok;
    logic       accept;
    logic [3:0] write_row;
    logic       write_bit;

    assign accept = we_late & write_ok;

    assign low_enable[HOLD]   = accept | write_active;
    assign high_enable[WRITE] = hold;

    always_latch
        if (!released)           hold = 1'b0;
        else if (low_open[HOLD]) hold = accept;

    always_latch
        if (!write_clear_n)        write_active = 1'b0;
        else if (high_open[WRITE]) write_active = released;

    always_ff @(posedge high_open[WRITE] or negedge released)
        if (!released) write_bit <= 1'b0;
        else           write_bit <= wdata_late;

    always_ff @(posedge high_open[WRITE])
        write_row <= waddr_late;

    // Word lines
    assign low_enable[LINE] = write_active;

    for (genvar i = 0; i < 15; i++) begin : word_line
        assign wl[i] = low_open[LINE] & (write_row == i);
    end

    assign bit_data = write_bit;

    // Writes seen by the conversion
    // Cycle 1 always opens the latch and loads whether a row is written then,
    // cycles 2 to 4 only set it, and cycle 0 leaves it alone for the valid latch.
    logic row_write;
    logic write_seen;

    assign row_write        = write_active & (write_row != 4'd15);
    assign low_enable[SEEN] = cycle1 | (converting & row_write);

    always_latch
        if (low_open[SEEN]) write_seen = row_write | ~cycle1;

    // Code and valid
    // armed moves in cycle 1, away from the code gate, so the first conversion
    // after release stays invalid and writes open when valid first rises.
    // first_done loads released_late, which is high whenever the code gate is
    // open. A constant 1 lets synthesis fold the reset into the data pin, and
    // the latch then races the release edge. first_done and armed stop opening
    // once the next flag has followed them, which no gate pulse can cut short.
    logic first_done;
    logic armed;
    logic first_open;
    logic armed_open;

    assign first_open = high_open[CODE] & ~armed;
    assign armed_open = low_open[TRIAL3] & ~write_ok;

    always_latch
        if (!released) begin
            code     = 4'b0000;
            valid    = 1'b0;
            write_ok = 1'b0;
        end else if (high_open[CODE]) begin
            code     = {decision[3:1], cmp};
            valid    = armed & ~write_seen;
            write_ok = armed;
        end

    always_latch
        if (!released)       first_done = 1'b0;
        else if (first_open) first_done = released_late;

    always_latch
        if (!released)       armed = 1'b0;
        else if (armed_open) armed = first_done;

endmodule
