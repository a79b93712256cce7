Design notes
============

Each entry is a failure met while the first cut was built, with its cause and the fix that went in.

Bitcell
-------

Write 0 failed at ss_hot and fs_cold with a minimum pull-up
   MA could not pull Q below the trip of MPUB against a 0.42/0.15 MPU, so Q stayed near 0.88 V and QB
   never rose. MPU was lengthened to 0.35 um.

Write 1 failed at fs_cold with a minimum MPUB, even with a 2.4 ns VGND pulse
   VGND lifts Q only to about 0.8 V, which sat at the trip of the QB inverter, so QB fell too slowly before
   VGND fell. MPUB was lengthened to 0.35 um, after which the shortest working pulse at fs_cold was 0.34 ns.

Write-0 contention at tt was 65 uA a cell with MA at 0.42/0.5
   The access device sets the current from a raised VGND into a grounded bitline. MA was lengthened to
   0.8 um, which gives 48 uA and still about 25 times the read current a bitline needs.

Write 0 over a stored 1 failed at fs_cold, at ss_hot and at ff, 125 C, 1.62 V
   When the bitline falls ahead of WL, MCUT's gate-drain capacitance pulls the floating X node below
   ground, and through MPDB so does QB; the falling Q then drags both to about -0.4 V. MPU is over-driven
   and holds Q near 0.6 to 0.8 V, where the hvt MPUB barely conducts at -40 C and 1.62 V, so QB never
   rises and the cell keeps its '1'. The bitcell bench missed it because its write-0 bitline sat at 0 V
   from the start. MPUB is now a standard-Vt device, so QB recovers within the window, and MPU is
   lengthened from 0.35 to 0.6 um, so MA wins at ss_hot. The bench now drives BL, WL and VGND in the
   macro's order and judges the cell after BL is back at VDD. QB reaches 90% of VDD 1.09 ns (sf_cold)
   to 1.87 ns (ff_hot) before WL falls in that bench, against a failed write before.

MCUT's gate was a third of the bitline
   Half of the drawn bitline's 86 fF was the 16 MCUT gates at 0.84/0.3 um. MCUT is now 0.45/0.3 um,
   0.135 um2. The bitcell bench gives the same write-0 and read figures, and a write-1 margin of 687 mV at
   fs_cold against 744 mV. In the layout, MCUT moved 0.10 um to meet the gate strap to BL, and MPDB and
   MPUB moved up 0.04 um so that the X diffusion can widen 0.075 um clear of MCUT's gate and 0.25 um clear
   of MPDB's; X has no contact.

Write-1 margin search lost its bracket
   ngspice drops vectors made by ``let`` at the next analysis, so the bisection forgot its bounds between
   transients. The search state is kept in the ``const`` plot.

Row decoder
-----------

A 40 um VGND pull-up reached only 1.62 V at tt in a write
   Sixteen write-0 cells draw their contention current through the driver, and a PMOS has about
   3 kohm um of linear resistance. The pull-up was widened to 100 um with a 10/4 pre-driver.

WL fell 98 ps before VGND when ISO rose in a write
   The VGND pre-driver on 230 fF was slower than the path from ISO_B to the WL gate. The VGND NOR2 and
   pre-driver were made stronger, and the inverter that feeds ISO to the WL gate was made slow with a
   0.42/1.0 hvt PMOS (WL now falls 0.29 ns after VGND at ff_hot).

VGND rose to 51 mV at ff_hot during wake with ISO high
   As VDDP ramps, the driver's gate lags VDDP by about a threshold, so the wide PMOS is partly on. The VGND
   clamp was widened from 0.84 um to 6 um (39 mV at ff_hot).

The write VGND settled late behind a 6/3 pre-driver
   At a fanout near 9 into the 80 um output stage, the driver's gate was still falling when the 1.1 ns
   VGEN pulse ended, and the far VGND reached only VDDP less 44 mV at tt with a 40 um pull-up. The
   pre-driver is now 12/5 um behind a 4.0/1.26 NOR2, a fanout near 4, and the pull-up is 30 um: 46 mV at tt
   and 109 mV at sf_cold in the row decoder bench with all 16 cells of the row written 0.

The row decoder bench loaded the rows with another cell
   It loaded WL with access gates at L = 0.5 um where the cell's is 0.8, and VGND with fixed 60 uA sinks,
   and no row used it. It now carries 16 bitcell instances on each row that it exercises, with the drawn
   row wire's capacitance, and four rows judge it at every corner.

A supply node was left unconnected in a long instance line
   ngspice 45 replaced a node named VDD past about the 100th node of an instance line with the parameter
   vdd, which the signoff header defines, and the node then connected to nothing inside the level. The
   supplies are now the first ports of ``row_decoder`` and ``column``.

The row decoder bench read the write VGND at its peak
   The bench took the highest far VGND over the write pulse, which comes before all 16 written-0 cells
   contend. On the same design the level at the end of a 2 ns pulse was 83.9 mV below VDDP at tt against
   47.2 mV at the peak. The bench now reads the far VGND as its 1.1 ns VGEN pulse starts to fall.

The VGND pull-down was wider than the read needs
   The 40 um pull-down kept the far VGND of an all-zero read within 27 mV at ff_hot against a 50 mV limit,
   and its 12/5 pre-driver charged its gate on every access. It is now 28 um behind a 10/4 pre-driver, a
   fanout near 4: 35.5 mV at ff_hot in the row decoder bench, and 342.0 uW against 344.0 uW in the power
   bench at tt (``signoff sim`` on the tree of b402b96, extracted column).

