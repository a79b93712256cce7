`timescale 1ns / 1ps

// clock gates, behaviour of the kit cells
// The latch is open while CLK is low, so GATE acts from the next rising edge.
// always_latch runs at time 0, so an enable that never changes is still taken.
module sky130_fd_sc_hd__dlclkp_1 (input CLK, input GATE, output GCLK);
    reg enable;
    always_latch
        if (!CLK) enable = GATE;
    assign GCLK = CLK & enable;
endmodule

// gate of the write enable, behaviour of the kit cell
module sky130_fd_sc_hd__and2_0 (input A, input B, output X);
    assign X = A & B;
endmodule

// clock inverters, behaviour of the kit cells
module sky130_fd_sc_hd__clkinv_1 (input A, output Y);
    assign Y = ~A;
endmodule

module sky130_fd_sc_hd__clkinv_2 (input A, output Y);
    assign Y = ~A;
endmodule

// delay cell, behaviour of the kit cell
module sky130_fd_sc_hd__dlygate4sd1_1 (input A, output X);
    assign #0.1 X = A;
endmodule

// macro, seen from the sequencer
// An edge of CLKP that finds ISO or PWR_B high, or a periphery powered for
// less than one cycle, launches an access with unknown result. Every CLKP
// edge is an access, and the data latches take D only on an edge of CLKW,
// so a write that comes without CLKW stores the data of an earlier write.
module liven_bank_model #(parameter real PERIOD = 20.0) (
    input              CLKP,
    input              CLKW,
    input              ISO,
    input              PWR_B,
    input              WE,
    input       [3:0]  A,
    input       [15:0] D,
    output reg  [15:0] Q
);
    reg [15:0] array [0:15];
    reg [15:0] data_latch = 16'h0000;
    reg [3:0]  address_latch;
    reg        write_pending = 1'b0;
    realtime powered_since = 0.0;
    integer clamped_edges = 0;
    integer index;

    initial begin
        Q = 16'h0000;
        for (index = 0; index < 16; index = index + 1)
            array[index] = 16'h0000;
    end

    always @(negedge PWR_B) powered_since = $realtime;

    always @(posedge ISO) Q <= 16'h0000;

    always @(posedge CLKW) data_latch <= D;

    always @(posedge CLKP)
        if (ISO !== 1'b0 || PWR_B !== 1'b0 || $realtime - powered_since < PERIOD) begin
            clamped_edges = clamped_edges + 1;
            Q <= 16'hxxxx;
        end else if (WE) begin
            address_latch <= A;
            write_pending <= 1'b1;
        end else begin
            Q <= array[A];
        end

    // the self-timed write, after both latches have taken their inputs
    always @(negedge CLKP)
        if (write_pending) begin
            array[address_latch] <= data_latch;
            write_pending <= 1'b0;
        end
endmodule

module tb_sequencer #(parameter integer CYCLES = 20000, parameter integer SEED = 20260325);
    localparam real PERIOD = 20.0;

    reg CLK = 1'b0;
    reg RST_N = 1'b1;
    reg SLEEP = 1'b0;
    reg CE = 1'b0;
    reg WE = 1'b0;
    reg [3:0] A = 4'd0;
    reg [15:0] D = 16'h0000;
    wire CLKP, CLKW, CLKP_B, CLKW_B, READY, ISO, PWR_B;
    wire [15:0] Q;

    sequencer dut (
        .CLK(CLK), .RST_N(RST_N), .SLEEP(SLEEP), .CE(CE), .WE(WE),
        .CLKP(CLKP), .CLKW(CLKW), .READY(READY), .ISO(ISO), .PWR_B(PWR_B),
        .CLKP_B(CLKP_B), .CLKW_B(CLKW_B)
    );

    liven_bank_model #(.PERIOD(PERIOD)) bank (
        .CLKP(CLKP), .CLKW(CLKW), .ISO(ISO), .PWR_B(PWR_B),
        .WE(WE), .A(A), .D(D), .Q(Q)
    );

    integer seed = SEED;
    integer failures = 0;
    integer unknown_outputs = 0;
    reg [4:0] unknown_seen = 5'b00000;
    reg reset_seen = 1'b0;
    realtime iso_rise = 0.0;
    realtime clock_fall;

    // expected sequence, from the power-down table
    localparam [2:0] OFF = 3'd0, WAKE = 3'd1, ON = 3'd2, ENTRY1 = 3'd3, ENTRY2 = 3'd4;
    reg [2:0] phase = OFF;
    integer sync_edges = 0;
    reg expect_ready, expect_iso, expect_pwr_b;
    reg expect_clamped = 1'bx;
    reg expect_pass;
    reg expect_write;
    integer idle_edges = 0;

    integer edge_count = 0;
    integer wake_edge = -10;
    integer wake_count;
    reg     just_woke = 1'b0;
    integer wake_read_edge = -1;
    reg     read_is_wake = 1'b0;
    integer clkp_rises = 0;
    integer clkw_rises = 0;
    integer state_clk_rises = 0;
    reg     expect_stopped = 1'b0;

    reg [15:0] scoreboard [0:15];
    reg        read_pending = 1'b0;
    reg [15:0] read_expected;
    integer    read_edge;
    reg        reset_during_read = 1'b0;

    integer cycle, index, reset_cycles;
    integer wake_reads = 0, entries = 0, resets = 0, reads = 0, active_resets = 0;
    integer aborts_draining = 0, aborts_clamped = 0, aborts_waking = 0;
    reg reset_low_phase;

    always @(posedge CLKP) clkp_rises = clkp_rises + 1;
    always @(posedge CLKW) clkw_rises = clkw_rises + 1;
    always @(posedge dut.state_clk) state_clk_rises = state_clk_rises + 1;

    always #(PERIOD / 2) CLK = ~CLK;

    // header order, independent of the reference sequence
    always @(posedge ISO) iso_rise = $realtime;
    always @(posedge PWR_B)
        if (ISO !== 1'b1 || $realtime - iso_rise < PERIOD - 0.001)
            fail("PWR_B rose less than a cycle after ISO");

    task automatic fail(input [8*48-1:0] what);
        begin
            failures = failures + 1;
            if (failures <= 20)
                $display("FAIL t=%0t edge %0d: %0s", $time, edge_count, what);
        end
    endtask

    task automatic check_known;
        begin
            if (reset_seen) begin
                if ($isunknown(CLKP))  unknown_seen[0] = 1'b1;
                if ($isunknown(CLKW))  unknown_seen[4] = 1'b1;
                if ($isunknown(READY)) unknown_seen[1] = 1'b1;
                if ($isunknown(ISO))   unknown_seen[2] = 1'b1;
                // PWR_B has no asynchronous reset, so it is known only from the
                // second edge under the first reset, as the reference is.
                if ($isunknown(PWR_B) && !$isunknown(expect_pwr_b)) unknown_seen[3] = 1'b1;
            end
        end
    endtask

    task automatic check_outputs;
        begin
            check_known;
            if (CLKP_B !== ~CLKP || CLKW_B !== ~CLKW) fail("inverted latch clock");
            if (READY !== expect_ready) fail("READY");
            if (ISO !== expect_iso)     fail("ISO");
            if (PWR_B !== expect_pwr_b) fail("PWR_B");
            if (ISO === 1'b0 && PWR_B === 1'b1) fail("ISO low while PWR_B high");
            if (READY === 1'b1 && ISO === 1'b1) fail("READY high while ISO high");
        end
    endtask

    task automatic set_outputs(input ready, input iso, input pwr_b);
        begin
            expect_ready = ready;
            expect_iso = iso;
            expect_pwr_b = pwr_b;
        end
    endtask

    // ISO rises and READY falls at once, PWR_B only on the edges that follow
    task automatic enter_reset;
        begin
            phase = OFF;
            sync_edges = 0;
            set_outputs(1'b0, 1'b1, expect_pwr_b);
        end
    endtask

    // a state edge under reset: PWR_B follows the clamp flop of the last edge
    task automatic reset_edge;
        begin
            set_outputs(1'b0, 1'b1, expect_clamped);
            expect_clamped = 1'b1;
        end
    endtask

    // one rising edge of CLK, SLEEP as sampled there
    task automatic step(input sleep);
        begin
            if (!RST_N) begin
                sync_edges = 0;
                reset_edge;
            end else if (sync_edges < 2) begin
                sync_edges = sync_edges + 1;
                reset_edge;
                if (sync_edges == 2 && expect_pwr_b !== 1'b1) fail("reset released with the header on");
            end else begin
                case (phase)
                    OFF:
                        if (!sleep) begin
                            phase = WAKE;
                            wake_edge = edge_count;
                            set_outputs(1'b0, 1'b1, 1'b0);
                        end
                    WAKE:
                        if (sleep) begin
                            phase = OFF;
                            aborts_waking = aborts_waking + 1;
                            set_outputs(1'b0, 1'b1, 1'b1);
                        end else begin
                            phase = ON;
                            just_woke = 1'b1;
                            set_outputs(1'b1, 1'b0, 1'b0);
                        end
                    ON:
                        if (sleep) begin
                            phase = ENTRY1;
                            set_outputs(1'b0, 1'b0, 1'b0);
                        end
                    ENTRY1:
                        if (sleep) begin
                            phase = ENTRY2;
                            set_outputs(1'b0, 1'b1, 1'b0);
                        end else begin
                            phase = ON;
                            aborts_draining = aborts_draining + 1;
                            set_outputs(1'b1, 1'b0, 1'b0);
                        end
                    ENTRY2:
                        if (sleep) begin
                            phase = OFF;
                            entries = entries + 1;
                            set_outputs(1'b0, 1'b1, 1'b1);
                        end else begin
                            phase = ON;
                            aborts_clamped = aborts_clamped + 1;
                            set_outputs(1'b1, 1'b0, 1'b0);
                        end
                    default: fail("reference phase");
                endcase
                expect_clamped = expect_iso;
            end
        end
    endtask

    task automatic assert_reset;
        begin
            RST_N = 1'b0;
            reset_seen = 1'b1;
            resets = resets + 1;
            if (expect_iso === 1'b0) active_resets = active_resets + 1;
            if (read_pending) reset_during_read = 1'b1;
            just_woke = 1'b0;
            wake_read_edge = -1;
            read_is_wake = 1'b0;
            enter_reset;
            #1;
            check_outputs;
            if (!CLK && CLKP !== 1'b0) fail("CLKP high after reset");
            if (!CLK && CLKW !== 1'b0) fail("CLKW high after reset");
        end
    endtask

    // stimulus for the next edge, driven while CLK is low
    task automatic drive_inputs;
        begin
            if (($random(seed) & 7) == 0) SLEEP = ~SLEEP;
            CE = $random(seed);
            WE = $random(seed);
            A = $random(seed);
            D = $random(seed);

            // a read of the retained data on the first edge allowed after a wake
            if (just_woke) begin
                CE = 1'b1;
                WE = 1'b0;
                wake_read_edge = edge_count;
                just_woke = 1'b0;
            end
        end
    endtask

    initial begin
        for (index = 0; index < 16; index = index + 1)
            scoreboard[index] = 16'h0000;
        set_outputs(1'bx, 1'bx, 1'bx);

        // reset test, then release from the loop
        #3;
        assert_reset;
        reset_cycles = 2;

        // the edge before the loop, counted by the reference only
        @(posedge CLK);
        step(SLEEP);

        @(negedge CLK);
        clock_fall = $realtime;
        #1;
        for (cycle = 0; cycle < CYCLES; cycle = cycle + 1) begin
            // just before the edge: read data from the last edge
            // A reset asserted in the low phase has used up part of it, so
            // the wait is taken from the falling edge to not miss the edge.
            #(clock_fall + PERIOD / 2 - 1 - $realtime);
            if (read_pending && read_edge == edge_count && !reset_during_read) begin
                if (Q !== read_expected) fail("read data");
                reads = reads + 1;
                if (read_is_wake) begin
                    wake_count = edge_count - wake_edge;
                    wake_reads = wake_reads + 1;
                    if (wake_count != 3) fail("wake count");
                end
            end
            if (read_pending && read_edge == edge_count) begin
                read_pending = 1'b0;
                reset_during_read = 1'b0;
                read_is_wake = 1'b0;
            end

            // the edge
            @(posedge CLK);
            expect_pass = expect_ready && CE;
            expect_write = expect_pass && WE;
            if (expect_ready && !CE) idle_edges = idle_edges + 1;
            if (expect_pass) begin
                if (WE) begin
                    scoreboard[A] = D;
                end else begin
                    read_pending = 1'b1;
                    read_expected = scoreboard[A];
                    read_edge = edge_count + 1;
                end
            end
            if (edge_count == wake_read_edge) begin
                if (expect_pass && !WE) read_is_wake = 1'b1;
                else fail("no access two edges after wake");
            end
            expect_stopped = phase == OFF && SLEEP && RST_N && sync_edges >= 2;
            step(SLEEP);
            edge_count = edge_count + 1;

            #2;
            check_outputs;
            if (CLKP !== expect_pass) fail("CLKP level");
            if (clkp_rises != (expect_pass ? 1 : 0)) fail("CLKP edge count");
            clkp_rises = 0;
            if (CLKW !== expect_write) fail("CLKW level");
            if (clkw_rises != (expect_write ? 1 : 0)) fail("CLKW edge count");
            clkw_rises = 0;
            if (expect_stopped && state_clk_rises != 0) fail("state clock running in power-down");
            state_clk_rises = 0;

            // reset pulses, asserted in either phase of CLK
            // A CLKP pulse under way when reset is asserted runs to its end.
            #3;
            reset_low_phase = 1'b0;
            if (!RST_N) begin
                reset_cycles = reset_cycles - 1;
                if (reset_cycles <= 0) RST_N = 1'b1;
            end else if (($random(seed) % 400) == 0) begin
                reset_cycles = 1 + ($random(seed) & 3);
                if ($random(seed) & 1) reset_low_phase = 1'b1;
                else assert_reset;
            end

            @(negedge CLK);
            clock_fall = $realtime;
            #1;
            check_known;
            if (CLKP !== 1'b0) fail("CLKP high while CLK low");
            if (CLKW !== 1'b0) fail("CLKW high while CLK low");
            if (reset_low_phase) assert_reset;
            drive_inputs;
        end

        if (bank.clamped_edges != 0) fail("CLKP edge into a clamped periphery");

        // every case must have been reached
        $display("sequencer_sim entries = %0d, wakes read = %0d, reads = %0d, resets = %0d, in activity %0d",
                 entries, wake_reads, reads, resets, active_resets);
        $display("sequencer_sim aborts: draining %0d, clamped %0d, waking %0d", aborts_draining, aborts_clamped, aborts_waking);
        $display("sequencer_sim idle edges while ready: %0d", idle_edges);
        if (entries == 0 || wake_reads == 0 || reads == 0 || resets < 2 || active_resets == 0)
            fail("sequence not covered");
        if (aborts_draining == 0 || aborts_clamped == 0 || aborts_waking == 0) fail("abort not covered");
        if (idle_edges == 0) fail("idle edge not covered");
        unknown_outputs = unknown_seen[0] + unknown_seen[1] + unknown_seen[2] + unknown_seen[3] + unknown_seen[4];
        $display("sequencer_sim edges = %0d", edge_count);
        $display("sequencer_sim failures = %0d", failures);
        $display("sequencer_sim unknown_outputs = %0d", unknown_outputs);
        $display("sequencer_sim end");
        $finish;
    end
endmodule
