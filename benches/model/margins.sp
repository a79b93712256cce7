liven-bank model blocks: read butterfly and write-1 margin of one cell

.include @HEADER@
.include @NETLIST@

.param t0=1n
.param tvg=0.8n
.param tedge=150p
.param twl=2.5n
.param rdrive=200
.param rbit=1k
.csparam vdd_c={vdd}
.csparam tend_c={t0+twl+2n}

* read butterfly, one half-cell forced on each instance
vrsup rsup 0 {vdd}
vrwl rwl 0 {vdd}
vrbl rbl 0 {vdd}
vrvg rvg 0 0
vsweep sweep 0 0
rforceq sweep xsq.q 10
rforceqb sweep xsqb.qb 10
xsq rbl rwl rvg rsup 0 bitcell
xsqb rbl rwl rvg rsup 0 bitcell

* write 1 from a clean 0, the bitcell bench's circuit
vwsup wsup 0 {vdd}
vwwl wwls 0 pulse(0 {vdd} {t0} {tedge} {tedge} {twl-tedge} 20n)
rwwl wwls wwl {rdrive}
cwwl wwl 0 1f
vwvg wvgs 0 pulse(0 {vdd} {t0} {tedge} {tedge} {tvg-tedge} 20n)
rwvg wvgs wvg {rdrive}
cwvg wvg 0 1f
vwbl wbls 0 {vdd}
rwbl wbls wbl {rbit}
cwbl wbl 0 10f
xw wbl wwl wvg wsup 0 bitcell
.ic v(xw.q)=0 v(xw.qb)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
let vdd = vdd_c
let half = vdd / 2
let tend = tend_c

* butterfly
dc vsweep 0 $&vdd 2m
wrdata butterfly.txt v(xsq.q) v(xsq.qb) v(xsqb.qb) v(xsqb.q)
destroy all

* write-1 margin, bisection on the bitline between a passing and a failing level
save v(xw.q) v(xw.qb)
let vbl_pass = vdd + 0.05
let vbl_fail = 0
let bracket = 1
alter vwbl dc = $&vbl_pass
tran 20p $&tend
let last = length(time) - 1
if v(xw.q)[last] lt half or v(xw.qb)[last] gt half
  let const.bracket = 0
end
destroy all
alter vwbl dc = $&vbl_fail
tran 20p $&tend
let last = length(time) - 1
if v(xw.q)[last] gt half and v(xw.qb)[last] lt half
  let const.bracket = 0
end
destroy all
if bracket eq 1
  repeat 9
    let vbl = (vbl_pass + vbl_fail) / 2
    alter vwbl dc = $&vbl
    tran 20p $&tend
    let last = length(time) - 1
    if v(xw.q)[last] gt half and v(xw.qb)[last] lt half
      let const.vbl_pass = const.vbl
    else
      let const.vbl_fail = const.vbl
    end
    destroy all
  end
  let write1_margin_v = vdd - vbl_pass
  echo "write1_margin_v = $&write1_margin_v"
else
  echo "write 1 bracket lost at $&vbl_pass V and $&vbl_fail V"
end
rusage time
.endc
.end