A later WL in a write saved 11 uW and cost a nanosecond of read
   With the WL select's series pull-up at 0.42/0.6 instead of 1.68/0.15, WL rose 0.36 to 0.97 ns after
   VGND in a write, the write-0 cells' contention started later, and the row decoder's share at tt fell
   from 75.7 to 64.3 uW (331.8 uW in all). But WL rose as late in a read, so read access at ss_hot went
   from 5.89 to 6.91 ns and the column read margin over 50 samples from 2.60 to 1.81 ns at fs_cold and
   from 3.05 to 2.20 ns at ss_hot. While WL is still low, a cell written 0 over a stored 0 has Q lifted to
   1.38 to 1.71 V and QB down to 1.29 to 1.53 V, held only by MCUT being off under the low bitline; the
   march never writes 0 over 0 and no mismatch run covers that state. It did not go in. Starting VGND
   later instead failed at fs_cold, where the cell written 1 flips mostly before its neighbours contend:
   0.16 ns later took the write-1 window of the bitcell bench's pulse deck from 0.89 to 0.45 ns, and
   0.60 ns later to -0.03 ns.

Sequencer
---------

Reset switched the header off together with the clamps
   ISO and PWR_B were both set by the asynchronous reset, so the header could start to switch while the
   clamps were still closing. Reset now raises ISO through a gate at once and sets the clamp flop on the
   next edge, and PWR_B follows that flop an edge later, as in sleep entry.

The testbench skipped a clock cycle when reset came in the low phase
   The check inside the reset task moved the loop's fixed wait onto the clock edge, and the next
   ``@(posedge CLK)`` then waited a whole cycle. The wait is now counted from the last falling edge.

READY rose before the clamps let go
   The sequencer qualifies READY with the ISO that it drives, and its comment said that READY therefore
   rose only after ISO had fallen on the transistors. The wake bench now measures both at the wake from
   collapsed VDDP: at tt READY rises 0.75 ns before the clamps' ISO, which the power switch buffers onto
   every clamp gate, falls (``signoff sim`` of the wake bench). Nothing acts on that: READY opens the
   periphery clock gate only for the next edge, most of a cycle after the clamps let go. The comment now says
   so, READY's lead is printed as a stretch figure, and the order that matters, the first periphery clock
   edge after the clamps' ISO has fallen, is the row wake_clock_order at every corner.

The header was on for the first 30 ns of every whole-macro run
   Without an asynchronous reset the PWR_B flop comes up from ``uic`` with its output low, whatever the
   ``.ic`` on its output net, so VDDP was charged before the collapsed-VDDP start could matter. The state
   flops have fixed instance names, and the benches set the slave latch of the PWR_B and ISO flops.

READY rose 32 ps before ISO fell at wake
   Both came from flops on the same edge. READY is now the state flop AND NOT ISO, so it rises 0.27 ns
   after ISO falls at tt.

abc mapped the READY gate onto an isolation buffer
   Yosys chose sky130_fd_sc_hd__lpflow_isobufsrc_1. The lpflow and probe cells are excluded from
   dfflibmap and abc.

read_slang reordered the ports
   The netlist came out with CLK, SLEEP, RST_N. The RTL is read with ``read_verilog -sv``, which keeps the
   declared order.

Column
------

The sense trip sat low at fs_cold
   The column read bench found the far '0' of row 15 settling only 0.04 ns before SAE closed at fs_cold
   without mismatch, and 31 of 50 mismatch samples under the 50 ps margin. The 0.42/1.0 NMOS of the sense
   inverter held its trip at 0.85 V of 1.62 V, and a longer one added gate to the bitline. The input NMOS is
   now 0.42/0.15 in series with an always-on 0.42/4 limiter, which raises the trip by 50 to 85 mV and
   takes about 3 fF off the bitline, and the latch behind it is skewed for the slow '0' read.

The keeper slowed every read at tt
   A 0.42/1.0 keeper gated by the sense output supplied about a third of the read current, so the bitline
   crossed the sense trip late. Lengthening it to 4 um then put 14 fF of gate on the sense output, and
   the output rose after SAE had closed (47 of 80 bits wrong in the access bench). The keeper is now a
   minimum PMOS on the sense output in series with an always-on 0.42/4 PMOS.

The sense inverter tripped near 0.65 V instead of high
   A 1.0 um PMOS against a 0.42/0.5 NMOS, loaded by the keeper gate, crossed half supply only when the
   bitline had fallen well below the PMOS threshold. The NMOS was lengthened to 1.0 um and the PMOS widened
   to 1.5 um, and the SAE window was made one stage longer.

A write-0 bitline reached 0.1 V only as WL rose
   The march measured 0 ns between the two edges at tt. The write-driver pull-down stack was widened from
   2 to 3 um and the stage before the WL tap was lengthened from 2 to 3 um.

A header on the VDDP side of the sense PMOS slowed the read
   The sense stage is gated by a PMOS header on SAE_B, so that a bitline left partway down draws nothing
   once SAE has closed. A 0.42 um header between VDDP and MPSENSE took t_access at ss_hot from 5.89 to
   6.30 ns, since MPSENSE has almost no overdrive at the trip and the header's drop comes straight off
   it. A 1.5 um header there gave 5.90 ns but 2.9 uW more than the header that went in, a 0.42 um device
   between MPSENSE and SO (5.95 ns, access bench at ss_hot on the extracted column).

The header on the SO side delays SO's rise at fs_cold
   SO can rise only once the node between the two PMOS devices clears the header's threshold, which the
   body effect raises because the n-well is on VDD. In the column read bench at fs_cold the worst of 50
   samples lost 0.16 ns (2.761 to 2.597 ns). Wider headers of 0.84 and 1.5 um gave 2.626 and 2.632 ns, so
   the narrow one stays.

SAE_B carries 16 more gates
   Each column's header adds about 2.5 fF to SAE_B with its wire, which delayed the latch's pass gate
   and a read of '1' by 0.12 ns at tt and added 2.9 uW to the timing block. The SAE_B driver stays at
   2/1 um, and the benches that hold the timing block carry the headers' load on SAE_B.

Input latches and clock gates
-----------------------------

The shared hold stage is sized by CLKW
   The data latches are clocked by CLKW, which reaches its 16 latches 0.1 to 0.2 ns later than CLKP
   reaches WE and the address, so the one input latch cell takes the longer hold delay.

WE reached its clock gate 5 ps after the gate's latch closed at ff_hot
   With CE and WE straight into the sequencer's clock gates, WE launched by a flop on CLK had only 5 ps
   of hold margin at ff_hot and 13 ps at tt. Each now passes a kit delay cell (dlygate4sd1_1) first.

