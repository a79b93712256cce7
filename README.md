# liven-bank

liven-bank is a 256-bit single-port SRAM hard macro on SKY130, organised as 16 words of 16 bits, for the
register and calibration storage of a sensor-interface chip. Its bitcell is a single-ended 6T cell whose
write raises the selected row's virtual ground (VGND) to cut the pull-down of the node that is to become
'1'. A read discharges one precharged bitline with the pull-down intact. A power-down mode switches off the
periphery supply while the array keeps its data, and the wake-up is counted in clock cycles.

Every block is at transistor level on the kit's 1.8 V devices: leaf cells are xschem schematics under
`cells/`, the levels above are SPICE under `spice/`, and the power-mode sequencer is SystemVerilog in
`rtl/`, synthesised onto sky130_fd_sc_hd and simulated on the kit's transistor-level cells. One column
(16 bitcells, precharge and keeper, sense stage and latch, output isolation, write driver) is drawn in
Magic by `layout/column.tcl`, and every whole-macro bench simulates its capacitance extraction in all 16
columns. The other blocks are simulated from their schematics with estimated wire loads.

```
 CLK SLEEP RST_N CE WE            WE A[3:0] D[15:0]
  |    |     |    |  |                  |
 +---------------+ PWR_B  +---------------+     +---------------------------+
 | sequencer,    |------->| power switch  |     | input latches (21)        |
 | clock gates   |  ISO   | header, decap |     | hold stages, master-slave |
 | on VDD        |------->| ISO buffers   |     +---------------------------+
 +---------------+        +---------------+        ^ CLKP, CLKW  | A, D
        | CLKP (accesses), CLKW (writes)  | VDDP   |             |
        v                                          |             v
 +---------------------+  PCH_B WDEN SAE  +-----------------------------------+
 | timing: busy latch, |----------------->| 16 columns: 16 bitcells on one    |
 | skewed delay chain  |                  | bitline, precharge and keeper,    |
 +---------------------+                  | gated sense and latch, write      |
        | WLEN VGEN                       | driver, output isolation --> Q    |
        v                                 +-----------------------------------+
 +---------------------------+  WL, VGND (RC ladders of 16 sections)  ^
 | row decoder: 2 predecoders|----------------------------------------+
 | 16 row drivers, clamps    |
 +---------------------------+
```

## Results

Figures at tt (1.8 V, 27 C) and at the worst of the five corners, from the `signoff run` of both
configurations that `.ci/run` made on a clean clone of commit 4e75873 on eight cores with an empty
HOME (Sat Dec 26 15:12 UTC to 15:51 UTC 2026, exit 0), read from its `spec/values.csv` files and run logs.
The whole-macro benches and the column read simulate the drawn column as its capacitance extraction in
every column (marked extracted); the other blocks, and the bitcell, row decoder and hold benches, are
schematics with estimated wire loads. The model bench simulates the extracted column's read path beside
its own block runs. The sequencer figures come from an Icarus simulation of the RTL and from the stock
OpenROAD flow.

