Argel unfinished: cmp_p50, its SR latch and the encoder after a decision the precharge cuts short
* Design review F1. cmp_p50 (extracted, trim code 0) with its SR latch (THERM4), the encoder ones7
* with its other inputs held at the levels of cmp_p50's transition (THERM0..3 high, THERM5, 6 low,
* each from a kit inverter, as a latch's output stage drives it), so that CODE is 4 or 5; the real
* clock driver behind a kit buffer (the CLK pin), loaded as in the macro; the input through 100 ohm
* a side with the macro's input decoupling and route; each THERM and CODE pin a kit inverter and
* 10 fF, with the macro's routes. The six siblings' front ends are not simulated: their kickback
* on the shared inputs only moves the threshold, which the deck finds itself (doc/notes/
* power-and-latch.md, F1: the figures with and without them); their gates' load on CKI stays. Two
* transients in one deck (a reltol set between a stop and its resume does nothing):
* 1. The normal clock (50 % duty), reltol 1e-4 and a 20 ps largest step, as resolve_od.sp: the
*    threshold from below by a 10-probe bisection of the ideal +50 mV +-64 mV (0.125 mV), then a
*    conversion at threshold - 50 mV and timed ones at threshold + 1, - 1, + 3, - 3, + 10 and
*    - 10 mV, each after one of the other sign: the comparator's regeneration time constant
*    (benches/unfinished_post.py, meas.metastable).
* 2. The clock's high phase cut short (a stimulus: the precharge comes when the +10 mV decision
*    of transient 1 has reached THERM4, so that decisions within a few mV are unfinished then),
*    reltol 1e-6 and a 20 ps largest step (at 1e-5 the local error, 1e-5 of a node's volt, is
*    about 10 uV: flip times 1.5 uV apart differed by 53 ps and the latch's fit left 30 ps rms;
*    at 1e-6 about 10 ps, for 60 s more CPU at slow; the post fits from 3 uV on, as the boundary
*    is known to 1 uV; doc/notes/power-and-latch.md, F1): the boundary where THERM4
*    flips from 0 by bisection of threshold - 0.2 .. + 8 mV in 13 probes (1.0 uV), each probe after
*    a conversion at threshold - 50 mV, THERM4 read at the next rising edge; then the input 3, 10,
*    30 and 100 uV above the boundary, each after a conversion at threshold - 50 mV.
* Each stop of a closed-loop step is checked (it must land on its time, within 30 ps: a step and a
* half); each printed line follows an empty echo (ngspice's progress note has no newline). Prints
* 'probe N MV Q', 'timed N SGN OD', 'cut N DUV Q', 'boundary DUV', 'step N D' for the post
* script, and writes unfinished_normal.txt and unfinished_cut.txt (CLK pin, CKI, THERM4, DP, DN,
* CODE0..2, and the DUT's latch outputs O1, O2 and first buffer outputs O1B, O2B); bench_errors
* counts failed stops and searches (the post prints the figures).
.include cells/ones7.spice
VDD vdd 0 {vdd}
* the source: two DC sources (altered by the searches) and 100 ohm a side
VP inp_s 0 dc 0.8
VN inn_s 0 dc 0.8
RP inp_s inp 100
RN inn_s inn 100
* input route, 15 fF a side, and the macro's input decoupling (as in cells/argel.spice)
XCIP inp 0 cparasitic c=15f
XCIN inn 0 cparasitic c=15f
XDCP inp 0 cap_cmim w=36.5u l=36.5u
XDCN inn 0 cap_cmim w=36.5u l=36.5u
* clock: 80 ps edges, 5 ns period, into a kit buffer (the CLK pin), then the real clock driver,
* which drives the six siblings' gates too: their tails (4/0.13 um each) and integration-node
* precharge PMOS (two of 1/0.13 um each) as one MOS gate of each kind, their output-node precharge
* gates (two each) as 18 fF. Transient 2 alters the pulse's width.
VCK ckin 0 pulse(0 {vdd} 1n 80p 80p 2.42n 5n)
XBCK ckp ckin vdd 0 sg13g2_buf_4
XCD ckp cki vdd 0 clkdrv
XCKT 0 cki 0 0 sg13_lv_nmos w=24u l=0.13u ng=24 as=4.08p ad=4.08p ps=32.64u pd=32.64u
XCKP vdd cki vdd vdd sg13_lv_pmos w=12u l=0.13u ng=12 as=2.04p ad=2.04p ps=16.32u pd=16.32u
XCKL cki 0 cparasitic c=18f
* trim code 0 (T3..T0 = 0000): each pin from a kit inverter and 10 fF of wire
VDT dt 0 {vdd}
XD0 t0 dt vdd 0 sg13g2_inv_1
XD1 t1 dt vdd 0 sg13g2_inv_1
XD2 t2 dt vdd 0 sg13g2_inv_1
XD3 t3 dt vdd 0 sg13g2_inv_1
XW0 t0 0 cparasitic c=10f
XW1 t1 0 cparasitic c=10f
XW2 t2 0 cparasitic c=10f
XW3 t3 0 cparasitic c=10f
XDUT inp inn cki t0 t1 t2 t3 dp dn vdd 0 cmp_p50
XLAT dp dn therm4 vdd 0 sr_latch
* DP and DN's route to the latch, as in cells/argel.spice: 2 fF each
XWDP dp 0 cparasitic c=2f
XWDN dn 0 cparasitic c=2f
* the other THERM lines at the transition's levels, each from a kit inverter
VTH thi 0 dc 0
VTL tlo 0 {vdd}
XH0 therm0 thi vdd 0 sg13g2_inv_1
XH1 therm1 thi vdd 0 sg13g2_inv_1
XH2 therm2 thi vdd 0 sg13g2_inv_1
XH3 therm3 thi vdd 0 sg13g2_inv_1
XH5 therm5 tlo vdd 0 sg13g2_inv_1
XH6 therm6 tlo vdd 0 sg13g2_inv_1
XENC therm0 therm1 therm2 therm3 therm4 therm5 therm6 code0 code1 code2 vdd 0 ones7
* routes as in cells/argel.spice (THERM 4 fF, CODE 4 fF), and each pin's load: a kit inverter and 10 fF
XRT4 therm4 0 cparasitic c=4f
XRC0 code0 0 cparasitic c=4f
XRC1 code1 0 cparasitic c=4f
XRC2 code2 0 cparasitic c=4f
XLT0 lt0 therm0 vdd 0 sg13g2_inv_1
XLT1 lt1 therm1 vdd 0 sg13g2_inv_1
XLT2 lt2 therm2 vdd 0 sg13g2_inv_1
XLT3 lt3 therm3 vdd 0 sg13g2_inv_1
XLT4 lt4 therm4 vdd 0 sg13g2_inv_1
XLT5 lt5 therm5 vdd 0 sg13g2_inv_1
XLT6 lt6 therm6 vdd 0 sg13g2_inv_1
XLC0 lc0 code0 vdd 0 sg13g2_inv_1
XLC1 lc1 code1 vdd 0 sg13g2_inv_1
XLC2 lc2 code2 vdd 0 sg13g2_inv_1
XCT0 therm0 0 cparasitic c=10f
XCT1 therm1 0 cparasitic c=10f
XCT2 therm2 0 cparasitic c=10f
XCT3 therm3 0 cparasitic c=10f
XCT4 therm4 0 cparasitic c=10f
XCT5 therm5 0 cparasitic c=10f
XCT6 therm6 0 cparasitic c=10f
XCC0 code0 0 cparasitic c=10f
XCC1 code1 0 cparasitic c=10f
XCC2 code2 0 cparasitic c=10f
.option method=gear
.control
set num_threads=1
save v(ckp) v(cki) v(therm4) v(dp) v(dn) v(code0) v(code1) v(code2) v(vdd)
save v(xdut.o1) v(xdut.o2) v(xdut.o1b) v(xdut.o2b)
let bad = 0
*
* ===== transient 1: the normal clock ======================================================
* conversion n has its clock edge at 1 + 5 n ns; each is read at its stop, 2.7 ns after the
* edge (0.2 ns after the CLK pin falls), where the input for the next is set. Conversion 0 is
* the first probe (its input from the operating point; it sets the latch either way).
option reltol=1e-4
let lo = -14
let hi = 114
let vmv = 50
alter vp dc = 0.8 + vmv*0.5e-3
alter vn dc = 0.8 - vmv*0.5e-3
let n = 0
stop when time = 3.7n
tran 20p 87n
let vdv = v(vdd)[length(v(vdd))-1]
* the threshold from below: ideal +50 mV +-64 mV in 10 probes (0.125 mV)
let k = 0
repeat 10
  let ts = (3.7 + 5*n)*1e-9
  let tl = time[length(time)-1]
  if (tl lt ts - 1e-13) + (tl gt ts + 0.03e-9)
    echo
    echo ERROR: the transient stopped at $&tl s, not at its stop at $&ts s
    let bad = 1
  end
  let qv = v(therm4)[length(v(therm4))-1]
  echo
  echo probe $&n $&vmv $&qv
  if qv gt 0.5*vdv
    let hi = vmv
  else
    let lo = vmv
  end
  if k lt 9
    let vmv = (lo + hi)/2
    alter vp dc = 0.8 + vmv*0.5e-3
    alter vn dc = 0.8 - vmv*0.5e-3
    let n = n + 1
    let ts = (3.7 + 5*n)*1e-9
    delete all
    stop when time = $&ts
    stop when time ge $&ts
    resume
  end
  let k = k + 1
end
if (lo eq -14) + (hi eq 114)
  echo
  echo ERROR: no crossing: the threshold lies outside -14 .. 114 mV
  let bad = 1
end
let thr = (lo + hi)/2
* timed: threshold - 50 mV, then + 1, - 1, + 3, - 3, + 10, - 10 mV, each after one of the other sign
compose tod values 0 1 1 3 3 10 10
compose tsp values 0 2 0 2 0 2 0
let k = 0
repeat 7
  let vmv = thr + (tsp[k] - 1)*tod[k] - 50*(k eq 0)
  alter vp dc = 0.8 + vmv*0.5e-3
  alter vn dc = 0.8 - vmv*0.5e-3
  let n = n + 1
  let ts = (3.7 + 5*n)*1e-9
  delete all
  stop when time = $&ts
  stop when time ge $&ts
  resume
  let tl = time[length(time)-1]
  if (tl lt ts - 1e-13) + (tl gt ts + 0.03e-9)
    echo
    echo ERROR: the transient stopped at $&tl s, not at its stop at $&ts s
    let bad = 1
  end
  if k gt 0
    let sg = tsp[k] - 1
    let od = tod[k]
    echo
    echo timed $&n $&sg $&od
  end
  let k = k + 1
end
* on past the next edge, so that the last timed conversion is whole
delete all
resume
* the cut: the decision time at + 10 mV (CLK pin 50 % to THERM4 at 90 %), conversion n - 1, and
* when CKI falls in it (the normal precharge)
let half = 0.5*vdv
let q9 = 0.9*vdv
let ta = (1 + 5*(n - 1))*1e-9 - 0.2e-9
let tk = 0
let tq = 1
let tp = 1
meas tran tk when v(ckp)=$&half rise=1 td=$&ta > /dev/null
meas tran tq when v(therm4)=$&q9 rise=1 td=$&tk > /dev/null
meas tran tp when v(cki)=$&half fall=1 td=$&tk > /dev/null
let t10 = tq - tk
let t10ns = t10*1e9
let tpn = tp - tk
let tpnns = tpn*1e9
wrdata unfinished_normal.txt v(ckp) v(cki) v(therm4) v(dp) v(dn) v(code0) v(code1) v(code2) v(xdut.o1) v(xdut.o2) v(xdut.o1b) v(xdut.o2b)
echo
echo threshold_mv = $&thr
echo
echo decide_10mv_ns = $&t10ns
echo
echo precharge_ns = $&tpnns
* carried into transient 2 (6 significant digits: thr to 0.1 uV or so, a fixed point there)
set thrs = "$&thr"
set vdvs = "$&vdv"
* the cut: the precharge (CKI falling 50 %) at the +10 mV decision time; the PWL pulse's width is
* the CLK pin's high phase less 80 ps, and CKI falls tpn - 2.5 ns after the CLK pin does
let wpul = t10 - (tpn - 2.42e-9)
set wpuls = "$&wpul"
set bads = "$&bad"
*
* ===== transient 2: the clock's high phase cut short ======================================
* The CLK pin's high phase cut so that the precharge starts when a decision 10 mV past the
* threshold has just reached THERM4 (90 %): decisions within a few mV are unfinished then.
alter @vck[pulse] = [ 0 $vdvs 1n 80p 80p $wpuls 5n ]
option reltol=1e-6
* conversion 0 at thr - 50 mV (its input from the operating point)
alter vp dc = 0.8 + ($thrs - 50)*0.5e-3
alter vn dc = 0.8 - ($thrs - 50)*0.5e-3
stop when time = 3.7n
tran 20p 172n
* vectors made before this transient belong to the first one's plot: made again here
let thr = $thrs
let vdv = $vdvs
let bad = $bads
let wcut = $wpuls + 0.08e-9
let vpre = thr - 50
let n = 0
* --- the boundary where THERM4 flips from 0: thr - 0.2 mV .. thr + 8 mV in 13 probes (1.0 uV).
* Each probe follows a conversion at thr - 50 mV, which resets the latch: with the clock cut
* short, an input between the threshold and the boundary sets nothing and resets nothing, so
* the latch keeps what it held (a probe after a 1 reads 1). The probe's input is set 2.7 ns
* after the edge of the conversion before, THERM4 is read at the probe's next edge (5 ns after
* its own), and the next input at thr - 50 mV is set 2.7 ns after the probe's edge. A boundary
* below the threshold cannot be (a 0 there is a reset), and the precharge comes when a 10 mV
* decision is done, so the boundary lies within the window.
let lo = thr - 0.2
let hi = thr + 8
let lo0 = lo
let hi0 = hi
repeat 13
  let vmv = (lo + hi)/2
  alter vp dc = 0.8 + vmv*0.5e-3
  alter vn dc = 0.8 - vmv*0.5e-3
  let n = n + 1
  let ts = (3.7 + 5*n)*1e-9
  delete all
  stop when time = $&ts
  stop when time ge $&ts
  resume
  let tl = time[length(time)-1]
  if (tl lt ts - 1e-13) + (tl gt ts + 0.03e-9)
    echo
    echo ERROR: the transient stopped at $&tl s, not at its stop at $&ts s
    let bad = 1
  end
  alter vp dc = 0.8 + vpre*0.5e-3
  alter vn dc = 0.8 - vpre*0.5e-3
  let ts = (6 + 5*n)*1e-9
  delete all
  stop when time = $&ts
  stop when time ge $&ts
  resume
  let tl = time[length(time)-1]
  if (tl lt ts - 1e-13) + (tl gt ts + 0.03e-9)
    echo
    echo ERROR: the transient stopped at $&tl s, not at its stop at $&ts s
    let bad = 1
  end
  let qv = v(therm4)[length(v(therm4))-1]
  let duv = (vmv - thr)*1e3
  echo
  echo cut $&n $&duv $&qv
  if qv gt 0.5*vdv
    let hi = vmv
  else
    let lo = vmv
  end
  let n = n + 1
  let ts = (3.7 + 5*n)*1e-9
  delete all
  stop when time = $&ts
  stop when time ge $&ts
  resume
  let tl = time[length(time)-1]
  if (tl lt ts - 1e-13) + (tl gt ts + 0.03e-9)
    echo
    echo ERROR: the transient stopped at $&tl s, not at its stop at $&ts s
    let bad = 1
  end
end
if (lo eq lo0) + (hi eq hi0)
  echo
  echo ERROR: no boundary between 0.2 mV below and 8 mV above the threshold
  let bad = 1
end
* --- stepped away from the boundary (the bracket's midpoint) by 3, 10, 30 and 100 uV, each
* after a conversion at thr - 50 mV (the first: the bisection's last)
let bnd = (lo + hi)/2
let buv = (bnd - thr)*1e3
echo
echo boundary $&buv
compose dus values 3 10 30 100
let k = 0
repeat 4
  let vmv = bnd + dus[k]*1e-3
  alter vp dc = 0.8 + vmv*0.5e-3
  alter vn dc = 0.8 - vmv*0.5e-3
  let n = n + 1
  let ts = (3.7 + 5*n)*1e-9
  delete all
  stop when time = $&ts
  stop when time ge $&ts
  resume
  let tl = time[length(time)-1]
  if (tl lt ts - 1e-13) + (tl gt ts + 0.03e-9)
    echo
    echo ERROR: the transient stopped at $&tl s, not at its stop at $&ts s
    let bad = 1
  end
  alter vp dc = 0.8 + vpre*0.5e-3
  alter vn dc = 0.8 - vpre*0.5e-3
  let duv = dus[k]
  echo
  echo step $&n $&duv
  if k lt 3
    let n = n + 1
    let ts = (3.7 + 5*n)*1e-9
    delete all
    stop when time = $&ts
    stop when time ge $&ts
    resume
    let tl = time[length(time)-1]
    if (tl lt ts - 1e-13) + (tl gt ts + 0.03e-9)
      echo
      echo ERROR: the transient stopped at $&tl s, not at its stop at $&ts s
      let bad = 1
    end
  end
  let k = k + 1
end
* on to 0.6 ns past the last step's next edge
delete all
resume
wrdata unfinished_cut.txt v(ckp) v(cki) v(therm4) v(dp) v(dn) v(code0) v(code1) v(code2) v(xdut.o1) v(xdut.o2) v(xdut.o1b) v(xdut.o2b)
let wns = wcut*1e9
let bwid = (hi - lo)*1e6
echo
echo cut_high_ns = $&wns
echo
echo boundary_bracket_nv = $&bwid
echo
echo bench_errors = $&bad
.endc
.end
