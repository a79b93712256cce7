Corner crossings
================

The five corners of CI leave some combinations of the specified ranges (1.62 V to 1.98 V, -40 C to
125 C) out. The shortest bench of each block was run once at those crossings, outside CI, from
``crossings/crossings.toml``. That configuration holds the cells and benches of
``signoff/liven_bank.toml`` and ``signoff/column.toml`` and the rows that those benches feed, with their
limits.

Crossings
---------

=====================  =======  =====  ======  =========
crossing               process  VDD    temp    res, cap
=====================  =======  =====  ======  =========
ss_cold                ss       1.62   -40 C   high
ff_hot_low_supply      ff       1.62   125 C   low
tt_cold_high_supply    tt       1.98   -40 C   typical
ss_hot_rc_low          ss       1.62   125 C   low
ff_hot_rc_high         ff       1.98   125 C   high
=====================  =======  =====  ======  =========

The last two are ss_hot and ff_hot with their passives swapped.

Run
---

Every figure in the results table comes from one run, started on Fri Dec 25 12:08:27 UTC 2026 and
finished at 12:26:36 UTC::

    make crossings CROSSINGS_OUT=/tmp/crossings/run1

which runs ``signoff run crossings/crossings.toml -j 1 --out /tmp/crossings/run1`` after ``make all
layout``. The benches and netlists that it read equal those of commit 3889b6b. Its verdict was
SIGNOFF FAIL, with 13 of 14 spec items passed.

The column_read and sleep benches simulate the column as Magic's capacitance extraction of
``build/layout/column.gds``, and every other cell as its schematic. The run's report labels these
rows as schematic as well.

The bitcell margins and the column read rows are sampled in CI. Here they are plain rows on the
nominal draw, because the sampled rows are judged only where the specification places them. The two
sigma rows therefore print the nominal margin a second time and gate nothing, and the goals on mean
minus 4 sigma are left out.

Results
-------

Each cell gives the figure as the run printed it, to six significant digits, in the unit that its name
ends with where it has one, then pass or miss against the limit.

==============================  =======  ==============  =================  ===================  ==============  ==============
figure                          limit    ss_cold         ff_hot_low_supply  tt_cold_high_supply  ss_hot_rc_low   ff_hot_rc_high
==============================  =======  ==============  =================  ===================  ==============  ==============
bitcell.write0_ok               >= 1     1 pass          1 pass             1 pass               1 pass          1 pass
bitcell.read_snm_mv             >= 80    451.1 pass      443.98 pass        539.09 pass          460.52 pass     512.47 pass
bitcell.write1_margin_mv        >= 100   794.785 pass    868.174 pass       1133.51 pass         838.818 pass    1123.59 pass
row_decoder.decode_errors       <= 0     0 pass          0 pass             0 pass               0 pass          0 pass
row_decoder.write_vgnd_drop_mv  <= 150   68.46 pass      24.87 pass         83.619 pass          13.279 pass     40.196 pass
row_decoder.read_vgnd_rise_mv   <= 50    17.9974 pass    19.262 pass        27.6768 pass         15.6305 pass    27.1443 pass
row_decoder.iso_order_ns        >= 0.05  1.20353 pass    0.584722 pass      0.363348 pass        0.986762 pass   0.330863 pass
column_read.read_margin_ns      >= 0.05  0.821068 pass   0.587649 pass      0.315613 pass        0.592277 pass   0.499769 pass
column_read.read_errors         <= 0     0 pass          0 pass             0 pass               0 pass          0 pass
hold.delay_over_insertion_ns    >= 0     1.01709 pass    0.90806 pass       0.50776 pass         1.28767 pass    0.63322 pass
hold.capture_errors             <= 0     0 pass          0 pass             0 pass               0 pass          0 pass
sleep.sleep_current_ua          <= 30    1.15593 pass    3.11299 pass       1.48455 pass         1.46098 pass    4.35949 pass
sleep.current_settle_pct        <= 1     2.38657 miss    0.178863 pass      1.26322 miss         1.05128 miss    1.22755 miss
sleep.vddp_settle_pct           <= 1     0.0438448 pass  0 pass             0.0461034 pass       0.0302259 pass  0 pass
sleep.vddp_max_v                no row   0.128894        0.111613           0.190485             0.578066        0.237602
==============================  =======  ==============  =================  ===================  ==============  ==============

Every sleep current also meets the 10 uA stretch row. At ff_hot_low_supply, tt_cold_high_supply and
ff_hot_rc_high the bitcell bench prints no write-1 pulse width, because its search still flipped the
cell at its lower bound of one edge time (0.15 ns). That figure has no row.

Sleep bench after the mended clock edges
----------------------------------------

