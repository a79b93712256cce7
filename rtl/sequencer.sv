module sequencer (
    input  logic CLK,
    input  logic RST_N,
    input  logic SLEEP,
    output logic CLKP,
    output logic READY,
    output logic ISO,
    output logic PWR_B
);

    logic sync_stage;
    logic rst_sync_n;
    logic ready_state;
    logic state_enable;
    logic state_clk;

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
    // flops take no clock edge until an edge samples SLEEP low.
    assign state_enable = ~(PWR_B & SLEEP);

    sky130_fd_sc_hd__dlclkp_1 state_gate (
        .CLK (CLK),
        .GATE(state_enable),
        .GCLK(state_clk)
    );

    // power-mode state
    // The three flops are the state: (ready_state, ISO, PWR_B) is 100 active,
    // 000 draining, 010 clamped and 011 off. Reset enters off.
    always_ff @(posedge state_clk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            ready_state <= 1'b0;
            ISO         <= 1'b1;
            PWR_B       <= 1'b1;
        end else begin
            ready_state <= ~SLEEP & ~PWR_B;
            ISO         <= PWR_B | (SLEEP & ~ready_state);
            PWR_B       <= SLEEP & ISO;
        end

    // READY and ISO change on the same edge at wake. Qualify READY with ISO
    // so that it rises only after ISO has fallen on the transistors.
    assign READY = ready_state & ~ISO;

    // periphery clock gate
    sky130_fd_sc_hd__dlclkp_2 periphery_gate (
        .CLK (CLK),
        .GATE(READY),
        .GCLK(CLKP)
    );

endmodule