The flow removed the delay cells
   ``remove_buffers`` at placement deleted both delay cells, and the routed netlist lost its hold margin.
   A hook before the floorplan marks them dont_touch.

The testbench's clock gate model never sampled a constant enable
   A behavioural latch written with an edge list never ran for an enable that did not change, so CLKP was
   unknown at the first edge. The model uses ``always_latch``.

The power bench counted the timing block twice
   With CE_L tied to VDDP, the timing block had two pins on VDDP and both probes took the same vector name,
   so the breakdown read 182 uW for it. Each supply is now probed once, at a block's last pin carrying it.

The latches' own clock inverters and hold stages drew more than half of their power
   A copy of the power deck with a 0 V source in each group's supply (tt, extracted column, tree of
   b402b96) gave the 21 latches' local clock inverters 16.0 uW, their hold stages 12.0 uW and master,
   slave and outputs 20.1 uW, and the sequencer's two periphery clock gates 8.5 uW. The NMOS limiter of
   the hold stage charged its channel on every input edge. The sequencer now drives each gated clock
   along its latches as a pair of lines (a dlclkp_1, then a clkinv_1 and a clkinv_2 for CLKP or CLKW and a
   clkinv_2 for CLKP_B or CLKW_B), so no latch has clock inverters of its own; the hold delay is two
   stages each passing one edge through an always-on 0.42/1.7 PMOS; the master and slave devices are
   0.42 um; the state clock gate also closes in steady activity, and the reset synchroniser runs on the
   state clock. The latches went from 46.4 to 22.2 uW and the sequencer from 15.4 to 17.2 uW.

Hold stages with short limiters gave no hold margin
   With both PMOS limiters at 0.5 um, input_hold was -0.13 ns at ff_hot and sf_cold, because most of the
   earlier stage's delay had come from its NMOS channel's own capacitance. 2 um gave 0.16 ns and 1.7 um
   gives 0.096 ns at ff_hot, now the worst case (the far data latch). hvt limiters of 1.4 um lost their
   delay when hot (0.015 ns at ff_hot) and were refused.

The first clock pair lagged its inverse line
   CLKW straight from the clock gate, with one inverter for CLKW_B, let CKB lag CK by 185 ps at ff_hot and
   275 ps at sf_cold, and input_hold went to -0.10 ns at ff_hot. The true line is now an inverter pair and
   the inverse one inverter from the gate, so CKB leads by 25 to 116 ps. clkinv_1 line drivers saved
   1.2 uW but let CK fall 133 ps before CKB rose at sf_cold, and were refused.

Clock-tree repair stopped on the write enable
   Once the enable logic changed, synthesis mapped the write enable to an and3_1, and the flow's hold
   repair stopped with RSZ-3009, since it could not buffer WE, whose only load is a delay cell marked
   dont_touch. The write enable is an explicit and2_0.

A smaller complement inverter moved power into the row decoder
   A 0.42/0.42 complement inverter saved 0.23 uW in the latches but raised the row decoder and switch
   share by 2.5 uW through slower address edges into the predecoders. Refused.

Power
-----

Active power was 321.6 uW at tt against 300 uW
   The VGND driver had been sized for 150 uA of contention a cell, three times what the bitcell draws, so
   its 100 um pull-up and 10/4 pre-driver charged about 110 fF more than needed on every write. The pull-up
   is now 40 um with a 6/3 pre-driver, which keeps the write VGND within 97 mV of VDDP at ss_hot in the row
   decoder bench against 60 uA a cell, and the power bench reads 311.6 uW. The row stays open in
   ``signoff/pending`` as the first of its attempts.

Active power read 356 uW at tt once the column was drawn
   The power bench now carries the macro's top level in place and prints each block's share from its
   supply pins (power bench at tt, extracted column): columns 131.7 uW, timing block 96.2 uW (the latch
   clock buffer among it), input latches 63.6 uW, row decoder and power switch together 56.7 uW,
   sequencer 8.1 uW, 356.3 uW in all. The drawn bitline carries about 86 fF, of which the 16 MCUT gates
   are about 35 fF and the met2 run 18.5 fF. Attempt 2 ended a read's wordline with the sense latch (T4)
   instead of T5, so that read-0 bitlines stop discharging once the value is latched: 356.2 uW, the
   columns 1.5 uW lower. Attempt 3 narrows MCUT from 0.84 to 0.45 um (0.135 um2, above the mismatch
   floor of 0.13 um2), taking about 17 fF of gate off every bitline: 355.7 uW with T3's PMOS stage at 1.5 um (power bench at
   tt, extracted column), the columns 13 uW lower and the row decoder and switch 12 uW higher, since the
   longer VGND pulse of the write repair below draws more contention current. The read window now spans
   that stretch too, so a read-0 bitline discharges fully; giving reads their own shorter tap is the next
   candidate.

