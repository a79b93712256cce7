liven-bank bitcell margins, write timing, read current and leakage

.include @HEADER@
.include @NETLIST@

* tvg, twl_on and twl: the macro's VGND pulse, WL rise after VGND rise and WL width, half supply to
* half supply at the far cell, from the pulse deck at the same corner
.include pulse.spice
.param t0=1.5n
* BL ahead of WL in a write of '0'
.param tbl=0.5n
.param tedge=150p
.param twl_read=2.5n
.param rdrive=200
.param rbit=1k
.csparam vdd_c={vdd}
.csparam tvg_c={tvg}
.csparam t0_c={t0}
.csparam tz_c={t0+twl_on+twl+tbl}
.csparam tedge_c={tedge}
* 1 in a mismatch sample, whose rows take only the read SNM and the write-1 margin
.csparam mc_c={MC_MM_SWITCH}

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

* write 1 from a clean 0
vwsup wsup 0 {vdd}
vwwl wwls 0 pulse(0 {vdd} {t0+twl_on} {tedge} {tedge} {twl-tedge} 20n)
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

* write 0 over a 1 with the macro's edge order
* BL falls before WL and VGND rise and returns only after WL has fallen, so its edge couples into the
* floating X node and the state is judged with MCUT on again
vzsup zsup 0 {vdd}
vzwl zwls 0 pulse(0 {vdd} {t0+twl_on} {tedge} {tedge} {twl-tedge} 20n)
rzwl zwls zwl {rdrive}
czwl zwl 0 1f
vzvg zvgs 0 pulse(0 {vdd} {t0} {tedge} {tedge} {tvg-tedge} 20n)
rzvg zvgs zvg {rdrive}
czvg zvg 0 1f
vzbl zbls 0 pwl(0 {vdd} {t0+twl_on-tbl} {vdd} {t0+twl_on-tbl+tedge} 0 {t0+twl_on+twl+tbl} 0 {t0+twl_on+twl+tbl+tedge} {vdd})
rzbl zbls zbl {rbit}
czbl zbl 0 10f
xz zbl zwl zvg zsup 0 bitcell
.ic v(xz.q)={vdd} v(xz.qb)=0

* contention of a written 0 while VGND is high
vcsup csup 0 {vdd}
vcwl cwls 0 {vdd}
rcwl cwls cwl {rdrive}
vcvg cvgs 0 {vdd}
rcvg cvgs cvg {rdrive}
vcbl cbls 0 0
rcbl cbls cbl {rbit}
xc cbl cwl cvg csup 0 bitcell
.ic v(xc.q)=0 v(xc.qb)={vdd}

* read of a 0, bitline held and bitline released
vasup asup 0 {vdd}
vawl awls 0 pulse(0 {vdd} {t0} {tedge} {tedge} {twl_read-tedge} 20n)
rawl awls awl {rdrive}
cawl awl 0 1f
vavg avg 0 0
vabl abls 0 {vdd}
rabl abls abl 10
xa abl awl avg asup 0 bitcell
.ic v(xa.q)=0 v(xa.qb)={vdd}
cfbl fbl 0 10f
xf fbl awl avg asup 0 bitcell
.ic v(fbl)={vdd} v(xf.q)=0 v(xf.qb)={vdd}

* hold, both states, leakage returned through vhret
vhsup hsup 0 {vdd}
vhbl hbl 0 {vdd}
vhwl hwl 0 0
vhret hret 0 0
xh0 hbl hwl hret hsup hret bitcell
xh1 hbl hwl hret hsup hret bitcell
.ic v(xh0.q)=0 v(xh0.qb)={vdd} v(xh1.q)={vdd} v(xh1.qb)=0

.save v(xsq.q) v(xsq.qb) v(xsqb.qb) v(xsqb.q) v(xw.q) v(xw.qb) v(xz.q) v(xz.qb)
.save v(zwl) v(zbl) v(awl) v(fbl) i(vcvg) i(vabl) i(vhret)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
let vdd = vdd_c
let half = vdd / 2
let tend = tz_c + 2n

* butterfly
dc vsweep 0 $&vdd 2m
wrdata butterfly.txt v(xsq.q) v(xsq.qb) v(xsqb.qb) v(xsqb.q)
destroy all

* nominal transient, at the corners only
if mc_c eq 0
tran 20p $&tend
let last = length(time) - 1
let write0_ok = v(xz.q)[last] lt half and v(xz.qb)[last] gt half
echo "write0_ok = $&write0_ok"
let qb_high = 0.9 * vdd
let twl_from = t0_c + 0.1n
meas tran zqb_rise when v(xz.qb)=$&qb_high rise=1
meas tran zwl_fall when v(zwl)=$&half fall=1 from=$&twl_from
if write0_ok eq 1
  let write0_qb_margin_ns = 1e9 * (zwl_fall - zqb_rise)
  echo "write0_qb_margin_ns = $&write0_qb_margin_ns"
end

let tsteady = tend - 1n
meas tran icont avg i(vcvg) from=$&tsteady to=$&tend
let write0_contention_ua = -1e6 * icont
echo "write0_contention_ua = $&write0_contention_ua"

let tread_from = t0_c + 1n
let tread_to = t0_c + 2n
meas tran iread avg i(vabl) from=$&tread_from to=$&tread_to
let read_current_ua = -1e6 * iread
echo "read_current_ua = $&read_current_ua"
let vread = vdd - 0.3
meas tran tread trig v(awl) val=$&half rise=1 targ v(fbl) val=$&vread fall=1
if tread gt 0
  let read_300mv_ns = 1e9 * tread
  echo "read_300mv_ns = $&read_300mv_ns"
end

meas tran ileak avg i(vhret) from=$&tsteady to=$&tend
let hold_leakage_pa = 1e12 * ileak / 2
echo "hold_leakage_pa = $&hold_leakage_pa"

destroy all
end

* write 1 margin, bisection on the bitline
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
  repeat 10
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
  let write1_margin_mv = 1000 * (vdd - vbl_pass)
  echo "write1_margin_mv = $&write1_margin_mv"
else
  echo "write 1 bracket lost at $&vbl_pass V and $&vbl_fail V"
end

* shortest VGND pulse at a bitline 100 mV low, at the corners only
if mc_c eq 0
* the search stops at one edge time, because a zero pulse width means tstop to ngspice
let vbl = vdd - 0.1
alter vwbl dc = $&vbl
let tvg_pass = 2.4n
let tvg_fail = tedge_c
repeat 8
  let tvg = (tvg_pass + tvg_fail) / 2
  let width = tvg - tedge_c
  alter @vwvg[pulse] = [ 0 $&vdd $&t0_c $&tedge_c $&tedge_c $&width 20n ]
  tran 20p $&tend
  let last = length(time) - 1
  if v(xw.q)[last] gt half and v(xw.qb)[last] lt half
    let const.tvg_pass = const.tvg
  else
    let const.tvg_fail = const.tvg
  end
  destroy all
end
if tvg_pass lt 2.4n and tvg_fail gt tedge_c
  let write1_pulse_ns = 1e9 * tvg_pass
  echo "write1_pulse_ns = $&write1_pulse_ns"
else
  echo "write 1 pulse search ended at $&tvg_fail s and $&tvg_pass s"
end
end
rusage time
.endc
.end
