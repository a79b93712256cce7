liven-bank flops: 256 kit flops holding data, CLK running at 50 MHz and CLK stopped low
.param supply={vdd}
* gmin across every junction adds about 1.8 pA a device at full supply, more than a flop leaks at
* 27 C, so it is lowered.
.option gmin=1e-15

* 256 identical flops leak 256 times one flop, and the leakage depends on the stored bit, so each
* case simulates one flop holding 0 and one holding 1 and scales their sum by 128. The kit's
* netlist carries no junction areas, which leaves the flops' junction leakage out.

* supplies, one for each case
VDDRUN VDDRUN 0 {supply}
VDDSTOP VDDSTOP 0 {supply}

* clocks through a source resistance: one at 50 MHz for 20 cycles, one stopped low after three edges
VCLKRUN CLKRUN_SOURCE 0 PULSE(0 {supply} 9.925n 150p 150p 9.85n 20n 20)
RCLKRUN CLKRUN_SOURCE CLKRUN 50
VCLKSTOP CLKSTOP_SOURCE 0 PWL(0 0 9.925n 0 10.075n {supply} 19.925n {supply} 20.075n 0
+ 29.925n 0 30.075n {supply} 39.925n {supply} 40.075n 0 49.925n 0 50.075n {supply} 59.925n {supply} 60.075n 0)
RCLKSTOP CLKSTOP_SOURCE CLKSTOP 50
CCLKRUN CLKRUN 0 2f
CCLKSTOP CLKSTOP 0 2f

* data, held from before the first edge, separate for each case to keep the running clock's
* kickback out of the stopped flops
VDRUNLOW DRUNLOW_SOURCE 0 0
RDRUNLOW DRUNLOW_SOURCE DRUNLOW 1k
CDRUNLOW DRUNLOW 0 2f
VDRUNHIGH DRUNHIGH_SOURCE 0 PWL(0 0 1n 0 1.15n {supply})
RDRUNHIGH DRUNHIGH_SOURCE DRUNHIGH 1k
CDRUNHIGH DRUNHIGH 0 2f
VDSTOPLOW DSTOPLOW_SOURCE 0 0
RDSTOPLOW DSTOPLOW_SOURCE DSTOPLOW 1k
CDSTOPLOW DSTOPLOW 0 2f
VDSTOPHIGH DSTOPHIGH_SOURCE 0 PWL(0 0 1n 0 1.15n {supply})
RDSTOPHIGH DSTOPHIGH_SOURCE DSTOPHIGH 1k
CDSTOPHIGH DSTOPHIGH 0 2f

* flops
XRUN0 CLKRUN DRUNLOW 0 0 VDDRUN VDDRUN QRUN0 sky130_fd_sc_hd__dfxtp_1
XRUN1 CLKRUN DRUNHIGH 0 0 VDDRUN VDDRUN QRUN1 sky130_fd_sc_hd__dfxtp_1
XSTOP0 CLKSTOP DSTOPLOW 0 0 VDDSTOP VDDSTOP QSTOP0 sky130_fd_sc_hd__dfxtp_1
XSTOP1 CLKSTOP DSTOPHIGH 0 0 VDDSTOP VDDSTOP QSTOP1 sky130_fd_sc_hd__dfxtp_1

* output load, two gate inputs and local wire
CQRUN0 QRUN0 0 5f
CQRUN1 QRUN1 0 5f
CQSTOP0 QSTOP0 0 5f
CQSTOP1 QSTOP1 0 5f

.control
set num_threads=1
save i(vddrun) i(vddstop) i(vclkrun) v(qrun0) v(qrun1) v(qstop0) v(qstop1) v(vddrun)

* running: ten whole cycles, in fine steps
tran 50p 400n
let half = 0.5 * vecmax(v(vddrun))
meas tran run_current avg i(vddrun) from=200n to=400n

* The CLK pins are charged by the clock source, which takes the charge back on the falling edge, so
* the charge of one rising edge is counted as drawn from VDD, as a clock buffer would draw it.
meas tran clock_charge integ i(vclkrun) from=389n to=399n

meas tran run_low find v(qrun0) at=399n
meas tran run_high find v(qrun1) at=399n
let flops_running_errors = (run_low gt half) + (run_high lt half)
let flops_clock_pin_ua = -clock_charge * 50e6 * 128 * 1e6
let flops_running_ua = -run_current * 128 * 1e6 + flops_clock_pin_ua
print flops_running_errors
if flops_running_errors eq 0
  print flops_running_ua flops_clock_pin_ua
end

* The stack nodes of the stopped flops settle by leakage alone, over microseconds at 27 C and far
* longer when cold, so this run goes on to 20 ms in long steps once the clocks have stopped.
tran 10n 20m 0 100u
let half = 0.5 * vecmax(v(vddrun))
meas tran stop_early avg i(vddstop) from=12m to=16m
meas tran stop_late avg i(vddstop) from=16m to=20m

meas tran stop_low find v(qstop0) at=20m
meas tran stop_high find v(qstop1) at=20m
let flops_stopped_errors = (stop_low gt half) + (stop_high lt half)
let flops_stopped_ua = -stop_late * 128 * 1e6
let flops_stopped_settle_pct = 100 * abs(stop_late - stop_early) / abs(stop_late)
print flops_stopped_errors
if flops_stopped_errors eq 0
  print flops_stopped_ua flops_stopped_settle_pct
end
rusage time
.endc
.end