Active power read 362.9 uW at tt with the periphery clocked on every edge
   In the power bench at tt (extracted column, clean-clone CI run of 021e5d9) the precharge drew about
   65 uW, the timing block's chain and gates 49 uW, the selected row's VGND stage 49 uW, the sense stages
   30 uW, the input latches' local clocks 27 uW and the enable drivers 42 uW. Three changes were built,
   each measured with ``signoff sim`` of the power bench at tt on the extracted column. The table gives
   the bench's block shares in uW.

   =========================  =========  ===========  ============  ==============  ==========
   block                      before     clock gates  sense header  timing block    all three
   =========================  =========  ===========  ============  ==============  ==========
   timing block               98.95      91.13        101.82        90.95           85.91
   input latches              62.80      46.39        62.82         63.33           46.59
   columns                    116.62     116.21       112.22        114.78          108.12
   row decoder and switch     76.44      74.34        75.57         66.66           66.45
   sequencer                  8.06       15.37        8.06          8.07            15.41
   total                      362.85     343.45       360.48        343.79          322.48
   =========================  =========  ===========  ============  ==============  ==========

   Attempt 4 gates CLKP by CE and a second clock, CLKW, by CE and WE in the sequencer, so the data
   latches clock on writes only and nothing in the periphery clocks on an idle edge. Attempt 5 puts a
   header on SAE_B in the sense stage, which saves little while reads still discharge their bitlines
   fully (column VDDP 29.6 to 23.8 uW, but SAE_B's driver 2.9 uW more). Attempt 6 rebuilt the timing
   block (below, Timing). Together they read 322.5 uW, but the new timing block failed the march at
   sf_cold and fs_cold, so only attempts 4 and 5 went in. The row stays open with the figure of the
   design that went in.

Active power read 318.5 uW at tt with the clock pairs and the narrower VGND pull-down
   Three more changes were built from the tree of b402b96 (344.0 uW), each measured with ``signoff sim``
   of the power bench at tt on the extracted column; the last column is the clean-clone CI run of the
   design that went in. The table gives the bench's block shares in uW.

   =========================  =========  ============  ===========  ==============  ===========  =======
   block                      before     clock pairs   pull-down    replica read    7 and 8      CI run
                                         (8)           (9)          end (7)         and 9
   =========================  =========  ============  ===========  ==============  ===========  =======
   timing block               94.22      93.97         94.27        86.63           103.81       94.21
   input latches              46.39      22.20         46.41        46.48           22.31        22.21
   columns                    112.38     112.67        112.02       107.19          126.05       112.18
   row decoder and switch     75.65      76.58         73.91        66.06           68.29        72.72
   sequencer                  15.37      17.21         15.37        15.43           17.21        17.21
   total                      344.01     322.63        341.97       321.78          337.68       318.53
   =========================  =========  ============  ===========  ==============  ===========  =======

   Attempt 7 is the replica read end (Timing), attempt 8 the clock pairs and hold stages of the input
   latches, attempt 9 the row driver's VGND pull-down (Row decoder). Together, 7 and 8 and 9 read higher
   than 8 alone because every write ran its access twice in that run (Timing), so only 8 and 9 went in.
   The later WL of the row driver (Row decoder) read 331.8 uW alone and did not go in. The row stays open
   with the figure of the design that went in.

Write driver
------------

Two devices shared a name
   The data inverter and the pull-down stack both produced MNDATA, and ngspice stopped with "device
   already exists". The schematic writer now refuses a repeated device name.

Timing
------

A write of '1' finished after VGND fell at fs_cold in the macro
   The march at fs_cold gave 8 bit errors, row 2 read back as 0x0000 after its first write of 0xaaaa, and
   the far cell of row 0 dropped QB 1.07 ns after its VGND fell. The VGND pulse is about 0.9 ns between
   half-supply crossings at tt and at fs_cold, because the chain's NMOS-limited stages speed up at fs
   while VGND rises through a PMOS driver that slows there, and the standard-Vt MPUB now fights the QB
   pull-down harder. T3 now ends in a 0.84/1.5 PMOS inverter (its NMOS stage shortened from 4 to 3 um),
   so the VGND pulse stretches where PMOS is slow. At 1.5 um the march at fs_cold had no bit error but the
   far cell's QB still fell 0.17 ns after its VGND; at 2.0 um it falls 1.22 ns before, and the cycle ends
   11.0 ns after the edge at ss_hot against the row's 12 ns (march at fs_cold and ss_hot, extracted
   column).

Precharge started within 80 ps of WDEN falling
   The far column's PCH_B fell 77 ps after its WDEN at tt and 72 ps at fs_cold, close to the 50 ps the
   order rows ask for, with ff_hot faster still. T7 is lengthened from 1.0 to 1.5 um.

The far '0' was still unresolved when SAE closed on the drawn column
   The extracted bitline carries about 86 fF, 18.5 fF of it the met2 run down the column, against about
   50 fF estimated, so a '0' read lowered the bitline only to 0.72 V by the time SAE closed at tt and the
   column read bench failed at tt and fs_cold without mismatch. The sense window had come out 0.6 ns
   shorter than planned. The stage ahead of T4 now ends in a 0.84/1.0 PMOS inverter, which adds about
   0.47 ns at tt and more where PMOS is slow, and the column read margin is 0.41 ns at tt, 0.42 ns at
   fs_cold and 0.59 ns at ss_hot on the extracted column (single runs of the column read bench). A first
   try with a 3 um PMOS added 1.8 ns at tt, more than the read needs.

The busy latch let go at the end of the start pulse in one access out of four
   With ``reltol=2e-3`` the simulator took steps long enough to miss the latch's regeneration when the
   start pulse ended, and the access was cut to 0.4 ns. At the default ``reltol`` every access holds for
   its full 3.3 ns. The benches keep the default tolerance.

A timing block of current-starved stages did not go in
   Each long delay was rebuilt as a minimum inverter with a long, always-on device in its pull-up or
   pull-down, followed by a minimum inverter, a read tap of its own (TR, an NMOS-limited stage then a
   PMOS-limited one) ended a read's WL and SAE, and a PMOS-limited T3 ended VGND. At tt it read
   343.8 uW alone and 322.5 uW with the clock gates and the sense header. With both, the far VGND was
   high for 0.96 ns at ff_hot, 1.43 ns at tt and 2.12 to 2.63 ns at fs_cold and ss_hot, and every order
   separation was at least 0.33 ns at tt, ss_hot, ff_hot and fs_cold. Its march read row 9
   as 0xffff right after the write of row 8 at fs_cold (24 bit errors) and, with a shorter read tap,
   row 10 after row 9 at sf_cold (16), while the column read bench, which has no write before its read,
   passed there. The block kept its earlier design. The failures met on the way follow.

An always-on limiter at the rail did not delay
   The first current-starved stages had their long, always-on device between the switch and the rail.
   Its channel then sits at the switch node, and the output moves by charge sharing with it in about
   0.1 ns whatever its length. With the limiter between the switch and the output, the delay grows with
   its length. A PMOS limiter costs about 22 fJ for each nanosecond of delay and an NMOS limiter 42 to
   55 fJ, because the NMOS channel forms on every cycle. The same was met in the input latch's hold
   stage, whose delay stayed at 0.10 to 0.14 ns at tt for NMOS limiters from 4 to 16 um long.

