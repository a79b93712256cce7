module sequencer (
    input  logic CLK,
    input  logic RST_N,
    input  logic SLEEP,
    input  logic CE,
    input  logic WE,
    output logic CLKP,
    output logic CLKW,
    output logic READY,
    output logic ISO,
    output logic PWR_B
);

    logic sync_stage;
    logic rst_sync_n;
    logic ready_state;
    logic iso_state;
    logic sleep_request;
    logic state_enable;
    logic state_clk;
    logic ce_late;
    logic we_late;
    logic access_enable;
    logic write_enable;

    // reset synchroniser on the free-running clock
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) begin
            sync_stage <= 1'b0;
            rst_sync_n <= 1'b0;
        end else begin
            sync_stage <= 1'b1;
            rst_sync_n <= sync_stage;
        end

    // state clock gate
    // The latch of this gate watches SLEEP in deep power-down, so the state
    // flops take no clock edge until an edge samples SLEEP low. Reset keeps
    // the gate open, so that PWR_B reaches its reset value from any state.
    assign state_enable = ~(PWR_B & SLEEP & rst_sync_n);

    sky130_fd_sc_hd__dlclkp_1 state_gate (
        .CLK (CLK),
        .GATE(state_enable),
        .GCLK(state_clk)
    );

    // power-mode state
    // (ready_state, iso_state, PWR_B) is 100 active, 000 draining, 010 clamped
    // and 011 off. Reset acts as a sleep request with ISO forced high at once.
    // iso_state is set only on an edge and PWR_B follows it an edge later, so
    // the header turns off at least a whole cycle after the clamps close, as in
    // sleep entry. PWR_B has no asynchronous reset for this reason and is
    // unknown after power-up until the second edge under reset.
    assign sleep_request = SLEEP | ~rst_sync_n;

    always_ff @(posedge state_clk or negedge rst_sync_n)
        if (!rst_sync_n)
            ready_state <= 1'b0;
        else
            ready_state <= ~SLEEP & ~PWR_B;

    always_ff @(posedge state_clk) begin
        iso_state <= PWR_B | (sleep_request & ~ready_state);
        PWR_B     <= sleep_request & iso_state;
    end

    assign ISO = iso_state | ~rst_sync_n;

    // READY and ISO change on the same edge at wake. READY is qualified with
    // the ISO that this block drives, so it rises only once that output has
    // fallen. The clamps' buffered ISO falls later (0.75 ns at tt in the wake
    // bench), and READY opens the periphery clock only from the next edge.
    assign READY = ready_state & ~ISO;

    // enable delays
    // CE and WE come from flops on the same CLK. Each passes a kit delay cell
    // and reaches its clock gate only after the gate's latch has closed.
    sky130_fd_sc_hd__dlygate4sd1_1 ce_delay (
        .A(CE),
        .X(ce_late)
    );

    sky130_fd_sc_hd__dlygate4sd1_1 we_delay (
        .A(WE),
        .X(we_late)
    );

    // periphery clock gates
    // CLKP runs on an access only, and CLKW, for the data latches, on a write
    // only, so that an idle edge reaches nothing in the periphery.
    assign access_enable = READY & ce_late;
    assign write_enable = access_enable & we_late;

    sky130_fd_sc_hd__dlclkp_2 periphery_gate (
        .CLK (CLK),
        .GATE(access_enable),
        .GCLK(CLKP)
    );

    sky130_fd_sc_hd__dlclkp_2 data_gate (
        .CLK (CLK),
        .GATE(write_enable),
        .GCLK(CLKW)
    );

endmodule
