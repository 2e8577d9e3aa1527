Argel resolve: how fast the outer comparator resolves 2 mV past its threshold
* The row resolve_time: slow (ss 1.08 V -40 C). cmp_p150 at trim code 0 in its block run
* (outer_block.inc). Its threshold is found first by a closed-loop binary search in one transient
* (stop, alter, resume: one conversion a probe) over the ideal +150 mV +-128 mV in ten probes
* (0.25 mV); a result within one step of either end is no crossing (design review R2), and then
* no figure is printed. Then four timed conversions in the same transient: t - 50 mV, t + 2 mV
* (the SR latch output must rise in it), t + 50 mV, t - 2 mV (it must fall): each timed one
* follows one on the other side, so the output moves in it (R4). The time runs from the CLK
* pin's rising 50 % crossing to the output crossing 90 % (rise) or 10 % (fall) of VDD; an output
* already past that level at the edge, or crossing it only after the next edge, gives no figure.
* Prints resolve_rise_ns, resolve_fall_ns and the slower as resolve_ns.
* Numerics: reltol 1e-4 and a 20 ps largest step (the block's own 1e-3 and 100 ps read 45 ps short
* of the converged time at 2 mV; resolve against overdrive, doc/notes/datasheet-measurements.md).
.include outer_block.inc
.control
save v(q) v(ckp) v(vdd)
* units of 1/8 mV: 22 mV = 176, 278 mV = 2224
set lo = 176
set hi = 2224
set n = 0
set bad = 0
stop when time = 3.7n
option reltol=1e-4
tran 20p 78.8n
let vdv = v(vdd)[length(v(vdd))-1]
repeat 10
  let m = ($lo + $hi)/2
  set m = "$&m"
  let vmv = $m*0.125
  let vpv = 0.8 + vmv*0.5e-3
  let vnv = 0.8 - vmv*0.5e-3
  alter vp dc = vpv
  alter vn dc = vnv
  let n = $n + 1
  set n = "$&n"
  let ts = (3.7 + 5*$n)*1e-9
  delete all
  stop when time = $&ts
  stop when time ge $&ts
  resume
  let tl = time[length(time)-1]
  if (tl lt ts - 1e-13) + (tl gt ts + 0.11e-9)
    echo the transient stopped at $&tl s, not at its stop at $&ts s
    set bad = 1
  end
  let qv = v(q)[length(v(q))-1]
  echo
  echo probe 6 0 $&vmv $&qv $&vdv
  if qv gt 0.7*vdv
    set hi = "$m"
  else
    if qv lt 0.3*vdv
      set lo = "$m"
    else
      echo undecided output $&qv V at $&vmv mV
      set bad = 1
    end
  end
end
let edge = ($lo eq 176) + ($hi eq 2224)
if edge gt 0
  echo no crossing: the threshold lies outside 22 .. 278 mV
  set bad = 1
end
let thr = ($lo + 1)*0.125
echo
echo threshold_mv = $&thr
* conversion 11: t - 50 mV
let vmv = thr + -50
let vpv = 0.8 + vmv*0.5e-3
let vnv = 0.8 - vmv*0.5e-3
alter vp dc = vpv
alter vn dc = vnv
let n = $n + 1
set n = "$&n"
let ts = (3.7 + 5*$n)*1e-9
delete all
stop when time = $&ts
stop when time ge $&ts
resume
let tl = time[length(time)-1]
if (tl lt ts - 1e-13) + (tl gt ts + 0.11e-9)
  echo the transient stopped at $&tl s, not at its stop at $&ts s
  set bad = 1
end
* conversion 12: t + 2 mV, timed rise
let vmv = thr + 2
let vpv = 0.8 + vmv*0.5e-3
let vnv = 0.8 - vmv*0.5e-3
alter vp dc = vpv
alter vn dc = vnv
let n = $n + 1
set n = "$&n"
let ts = (3.7 + 5*$n)*1e-9
delete all
stop when time = $&ts
stop when time ge $&ts
resume
let tl = time[length(time)-1]
if (tl lt ts - 1e-13) + (tl gt ts + 0.11e-9)
  echo the transient stopped at $&tl s, not at its stop at $&ts s
  set bad = 1
end
* conversion 13: t + 50 mV
let vmv = thr + 50
let vpv = 0.8 + vmv*0.5e-3
let vnv = 0.8 - vmv*0.5e-3
alter vp dc = vpv
alter vn dc = vnv
let n = $n + 1
set n = "$&n"
let ts = (3.7 + 5*$n)*1e-9
delete all
stop when time = $&ts
stop when time ge $&ts
resume
let tl = time[length(time)-1]
if (tl lt ts - 1e-13) + (tl gt ts + 0.11e-9)
  echo the transient stopped at $&tl s, not at its stop at $&ts s
  set bad = 1
end
* conversion 14: t - 2 mV, timed fall
let vmv = thr + -2
let vpv = 0.8 + vmv*0.5e-3
let vnv = 0.8 - vmv*0.5e-3
alter vp dc = vpv
alter vn dc = vnv
let n = $n + 1
set n = "$&n"
let ts = (3.7 + 5*$n)*1e-9
delete all
stop when time = $&ts
stop when time ge $&ts
resume
let tl = time[length(time)-1]
if (tl lt ts - 1e-13) + (tl gt ts + 0.11e-9)
  echo the transient stopped at $&tl s, not at its stop at $&ts s
  set bad = 1
end
* conversion 12 (edge at 61 ns) rises, conversion 14 (edge at 71 ns) falls
let half = 0.5*vdv
let hi9 = 0.9*vdv
let lo1 = 0.1*vdv
meas tran tcr when v(ckp)=$&half rise=1 td=60.9n
meas tran tcf when v(ckp)=$&half rise=1 td=70.9n
meas tran qr0 find v(q) at=$&tcr
meas tran qf0 find v(q) at=$&tcf
meas tran tqr when v(q)=$&hi9 rise=1 td=$&tcr
meas tran tqf when v(q)=$&lo1 fall=1 td=$&tcf
if qr0 ge hi9
  echo the output already sits high at the timed rising edge
  set bad = 1
end
if qf0 le lo1
  echo the output already sits low at the timed falling edge
  set bad = 1
end
let rise = (tqr - tcr)*1e9
let fall = (tqf - tcf)*1e9
let late = (rise gt 5) + (fall gt 5)
if late gt 0
  echo the output crosses only after the next rising edge
  set bad = 1
end
if $bad eq 0
  echo
  echo resolve_rise_ns = $&rise
  echo
  echo resolve_fall_ns = $&fall
  if rise gt fall
    echo
    echo resolve_ns = $&rise
  else
    echo
    echo resolve_ns = $&fall
  end
end
.endc
.end