A read tap of PMOS-limited stages alone read zeros as ones at ff_hot
   The tap's delay shrank to 0.68 of its tt value at ff_hot, while the read itself shrank only to 0.77,
   so SAE closed before the far '0' had tripped (192 bit errors in the march at ff_hot, column read margin
   0.133 ns without mismatch). The tap now starts with an NMOS-limited stage followed by a
   PMOS-limited one.

A VGND end of one PMOS-limited stage was short at fs_cold
   The written cell's QB takes about 2.1 ns after VGND rises to reach 10% of VDD at fs_cold, against
   0.43 ns at tt, while a PMOS-limited stage stretches only 1.48 times between the two. The write-1
   window was -0.42 ns in the march at fs_cold. T3's limiter is now 6.3 um long.

A replica write-1 cell tracked in small benches and not in the macro
   A copy of the bitcell in the timing block, written '1' by the VGND pulse that it ends, reached QB at
   10% within 15% of an array cell at every corner in a block bench (2.41 ns against 2.05 ns at
   fs_cold). In the whole macro at fs_cold the simulator stepped 0.22 ns across its flip, its small
   nodes overshot the supply (VGND_R at 1.678 V and QB_R at 1.83 V on 1.62 V) and it flipped in 0.2 ns,
   so VGND fell early and the march gave 8 bit errors. The replica was taken out.

A read's precharge came 0.114 ns after its WL fell at ff_hot
   Once a read ended from its own tap, the precharge, still started from T7 of the write chain, could
   come close to a read's WL fall. The precharge now starts at the later of T6 and a stage after the read
   tap (TRP).

A read right after a write kept the old value at sf_cold and fs_cold
   With the read tap's NMOS limiter at 10 um the march at sf_cold read row 10 as 0xffff after the write of
   row 9 (16 bit errors), although the column read bench gave a margin of 1.04 ns there. With the limiter
   at 14 um, and the clock gates and the sense header in, the march at fs_cold read row 9 as 0xffff (24
   bit errors). A run of that march with the timing block's nodes saved showed the read tap's delay
   changing from one read to the next: TR rose 2.25 ns after T2 in the read of row 8 and 1.98 ns after it
   in the read of row 9, so SAE closed 0.47 ns after the far '0' bitline crossed half VDD instead of
   1.07 ns, and the latch kept the '1' of the read before. Both reads follow a write. A copy of the march
   deck at fs_cold with the tap's nodes saved traced it to the simulator's steps, not to a state carried
   over. At the default tolerance the solver stepped 0.17 to 0.35 ns across T2's edge, the node between
   the 14 um limiter and its switch rose to 2.38 to 2.57 V on a 1.62 V VDDP, neighbouring nodes rang from
   step to step, and the tap's delay followed that overshoot: 1.90 to 2.68 ns over the accesses, against
   2.55 to 2.58 ns with a 0.1 ns step ceiling, where rows 5 and 9 read back correctly.

A replica read end passed the march and did not go in
   Attempt 7 replaced the read tap with a replica bitline in the timing block: a precharge and keeper
   like the column's, one replica cell (the bitcell's MA at 0.42/0.8 gated by SAE and MPD at 0.84/0.3 held
   on) on a 5/2 um gate load, and a copy of the sense inverter with its header and limiter, whose output
   sets a latch that ends WL directly and SAE five inverters later; the latch clears when T2 falls. A 3 um
   load with six stages stopped the read-0 bitline at 0.54 V at tt, but the column read margin was -0.13
   to 0.01 ns, and a 2 um load gave a read error at every corner, because the sense latch needs the
   bitline well below its trip to settle in time while the keeper pulls it back. SAE first closed 0.25 ns
   before the far WL fell, so WL now takes the latch's output directly. Since the replica never fires in
   a write, the write's precharge starts after T6 alone. On that block, with main's latches (tree of
   eb1b064), the march gave 0 bit errors at every corner and at 1.5 V with every order separation at
   0.343 ns or more, the column read margin over 50 samples was 0.391 ns or more at fs_cold and 0.626 ns at
   ss_hot, read access at ss_hot 6.155 ns, and the power bench 321.8 uW at tt with the read-0 bitline still
   at 125 mV when WL fell. With the clock pairs below merged in, the power bench read 337.7 uW, because
   every write ran its access twice: the busy latch cleared and set again 0.76 ns later with no start
   pulse, as the solver stepped 0.19 ns across DONE_B's return and the latch's nodes jumped to mid-rail in
   one step. With a 20 ps step ceiling the write ran once and VGND stayed up 1.87 ns against 1.39 ns at the
   default step. The starved chain's timing is therefore not resolved at the benches' step by about
   0.4 ns at tt, and the block keeps its long-channel chain.

Benches
-------

reltol=2e-3 moved the march's figures
   The march at tt on one snapshot of the design gave 0 bit errors at the default tolerance (907 s of
   analysis) and 35 at reltol=2e-3 (757 s), and at 1.5 V 0 against 56 (951 s against 623 s). The first
   failing read returned all ones from row 7. Gear's method on the same march at tt ran past 29 minutes of
   analysis, against 21.8 at the default, and was stopped. The benches keep the default tolerance and
   method.

