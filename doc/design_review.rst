Design review
=============

The faults below were found in the plan before design work, each as a failing case worked through by
hand against the requirements. Each row gives the fix that went into the first cut and the bench or run
that covers it. Severity is serious where a row of the specification fails, moderate
where a budget does. The second table holds the cases of a later reading of the plan and the
specification, each checked by the shortest simulation that shows it. The third table holds the cases of
a review of the first cut, its netlists, benches and clean-clone CI run. The fourth holds the cases of a
review of the drawn macro's active power and of its coverage, made on commit 05249ed. A case marked open
is listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - In power-down at ff_hot every bitline sits at VDD, and a write-driver pull-up PMOS gated from VDDP
       logic conducts from the bitline into VDDP once VDDP sags. The periphery is then powered around the
       header, 25 to 45 uA against 30 uA.
     - serious
     - The bitline-side pull-up PMOS of the write driver is gated by NAND(WDEN, ISO_B) on VDD, so it is off
       in power-down. No VDDP PMOS channel reaches a bitline or an input pin, and inputs enter on gates.
     - sleep bench at every corner from VDDP at 0 V with CLK running (sleep_current_ua, vddp_max_v)
   * - R2
     - While VGND is high, each write-0 cell conducts from VGND through its pull-down and access device into
       its bitline. A minimum MA and a 2.5 ns pulse cost 120 to 180 uW and lift the write-0 bitline.
     - serious
     - MA is 0.42/0.8, about 48 uA of contention per cell at tt. The VGND pulse is about 0.8 ns at tt. The
       write-driver pull-down holds a write-0 bitline low through a 2 um stack.
     - power bench at tt (power_uw), access bench (pattern_errors), march at every corner (bl0_peak_mv)
   * - R3
     - Minimum cell devices have a sigma of Vt near 55 mV, and mean minus 4 sigma of both margins falls
       below its limit.
     - serious
     - Every cell NMOS has at least 0.13 um2 of gate. The means sit far above the limits.
     - bitcell bench, 100 samples at tt, 1.62 V, -40 C (goals read_snm_4sigma_mv, write1_margin_4sigma_mv)
   * - R4
     - Reading an all-zero row draws about 1 mA along 64 um of VGND, which no netlist carried, and lifts
       the far cell's VGND onto its '0' node.
     - serious
     - WL and VGND are RC ladders of 16 sections in ``row_decoder.spice``. VGND is estimated as met1
       0.5 um wide, driven by a 40 um NMOS.
     - access bench at every corner (vgnd_rise_mv), row decoder block bench
   * - R5
     - PCH_B and WDEN switch together, so the precharge fights the write driver at both ends of every
       write.
     - serious
     - WDEN rises one chain stage after PCH_B and falls one stage before it, from the taps T1 and T6
       against T7.
     - march at every corner (wden_after_pch_ns, pch_after_wden_ns)
   * - R6
     - READY changes within the periphery's input delay of the edge that changes it, so a write on the
       SLEEP edge is dropped and an access can launch while the clamps open.
     - serious
     - CLKP comes through a sky130_fd_sc_hd__dlclkp_2 on VDD enabled by READY, so READY acts from the
       next edge.
     - wake bench, last write on the SLEEP edge and CE and WE held with inverse data (retention_errors)
   * - R7
     - A short bench wakes from a nearly full VDDP, and with ISO released at m + 2 the first read data is
       captured at m + 4, on the limit.
     - serious
     - The wake bench starts with VDDP at 0 V. The 400 um header refills VDDP within the cycle, ISO and
       READY are released at m + 1, and the data is captured at m + 3.
     - wake bench at every corner (wake_cycles)
   * - R8
     - With CLK running in power-down, clocked flops and the periphery clock buffer spend the sleep
       budget.
     - serious
     - A second clock gate stops the sequencer's state flops in power-down. Only the two flops of the reset
       synchroniser and the two gates' clock pins see CLK, and CLKP is gated off.
     - sleep bench with CLK at 50 MHz at every corner (sleep_current_ua)
   * - R9
     - RST_N falls during a write, the clamps close on live drivers, and WL can fall before VGND.
     - serious
     - RST_N is released through a two-flop synchroniser. ISO clears the timing block's busy latch and
       gates the row drivers, and the VGND clamp acts before the WL clamp, whose gate sees ISO through a
       slow VDD inverter.
     - wake bench, RST_N pulsed in the middle of a write of row 7 (reset_errors over the other 15 rows)
   * - R10
     - The tt pulse widths scaled to ss_hot end the self-timed cycle past its budget.
     - moderate
     - The chain is set from the ss_hot budget, with a 1.9 ns wordline pulse at tt.
     - march at ss_hot (cycle_end_ns)
   * - R11
     - The plan's CI time was 35 minutes before faults, and a circuit fault aimed at the checkerboard
       would rerun the march at five corners.
     - moderate
     - Planted circuit faults aim at short benches. CI prints the time of each bench run.
     - the CI log

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The inputs are captured on CLKP, which arrives after the sequencer's clock gate and the periphery
       clock buffer. Data launched by a user flop on CLK can change before the capture, so a write goes to
       the next cycle's row.
     - serious
     - Every input passes an input gate and three long-channel inverters ahead of the master latch, more
       than the CLKP insertion delay. The hold bench launches its inputs from a kit flop on CLK.
     - hold bench at every corner (delay_over_insertion_ns, capture_errors), both input edges on the latest
       latch clock
   * - S2
     - A static write-1 sweep with VGND held high lets Q rise almost to VDD, and passes cells that the short
       VGND pulse cannot flip.
     - serious
     - The write-1 margin is found by transient bisection with the macro's WL and VGND pulses, and the
       stored state is read after WL falls.
     - bitcell bench (write1_margin_mv)
   * - S3
     - Lost data after a sleep and failed worst-case writes were printed but gated nothing.
     - serious
     - The project's configuration adds rows with a maximum of 0 at every corner for
       wake.retention_errors, wake.reset_errors and access.pattern_errors. The far cell is written to '0'
       before its write of '1'.
     - rows retention, reset_isolation and worst_pattern

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - A write of '0' over a stored '1' fails at fs_cold, and at ff, 125 C, 1.62 V. BL falling ahead of
       WL drags X and QB to -0.4 V through MCUT and MPDB, MPU is over-driven and holds Q near 0.7 V, and
       the hvt MPUB cannot raise QB. The bitcell bench passed because its bitline sat at 0 V from the start.
     - serious
     - MPUB is a standard-Vt device and MPU is 0.42/0.6. The bitcell bench drives BL, WL and VGND with the
       macro's order and judges the cell with BL back high. The march starts from the inverse checkerboard,
       so every write flips its cell. The busy latch's set pulse is three long stages.
     - bitcell bench at every corner (row write0_cell); march at every corner from the inverse checkerboard (rows function_tt, checkerboard); wake bench (rows retention, reset_isolation); planted fault tests/faults/bitcell_short_pullup.patch
   * - F2
     - The write windows come from a chain of NMOS-limited stages, while VGND's edges and the write-0 QB
       rise are PMOS-limited at fs and ss.
     - serious
     - The stage ahead of the sense-enable and WL fall (T4) now ends in a long PMOS, so the window between
       VGND falling and WL falling also stretches where PMOS is slow.
     - march at every corner on the far cell (rows write0_window and write1_window, at least 50 ps)
   * - F3
     - The VGND pre-driver drives the output stage at a fanout near 9, with slow edges at slow-PMOS corners.
     - moderate
     - NOR2 4.0/1.26 um and pre-driver 12/5 um, a fanout near 4; the pull-up is 30 um.
     - row decoder bench at every corner (rows row_write_vgnd_drop, row_iso_order)
   * - F4
     - Reset raised PWR_B together with ISO, so the header switched while the clamps closed.
     - moderate
     - Reset raises ISO through a gate at once, sets the clamp flop on the next edge and PWR_B an edge
       later.
     - sequencer testbench (rows sequencer_bench, sequencer_reset); wake bench, reset in a write (rows reset_isolation, reset_order)
   * - F5
     - Benches passed where the circuit could fail: the bitcell's write 0, the march's first pass, a sampled
       write-0 bitline, order rows at 0 ps, totals without the failing read, a sleep figure taken while VDDP
       was still rising, a row decoder bench loaded with another cell and run by no row, a hold bench on
       one edge with VDDP tied to VDD, and ideal supplies at the pins.
     - serious
     - Each bench is reworked as in the case: edge-ordered bitcell write, the march from the inverse,
       worst write-0 bitline over the VGND window and every written-0 column, order rows with 50 ps at the
       far column with PCH_B, WDEN, SAE, SAE_B, ISO and ISO_B as ladders across the columns and WLEN and
       VGEN along the drivers, the first failing read printed, the sleep bench settled, the row decoder
       loaded with the bitcell and judged by four rows, the hold bench on both edges at the far end of the
       latch clock with VDDP from the header, and VDD fed through 2 ohm and 100 pF of the kit's MIM
       capacitor.
     - the rows named in each bench, at every corner
   * - F6
     - Active power is 311.6 uW against 300 uW.
     - serious
     - The power bench prints each block's share. Attempts 2 and 3 ended a read's wordline with the sense latch and narrowed MCUT to 0.45 um; the row stays open with its best figure.
     - power bench at tt (row active_power, open in signoff/pending)
   * - F7
     - CI cannot end within 120 minutes on two cores.
     - serious
     - The benches launch their inputs from sources with a flop's edge and load Q with a flop's pin capacitance, every whole-macro bench starts its first access at edge 4 (6 before), and the sleep bench crosses its settling in long steps. The wake bench judges retention and reset on every cell's own nodes and is 22 edges (76, then 60, before); the power and sleep windows are shorter, the bitcell's mismatch samples skip the corner-only transients, and the column read and row decoder runs are shorter or coarser where their figures stay. Loosening the tolerance, device bypass, a smaller input latch and an awake start were tried and refused or taken back (doc/design_notes.rst). The clean-clone CI run of 021e5d9 took 149.66 CPU-minutes and that of 2d4b09c, with the same decks and figures, 157.65, so the item stays open.
     - the CPU table that .ci/run prints (open in signoff/pending as ci_cpu_time)
   * - F8
     - The Yosys script named the kit's path.
     - moderate
     - The Makefile writes the script with the Liberty under PDK_ROOT and fails where it is missing.
     - ``make rtl`` with PDK_ROOT set
   * - F9
     - No bench drew mismatch outside the bitcell, although the single-ended read rests on a sense trip and
       a weak cell.
     - serious
     - A column read bench, one column with its row driver and the timing block, reads a far '0' under 15
       '1' cells. It found the sense trip too low, and the sense stage now has a short input NMOS over an
       always-on 0.42/4 limiter and a latch skewed for the '0' read.
     - column read bench on the extracted column, 50 fixed-seed samples at ss_hot and fs_cold (rows column_read_margin, column_read_errors in signoff/column.toml)