| figure | tt | worst corner | limit | netlist | bench |
|---|---|---|---|---|---|
| bit errors, checkerboard over its inverse and back at 50 MHz | 0 | 0 | 0 | extracted | march |
| bit errors at 1.5 V (stretch) | 0 |  | 0 | extracted | march |
| read access, clock edge to Q | 3.97 ns | 5.88 ns at ss_hot | 8 ns | extracted | access |
| errors, far '1' after 15 zeros, all-zero row, opposite data | 0 | 0 | 0 | extracted | access |
| errors after an idle edge with WE, another address and inverse data | 0 | 0 | 0 | extracted | access |
| far-cell VGND rise, all-zero row read | 26.3 mV | 34.1 mV at ff_hot | 50 mV | extracted | access |
| read SNM at tt, 1.62 V, -40 C, 100 samples: mean, sigma, mean - 4 sigma | 447.7, 8.1, 415.3 mV |  | 80 mV | schematic | bitcell |
| write-1 margin under the macro's write pulse, same samples: mean, sigma, mean - 4 sigma | 878.2, 14.6, 819.7 mV |  | 100 mV | schematic | bitcell |
| write-1 margin at fs_cold, 50 samples: lowest |  | 778.5 mV at fs_cold | 100 mV each | schematic | bitcell |
| write 0 over 1 with the macro's edge order and pulse | writes | writes at every corner | writes | schematic | bitcell |
| wake, edges from SLEEP sampled 0 to the first captured read | 3 | 3 | 4 | extracted | wake |
| cells holding a wrong value after wakes from collapsed VDDP and after a sleep entered on a write | 0 | 0 | 0 | extracted | wake |
| cells in the other 15 rows, and a read, wrong after a reset in a write | 0 | 0 | 0 | extracted | wake |
| far VGND falls before far WL in that reset | 0.31 ns | 0.21 ns at ff_hot | 0.05 ns | extracted | wake |
| first periphery clock edge after the clamps' ISO falls, at the wake | 18.99 ns | 18.53 ns at ss_hot | 0.05 ns | extracted | wake |
| READY's rise less the clamps' ISO fall at that wake (stretch) | -0.74 ns | -1.04 ns at ss_hot |  | extracted | wake |
| sleep current, settled, CLK running at 50 MHz | 1.15 uA | 4.08 uA at ff_hot | 30 uA (10 uA stretch) | extracted | sleep |
| sleep current, CLK stopped for 200 us (stretch) | 0.0078 uA | 2.62 uA at ff_hot |  | extracted | sleep |
| VDDP in power-down, settled | 0.17 V | 0.59 V at ss_hot |  | extracted | sleep |
| power, alternating write and read of the checkerboard at 50 MHz | 318.5 uW |  | 300 uW | extracted | power |
| highest write-0 bitline while VGND is high | 32.5 mV | 39.6 mV at ff_hot | 100 mV | extracted | march |
| far written-0 cell's QB at 90% before its WL falls | 3.35 ns | 2.97 ns at ff_hot | 0.05 ns | extracted | march |
| far written-1 cell's QB at 10% before its VGND falls | 1.45 ns | 0.75 ns at fs_cold | 0.05 ns | extracted | march |
| narrowest order separation (precharge after WDEN, far column) | 0.267 ns | 0.154 ns at ff_hot | 0.05 ns | extracted | march |
| self-timed cycle end, edge to bitline back at 90% | 7.50 ns | 11.07 ns at ss_hot | 12 ns | extracted | march |
| column read margin, far '0' under 15 '1' cells, 50 samples |  | 2.59 ns at fs_cold | 0.05 ns | extracted | column_read |
| VGND drop of a row written all 0, at the end of the write pulse | 83.7 mV | 131.0 mV at sf_cold | 150 mV | schematic | row_decoder |
| input delay less clock insertion delay, latches and clock gates, both edges | 0.13 ns | 0.10 ns at ff_hot | above 0 | schematic | hold |
| sequencer testbench failures and unknown outputs after reset | 0 and 0 |  | 0 | RTL | sequencer_sim |
| model read access against the simulated column | 3.10% | 4.00% at sf_cold | 15% | model and extracted | model |
| sequencer routed: violations, worst setup and hold slack, slow and fast corners, 5% derate | 0, 12.922 ns, 0.123 ns |  | 0, 0 ns, 0 ns | routed | sequencer_flow |
| 256 kit dfxtp_1 flops holding data, CLK at 50 MHz | 175.2 uA | 222.1 uA at ff_hot |  | schematic | flops |
| the same flops, CLK stopped | 0.0022 uA | 0.60 uA at ff_hot |  | schematic | flops |

The power bench gives each block's share at tt: columns 112.2 uW, timing block
94.2 uW, row decoder and power switch together 72.7 uW, input latches
22.2 uW, sequencer with its clock gates and clock line drivers 17.2 uW. The active power row stays open
(`signoff/pending`); its attempts are in `doc/design_notes.rst`. Over the supply range the power bench gave
290.1 uW at 1.62 V to 446.5 uW at 1.98 V (`doc/power_sweep.csv`, from `make power-sweep` run outside CI
on the tree of commit 021e5d9, before the clock gates and the sense header went in), and it was not run
again. The CI run's ngspice analysis took 168.48 CPU-minutes by the table that `.ci/run` printed, against a
budget of 150 (see `signoff/pending`).

In power-down with CLK running, the macro draws 0.90 to 4.08 uA, well under the 150 to 222 uA of the 256
kit flops that it replaces clocked at 50 MHz. With the clock stopped the macro draws 0.0033 to 2.6172 uA,
while those flops leak only 0.0006 to 0.5992 uA in the kit's netlists, which carry no junction areas. The
macro's figure with CLK stopped was still moving by up to 2.5% over the last 20 us of its 200 us pause.

The model's access time over the whole supply and temperature range at tt is in `doc/model_sweep.csv`
and `doc/model_access.png`. Both come from the model bench run at five supplies and five temperatures,
the command of `make model-sweep`, on the working tree that became commit 22ed346, and every figure in
them is from the model, with the extracted column's simulated access beside it in the table.