The truncation tolerance moves the order figures by up to 0.25 ns
   Three runs of the march at tt and 1.8 V on one snapshot of the design (the benches of d036ae4, the
   column extracted) differed only in ``trtol``:

   ===============================  ==========  ===========  ===========  ===========================
   figure                           trtol=3     default (7)  trtol=10     trtol=10 and ``bypass=1``
   ===============================  ==========  ===========  ===========  ===========================
   analysis CPU                     1,615 s     1,054 s      809 s        726 s
   bit errors                       0           0            0            0
   WDEN after PCH_B rise            0.259 ns    0.354 ns     0.307 ns     0.307 ns
   PCH_B after WDEN fall            0.142 ns    0.125 ns     0.150 ns     0.162 ns
   WL after VGND fall               2.113 ns    2.365 ns     2.022 ns     2.049 ns
   precharge after SAE              0.748 ns    0.845 ns     0.712 ns     0.656 ns
   precharge after WL               0.514 ns    0.710 ns     0.482 ns     0.490 ns
   cycle end                        7.28 ns     7.43 ns      7.63 ns      7.47 ns
   write-0 window                   3.38 ns     3.53 ns      3.31 ns      3.35 ns
   write-1 window                   1.62 ns     1.60 ns      1.73 ns      1.73 ns
   write-0 bitline                  34.8 mV     34.7 mV      27.7 mV      28.7 mV
   ===============================  ==========  ===========  ===========  ===========================

   A looser tolerance would save a quarter to a third of the CPU, but it moves the figures, so the benches
   keep the default. The default itself is not converged on these figures: a tighter tolerance moves the
   order separations by as much as the looser one, so each is known to about 0.25 ns. The bit errors,
   the write windows and the bitline peak agree within a few percent between trtol=3 and the default.

The truncation tolerance still moves the order figures by up to 0.16 ns
   On the tree of commit a6c1106, with the clock gates and the sense header in, the march at tt was run
   once with ``trtol=3`` (``signoff sim`` of a copy of the march deck with that option, 1,654 s of
   analysis) and compared with the default in the clean-clone CI run of that commit (1,107 s):

   ===============================  ==========  ===========  ========
   figure                           trtol=3     default (7)  spread
   ===============================  ==========  ===========  ========
   bit errors                       0           0
   WDEN after PCH_B rise            0.274 ns    0.331 ns     0.057 ns
   PCH_B after WDEN fall            0.144 ns    0.254 ns     0.110 ns
   WL after VGND fall               2.119 ns    2.283 ns     0.164 ns
   WL after bitline low             0.464 ns    0.437 ns     0.027 ns
   precharge after SAE              0.698 ns    0.735 ns     0.037 ns
   precharge after WL               0.445 ns    0.561 ns     0.116 ns
   write-1 window                   1.632 ns    1.567 ns     0.065 ns
   write-0 window                   3.471 ns    3.383 ns     0.088 ns
   cycle end                        7.21 ns     7.37 ns      0.16 ns
   write-0 bitline                  33.0 mV     33.9 mV
   ===============================  ==========  ===========  ========

   The separations that set the precharge against WDEN and WL move by 0.11 to 0.12 ns, and the default
   is not converged on them. The benches keep the default, whose CPU is a third lower.

The truncation tolerance moves the order figures by up to 0.20 ns on 4e75873
   The march at tt with ``trtol=3`` on the tree of commit 4e75873 (1,481 s of analysis), against the
   default in the clean-clone CI run of that commit (1,054 s):

   ===============================  ==========  ===========  ========
   figure                           trtol=3     default (7)  spread
   ===============================  ==========  ===========  ========
   bit errors                       0           0
   WDEN after PCH_B rise            0.267 ns    0.355 ns     0.088 ns
   PCH_B after WDEN fall            0.149 ns    0.267 ns     0.119 ns
   WL after VGND fall               2.060 ns    2.259 ns     0.199 ns
   WL after bitline low             0.448 ns    0.422 ns     0.026 ns
   precharge after SAE              0.743 ns    0.738 ns     0.004 ns
   precharge after WL               0.518 ns    0.559 ns     0.041 ns
   write-1 window                   1.559 ns    1.450 ns     0.109 ns
   write-0 window                   3.349 ns    3.352 ns     0.003 ns
   cycle end                        7.30 ns     7.50 ns      0.20 ns
   write-0 bitline                  32.5 mV     32.5 mV
   ===============================  ==========  ===========  ========

   The narrowest separation of that CI run, PCH_B falling 0.154 ns after WDEN at ff_hot, is 0.104 ns
   above its 50 ps limit, less than its own spread of 0.119 ns at tt, so it is still not resolved.

The write-1 window at fs_cold is not resolved at the default tolerance
   The first write of the march at fs_cold, run again with ``trtol=1``, gave a write-1 window of 0.211 ns
   on the tree of b402b96 and 0.223 ns with the clock pairs in, where the default tolerance gave 1.24 ns
   (clean-clone CI run of a6c1106) and 0.574 ns. At tt the two settings agree (1.563 against 1.559 ns with
   ``trtol=1``). At the default step a word line and the written cell's QB overshoot the supply by 0.09 and
   0.36 V on the step after WL rises. The row's 50 ps holds at ``trtol=1``, but the default overstates the
   window at fs_cold by up to 1 ns, so its figure is listed with the order separations in
   ``signoff/pending``.

CI ran six simulations at once on two cores
   ``signoff run -j 6`` on a machine held to two cores started five marches and an access run together,
   and four marches ran past their 40-minute limit, since each needs about 17 minutes of a whole core.
   ngspice reports elapsed time as its analysis time, so the CPU table over-counted as well. The Makefile
   now starts as many runs as the machine has cores and no more than its memory holds at 3.5 GB a
   whole-macro run (six in 24 GB). The clean-clone CI run of commit a6c1106, held to two cores with
   ``taskset -c 0,1`` and an empty HOME, ran from 10:03 to 11:40 UTC (97 minutes) and ended with exit 0, its CPU table
   totalling 178.24 minutes, so a two-core machine ends CI within its 120 minutes.

