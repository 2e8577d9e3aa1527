Argel mismatch: the outer comparator's untrimmed threshold, one fixed-seed mismatch sample
* signoff runs this deck once per sample and temperature (the row untrimmed_outer_mismatch: slow,
* -40 and 105 C, 40 samples). cmp_p150 at trim code 0 in its block run (outer_block.inc); its
* threshold found by a closed-loop binary search in one transient (reference thesis, section
* 4.4): after each conversion the deck reads the decision and moves the input (stop, alter,
* resume), so one probe costs one conversion. The window is the ideal +150 mV from -68 to +60 mV,
* the row's -54 .. +46 mV with margin, in eight probes (0.5 mV); a threshold within one step of
* either end is no crossing (design review R2), and then no figure is printed: the row fails.
* Prints threshold_error_mv = threshold - 150 mV.
.include outer_block.inc
.control
save v(q) v(vdd)
* the search in units of 1/8 mV (exact integers): 82 mV = 656, 210 mV = 1680
set lo = 656
set hi = 1680
set n = 0
set bad = 0
* conversion 0 is a warm-up; conversion n is read 2.7 ns after its clock edge at 1 + 5 n ns
stop when time = 3.7n
tran 100p 48.8n
let vdv = v(vdd)[length(v(vdd))-1]
repeat 8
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
let edge = ($lo eq 656) + ($hi eq 1680)
if edge gt 0
  echo no crossing: the threshold lies outside 82 .. 210 mV
  set bad = 1
end
if $bad eq 0
  let err = ($lo + 2)*0.125 - 150
  echo
  echo threshold_error_mv = $&err
end
.endc
.end
