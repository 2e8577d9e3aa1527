Argel resolve_od: the outer comparator's resolve time against overdrive
* resolve.sp's method at six overdrives (0.5, 1, 2, 5, 10 and 20 mV), for the datasheet; run at
* slow (ss 1.08 V -40 C) outside CI (`make resolve-od`). cmp_p150 at trim code 0 in its block
* run (outer_block.inc: SR latch, clock driver, trim drivers, THERM load, sibling replicas).
* In one transient (stop, alter, resume: one conversion a step):
* 1. the threshold met from below: a binary search over the ideal +150 mV +-128 mV in twelve
*    probes (0.0625 mV), each probe preceded by a conversion 50 mV below it, as the timed rising
*    conversions are; a result within one step of either end is no crossing (design review R2);
* 2. the threshold met from above: over the first one's +-4 mV in seven probes (0.0625 mV), each
*    preceded by a conversion 50 mV above it; the two differ by the comparator's memory of the
*    conversion before (printed as threshold_up_mv and threshold_down_mv);
* 3. at each overdrive, a conversion at t_up - 50 mV, then t_up + od (timed: the SR latch output
*    must rise in it), a conversion at t_down + 50 mV, then t_down - od (timed: it must fall).
* The sub-millivolt overdrives need the threshold to a small fraction of them and converged
* numerics: the searches go to 0.0625 mV, and the deck runs at reltol 1e-4 with a 20 ps largest
* step. Against reltol 3e-5 (20 ps) the times agree within 2 ps; reltol 1e-4 with 50 ps read up to
* 23 ps faster, and the block runs' 1e-3 with 100 ps (resolve.sp) 45 ps faster at 2 mV
* (doc/notes/datasheet-measurements.md, failure 3).
* Each timed conversion prints 'timed SGN OD N VIN' (SGN 1 rising, -1 falling); the post
* script (benches/resolve_od_post.py) times it from resolve_od.txt as resolve.sp does: from the
* CLK pin's rising 50 % crossing to the output crossing 90 % (rise) or 10 % (fall) of VDD
* (meas.timing.resolve, which gives no figure when the output does not move in that
* conversion), and prints resolve_<od>_ns, the slower.
.include outer_block.inc
.control
option reltol=1e-4
save v(q) v(ckp) v(vdd)
set n = 0
set bad = 0
* conversion 0 is a warm-up; conversion n has its clock edge at 1 + 5 n ns and is read at its
* stop, 2.7 ns after the edge (0.2 ns after CLK falls), where the next input is set.
* 63 conversions: 24 + 14 probing, 24 timed
stop when time = 3.7n
tran 20p 319.0n
let vdv = v(vdd)[length(v(vdd))-1]
*
* --- 1. the threshold from below: units of 1/16 mV, 22 mV = 352, 278 mV = 4448 --------------
set lo = 352
set hi = 4448
repeat 12
  let m = ($lo + $hi)/2
  set m = "$&m"
  foreach off -50 0
    let vmv = $m*0.0625 + $off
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
  end
  let qv = v(q)[length(v(q))-1]
  echo
  echo probe 6 up $&vmv $&qv $&vdv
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
let edge = ($lo eq 352) + ($hi eq 4448)
if edge gt 0
  echo no crossing: the threshold lies outside 22 .. 278 mV
  set bad = 1
end
let tup = ($lo + 0.5)*0.0625
let lo0 = $lo - 64
let hi0 = $lo + 64
set lo = "$&lo0"
set hi = "$&hi0"
*
* --- 2. the threshold from above: the first one's +-4 mV ----------------------------------
repeat 7
  let m = ($lo + $hi)/2
  set m = "$&m"
  foreach off 50 0
    let vmv = $m*0.0625 + $off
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
  end
  let qv = v(q)[length(v(q))-1]
  echo
  echo probe 6 down $&vmv $&qv $&vdv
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
let edge = ($lo eq $&lo0) + ($hi eq $&hi0)
if edge gt 0
  echo no crossing: the threshold from above lies more than 4 mV from the one from below
  set bad = 1
end
let tdn = ($lo + 0.5)*0.0625
*
* --- 3. the timed conversions --------------------------------------------------------------
foreach od 0.5 1 2 5 10 20
* sgn 1: rising (from t_up - 50 mV to t_up + od); sgn -1: falling (t_down + 50 mV, t_down - od)
  foreach sgn 1 -1
    let base = (tup*(1 + $sgn) + tdn*(1 - $sgn))/2
    let pre = base - $sgn*50
    let tim = base + $sgn*$od
    foreach which pre tim
      let vmv = $which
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
    end
    echo
    echo timed $sgn $od $n $&vmv
  end
end
wrdata resolve_od.txt v(ckp) v(q)
if $bad eq 0
  echo
  echo threshold_up_mv = $&tup
  echo
  echo threshold_down_mv = $&tdn
else
  echo
  echo ERROR: a stop, a decision or a search failed; no threshold printed
end
.endc
.end
