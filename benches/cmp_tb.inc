* The body of each drawn comparator's own bench (benches/cmp_<cell>_tb.sp, which sets the ideal
* transition `ideal` in mV by .csparam and instantiates the cell as XDUT on the nets below).
* The comparator alone, fed as the project's block runs are: inputs through 100 ohm a side at
* 0.8 V common mode with 15 fF of route a side; the CLK pin from a kit sg13g2_buf_4 whose input
* has 80 ps edges (200 MS/s, 50 % duty); each trim pin from a kit sg13g2_inv_1 (the fuse
* register's output stage) and 10 fF of wire, at code 0. DP and DN are loaded like the SR latch
* that follows them (about 11 fF a side, two NAND inputs: doc/notes/sr_latch-clkdrv.md): each
* drives the A inputs of two kit sg13g2_nand2_2 (5.6 fF each in the kit's Liberty), wired as a
* NAND latch (XL1, XL2) and its output copy with a mirror (XL3, XL4). Q is 1 when DP fell
* (VINP - VINN above the threshold); it holds through precharge.
*
* Conversion n's clock edge rises at 1 + 5n ns; its decision is read from Q at 3 ns past the edge
* (precharge), where the input for conversion n + 1 is set. Conversion 0 sets the latch's first
* state. Conversions 1-12 bisect ideal +- 256 mV (0.125 mV last step). Then each timed decision
* follows one of the opposite sign (so every internal node moves):
*   13: threshold - 50 mV    14: threshold + 2 mV, timed (DP falls)
*   15: threshold + 50 mV    16: threshold - 2 mV, timed (DN falls)
* Time: CLK pin crossing 50 % of VDD (rising) to DP or DN crossing 10 % of VDD (falling).
* Prints threshold_mv (code 0), decide_dp_ns, decide_dn_ns and decide_ns, the slower.
VDD vdd 0 {vdd}
VP inp_s 0 dc 0.8
VN inn_s 0 dc 0.8
RP inp_s inp 100
RN inn_s inn 100
XCIP inp 0 cparasitic c=15f
XCIN inn 0 cparasitic c=15f
VCK ckin 0 pulse(0 {vdd} 1n 80p 80p 2.42n 5n)
XBCK clk ckin vdd 0 sg13g2_buf_4
* trim pins: each kit inverter's input at VDD (code 0)
VT ti 0 dc {vdd}
XD0 t0 ti vdd 0 sg13g2_inv_1
XD1 t1 ti vdd 0 sg13g2_inv_1
XD2 t2 ti vdd 0 sg13g2_inv_1
XD3 t3 ti vdd 0 sg13g2_inv_1
XW0 t0 0 cparasitic c=10f
XW1 t1 0 cparasitic c=10f
XW2 t2 0 cparasitic c=10f
XW3 t3 0 cparasitic c=10f
* the SR latch's load on DP and DN, from kit cells
XL1 q dp qb vdd 0 sg13g2_nand2_2
XL2 qb dn q vdd 0 sg13g2_nand2_2
XL3 qx dp qb vdd 0 sg13g2_nand2_2
XL4 qbx dn q vdd 0 sg13g2_nand2_2
* DP and DN's route to the latch, as in cells/argel.spice: 2 fF each
XWDP dp 0 cparasitic c=2f
XWDN dn 0 cparasitic c=2f
* reltol 3e-4: against 1e-4 the threshold within 0.125 mV and the decision time within 5 ps
* (cmp_m100 at slow, ngspice on the bench's deck, 01:53 UTC), in two thirds of the CPU
.option reltol=3e-4 method=gear
.control
set num_threads=1
save v(q) v(clk) v(dp) v(dn) v(vdd)
let lo = ideal - 256
let hi = ideal + 256
let vin = hi
alter vp dc = 0.8 + vin*0.5e-3
alter vn dc = 0.8 - vin*0.5e-3
stop when time = 4n
tran 5p 84.6n 0 50p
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
  echo probe $&vin $&qv $&vd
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
resume
let vh = 0.5*vd
let v10 = 0.1*vd
let tdp = 1
let tdn = 1
meas tran tdp trig v(clk) val=$&vh rise=1 td=70.5n targ v(dp) val=$&v10 fall=1 td=70.5n
meas tran tdn trig v(clk) val=$&vh rise=1 td=80.5n targ v(dn) val=$&v10 fall=1 td=80.5n
* a threshold within two steps of the window's ends is no crossing: the row then fails
let edge = (thr lt ideal - 255.75) + (thr gt ideal + 255.75)
let threshold_mv = thr
let decide_dp_ns = tdp*1e9
let decide_dn_ns = tdn*1e9
let decide_ns = decide_dp_ns + (decide_dn_ns - decide_dp_ns)*(decide_dn_ns gt decide_dp_ns)
if edge gt 0
  echo "no crossing in the search window: decide_ns set to 999"
  let decide_ns = 999
end
echo "threshold_mv = $&threshold_mv"
echo "decide_dp_ns = $&decide_dp_ns"
echo "decide_dn_ns = $&decide_dn_ns"
echo "decide_ns = $&decide_ns"
.endc
