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
    // spread the clock into other gates. The low-half enables are ~clk & enable
    // and cannot glitch, because each enable changes only while clk is high.
    localparam int PRE_GATE   = 0;
    localparam int CODE_GATE  = 1;
    localparam int WRITE_GATE = 2;

    localparam int CAPTURE = 0;
    localparam int TRIAL3  = 1;
    localparam int TRIAL2  = 2;
    localparam int TRIAL1  = 3;
    localparam int SEEN    = 4;
    localparam int LINE    = 5;

    logic [2:0] gate_enable;
    logic [2:0] gated_clock;
    logic [5:0] low_enable;
    logic [5:0] low_open;
    logic       sync_clock;
    logic       released;

    // Input hold delays
    // A CPU's flops change these inputs right after the sampling edge, while the
    // capture latches and gated flops close a clock-gate delay later. A delay cell
    // on each input keeps hold met with zero input delay at every corner.
    logic [14:0] act_late;
    logic        we_late;
    logic [3:0]  waddr_late;
    logic        wdata_late;
    logic [20:0] inputs;
    logic [20:0] inputs_late;

    assign inputs = {wdata, waddr, we, act};
    assign {wdata_late, waddr_late, we_late, act_late} = inputs_late;

`ifdef SYNTHESIS
    for (genvar i = 0; i < 21; i++) begin : hold_delay
        sky130_fd_sc_hd__dlygate4sd3_1 cell (
            .A(inputs[i]),
            .X(inputs_late[i])
        );
    end
`else
    assign inputs_late = inputs;
`endif

`ifdef SYNTHESIS
    for (genvar g = 0; g < 3; g++) begin : clock_gate
        sky130_fd_sc_hd__dlclkp_1 cell (
            .CLK (clk),
            .GATE(gate_enable[g]),
            .GCLK(gated_clock[g])
        );
    end

    for (genvar g = 0; g < 6; g++) begin : low_gate
        sky130_fd_sc_hd__nor2b_1 cell (
            .A  (clk),
            .B_N(low_enable[g]),
            .Y  (low_open[g])
        );
    end

    sky130_fd_sc_hd__or2_1 sync_gate (
        .A(clk),
        .B(released),
        .X(sync_clock)
    );
`else
    logic [2:0] gate_latch;

    always_latch
        if (!clk) gate_latch = gate_enable;

    assign gated_clock = {3{clk}} & gate_latch;
    assign low_open    = {6{~clk}} & low_enable;
    assign sync_clock  = clk | released;
`endif

    // Power-good synchroniser
    // Its clock stays high once it has released the logic. released rises
    // while clk is high, so the OR cannot cut a pulse short.
    logic [1:0] sync;

    always_ff @(posedge sync_clock or negedge pg)
        if (!pg) sync <= 2'b00;
        else     sync <= {sync[0], 1'b1};

    assign released = sync[1];

    // Sequencer
    // The five states are a Johnson count with 100 skipped. Only the 110 to 000
    // step changes two bits, and its intermediate states are unused, so the full
    // three-bit decodes below cannot glitch.
    logic [2:0] state;
    logic [2:0] state_next;

    always_comb
        case (state)
            3'b000:  state_next = 3'b001;
            3'b001:  state_next = 3'b011;
            3'b011:  state_next = 3'b111;
            3'b111:  state_next = 3'b110;
            default: state_next = 3'b000;
        endcase

    always_ff @(posedge clk or negedge released)
        if (!released) state <= 3'b000;
        else           state <= state_next;

    // Cycle decodes
    (* keep *) logic cycle0, cycle1, cycle2, cycle3, cycle4;
    (* keep *) logic converting;

    assign cycle0 = state == 3'b000;
    assign cycle1 = state == 3'b001;
    assign cycle2 = state == 3'b011;
    assign cycle3 = state == 3'b111;
    assign cycle4 = state == 3'b110;
    assign converting = ~cycle0;

    // Precharge and code gates
    // pre_clock rises before released falls at the release edge, so pre holds.
    assign gate_enable[PRE_GATE]  = cycle4 | ~released;
    assign gate_enable[CODE_GATE] = cycle4;

    assign pre      = gated_clock[PRE_GATE] | ~released;
    assign cmp_en   = converting;
    assign half_low = cycle0;

    // Activation capture
    // The latches follow act in the low half of cycle 0 and close on the edge
    // that starts cycle 1.
    logic [14:0] act_held;

    assign low_enable[CAPTURE] = cycle0;

    always_latch
        if (low_open[CAPTURE]) act_held = act_late;

    assign act_on = act_held & {15{converting}};

    // Decision latches
    // Each follows cmp in the low half of its trial cycle and holds the decision
    // from the next rising edge. The trial term masks it until then.
    logic [3:1] decision;

    assign low_enable[TRIAL3] = cycle1;
    assign low_enable[TRIAL2] = cycle2;
    assign low_enable[TRIAL1] = cycle3;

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
    logic       write_ok;
    logic       write_active;
    logic [3:0] write_row;
    logic       write_bit;

    assign gate_enable[WRITE_GATE] = we_late & write_ok;

    always_ff @(posedge clk or negedge released)
        if (!released) write_active <= 1'b0;
        else           write_active <= we_late & write_ok;

    always_ff @(posedge gated_clock[WRITE_GATE] or negedge released)
        if (!released) write_bit <= 1'b0;
        else           write_bit <= wdata_late;

    always_ff @(posedge gated_clock[WRITE_GATE])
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
    assign low_enable[SEEN] = converting & (cycle1 | row_write);

    always_latch
        if (low_open[SEEN]) write_seen = row_write | ~cycle1;

    // Code and valid
    // armed moves in cycle 1, away from the code gate, so the first conversion
    // after release stays invalid and writes open when valid first rises.
    // first_done loads cycle0, which is high while the code gate is open. A
    // constant 1 lets synthesis fold the reset into the data pin, and the
    // latch then races the release edge.
    logic first_done;
    logic armed;

    always_latch
        if (!released) begin
            code       = 4'b0000;
            valid      = 1'b0;
            first_done = 1'b0;
            write_ok   = 1'b0;
        end else if (gated_clock[CODE_GATE]) begin
            code       = {decision[3:1], cmp};
            valid      = armed & ~write_seen;
            first_done = cycle0;
            write_ok   = armed;
        end

    always_latch
        if (!released)          armed = 1'b0;
        else if (low_open[TRIAL3]) armed = first_done;

endmodule