Review of the drawn macro
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - A read's WL and SAE end after T3, which is stretched for the write-1 window at fs_cold, so every
       read-0 bitline swings rail to rail and the precharge draws 65 uW of 362.9 uW at tt.
     - serious
     - Open. A read tap of its own (attempt 6) read zeros as ones right after a write at fs_cold and
       sf_cold, because the solver stepped 0.17 to 0.35 ns across T2's edge and the tap's delay followed.
       A replica bitline in the timing block (attempt 7) passed the march at every corner with the
       column read margin held over 50 samples, but left the read-0 bitline at 125 mV when WL fell at tt,
       and its starved chain's timing moved by about 0.4 ns with the step, so neither went in
       (``doc/design_notes.rst``, Timing).
     - power bench at tt (row active_power, figure read0_bl_at_wl_fall_mv in the blocks that did not go
       in); column read rows with their samples
   * - P2
     - The VGND pulse is as long as fs_cold needs at every corner, so the write-0 cells' contention runs
       1.6 ns longer than needed at tt.
     - serious
     - Open for the timing block, as in P1: a PMOS-limited T3 of 6.3 um gave a far VGND-high time of
       0.96 ns at ff_hot, 1.43 ns at tt and 2.1 to 2.6 ns at the slow corners at the benches' step, and
       1.87 ns at tt with a 20 ps step ceiling, and a replica write-1 cell was tried and taken out. A later
       WL in a write, from the row driver, saved 11 uW but cost 1 ns of read access at ss_hot and left a
       cell written 0 over a stored 0 held by MCUT alone while WL was low, so it did not go in. The bitcell bench now takes its
       write pulse from the macro's own timing block and row driver at each corner, and a project row
       holds every one of 50 samples at fs_cold to a write-1 margin of 100 mV.
     - bitcell bench (row write1_cell_fs_cold, 50 samples at fs_cold; rows write1_margin_mean and
       write1_margin_sigma); march at every corner (rows write0_window, write1_window)
   * - P3
     - The delay chain's long-NMOS stages make slow edges, and each next stage conducts through them:
       48.9 uW at tt.
     - serious
     - Open, as in P1. Current-starved stages with the limiter between the switch and the output brought
       the chain to about 21 uW in a block bench at tt; a limiter at the rail does not delay. At the
       benches' step a write in the power bench ran its access twice with that chain, and with a 20 ps
       step ceiling its VGND end came 0.43 ns later at tt, so the chain's timing is not resolved.
     - power bench at tt; march order rows at every corner
   * - P4
     - All 22 input latches clock on every edge, the 16 data latches on reads too.
     - moderate
     - CE and WE pass a kit delay cell each into the sequencer, whose clock gate for CLKP is enabled by
       READY and CE and a second gate, CLKW for the 16 data latches, by READY, CE and WE. Each gated clock
       runs along its latches with its inverse, so no latch has clock inverters of its own, and the hold
       delay is two PMOS-limited stages. The CE latch is gone. Over both steps the input latches went from
       62.8 to 22.2 uW and the sequencer from 8.1 to 17.2 uW at tt.
     - power bench at tt (row active_power); hold bench at every corner (rows input_hold,
       input_capture, now over the clock gates and CLKW); sequencer testbench and flow
   * - P5
     - The sense inverter conducts while a bitline passes mid-rail, and would keep conducting on a bitline
       left partway down by a shorter read.
     - moderate
     - A 0.42 um PMOS header on SAE_B between the sense PMOS and SO, so the first stage draws nothing
       between reads and SO can only fall then; the drawn column keeps its pitch, DRC and LVS.
     - column configuration (drc, lvs, rows column_read_margin and column_read_errors with their
       samples); access bench at every corner
   * - G1
     - No bench had an access followed by an edge with CE = 0, while the busy latch's set relied on CE_L
       settling before START_D3 rose.
     - serious
     - CE gates CLKP in the sequencer, so no idle edge reaches the periphery and the race is gone; the
       timing block's CE_L is tied to VDDP. The access bench has an idle edge with WE = 1, another address
       and the inverse data between the writes and the reads that check them.
     - access bench at every corner (row idle_edge)
   * - G2
     - The march, the only bench that judges the write windows, never ran at a crossing.
     - serious
     - The march is a bench of ``crossings/crossings.toml`` at ss_cold and ff_hot_low_supply, with its
       rows; the runs are recorded in ``doc/crossings.rst``. Every row was met on the tree of a6c1106; on
       the tree of bf35b8d the march read 2 bits wrong at ff_hot_low_supply, a miss not traced yet and
       listed in ``signoff/pending``.
     - ``signoff sim crossings/crossings.toml march --corner ss_cold,ff_hot_low_supply``
   * - G3
     - The order separations move by up to 0.25 ns with the truncation tolerance, more than the narrowest
       of them.
     - serious
     - Open. The spread between trtol=3 and the default was measured again on the march at tt
       (``doc/design_notes.rst``); the narrowest separation at fs_cold is still below it. The write-1
       window at fs_cold is 0.21 ns at trtol=1 against 1.24 ns at the default, so it is listed too.
     - march at tt at two settings; order rows at every corner (open in signoff/pending as
       order_resolution)
   * - G4
     - The pending list gave a best power figure from a design that failed a row, and an old bitline
       capacitance.
     - moderate
     - Every reason in ``signoff/pending`` is written from the last run.
     - ``signoff/pending``, printed by ``.ci/run``
   * - G6
     - ``signoff run -j 6`` on two cores started six runs at once and four marches ran past their limit.
     - serious
     - The Makefile starts as many runs as there are cores, and no more than the memory holds at 3.5 GB a
       run.
     - ``.ci/run`` on two cores (``taskset -c 0,1``), its wall time in ``doc/design_notes.rst``

