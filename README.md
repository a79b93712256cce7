# liven-bank

liven-bank is a 256-bit single-port SRAM hard macro on SKY130, organised as 16 words of 16 bits, for the
register and calibration storage of a sensor-interface chip. Its bitcell is a single-ended 6T cell whose
write raises the selected row's virtual ground (VGND) to cut the pull-down of the node that is to become
'1'. A read discharges one precharged bitline with the pull-down intact. A power-down mode switches off the
periphery supply while the array keeps its data, and the wake-up is counted in clock cycles.

Every block is at transistor level on the kit's 1.8 V devices: leaf cells are xschem schematics under
`cells/`, the levels above are SPICE under `spice/`, and the power-mode sequencer is SystemVerilog in
`rtl/`, synthesised onto sky130_fd_sc_hd and simulated on the kit's transistor-level cells.

```
 CLK SLEEP RST_N                     CE WE A[3:0] D[15:0]
  |    |     |                          |
 +---------------+ PWR_B  +-------------+-+     +---------------------------+
 | sequencer     |------->| power switch  |     | input latches (22)        |
 | sky130_fd_sc_ |  ISO   | header, decap |     | hold delay, master-slave  |
 | hd, on VDD    |------->| ISO buffers   |     +---------------------------+
 +---------------+        +---------------+            | CK        | A, D
        | CLKP                  | VDDP                 |           |
        v                                              |           v
 +---------------------+  PCH_B WDEN SAE  +-----------------------------------+
 | timing: busy latch, |----------------->| 16 columns: 16 bitcells on one    |
 | skewed delay chain  |                  | bitline, precharge and keeper,    |
 +---------------------+                  | sense and latch, write driver,    |
        | WLEN VGEN                       | output isolation        --> Q[15:0]
        v                                 +-----------------------------------+
 +---------------------------+  WL, VGND (RC ladders of 16 sections)  ^
 | row decoder: 2 predecoders|----------------------------------------+
 | 16 row drivers, clamps    |
 +---------------------------+
```

## Results

Figures at tt (1.8 V, 27 C) and at the worst of the five corners, from the schematic with estimated wire
loads. No block is drawn yet, so no figure comes from an extracted layout, and the rows that the
specification holds on the extracted column stay open.

| figure | tt | worst corner | limit | bench |
|---|---|---|---|---|
| bit errors, checkerboard and inverse at 50 MHz (march.bit_errors) | 0 | 120 at fs_cold | 0 | march |
| bit errors at 1.5 V (stretch) | 48 | | 0 | march |
| read access, clock edge to Q (access.t_access_ns) | 3.71 ns | 5.99 ns at ss_hot | 8 ns | access |
| errors, far '1' after 15 zeros, all-zero row, opposite data | 0 | 0 | 0 | access |
| far-cell VGND rise, all-zero row read | 21.7 mV | 27.8 mV at ff_hot | 50 mV | access |
| read SNM at tt, 1.62 V, -40 C, 100 samples: mean, sigma, mean - 4 sigma | 429.8, 8.8, 394.5 mV | | 80 mV | bitcell |
| write-1 margin, same samples: mean, sigma, mean - 4 sigma | 833.5, 10.6, 791.2 mV | | 100 mV | bitcell |
| wake, edges from SLEEP sampled 0 to the first captured read | 3 | 3 | 4 | wake |
| retention errors after wakes from collapsed VDDP | 0 | 8 at fs_cold | 0 | wake |
| errors in the other 15 rows after a reset in a write | 0 | 4 at fs_cold | 0 | wake |
| sleep current, CLK running at 50 MHz | 1.59 uA | 5.36 uA at ff_hot | 30 uA (10 uA stretch) | sleep |
| highest VDDP in power-down | 3.7 mV | 10.4 mV at ff_hot | | sleep |
| power, alternating write and read of the checkerboard at 50 MHz | 311.6 uW | | 300 uW | power |
| write-0 bitline while VGND is high | 20.5 mV | 27.9 mV at ff_hot | 100 mV | march |
| self-timed cycle end, edge to bitline back at 90% | 5.00 ns | 7.73 ns at ss_hot | 12 ns | march |
| narrowest order separation (precharge after WDEN) | 0.087 ns | 0.061 ns at ff_hot | above 0 | march |
| input delay less CLKP insertion delay | 1.09 ns | 0.87 ns at ff_hot | above 0 | hold |
| sequencer testbench failures and unknown outputs after reset | 0 and 0 | | 0 | sequencer_sim |

Every figure in the table is from the `signoff run signoff/liven_bank.toml -j 6` that `.ci/run` made on a
clean clone of this version, and is read from that run's `spec/values.csv` and run logs. The sequencer
figures come from an Icarus simulation of the RTL, the others from ngspice on the schematic.

Every other row of the specification, and every part not built yet, is listed in `signoff/pending`.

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

An access is accepted when CE and READY are both 1 at the edge. The inputs pass a hold delay of three
long-channel inverters ahead of the input latches, so data launched by a flop on the same CLK is captured
in its own cycle.

## Set-up and use

The project needs the tools of this machine's image: ngspice 45, xschem, Yosys, Icarus Verilog, the
SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command. Only a last line of `SIGNOFF PASS`
from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

Build everything and run the checkerboard march of the whole macro at tt:

    make tt

Build everything, run the unit tests, then `signoff run` on every configuration in `signoff/`:

    make test

Both commands install the Python packages in `requirements.txt` first. `.ci/run` also installs the
Debian packages that the build uses and then calls `make test`.

## Files

| folder | contents |
|---|---|
| cells/ | leaf schematics; `bitcell.sch` is drawn by hand, the others are typed out by `scripts/mksch.py` |
| spice/ | `column.spice`; `row_decoder.spice` and `liven_bank.spice` are typed out by `scripts/gen_row_decoder.py` and `scripts/gen_top.py` |
| rtl/ | the sequencer, its synthesis script and its self-checking testbench |
| benches/ | ngspice decks; the whole-macro decks are typed out by `scripts/gen_benches.py` |
| scripts/ | generators, netlisting and post-processing |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
| tests/ | unit tests of the project's own scripts and measurements |