The CI run's ngspice CPU is over its 150-minute budget
   The clean-clone CI runs of the drawn column took 228 and 247 CPU-minutes of analysis, and that of
   commit 3965f52, with the changes below and the model bench in, took 212.2. Five attempts are
   recorded; the first four follow. The bench flops, 15 wake cycles and two start-up cycles a bench went first. reltol=2e-3
   and Gear's method were refused, and so were a looser truncation tolerance and device bypass (both
   above). Each whole-macro run now ends on the edge that captures its last read, and the wake bench lost
   an idle edge (march 1,420 to 1,370 ns, access 300 to 270 ns, power 440 to 410 ns, wake 1,240 to
   1,190 ns), which saves about 4%. The rows need about 800 whole-macro cycles (the march's 69 edges at
   six runs, the wake's 60 at five, the access bench's 14 at five, the power bench's 21). A cycle takes
   about 130 time points at 5.6 Newton iterations each, and each iteration loads 3,712 kit device
   instances in about 14.6 ms, because every instance carries its own copies of the kit's binned model
   cards (2.9 GB a run). That is 11 to 15 s a cycle, while the budget leaves about 115 minutes, some 500
   cycles, for the whole-macro runs after the short benches.

   Attempt 5 keeps these changes, each figure from ``signoff sim`` of that bench on the extracted column:

   - the wake bench above;
   - the power bench measures four write-and-read pairs after the first instead of seven (362.9 uW at tt
     against 363.2 uW, 162 s of analysis against 308 s);
   - the sleep bench's windows are two cycles instead of five, with the current with CLK stopped taken
     from the end of its pause at no cost (38 s at tt with three-cycle windows against 60 s). The
     figure moved: 1.646 uA at tt with five-cycle windows (clean-clone CI run of 3965f52), 1.669 uA with
     three (``signoff sim`` at tt) and 1.699 uA with two (clean-clone CI run of 021e5d9), 3% in all,
     while the two windows of each run agree within 0.03%. The windows nearer the clock's restart read
     higher, so the current after the pause is not yet periodic to within 3%; the row's limit is 30 uA;
   - the bitcell bench's mismatch samples, whose rows take only the read SNM and the write-1 margin, skip
     the nominal transient and the VGND pulse search, which the corners still run: at tt and two samples
     every figure came out the same, and a sample took 2.5 to 2.6 s against 3.1 to 3.2 s;
   - the column read bench stops at 12 ns instead of 13, which is 1.9 ns or more after SAE closes at the
     slowest corner; its 100 margins in the CI runs of 9074fb4 and 021e5d9 are the same to the last digit
     (smallest 2.761 ns at fs_cold), as are the bitcell's SNM and write-1 margin rows;
   - the row decoder bench's step ceiling is 10 ps instead of 5: at tt and ss_hot the delays moved by
     0.3 to 1.5 ps (0.5% at most) and the read VGND rise by 0.4% or less, but the write VGND drop, a
     small difference of two levels, moved by 1 mV (46.2 to 47.2 mV at tt, 109.2 to 109.9 mV at sf_cold,
     against 150 mV), and each run took half the time.

   The clean-clone CI run of 9074fb4 (the first three changes in, sleep windows of three cycles) took
   150.35 CPU-minutes: march 94.3, wake 14.9, access 12.6, column read 10.3, bitcell 5.9, sleep 3.6,
   power 2.8, model 2.2, row decoder 1.6, hold 1.1, faults 1.0 and flops 0.4. That of 021e5d9, with all
   of them, took 149.66: march 95.1, wake 14.4, access 13.1, column read 11.4, bitcell 4.4, sleep 3.1,
   power 2.7, model 2.1, hold 1.2, faults 1.1, row decoder 0.9 and flops 0.4. Between the two runs the
   same decks moved by up to 4% a bench (access 12.6 to 13.1 minutes), and the column read took 10% more
   with a shorter run. The clean-clone CI run of 2d4b09c, whose decks are those of 021e5d9 and whose
   figures are the same to the last digit, took 157.65 (march 100.4), and that of ef99f80 154.92, so the same run spreads by 5%
   and the budget is not held. Tried and refused or taken back:

   - Device bypass at the default truncation tolerance, on the march at tt and fs_cold (design of
     b38702f): 13% less CPU, but at fs_cold PCH_B's fall after a read came 0.24 ns earlier (precharge
     after SAE 0.775 to 0.517 ns, after WL 0.616 to 0.399 ns, WL after the bitline's fall 0.507 to
     0.322 ns), and at tt PCH_B after WDEN went from 0.125 to 0.253 ns. Refused.
   - The column read bench with a 100 ps step ceiling in place of 20 ps: 19% less CPU over its 100
     samples, but SAE's close moved 60 ps and the smallest margin went from 2.761 to 2.711 ns. Refused.
   - The hold bench with a 100 ps step ceiling in place of 50 ps: the margin moved by up to 14 ps (1.8%)
     for about a quarter of its CPU. Refused.
   - An input latch of 24 devices in place of 34 (one L=4 delay stage, CK itself as the second clock
     phase, weak keepers): the hold margin stayed positive (0.32 ns at fs_cold), but the access bench at
     tt ran only 1.2% faster (148.5 against 150.3 s, with 1.7% more time points) and active power rose by
     0.9 uW, since the latches' share is mostly their data path, not their clock. Taken back.
   - The power switch's 20 decoupling devices as one device of 20 fingers: the same gate charge, and no
     gain that a run could show. Taken back.
   - Starting the march, access and power benches awake with the clamps closed and the first access at
     edge 1, 2 or 3 instead of 4: the read access at tt read 3.760 to 3.767 ns against 3.696 ns, and
     3.695 ns with the first access at edge 4, which saves nothing. The read of row 3 (the far '1') is
     the one that moves, by about 60 ps with the run's start, which is within the resolution that the
     order figures have above but is not shown to leave the figure alone. Refused.

   Device count is not the lever: 220 devices fewer (6%) saved 1.2%. What costs is the time points of
   each active cycle, about 120 of them at 5.6 Newton iterations each, and the march alone needs six
   runs of 64 accesses and 4 start-up edges, about 99 CPU-minutes.

The bitcell bench wrote with a fixed 0.8 ns VGND pulse
   The write-1 margin was judged under a pulse that no corner of the macro gives, so it said nothing about
   the weak cells that the macro's pulse must serve. The bench is now a command bench: a first deck runs the timing block and one row driver on a
   row of 16 cells (15 written '0', the far one '1') and measures the far cell's VGND and WL edges, and
   the cell deck writes with that pulse. At the five corners the macro's VGND pulse is 1.59 ns (ff_hot)
   to 3.10 ns (ss_hot) and 2.67 ns at fs_cold, and the shortest pulse that still writes a '1' with the
   bitline 100 mV low is 0.55 ns at fs_cold (``signoff sim`` of the bitcell bench, schematic). Each run
   takes about 4 s against 2.5 s. A project row asks every one of 50 samples at fs_cold for 100 mV of
   write-1 margin. Over the 100 samples at tt, 1.62 V and -40 C the write-1 margin is 878.0 mV mean and
   14.6 mV sigma under the macro's pulse, against 815.0 and 17.8 mV under the fixed pulse (clean-clone
   CI runs of a6c1106 and 021e5d9).

