Argel undecided: the outer comparator's SR latch after a decision the precharge may cut short
* Design review E4. With the NAND SR latch, DP = DN = 0 forces Q = 1, and the precharge then
* releases SB and RB together: a race. This deck puts the input as close to the threshold as a
* closed-loop search can find it and reads what the latch holds at the next capture edge.
* cmp_p150 at trim code 0 in its block run (outer_block.inc), at slow. In one transient (stop,
* alter, resume: one conversion a probe, as mismatch.sp and resolve.sp): the threshold by
* bisection of the ideal +150 mV +- 128 mV in 20 probes (a last bracket of 0.24 uV); a result
* within one step of either end is no crossing (design review R2), and then no figure is printed.
* Then, each case after a conversion of the opposite sign:
*   conversion 21: threshold - 50 mV    22: threshold + 0.1 uV (case up)
*   conversion 23: threshold + 50 mV    24: threshold - 0.1 uV (case down)
* Either case may land either way: the threshold moves by a few uV with the previous decision,
* and below that the simulator's own numerics decide (design note on power and the SR latch, E4). So
* the cases show how late a decision this close to the threshold comes (decide_ns) and what the
* latch does with it; they cannot place the comparator in its tie (DP = DN low at the precharge).
* For each case: DP and DN when the precharge starts (the comparators' clock CKI falling through
* half VDD), the decision time (CLK pin rising 50 % to the first of DP, DN falling through 10 %
* of VDD; 9 ns when neither falls, an unfinished decision) and THERM (the latch output q) at the
* next rising edge of the CLK pin. A case is undecided when q there lies between 10 and 90 % of
* VDD; unfinished when DP and DN at the precharge are not one below 10 % and one above 90 % of
* VDD. Prints undecided_outputs (the row: 0) and unfinished_decisions.
* Numerics: reltol 1e-5 and a 5 ps largest step all through (the search's threshold holds only
* for the numerics that found it, so the cases run in the same transient, on the same step).
.include outer_block.inc
.control
set num_threads=1
save v(q) v(ckp) v(cki) v(dp) v(dn) v(vdd)
option reltol=1e-5
* the search in mV of VINP - VINN
let lo = 22
let hi = 278
let n = 0
let bad = 0
stop when time = 3.7n
tran 5p 128.8n
let vdv = v(vdd)[length(v(vdd))-1]
repeat 20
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
  if (tl lt ts - 1e-13) + (tl gt ts + 0.11e-9)
    echo the transient stopped at $&tl s, not at its stop at $&ts s
    let bad = 1
  end
  let qv = v(q)[length(v(q))-1]
  let duv = (vmv - 150)*1000
  echo probe $&n at ideal + $&duv uV: q = $&qv V
  if qv gt 0.7*vdv
    let hi = vmv
  else
    if qv lt 0.3*vdv
      let lo = vmv
    else
      echo undecided output $&qv V in probe $&n
      let bad = 1
    end
  end
end
let edge = (lo eq 22) + (hi eq 278)
if edge gt 0
  echo no crossing: the threshold lies outside 22 .. 278 mV
  let bad = 1
end
let thr = (lo + hi)/2
let wuv = (hi - lo)*1000
echo the threshold lies in a bracket of $&wuv uV
* conversions 21 to 24: threshold - 50 mV, + 0.1 uV, + 50 mV, - 0.1 uV
let i = 0
repeat 4
  let vmv = thr - 50*(i eq 0) + 1e-4*(i eq 1) + 50*(i eq 2) - 1e-4*(i eq 3)
  alter vp dc = 0.8 + vmv*0.5e-3
  alter vn dc = 0.8 - vmv*0.5e-3
  let n = n + 1
  let ts = (3.7 + 5*n)*1e-9
  delete all
  stop when time = $&ts
  stop when time ge $&ts
  resume
  let tl = time[length(time)-1]
  if (tl lt ts - 1e-13) + (tl gt ts + 0.11e-9)
    echo the transient stopped at $&tl s, not at its stop at $&ts s
    let bad = 1
  end
  let i = i + 1
end
* then to the rising edge after conversion 24 and a little past it
delete all
resume
let half = 0.5*vdv
let lo1 = 0.1*vdv
let hi9 = 0.9*vdv
* DP or DN, whichever is lower: its first fall through 10 % of VDD is the decision
let dlow = v(dp) - (v(dp) - v(dn))*(v(dn) lt v(dp))
* case up: conversion 22 (CLK pin rising near 111 ns), read at the edge near 116 ns;
* case down: conversion 24 (near 121 ns), read at the edge near 126 ns
compose tedge values 111e-9 121e-9
let undec = 0
let unfin = 0
let k = 0
repeat 2
  let t0 = tedge[k] - 0.5e-9
  let t1 = tedge[k] + 4.5e-9
  meas tran tck when v(ckp)=$&half rise=1 td=$&t0
  meas tran tpre when v(cki)=$&half fall=1 td=$&t0
  meas tran tnext when v(ckp)=$&half rise=1 td=$&t1
  let tdec = 9e-9 + tck
  meas tran tdec when dlow=$&lo1 fall=1 td=$&tck
  meas tran dpv find v(dp) at=$&tpre
  meas tran dnv find v(dn) at=$&tpre
  meas tran qv find v(q) at=$&tnext
  let dns = (tdec - tck)*1e9
  if tdec gt tpre
    let dns = 9
  end
  let u = (qv gt lo1)*(qv lt hi9)
  let f = 1 - (dpv lt lo1)*(dnv gt hi9) - (dnv lt lo1)*(dpv gt hi9)
  let undec = undec + u
  let unfin = unfin + f
  if k eq 0
    let up_dp_v = dpv
    let up_dn_v = dnv
    let up_q_v = qv
    let up_decide_ns = dns
  else
    let down_dp_v = dpv
    let down_dn_v = dnv
    let down_q_v = qv
    let down_decide_ns = dns
  end
  let k = k + 1
end
if bad eq 0
  echo
  echo threshold_mv = $&thr
  echo up_dp_v = $&up_dp_v
  echo up_dn_v = $&up_dn_v
  echo up_decide_ns = $&up_decide_ns
  echo up_q_v = $&up_q_v
  echo down_dp_v = $&down_dp_v
  echo down_dn_v = $&down_dn_v
  echo down_decide_ns = $&down_decide_ns
  echo down_q_v = $&down_q_v
  echo unfinished_decisions = $&unfin
  echo undecided_outputs = $&undec
end
.endc
.end