Every row and part not met or not built yet is listed in `signoff/pending`, with its reason. The
configuration of the macro ends SIGNOFF OPEN; that of the column lists its two read rows as open,
because their bench also holds the undrawn timing block and row driver.

## Column layout

![column layout, periphery on the left](doc/column_layout.png)

| figure | value |
|---|---|
| column, 16 bits with its periphery | 4.625 um x 64.82 um, 299.8 um2 |
| bitcell pitch | 4.625 um along the word line, 2.12 um along the bitline (9.81 um2) |
| area per bit | 18.7 um2 with the column's periphery, 10.6 um2 for the array and its taps |
| extracted bitline wiring | 18.2 fF |

The cells are mirrored in pairs about the bitline and VGND edges. WL runs in met1 0.26 um wide (about
2.2 ohm a cell), VGND in met1 up to 0.75 um wide (about 0.83 ohm a cell), and BL in met2 down to the
sense stage. Neighbouring columns must be mirrored, since a straight copy brings an hvt PMOS within the
hvt spacing of its neighbour's standard-Vt device. The column passes the kit's KLayout DRC deck and
Magic's full rules with no error, and its LVS matches (`signoff run signoff/column.toml`).

## Ports

| port | direction | function |
|---|---|---|
| CLK | in | clock, rising edge active, 50 MHz maximum; may keep running in power-down |
| CE | in | access enable, sampled at the rising edge of CLK |
| WE | in | 1 writes D to the addressed row, 0 reads it |
| A[3:0] | in | word address |
| D[15:0] | in | write data |
| Q[15:0] | out | read data, valid t_access after the edge and held until the next read; 0 in power-down |
| SLEEP | in | power-down request, sampled at the rising edge |
| READY | out | 1 when accesses are accepted |
| RST_N | in | reset of the sequencer, asserted asynchronously, released through a two-flop synchroniser |
| VDD, VSS | supply | 1.62 V to 1.98 V, -40 C to 125 C |

An access is accepted when CE and READY are both 1 at the edge. CE and WE each pass a kit delay cell
into the sequencer's clock gates: CLKP runs on an access only and clocks WE, the address and the timing
block, and CLKW runs on a write only and clocks the 16 data latches, so an idle edge clocks nothing in
the periphery. Each gated clock runs along its latches beside its inverse (CLKP_B, CLKW_B), and every
input latch has two PMOS-limited hold stages ahead of it, so data launched by a flop on the same CLK is
captured in its own cycle.
The set-up time of the inputs is not characterised: every bench changes them 0.35 ns after the previous
edge or through a kit flop on the same CLK, and in a run outside CI inputs that changed shortly before the
edge were lost at ss_hot and sf_cold.

## Set-up and use

The project needs the tools of this machine's image: ngspice 45, xschem, Yosys, Icarus Verilog, Magic,
Netgen, KLayout, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, the SKY130 PDK under
`$PDK_ROOT`, and `signoff`, the sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Build everything and run the checkerboard march of the whole macro at tt:

    make tt

Build everything (the column layout too), run the unit tests, then `signoff run` on every configuration in
`signoff/` (`liven_bank.toml` for the macro, `column.toml` for the drawn column):

    make test

Both commands install the Python packages in `requirements.txt` first. `.ci/run` also installs the
Debian packages that the build uses and then calls `make test`.

## Files

| folder | contents |
|---|---|
| cells/ | leaf schematics, drawn in xschem for reading |
| spice/ | `column.spice`; `row_decoder.spice` and `liven_bank.spice` are typed out by `scripts/gen_row_decoder.py` and `scripts/gen_top.py` |
| rtl/ | the sequencer, its synthesis script and its self-checking testbench |
| benches/ | ngspice decks; the whole-macro decks are typed out by `scripts/gen_benches.py` |
| scripts/ | generators, netlisting, bench drivers, post-processing and the datasheet's plots |
| model/ | the access and bit-failure model and its sweep over supply and temperature |
| flow/ | the sequencer's run through the stock OpenROAD flow on sky130hd (`make flow`) |
| layout/ | the Magic script of the column and of each leaf in it, run by `make layout` |
| signoff/ | the configurations of the macro and of the column, the locked limits and the pending list |
| crossings/ | the configuration of the runs at the crossings of the specification's ranges (`make crossings`, outside CI) |
| doc/ | the datasheet with its table and curves (`make datasheet`), design review, design notes, the record of the crossings, the column's picture and the model's sweep |
| tests/ | unit tests of the project's own scripts and measurements; `tests/faults/` holds the planted faults |