The wake bench read every row back twice
   Its retention and reset rows were judged by reading all 16 rows after the first wake and the 15 other
   rows after the reset in a write: 60 edges a run, 66 CPU-minutes at the five corners in the
   clean-clone CI run of 3965f52, a third of the whole run. Every cell is now judged on its own nodes,
   each stored side at least half VDD above the other, 1 ns before three edges: after the reads of word 0
   that count the wake, before the reset's write (the rows written before and on the SLEEP edge among
   them) and after the wake that follows the reset. The reads left are those that count the wake and one
   read of word 0 after the reset; the march reads every row through the read path at every corner. The
   bench is 22 edges (430 ns), with two writes before and on the SLEEP edge and a four-edge sleep. At tt
   (``signoff sim`` of the wake bench on the extracted column) it took 166 s of analysis against 808 s,
   with the same wake count of 3, no cell in error and the reset order at 0.314 ns against 0.31 ns.

The sleep figures were taken while VDDP was still rising
   Started from 0 V, VDDP rises by the header's leakage against the periphery's over about a hundred
   microseconds, to 0.16 V at tt and 0.58 V at ss_hot, and the first cut read 3.7 mV after 200 ns. The
   bench now stops the clock for 200 us after reset has set the sequencer, crossing that stretch in long
   steps, and then takes the current and VDDP over two windows of five cycles with CLK running.

The sleep current scattered between windows after the pause
   Neighbouring windows differed by up to 8%, whatever the method or tolerance. The clock's edges after the
   pause were written with six significant digits, so each 150 ps ramp at 200 us collapsed to a step. Times
   are now written to the ps, and the two windows agree within 0.02% at tt and ss_hot. With those edges
   the trapezoidal rule and Gear's method still differ, 1.65 uA against 1.23 uA at tt, and the bench keeps
   the trapezoidal rule of every other bench.

The column's cell nets are flat in its extraction
   Magic's netlist of the column names a cell's node ``xcell3_q`` where the schematic has ``xcell3.q``,
   and an ``.ic`` on the schematic name stopped the run. The benches address the cells by the extracted
   names.

The reset of the wake bench landed before the write had begun at 1.62 V
   RST_N fell 1.5 ns after the edge, which at ss_hot, sf_cold and fs_cold is before VGND rises, so the
   order of VGND and WL was never tested there and its measure found nothing. The VGND pulse runs from
   about 2.0 to 3.3 ns after the edge at ff_hot and 3.7 to 5.5 ns at the 1.62 V corners, so the reset is
   now aimed at 2.6, 3.3 or 4.6 ns after the edge by supply.

The power bench's probes stopped the run
   With ``.probe`` on every block's supply pins, the VDDP net was reached only through the probes' zero-volt
   sources, KLU had no diagonal entry for its ``.ic`` and the run ended out of memory. The switch's VDDP pin
   is not probed. ngspice also leaves out the probe of the row decoder, an instance of more than 500 nodes,
   so the decoder and the switch share one figure, the total less the other blocks.

The operating point of the whole macro did not converge
   Dynamic gmin stepping ran for more than 9 minutes of CPU on about 5,300 devices. The whole-macro benches
   start with ``uic`` from the stored pattern, the supplies, VDDP at 0 V and the power-down levels of the
   sequencer's outputs, the header gate and ISO, with RST_N low, so that every other latch is set by reset
   or isolation before it is read.

VDDP started at 0.7 V in power-down
   Under ``uic`` the n-wells stepped from 0 V to VDD at the first time point and coupled VDDP up through the
   periphery's source junctions. The supply nodes are now given their value from the start, and VDDP stays
   below 5 mV in the sleep bench at tt.

Column layout
-------------

The write driver came out on top of another cell
   The kit's Magic search path holds sky130_sram_macros, which has a cell named ``write_driver``, so
   ``load`` opened it and the script painted over it. The script keeps its search path to build/layout and
   deletes old .mag files first.

Shared contacts between generated devices broke the subcell overlap rule
   The contact bars of MA and MPD differ in width, so their shared Q contact overlapped partially between
   two subcells. Each generated device is flattened where it is placed, so shared contacts merge in one
   cell.

The generated n-wells reached into the n-diffusion spacing
   The pfet generator's well covers the gate ends, 0.52 um from the device centre against the 0.34 um
   n-diffusion to n-well spacing. The generated wells are erased and one n-well column is painted on each
   side of the cell.

MA's gate end touched MPD's wider diffusion
   With MA (0.42 um) and MPD (0.84 um) sharing the Q contact exactly, MA's gate end broke poly.4. MPD and
   everything above it moved up 0.08 um with the two Q contacts overlapping, which set the 2.12 um row
   pitch.

MPU's source came too close to its mirror
   It ended 0.13 um from the mirrored cell's source at the VGND edge. Both are VDD, so the diffusion runs to
   the edge and joins its mirror, and the tap row grew to 0.95 um to keep its n-tap clear.

The tap row left implant slivers
   The n-select that Magic generates around the left n-tap bridged to MPD's and left 0.03 um slivers
   (nsdm.2, psdm.2 in the kit's KLayout deck). The tap was narrowed to keep 0.38 um between the implants.

out_iso's NMOS gate had no poly to its PMOS
   LVS found QLB split, and QLB and SO then looked alike to Netgen, so both were reported unmatched. The
   missing poly was drawn.

The first cell was 4.98 um wide
   The Q and QB gate contacts needed separate places to keep their li apart. Q now crosses on met1, the
   MCUT, MPDB and MPD gate contacts stack at one x, and the cell is 4.625 um wide. The 4 um keeper and
   limiter devices stand upright to fit the pitch, and VGND is 0.75 um wide where the Q wire and the VDD
   pad leave room.
