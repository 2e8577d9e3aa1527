ones7 bench: every 7-bit vector in Gray order, then all zeros to all ones and back
* Argel encoder bench. ones7 is a parent (it instantiates full_adder only), so it is included
* here; full_adder comes from the cells that signoff supplies.
.include cells/ones7.spice
*
* Vectors: 131 of tv = 2 ns each (the encoder has about 2.4 ns of a 5 ns conversion; at 1 ns
* the slow corner does not settle, see doc/notes/ones7.md). Window k runs from k*tv to (k+1)*tv; its inputs change at
* k*tv + 100 ps (80 ps PWL edges into kit inverters, as the comparators' SR latches drive the
* encoder through their output inverters). Windows 0..127 hold the vectors in Gray order,
* i xor (i >> 1), so each step flips one input and the code moves by one; windows 128..130
* hold 0, 127, 0: the worst case, all seven inputs rising together and then falling together.
*
* Supply. VIDUT is an ammeter in series with the encoder's own supply pin, so the energy
* figure holds the encoder alone; the drivers and the loads draw from vdd directly.
VDD vdd 0 {vdd}
VIDUT vdd vdd_dut 0
* the vector period, and a node that carries it into the checks below
.param tv=2n
VTV tvn 0 {tv}
*
* Stimulus: each PWL drives an inverter, so it carries the complement of its input D.
VP0 dn0 0 PWL(0 {vdd}
+ {1*tv+100p} {vdd} {1*tv+180p} 0 {3*tv+100p} 0 {3*tv+180p} {vdd} {5*tv+100p} {vdd} {5*tv+180p} 0
+ {7*tv+100p} 0 {7*tv+180p} {vdd} {9*tv+100p} {vdd} {9*tv+180p} 0 {11*tv+100p} 0 {11*tv+180p} {vdd}
+ {13*tv+100p} {vdd} {13*tv+180p} 0 {15*tv+100p} 0 {15*tv+180p} {vdd} {17*tv+100p} {vdd} {17*tv+180p} 0
+ {19*tv+100p} 0 {19*tv+180p} {vdd} {21*tv+100p} {vdd} {21*tv+180p} 0 {23*tv+100p} 0 {23*tv+180p} {vdd}
+ {25*tv+100p} {vdd} {25*tv+180p} 0 {27*tv+100p} 0 {27*tv+180p} {vdd} {29*tv+100p} {vdd} {29*tv+180p} 0
+ {31*tv+100p} 0 {31*tv+180p} {vdd} {33*tv+100p} {vdd} {33*tv+180p} 0 {35*tv+100p} 0 {35*tv+180p} {vdd}
+ {37*tv+100p} {vdd} {37*tv+180p} 0 {39*tv+100p} 0 {39*tv+180p} {vdd} {41*tv+100p} {vdd} {41*tv+180p} 0
+ {43*tv+100p} 0 {43*tv+180p} {vdd} {45*tv+100p} {vdd} {45*tv+180p} 0 {47*tv+100p} 0 {47*tv+180p} {vdd}
+ {49*tv+100p} {vdd} {49*tv+180p} 0 {51*tv+100p} 0 {51*tv+180p} {vdd} {53*tv+100p} {vdd} {53*tv+180p} 0
+ {55*tv+100p} 0 {55*tv+180p} {vdd} {57*tv+100p} {vdd} {57*tv+180p} 0 {59*tv+100p} 0 {59*tv+180p} {vdd}
+ {61*tv+100p} {vdd} {61*tv+180p} 0 {63*tv+100p} 0 {63*tv+180p} {vdd} {65*tv+100p} {vdd} {65*tv+180p} 0
+ {67*tv+100p} 0 {67*tv+180p} {vdd} {69*tv+100p} {vdd} {69*tv+180p} 0 {71*tv+100p} 0 {71*tv+180p} {vdd}
+ {73*tv+100p} {vdd} {73*tv+180p} 0 {75*tv+100p} 0 {75*tv+180p} {vdd} {77*tv+100p} {vdd} {77*tv+180p} 0
+ {79*tv+100p} 0 {79*tv+180p} {vdd} {81*tv+100p} {vdd} {81*tv+180p} 0 {83*tv+100p} 0 {83*tv+180p} {vdd}
+ {85*tv+100p} {vdd} {85*tv+180p} 0 {87*tv+100p} 0 {87*tv+180p} {vdd} {89*tv+100p} {vdd} {89*tv+180p} 0
+ {91*tv+100p} 0 {91*tv+180p} {vdd} {93*tv+100p} {vdd} {93*tv+180p} 0 {95*tv+100p} 0 {95*tv+180p} {vdd}
+ {97*tv+100p} {vdd} {97*tv+180p} 0 {99*tv+100p} 0 {99*tv+180p} {vdd} {101*tv+100p} {vdd} {101*tv+180p} 0
+ {103*tv+100p} 0 {103*tv+180p} {vdd} {105*tv+100p} {vdd} {105*tv+180p} 0 {107*tv+100p} 0 {107*tv+180p} {vdd}
+ {109*tv+100p} {vdd} {109*tv+180p} 0 {111*tv+100p} 0 {111*tv+180p} {vdd} {113*tv+100p} {vdd} {113*tv+180p} 0
+ {115*tv+100p} 0 {115*tv+180p} {vdd} {117*tv+100p} {vdd} {117*tv+180p} 0 {119*tv+100p} 0 {119*tv+180p} {vdd}
+ {121*tv+100p} {vdd} {121*tv+180p} 0 {123*tv+100p} 0 {123*tv+180p} {vdd} {125*tv+100p} {vdd} {125*tv+180p} 0
+ {127*tv+100p} 0 {127*tv+180p} {vdd} {129*tv+100p} {vdd} {129*tv+180p} 0 {130*tv+100p} 0 {130*tv+180p} {vdd})
VP1 dn1 0 PWL(0 {vdd}
+ {2*tv+100p} {vdd} {2*tv+180p} 0 {6*tv+100p} 0 {6*tv+180p} {vdd} {10*tv+100p} {vdd} {10*tv+180p} 0
+ {14*tv+100p} 0 {14*tv+180p} {vdd} {18*tv+100p} {vdd} {18*tv+180p} 0 {22*tv+100p} 0 {22*tv+180p} {vdd}
+ {26*tv+100p} {vdd} {26*tv+180p} 0 {30*tv+100p} 0 {30*tv+180p} {vdd} {34*tv+100p} {vdd} {34*tv+180p} 0
+ {38*tv+100p} 0 {38*tv+180p} {vdd} {42*tv+100p} {vdd} {42*tv+180p} 0 {46*tv+100p} 0 {46*tv+180p} {vdd}
+ {50*tv+100p} {vdd} {50*tv+180p} 0 {54*tv+100p} 0 {54*tv+180p} {vdd} {58*tv+100p} {vdd} {58*tv+180p} 0
+ {62*tv+100p} 0 {62*tv+180p} {vdd} {66*tv+100p} {vdd} {66*tv+180p} 0 {70*tv+100p} 0 {70*tv+180p} {vdd}
+ {74*tv+100p} {vdd} {74*tv+180p} 0 {78*tv+100p} 0 {78*tv+180p} {vdd} {82*tv+100p} {vdd} {82*tv+180p} 0
+ {86*tv+100p} 0 {86*tv+180p} {vdd} {90*tv+100p} {vdd} {90*tv+180p} 0 {94*tv+100p} 0 {94*tv+180p} {vdd}
+ {98*tv+100p} {vdd} {98*tv+180p} 0 {102*tv+100p} 0 {102*tv+180p} {vdd} {106*tv+100p} {vdd} {106*tv+180p} 0
+ {110*tv+100p} 0 {110*tv+180p} {vdd} {114*tv+100p} {vdd} {114*tv+180p} 0 {118*tv+100p} 0 {118*tv+180p} {vdd}
+ {122*tv+100p} {vdd} {122*tv+180p} 0 {126*tv+100p} 0 {126*tv+180p} {vdd} {129*tv+100p} {vdd} {129*tv+180p} 0
+ {130*tv+100p} 0 {130*tv+180p} {vdd})
VP2 dn2 0 PWL(0 {vdd}
+ {4*tv+100p} {vdd} {4*tv+180p} 0 {12*tv+100p} 0 {12*tv+180p} {vdd} {20*tv+100p} {vdd} {20*tv+180p} 0
+ {28*tv+100p} 0 {28*tv+180p} {vdd} {36*tv+100p} {vdd} {36*tv+180p} 0 {44*tv+100p} 0 {44*tv+180p} {vdd}
+ {52*tv+100p} {vdd} {52*tv+180p} 0 {60*tv+100p} 0 {60*tv+180p} {vdd} {68*tv+100p} {vdd} {68*tv+180p} 0
+ {76*tv+100p} 0 {76*tv+180p} {vdd} {84*tv+100p} {vdd} {84*tv+180p} 0 {92*tv+100p} 0 {92*tv+180p} {vdd}
+ {100*tv+100p} {vdd} {100*tv+180p} 0 {108*tv+100p} 0 {108*tv+180p} {vdd} {116*tv+100p} {vdd} {116*tv+180p} 0
+ {124*tv+100p} 0 {124*tv+180p} {vdd} {129*tv+100p} {vdd} {129*tv+180p} 0 {130*tv+100p} 0 {130*tv+180p} {vdd})
VP3 dn3 0 PWL(0 {vdd}
+ {8*tv+100p} {vdd} {8*tv+180p} 0 {24*tv+100p} 0 {24*tv+180p} {vdd} {40*tv+100p} {vdd} {40*tv+180p} 0
+ {56*tv+100p} 0 {56*tv+180p} {vdd} {72*tv+100p} {vdd} {72*tv+180p} 0 {88*tv+100p} 0 {88*tv+180p} {vdd}
+ {104*tv+100p} {vdd} {104*tv+180p} 0 {120*tv+100p} 0 {120*tv+180p} {vdd} {129*tv+100p} {vdd} {129*tv+180p} 0
+ {130*tv+100p} 0 {130*tv+180p} {vdd})
VP4 dn4 0 PWL(0 {vdd}
+ {16*tv+100p} {vdd} {16*tv+180p} 0 {48*tv+100p} 0 {48*tv+180p} {vdd} {80*tv+100p} {vdd} {80*tv+180p} 0
+ {112*tv+100p} 0 {112*tv+180p} {vdd} {129*tv+100p} {vdd} {129*tv+180p} 0 {130*tv+100p} 0 {130*tv+180p} {vdd})
VP5 dn5 0 PWL(0 {vdd}
+ {32*tv+100p} {vdd} {32*tv+180p} 0 {96*tv+100p} 0 {96*tv+180p} {vdd} {129*tv+100p} {vdd} {129*tv+180p} 0
+ {130*tv+100p} 0 {130*tv+180p} {vdd})
VP6 dn6 0 PWL(0 {vdd}
+ {64*tv+100p} {vdd} {64*tv+180p} 0 {128*tv+100p} 0 {128*tv+180p} {vdd} {129*tv+100p} {vdd} {129*tv+180p} 0
+ {130*tv+100p} 0 {130*tv+180p} {vdd})
*
* Drivers: kit sg13g2_inv_1, the SR latch's output stage
XDRV0 d0 dn0 vdd 0 sg13g2_inv_1
XDRV1 d1 dn1 vdd 0 sg13g2_inv_1
XDRV2 d2 dn2 vdd 0 sg13g2_inv_1
XDRV3 d3 dn3 vdd 0 sg13g2_inv_1
XDRV4 d4 dn4 vdd 0 sg13g2_inv_1
XDRV5 d5 dn5 vdd 0 sg13g2_inv_1
XDRV6 d6 dn6 vdd 0 sg13g2_inv_1
*
* Device under test
XDUT d0 d1 d2 d3 d4 d5 d6 s0 s1 s2 vdd_dut 0 ones7
*
* Loads: each code bit drives a kit sg13g2_inv_1 (the next stage's input) plus 10 fF of wire
XLD0 sn0 s0 vdd 0 sg13g2_inv_1
XLD1 sn1 s1 vdd 0 sg13g2_inv_1
XLD2 sn2 s2 vdd 0 sg13g2_inv_1
XCL0 s0 0 cparasitic c=10f
XCL1 s1 0 cparasitic c=10f
XCL2 s2 0 cparasitic c=10f
*
* 1 ps print step: the grid that linearize puts the waveforms on (crossings to 1 ps);
* 50 ps maximum internal step (the truncation-error control sets the step on the 80 ps edges; the
* CPU of 20 ps is not needed; doc/notes/comparator.md, failure 14).
.tran 1p {131*tv} 0 50p
.control
save v(tvn) v(vdd) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(s0) v(s1) v(s2) i(vidut)
run
* put everything on a uniform 1 ps grid: sample k of time is k ps
linearize v(tvn) v(vdd) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(s0) v(s1) v(s2) vidut#branch
let nvec = 131
let ppv = floor(v(tvn)[0]/1e-12 + 0.5)
let vs = v(vdd)[0]
let vth = vs/2
* the vectors applied, and their popcounts
compose vec values 0 1 3 2 6 7 5 4 12 13 15 14 10 11 9 8 24 25 27 26 30 31 29 28 20 21 23 22 18 19 17 16 48 49 51 50 54 55 53 52 60 61 63 62 58 59 57 56 40 41 43 42 46 47 45 44 36 37 39 38 34 35 33 32 96 97 99 98 102 103 101 100 108 109 111 110 106 107 105 104 120 121 123 122 126 127 125 124 116 117 119 118 114 115 113 112 80 81 83 82 86 87 85 84 92 93 95 94 90 91 89 88 72 73 75 74 78 79 77 76 68 69 71 70 66 67 65 64 0 127 0
compose expect values 0 1 2 1 2 3 2 1 2 3 4 3 2 3 2 1 2 3 4 3 4 5 4 3 2 3 4 3 2 3 2 1 2 3 4 3 4 5 4 3 4 5 6 5 4 5 4 3 2 3 4 3 4 5 4 3 2 3 4 3 2 3 2 1 2 3 4 3 4 5 4 3 4 5 6 5 4 5 4 3 4 5 6 5 6 7 6 5 4 5 6 5 4 5 4 3 2 3 4 3 4 5 4 3 4 5 6 5 4 5 4 3 2 3 4 3 4 5 4 3 2 3 4 3 2 3 2 1 0 7 0
*
* 1. Function: sample every window 20 ps before its end. A vector is wrong if its code differs
* from the popcount, or if any code bit is further than 10 % of the supply from its rail.
* The inputs are checked against the vector list the same way (a bench error, not the DUT's).
let nerr = 0
let nin = 0
let wbad = vector(nvec)*0
let k = 0
while k < nvec
  let is = k*ppv + ppv - 20
  let b0 = v(s0)[is] gt vth
  let b1 = v(s1)[is] gt vth
  let b2 = v(s2)[is] gt vth
  let code = b0 + 2*b1 + 4*b2
  let bad = code ne expect[k]
  if abs(v(s0)[is] - vs*b0) gt 0.1*vs
    let bad = 1
  end
  if abs(v(s1)[is] - vs*b1) gt 0.1*vs
    let bad = 1
  end
  if abs(v(s2)[is] - vs*b2) gt 0.1*vs
    let bad = 1
  end
  let vk = vec[k]
  let ek = expect[k]
  if bad
    let nerr = nerr + 1
    let wbad[k] = 1
    echo wrong code at window $&k vector $&vk expected $&ek got $&code
  end
  let din = (v(d0)[is] gt vth) + 2*(v(d1)[is] gt vth) + 4*(v(d2)[is] gt vth) + 8*(v(d3)[is] gt vth) + 16*(v(d4)[is] gt vth) + 32*(v(d5)[is] gt vth) + 64*(v(d6)[is] gt vth)
  if din ne vec[k]
    let nin = nin + 1
    echo bench error: inputs at window $&k read $&din not $&vk
  end
  let k = k + 1
end
*
* 2. Delay: in each window, from the first 50 % crossing of any input to the last 50 %
* crossing of any code bit (glitches included, so this is the settling time). A window whose
* code was wrong or not at its rails has not settled within it: its delay counts as the
* whole window, a lower bound, so that a too-short tv cannot report a small delay.
let np = length(time)
let t1 = time[1,np-1]
let xin = abs((v(d0)[1,np-1] gt vth) - (v(d0)[0,np-2] gt vth))
let xin = xin + abs((v(d1)[1,np-1] gt vth) - (v(d1)[0,np-2] gt vth))
let xin = xin + abs((v(d2)[1,np-1] gt vth) - (v(d2)[0,np-2] gt vth))
let xin = xin + abs((v(d3)[1,np-1] gt vth) - (v(d3)[0,np-2] gt vth))
let xin = xin + abs((v(d4)[1,np-1] gt vth) - (v(d4)[0,np-2] gt vth))
let xin = xin + abs((v(d5)[1,np-1] gt vth) - (v(d5)[0,np-2] gt vth))
let xin = xin + abs((v(d6)[1,np-1] gt vth) - (v(d6)[0,np-2] gt vth))
let xout = abs((v(s0)[1,np-1] gt vth) - (v(s0)[0,np-2] gt vth))
let xout = xout + abs((v(s1)[1,np-1] gt vth) - (v(s1)[0,np-2] gt vth))
let xout = xout + abs((v(s2)[1,np-1] gt vth) - (v(s2)[0,np-2] gt vth))
let fin = xin gt 0
let fout = xout gt 0
* first input crossing: times where an input crosses, 1 s elsewhere; last output crossing: 0 elsewhere
let tin = fin*t1 + (1 - fin)
let tout = fout*t1
let dmax = 0
let kmax = 0
let nodly = 0
let k = 1
while k < nvec
  let lo = k*ppv
  let hi = lo + ppv - 1
  let tf = vecmin(tin[lo,hi])
  let tl = vecmax(tout[lo,hi])
  if tf gt 0.5
    let nodly = nodly + 1
  else
    if tl lt tf
      let nodly = nodly + 1
    else
      let dk = tl - tf
      if wbad[k]
        let dk = ppv*1e-12
      end
      if dk gt dmax
        let dmax = dk
        let kmax = k
      end
    end
  end
  let k = k + 1
end
if nodly gt 0
  echo bench error: $&nodly windows without an input or an output crossing
end
let vfrom = vec[kmax - 1]
let vto = vec[kmax]
echo worst settling in window $&kmax from vector $&vfrom to vector $&vto
*
* 3. Energy of the encoder's own supply, charge times supply, per 1 ns window. Windows 1..130
* each hold one transition; windows 129 and 130 are the all-seven ones (0 to 127 and back).
let idut = vidut#branch
let qall = mean(idut[ppv,nvec*ppv-1])*(nvec-1)*ppv*1e-12
let e7 = mean(idut[129*ppv,nvec*ppv-1])*2*ppv*1e-12
let efj = qall*vs/(nvec-1)*1e15
let e7fj = e7*vs/2*1e15
let dps = dmax*1e12
echo "code_errors = $&nerr"
echo "delay_max_ps = $&dps"
echo "energy_fj = $&efj"
echo "energy_all7_fj = $&e7fj"
if nin gt 0
  echo bench error: $&nin windows with wrong inputs
end
.endc
.end
