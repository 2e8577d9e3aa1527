cmp_p150 bench: the drawn outer comparator alone, its thresholds at codes 0, +7 and -8 by closed-loop searches, and its decision time 2 mV past the code-0 one
* Fed as the project's block runs are: inputs through 100 ohm a side at 0.8 V common mode with
* 15 fF of route a side; CLK pin from a kit sg13g2_buf_4 whose input has 80 ps edges (200 MS/s,
* 50 % duty); each trim pin from a kit sg13g2_inv_1 (the fuse register's output stage) and 10 fF
* of wire; the inverters' inputs are sources that set the code. DP and DN are loaded like the SR latch that follows them: that
* latch takes about 11 fF a side (two NAND inputs, design note on sr_latch and clkdrv); here each
* drives the A inputs of two kit sg13g2_nand2_2 (5.6 fF each in the kit's Liberty), wired as a
* NAND latch (XL1, XL2) and its output copy with a mirror (XL3, XL4). Q, the latch's output, is
* 1 when DP fell (VINP - VINN above the threshold); it holds through precharge.
*
* Conversion n's clock edge rises at 1 + 5n ns; its decision is read from Q at 3 ns past the edge
* (precharge), where the input and the code for conversion n + 1 are set. Conversion 0 sets the
* latch's first state. At code 0, conversions 1-12 bisect +150 +- 256 mV (0.125 mV last step).
* Then, each timed decision after one of the opposite sign (so every internal node moves):
*   13: threshold - 50 mV    14: threshold + 2 mV, timed (DP falls)
*   15: threshold + 50 mV    16: threshold - 2 mV, timed (DN falls)
* Time: CLK pin crossing 50 % of VDD (rising) to DP or DN crossing 10 % of VDD (falling).
* Then code +7 (T3..T0 = 0111): conversion 17 lets the trim lines settle, 18-29 bisect the same
* window; code -8 (1000): conversion 30 settles, 31-42 bisect. These two give the trim range of
* the drawn cell beside the schematic's (a positive code lowers the threshold).
VDD vdd 0 {vdd}
VP inp_s 0 dc 0.8
VN inn_s 0 dc 0.8
RP inp_s inp 100
RN inn_s inn 100
XCIP inp 0 cparasitic c=15f
XCIN inn 0 cparasitic c=15f
VCK ckin 0 pulse(0 {vdd} 1n 80p 80p 2.42n 5n)
XBCK clk ckin vdd 0 sg13g2_buf_4
* trim pins: each kit inverter's input from a source, at VDD for a 0 bit
VT0 ti0 0 dc {vdd}
VT1 ti1 0 dc {vdd}
VT2 ti2 0 dc {vdd}
VT3 ti3 0 dc {vdd}
XD0 t0 ti0 vdd 0 sg13g2_inv_1
XD1 t1 ti1 vdd 0 sg13g2_inv_1
XD2 t2 ti2 vdd 0 sg13g2_inv_1
XD3 t3 ti3 vdd 0 sg13g2_inv_1
XW0 t0 0 cparasitic c=10f
XW1 t1 0 cparasitic c=10f
XW2 t2 0 cparasitic c=10f
XW3 t3 0 cparasitic c=10f
XDUT inp inn clk t0 t1 t2 t3 dp dn vdd 0 cmp_p150
* the SR latch's load on DP and DN, from kit cells
XL1 q dp qb vdd 0 sg13g2_nand2_2
XL2 qb dn q vdd 0 sg13g2_nand2_2
XL3 qx dp qb vdd 0 sg13g2_nand2_2
XL4 qbx dn q vdd 0 sg13g2_nand2_2
.option reltol=1e-4 method=gear
.control
set num_threads=1
save v(q) v(clk) v(dp) v(dn) v(vdd)
let ideal = 150
let lo = ideal - 256
let hi = ideal + 256
let vin = hi
alter vp dc = 0.8 + vin*0.5e-3
alter vn dc = 0.8 - vin*0.5e-3
stop when time = 4n
tran 5p 214.6n 0 50p
let vd = v(vdd)[length(v(vdd))-1]
let n = 1
repeat 12
  let vin = (lo + hi)/2
  alter vp dc = 0.8 + vin*0.5e-3
  alter vn dc = 0.8 - vin*0.5e-3
  let ts = (4 + 5*n)*1e-9
  stop when time = $&ts
  resume
  let qv = v(q)[length(v(q))-1]
  echo probe 6 0 $&vin $&qv $&vd
  if qv gt vd/2
    let hi = vin
  else
    let lo = vin
  end
  let n = n + 1
end
let thr = (lo + hi)/2
* the timed conversions 13-16
let i = 0
repeat 4
  let vin = thr - 50*(i eq 0) + 2*(i eq 1) + 50*(i eq 2) - 2*(i eq 3)
  alter vp dc = 0.8 + vin*0.5e-3
  alter vn dc = 0.8 - vin*0.5e-3
  let ts = (4 + 5*n)*1e-9
  stop when time = $&ts
  resume
  let i = i + 1
  let n = n + 1
end
* codes +7 and -8: set the code, one conversion to settle, then the same search
let thr0 = thr
let thrp7 = 0
let thrm8 = 0
let k = 1
repeat 2
  if k eq 1
    alter vt0 dc = 0
    alter vt1 dc = 0
    alter vt2 dc = 0
    alter vt3 dc = vd
  else
    alter vt0 dc = vd
    alter vt1 dc = vd
    alter vt2 dc = vd
    alter vt3 dc = 0
  end
  let lo = ideal - 256
  let hi = ideal + 256
  let vin = hi
  alter vp dc = 0.8 + vin*0.5e-3
  alter vn dc = 0.8 - vin*0.5e-3
  let ts = (4 + 5*n)*1e-9
  stop when time = $&ts
  resume
  let n = n + 1
  repeat 12
    let vin = (lo + hi)/2
    alter vp dc = 0.8 + vin*0.5e-3
    alter vn dc = 0.8 - vin*0.5e-3
    let ts = (4 + 5*n)*1e-9
    stop when time = $&ts
    resume
    let qv = v(q)[length(v(q))-1]
    echo probe 6 $&k $&vin $&qv $&vd
    if qv gt vd/2
      let hi = vin
    else
      let lo = vin
    end
    let n = n + 1
  end
  if k eq 1
    let thrp7 = (lo + hi)/2
  else
    let thrm8 = (lo + hi)/2
  end
  let k = k + 1
end
resume
let vh = 0.5*vd
let v10 = 0.1*vd
let tdp = 1
let tdn = 1
meas tran tdp trig v(clk) val=$&vh rise=1 td=70.5n targ v(dp) val=$&v10 fall=1 td=70.5n
meas tran tdn trig v(clk) val=$&vh rise=1 td=80.5n targ v(dn) val=$&v10 fall=1 td=80.5n
* a threshold within two steps of the window's ends is no crossing: the row then fails
let edge = (thr0 lt ideal - 255.75) + (thr0 gt ideal + 255.75)
let edge = edge + (thrp7 lt ideal - 255.75) + (thrp7 gt ideal + 255.75)
let edge = edge + (thrm8 lt ideal - 255.75) + (thrm8 gt ideal + 255.75)
let threshold_mv = thr0
let threshold_p7_mv = thrp7
let threshold_m8_mv = thrm8
let decide_dp_ns = tdp*1e9
let decide_dn_ns = tdn*1e9
let decide_ns = decide_dp_ns + (decide_dn_ns - decide_dp_ns)*(decide_dn_ns gt decide_dp_ns)
if edge gt 0
  echo "no crossing in the search window: decide_ns set to 999"
  let decide_ns = 999
end
echo "threshold_mv = $&threshold_mv"
echo "threshold_p7_mv = $&threshold_p7_mv"
echo "threshold_m8_mv = $&threshold_m8_mv"
echo "decide_dp_ns = $&decide_dp_ns"
echo "decide_dn_ns = $&decide_dn_ns"
echo "decide_ns = $&decide_ns"
.endc
.end
