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
    output logic PWR_B,
    output logic CLKP_B,
    output logic CLKW_B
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
    logic periphery_clock;
    logic periphery_clock_b;
    logic data_clock;
    logic data_clock_b;

    // reset synchroniser
    // It runs on the state clock, which a low rst_sync_n holds open, so that it
    // stops with the state flops once the state holds.
    always_ff @(posedge state_clk or negedge RST_N)
        if (!RST_N) begin
            sync_stage <= 1'b0;
            rst_sync_n <= 1'b0;
        end else begin
            sync_stage <= 1'b1;
            rst_sync_n <= sync_stage;
        end

    // state clock gate
    // The latch of this gate watches SLEEP in deep power-down and in steady
    // activity, the two states that hold while SLEEP does, so the state flops
    // take an edge only while the state changes. Reset keeps the gate open, so
    // that PWR_B reaches its reset value from any state.
    assign state_enable = ~rst_sync_n
                        | (SLEEP ? ~PWR_B : ~(ready_state & ~iso_state & ~PWR_B));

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

    // The write enable keeps the kit's smallest AND, whose delay the flow's
    // hold check on WE needs, since it can't buffer WE ahead of its delay cell.
    sky130_fd_sc_hd__and2_0 write_and (
        .A(access_enable),
        .B(we_late),
        .X(write_enable)
    );

    sky130_fd_sc_hd__dlclkp_1 periphery_gate (
        .CLK (CLK),
        .GATE(access_enable),
        .GCLK(periphery_clock)
    );

    sky130_fd_sc_hd__dlclkp_1 data_gate (
        .CLK (CLK),
        .GATE(write_enable),
        .GCLK(data_clock)
    );

    // latch clock pairs
    // Each gated clock runs along its latches as a pair of lines, so that no
    // latch needs clock inverters of its own. The inverse leads the true line
    // by one small inverter, as a local inverter pair would. The true line is
    // an inverter pair, not a buffer, which the flow would remove.
    sky130_fd_sc_hd__clkinv_1 periphery_lead (
        .A(periphery_clock),
        .Y(periphery_clock_b)
    );

    sky130_fd_sc_hd__clkinv_2 periphery_drive (
        .A(periphery_clock_b),
        .Y(CLKP)
    );

    sky130_fd_sc_hd__clkinv_2 periphery_invert (
        .A(periphery_clock),
        .Y(CLKP_B)
    );

    sky130_fd_sc_hd__clkinv_1 data_lead (
        .A(data_clock),
        .Y(data_clock_b)
    );

    sky130_fd_sc_hd__clkinv_2 data_drive (
        .A(data_clock_b),
        .Y(CLKW)
    );

    sky130_fd_sc_hd__clkinv_2 data_invert (
        .A(data_clock),
        .Y(CLKW_B)
    );

endmodule
