cmp_p150 trim line dip: how far the comparator's internal trim gate lines move during a conversion
* The drawn outer comparator alone at code 0 (T3..T0 = 0000), fed as in cmp_p150_tb.sp: inputs
* through 100 ohm a side, 15 fF of route, the CLK pin from a kit sg13g2_buf_4, each trim pin from
* a kit sg13g2_inv_1 and 10 fF of wire, DP and DN loaded by four kit NAND inputs (the SR latch).
* The input sits 150 mV (the ideal) apart, near the threshold, so the pair integrates for long.
* When the tail turns on, the bank units' channels fall with the source nodes and pull their gate
* lines (design review D3). At code 0 the lines T0B, T1B, T2B and T3B are high (units on) and
* T0I..T3I low (units off). Conversion 2 (clock edge at 11 ns) is read, from 0.5 ns before its
* edge (the lines' rest) to 2 ns after it (the decision is over by 1.3 ns at slow):
*   dip_mv  the largest fall of a high line below its rest
*   bump_mv the largest rise of a low line above its rest
VDD vdd 0 {vdd}
VP inp_s 0 dc 0.875
VN inn_s 0 dc 0.725
RP inp_s inp 100
RN inn_s inn 100
XCIP inp 0 cparasitic c=15f
XCIN inn 0 cparasitic c=15f
VCK ckin 0 pulse(0 {vdd} 1n 80p 80p 2.42n 5n)
XBCK clk ckin vdd 0 sg13g2_buf_4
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
XL1 q dp qb vdd 0 sg13g2_nand2_2
XL2 qb dn q vdd 0 sg13g2_nand2_2
XL3 qx dp qb vdd 0 sg13g2_nand2_2
XL4 qbx dn q vdd 0 sg13g2_nand2_2
.option reltol=1e-4 method=gear
.control
set num_threads=1
save v(xdut.t0b) v(xdut.t1b) v(xdut.t2b) v(xdut.t3b) v(xdut.t0i) v(xdut.t1i) v(xdut.t2i) v(xdut.t3i)
tran 5p 13.5n 0 5p
let dip = 0
let bump = 0
foreach ln t0b t1b t2b t3b
  meas tran rest find v(xdut.$ln) at=10.5n
  meas tran low min v(xdut.$ln) from=10.5n to=13n
  let d = (rest - low)*1000
  echo
  echo line $ln rest $&rest V, dip $&d mV
  if d gt dip
    let dip = d
  end
end
foreach ln t0i t1i t2i t3i
  meas tran rest find v(xdut.$ln) at=10.5n
  meas tran high max v(xdut.$ln) from=10.5n to=13n
  let d = (high - rest)*1000
  echo
  echo line $ln rest $&rest V, bump $&d mV
  if d gt bump
    let bump = d
  end
end
echo
echo dip_mv = $&dip
echo
echo bump_mv = $&bump
.endc
.end
