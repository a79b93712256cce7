liven-bank datasheet
====================

liven-bank is a 256-bit single-port SRAM hard macro on SKY130, organised as 16 words of 16 bits. Its
bitcell is a single-ended 6T cell whose write raises the selected row's virtual ground (VGND) to VDD, so
that the pull-down of the node that is to become '1' is cut and no differential bitline pair is needed.
A read discharges one precharged bitline with the pull-down intact. A whole row is written at once, so no
cell is ever half-selected. A power-down mode switches off the periphery supply through a PMOS header
while the array keeps its data, and the wake-up is counted in clock cycles. No trim is used.

Every figure below comes from the clean-clone CI run of commit 4e75873 (Sat Dec 26 15:12 UTC to 15:51 UTC
2026, eight cores, ``signoff run`` of ``signoff/liven_bank.toml`` and ``signoff/column.toml``), unless its
text names another run. Each figure is marked as from the model, the schematic, or the extracted layout. In the
benches marked extracted, all 16 columns are the capacitance extraction of the drawn column, and the
other blocks are schematics with estimated wire loads.

Features
--------

- 16 words of 16 bits, one row a word, no column multiplexer
- read access of 5.88 ns at ss_hot and 3.97 ns at tt, extracted column, against 8 ns
- synchronous interface on the rising edge of CLK, 50 MHz
- power-down with data retention, 0.90 to 4.08 uA with CLK running, and a wake-up of 3 cycles
- 318.5 uW at tt with alternating write and read at 50 MHz (the specification's 300 uW is not met)
- 1.62 V to 1.98 V, -40 C to 125 C, on the kit's 1.8 V devices under ordinary logic rules
- power-mode sequencer on sky130_fd_sc_hd, routed with the stock OpenROAD flow

Ports
-----

=========  =========  ==========================================================================
port       direction  function
=========  =========  ==========================================================================
CLK        in         clock, rising edge active, 50 MHz maximum; may keep running in power-down
CE         in         access enable, sampled at the rising edge of CLK
WE         in         1 writes D to the addressed row, 0 reads it
A[3:0]     in         word address
D[15:0]    in         write data
Q[15:0]    out        read data, valid t_access after the edge and held until the next read
SLEEP      in         power-down request, sampled at the rising edge
READY      out        1 when accesses are accepted
RST_N      in         sequencer reset, asserted asynchronously, released through two flops
VDD, VSS   supply     1.62 V to 1.98 V
=========  =========  ==========================================================================

An access is accepted when CE and READY are both 1 at the edge. Q is 0 in power-down. CE and WE each
pass a kit delay cell into the sequencer's clock gates, so CLKP runs on an access only and CLKW, which
clocks the 16 data latches, on a write only. Each runs along its latches beside its inverse (CLKP_B,
CLKW_B). Every input latch has two PMOS-limited hold stages ahead of it, so data launched by a flop on
the same CLK is captured in its own cycle.
The set-up time of the inputs is not characterised: every bench changes them 0.35 ns after the previous
edge or through a kit flop on the same CLK, and in a run outside CI inputs that changed shortly before the
edge were lost at ss_hot and sf_cold.

Operating ranges
----------------

==================  =====================  ================================================
quantity            range                  note
==================  =====================  ================================================
supply VDD          1.62 V to 1.98 V       one supply, the array on VDD, the periphery on VDDP
temperature         -40 C to 125 C
clock               up to 50 MHz           the self-timed cycle ends within 11.1 ns at ss_hot
==================  =====================  ================================================

The five corners of CI are tt (1.8 V, 27 C), ss_hot and ff_hot (1.62 V and 1.98 V, 125 C), and
sf_cold and fs_cold (1.62 V, -40 C). Further crossings of these ranges are recorded in
``doc/crossings.rst``.

Timing
------

A read and a write each run from one rising edge through a self-timed chain. The times below are from
the march at tt, at the far column, extracted column. The march does not measure the edges of a read before SAE closes.

========================  ==========================  ===========================
event after the edge      read                        write
========================  ==========================  ===========================
PCH_B rises                                           1.35 ns
WDEN rises                                            1.69 ns
bitline below 0.1 V                                   1.93 ns (a '0' column)
WL rises                                              2.37 ns
VGND high                                             2.44 ns (near) to 4.39 ns (far)
Q valid at the pins       3.94 ns (access bench)
SAE closes                6.10 ns
WL falls                  6.28 ns                     6.67 ns
WDEN falls                                            6.66 ns
PCH_B falls               6.84 ns                     6.91 ns
bitline back at 90%                                   7.37 ns
========================  ==========================  ===========================

::

   read      edge
   CLK    ___/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______________
   PCH_B  ______/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\________
   WL     _________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________
   SAE    _________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\____________
   Q      XXXXXXXXXXXXXXX< data ........................

   write     edge
   CLK    ___/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______________
   PCH_B  ______/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______
   WDEN   _______/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\________
   WL     __________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_________
   VGND   __________/‾‾‾‾‾‾\___________________

The order separations in the march (WDEN after PCH_B, PCH_B after WDEN, VGND before WL, bitline before
WL, sense before precharge, WL before precharge) are held to at least 0.05 ns at every corner, and the
narrowest is 0.154 ns (precharge after WDEN) at ff_hot. At tt they move by up to 0.20 ns between the default
truncation tolerance and ``trtol=3`` (``doc/design_notes.rst``), so the narrowest are only partly
resolved by the simulation.

Power-down
----------

=======  ====================================================  =========================================
edge     sleep entry                                           wake
=======  ====================================================  =========================================
n        SLEEP sampled 1, an access at this edge still runs,
         READY falls
n + 1    ISO rises, WL, VGND, WDEN and PCH_B clamped to VSS,
         Q forced to 0
n + 2    PWR_B rises, the state flops' clock stops
m                                                              SLEEP sampled 0, PWR_B falls, VDDP ramps
m + 1                                                          ISO falls, READY rises
m + 2                                                          first access launched through CLKP
m + 3                                                          read data captured
=======  ====================================================  =========================================

The wake is 3 cycles, from the edge that samples SLEEP low to the edge that captures the first valid
read of the retained pattern, at every corner (extracted column, wake bench), against a limit of 4.
READY rises 0.68 to 1.12 ns before the clamps' ISO has fallen at m + 1, since it is qualified with the
sequencer's own ISO and the clamp net is buffered; it opens the periphery clock only from m + 2, which
comes 18.4 ns or more after the clamps let go. Reset raises ISO at once and PWR_B an edge later. A reset
in the middle of a write may lose that write but no cell of another row (reset_isolation, every cell
judged on its own nodes, and a read after it), and the far VGND falls at least 0.25 ns before the far WL
then.

Figures at every corner
-----------------------

Each cell is the run's figure at that corner. Where a corner has several runs (mismatch samples), the
cell gives the worst of them and their number in parentheses. The bitcell's margins are taken at tt,
1.62 V and -40 C. Stretch rows gate nothing.

.. include:: datasheet_rows.rst

Curves
------

The curves are made by ``scripts/datasheet_plots.py`` (``make plots``) from the same run's
``spec/values.csv`` files and run logs.

.. image:: plots/read_butterfly.png

The read butterfly of the sample with the lowest SNM among the 100 mismatch samples at tt, 1.62 V and
-40 C (schematic). The run holds no nominal butterfly at those conditions.

.. image:: plots/write1_margin.png

The write-1 margin over the same 100 samples, under the write pulse of the macro's own timing block and
row driver at those conditions (schematic): mean 878.0 mV, sigma 14.6 mV, mean minus 4 sigma 819.5 mV
against 100 mV.

.. image:: plots/read_access.png

Read access at each corner (extracted column).

.. image:: plots/active_power.png

Active power at tt by block (extracted column).

.. image:: plots/active_power_supply.png

Active power against supply at tt, 290.1 uW at 1.62 V to 446.5 uW at 1.98 V, from ``doc/power_sweep.csv``:
the power bench at five supplies (``make power-sweep``, run outside CI on the tree of commit 021e5d9, the
extracted column), drawn by ``scripts/power_sweep.py``. That tree predates the clock gates and the sense
header, so the curve lies above the present design's figure at 1.8 V. No curve against frequency is
drawn.

.. image:: plots/sleep_current.png

Sleep current at each corner (extracted column) with CLK running at 50 MHz and with CLK stopped, beside
256 kit sky130_fd_sc_hd__dfxtp_1 flops (schematic, the kit's cell netlist) with CLK running and stopped.
The flops are simulated as one holding 0 and one holding 1, each scaled by 128. With CLK running the
macro draws 54 to 170 times less. With CLK stopped the macro draws 0.0033 to 2.6172 uA and the flops, in
netlists that carry no junction areas, 0.0006 to 0.5992 uA: the flops leak less at every corner. The macro's
figure with CLK stopped is the last 20 us of a 200 us pause, and it was still moving by up to 2.5%
against the 20 us before.

Power breakdown
---------------

================================  ========
block (tt, 50 MHz)                power
================================  ========
columns                           112.2 uW
timing block                      94.2 uW
row decoder and power switch      72.7 uW
input latches                     22.2 uW
sequencer, with its clock gates   17.2 uW
total                             318.5 uW
================================  ========

Each block's share is its own supply current in the power bench (extracted column). The row decoder
and the power switch cannot be probed apart in ngspice, so they share the remainder.

Column layout
-------------

.. image:: column_layout.png

======================================  ================================================
figure                                  value
======================================  ================================================
column, 16 bits with its periphery      4.625 um x 64.82 um, 299.8 um2
bitcell pitch                           4.625 um x 2.12 um (9.81 um2)
area per bit                            18.7 um2 with the column's periphery
extracted bitline wiring                18.2 fF
======================================  ================================================

The column passes the kit's KLayout DRC deck and Magic's rules with no error, and its LVS matches. Only
the column is drawn; the row decoder, the timing block, the input latches and the power switch are not.

Access model
------------

The model in ``model/liven_bank_model.py`` gives the read access as the clock path, the wordline, the
bitline development (bitline capacitance times the sense swing over the cell's read current), the sense
and latch, and the output. Its parameters come from block simulations that the model bench makes at each
corner, and it agrees with the extracted column's simulated read path within 1.8 to 3.9% at the five
corners (limit 15%). It covers one column, one row driver, the timing block and the sequencer's clock
gate, and leaves out the input latches, the predecoders and the supply grid, so it reads 0.17 to 0.43 ns
below the whole macro's read access.

.. image:: model_access.png

Over the whole range at tt the model gives 2.63 ns (1.98 V, -40 C) to 4.44 ns (1.62 V, 125 C), from
``doc/model_sweep.csv`` (the model bench at five supplies and five temperatures, ``make model-sweep``,
run on the tree that became commit 22ed346). The bit-failure probability of the read SNM and write-1
margin, taken as Gaussian from 12 mismatch samples a point, lies many sigma out at every point, which
says only that mismatch alone fails no cell.

Checks with nothing to act on
-----------------------------

The macro holds no feedback amplifier and no self-biased block, so no stability or start-up row
applies. The sense stage is a skewed inverter with a latch, and VDDP's start-up at wake is covered by
the wake rows.

Not characterised yet
---------------------

- active power misses its 300 uW limit at 318.5 uW after nine recorded attempts
- the march at ff, 125 C, 1.62 V, a crossing run outside CI, read 2 bits wrong (``doc/crossings.rst``)
- the CI run's ngspice CPU is 168.48 minutes against a budget of 150
- the order separations are resolved by the simulation only to about 0.2 ns, and the write-1 window
  at fs_cold only to about 1 ns
- the row decoder, timing block, input latches and power switch are not drawn, so the column's own read
  rows are held open and every figure is on an extracted column only
- no Liberty or timing model of the macro is made
- active power against frequency; the macro's current with CLK stopped is still moving at the end of
  its pause at tt and the cold corners
- the model over process corners beyond tt in its full-range sweep

``signoff/pending`` lists every open item with its reason.