The sleep rows above missed their current-settling limit at four crossings. The cause was in the bench:
its clock edges after the 200 us pause were written with six significant digits, so each 150 ps ramp
collapsed to a step. With the times written to the ps, the sleep bench alone was run again at the five
crossings, started on Fri Dec 25 17:02:47 UTC 2026 and finished at 17:08:39 UTC::

    signoff sim crossings/crossings.toml sleep -j 1 --out /tmp/crossings/run2

with the benches of commit d036ae4 and the column extracted as above. Every sleep row is met there.

============================  =======  ========  =================  ===================  =============  ==============
figure                        limit    ss_cold   ff_hot_low_supply  tt_cold_high_supply  ss_hot_rc_low  ff_hot_rc_high
============================  =======  ========  =================  ===================  =============  ==============
sleep.sleep_current_ua        <= 30    1.4206    3.3407             1.839                1.6187         4.7775
sleep.current_settle_pct      <= 1     0.016049  0.0032329          0.013051             0.016618       0.0015699
sleep.vddp_settle_pct         <= 1     0.043549  0                  0.045569             0.030252       0
sleep.vddp_max_v              no row   0.12931   0.11196            0.19096              0.57955        0.23801
============================  =======  ========  =================  ===================  =============  ==============

Every sleep current also meets the 10 uA stretch row. VDDP sits between 0.11 V and 0.58 V in
power-down, the highest at ss_hot_rc_low.

The march at two crossings
--------------------------

The write windows set NMOS-limited delay stages against PMOS-limited VGND and QB edges, which move most
where process and supply cross, so the march was run at ss_cold and ff_hot_low_supply after the clock
gates and the sense header went in. The run started on Sat Dec 26 10:03:18 UTC 2026 and finished at
10:20:42 UTC::

    signoff sim crossings/crossings.toml march --corner ss_cold,ff_hot_low_supply -j 2

on the tree of commit a6c1106, with the column extracted in all 16 columns. Its rows are those of the
march in ``signoff/liven_bank.toml``, with their limits. Every row is met.

==================================  =======  ========  =================
figure                              limit    ss_cold   ff_hot_low_supply
==================================  =======  ========  =================
march.bit_errors                    <= 0     0         0
march.bl0_peak_mv                   <= 100   31.13     34.81
march.wden_after_pch_ns             >= 0.05  0.4052    0.3894
march.pch_after_wden_ns             >= 0.05  0.2076    0.3413
march.wl_after_vgnd_ns              >= 0.05  3.2475    2.6782
march.wl_after_bl_ns                >= 0.05  0.6994    0.4087
march.pch_after_sae_ns              >= 0.05  0.8972    0.9423
march.pch_after_wl_ns               >= 0.05  0.7412    0.8501
march.cycle_end_ns                  <= 12    11.088    8.4324
march.write0_qb_margin_ns           >= 0.05  5.3799    4.1654
march.write1_qb_margin_ns           >= 0.05  2.8628    1.8082
==================================  =======  ========  =================

The cycle ends 11.09 ns after the edge at ss_cold, the longest of any run, against 12 ns.

The same command ran again on the tree of commit bf35b8d, with the input latches' clock line pairs and
the 28 um VGND pull-down in, from Sat Dec 26 15:53 UTC to 16:09 UTC 2026. The march read 2 bits wrong at
ff_hot_low_supply: the read of row 5 at edge 30 returned 0x5550 against 0x5555, so Q0 and Q2 read 0 where
the cells hold 1. Copies of that deck stopped at 625 ns and at 640 ns, one with its own saved vectors and
one with other ones, read Q0 and Q2 as 1 from 613.5 ns on, and their solver steps differed from the full
run's from the first step. The cause is not traced, and the miss is listed in ``signoff/pending``. Every
other row is met.

==================================  =======  ========  =================
figure                              limit    ss_cold   ff_hot_low_supply
==================================  =======  ========  =================
march.bit_errors                    <= 0     0         2 (miss)
march.bl0_peak_mv                   <= 100   35.20     31.88
march.wden_after_pch_ns             >= 0.05  0.5335    0.3137
march.pch_after_wden_ns             >= 0.05  0.2298    0.2572
march.wl_after_vgnd_ns              >= 0.05  3.0071    2.5856
march.wl_after_bl_ns                >= 0.05  0.5934    0.4795
march.pch_after_sae_ns              >= 0.05  0.8669    0.7950
march.pch_after_wl_ns               >= 0.05  0.7784    0.6846
march.cycle_end_ns                  <= 12    10.970    8.4882
march.write0_qb_margin_ns           >= 0.05  5.4088    4.1179
march.write1_qb_margin_ns           >= 0.05  2.5583    1.8937
==================================  =======  ========  =================

Not run
-------

The access, wake and power benches were not run at the crossings, nor any mismatch sample. The rows of
the first table predate the clock gates and the sense header and were not run again, and their write VGND
drop was still read at the pulse's peak, which the row decoder bench now reads at its end. No crossing puts
sf or fs at 125 C, or ss or ff at -40 C and 1.98 V.
