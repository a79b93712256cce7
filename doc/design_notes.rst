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

A supply node was left unconnected in a long instance line
   ngspice 45 replaced a node named VDD past about the 100th node of an instance line with the parameter
   vdd, which the signoff header defines, and the node then connected to nothing inside the level. The
   supplies are now the first ports of ``row_decoder`` and ``column``.

Sequencer
---------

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

Power
-----

Active power was 321.6 uW at tt against 300 uW
   The VGND driver had been sized for 150 uA of contention a cell, three times what the bitcell draws, so
   its 100 um pull-up and 10/4 pre-driver charged about 110 fF more than needed on every write. The pull-up
   is now 40 um with a 6/3 pre-driver, which keeps the write VGND within 97 mV of VDDP at ss_hot in the row
   decoder bench against 60 uA a cell, and the power bench reads 311.6 uW. The row stays open in
   ``signoff/pending`` as the first of its attempts.

Write driver
------------

Two devices shared a name
   The data inverter and the pull-down stack both produced MNDATA, and ngspice stopped with "device
   already exists". The schematic writer now refuses a repeated device name.

Timing
------

The busy latch let go at the end of the start pulse in one access out of four
   With ``reltol=2e-3`` the simulator took steps long enough to miss the latch's regeneration when the
   start pulse ended, and the access was cut to 0.4 ns. At the default ``reltol`` every access holds for
   its full 3.3 ns. The benches keep the default tolerance.

Benches
-------

The operating point of the whole macro did not converge
   Dynamic gmin stepping ran for more than 9 minutes of CPU on about 5,300 devices. The whole-macro benches
   start with ``uic`` from the stored pattern, the supplies, VDDP at 0 V and the power-down levels of the
   sequencer's outputs, the header gate and ISO, with RST_N low, so that every other latch is set by reset
   or isolation before it is read.

VDDP started at 0.7 V in power-down
   Under ``uic`` the n-wells stepped from 0 V to VDD at the first time point and coupled VDDP up through the
   periphery's source junctions. The supply nodes are now given their value from the start, and VDDP stays
   below 5 mV in the sleep bench at tt.
