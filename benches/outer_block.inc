* The outer comparator's block run, shared by the plain decks mismatch.sp and resolve.sp: cmp_p150
* at trim code 0 with its SR latch, the real clock driver, its trim pins driven as the fuse
* register drives them, the THERM pin load, an encoder input, and the six sibling comparators'
* front ends (siblings_p150.inc, the same replicas as the command benches' block runs): their
* kickback on the shared inputs and their load on the clock driver. Without them the threshold
* read 3.8 mV lower at slow, most of it from the clock edge (doc/notes/comparator.md, failure 11).
VDD vdd 0 {vdd}
* the source: two DC sources (altered by the decks' searches) and 100 ohm a side
VP inp_s 0 dc 0.8
VN inn_s 0 dc 0.8
RP inp_s inp 100
RN inn_s inn 100
* input route, 15 fF a side, and the macro's input decoupling (as in cells/argel.spice)
XCIP inp 0 cparasitic c=15f
XCIN inn 0 cparasitic c=15f
XDCP inp 0 cap_cmim w=36.5u l=36.5u
XDCN inn 0 cap_cmim w=36.5u l=36.5u
* clock: 80 ps edges, 5 ns period, into a kit buffer (the CLK pin), then the real clock driver;
* the siblings' tails and integration-node precharge gates are in their replicas, their
* output-node precharge gates (two each) are 18 fF
VCK ckin 0 pulse(0 {vdd} 1n 80p 80p 2.42n 5n)
XBCK ckp ckin vdd 0 sg13g2_buf_4
XCD ckp cki vdd 0 clkdrv
XCKL cki 0 cparasitic c=18f
.include siblings_p150.inc
* trim code 0 (T3..T0 = 0000): each pin from a kit inverter (the fuse register's output stage)
* and 10 fF of wire
VDT dt 0 {vdd}
XD0 t0 dt vdd 0 sg13g2_inv_1
XD1 t1 dt vdd 0 sg13g2_inv_1
XD2 t2 dt vdd 0 sg13g2_inv_1
XD3 t3 dt vdd 0 sg13g2_inv_1
XW0 t0 0 cparasitic c=10f
XW1 t1 0 cparasitic c=10f
XW2 t2 0 cparasitic c=10f
XW3 t3 0 cparasitic c=10f
XDUT inp inn cki t0 t1 t2 t3 dp dn vdd 0 cmp_p150
XLAT dp dn q vdd 0 sr_latch
* DP and DN's route to the latch, as in cells/argel.spice: 2 fF each
XWDP dp 0 cparasitic c=2f
XWDN dn 0 cparasitic c=2f
* its loads: the THERM pin (kit inverter, 10 fF, 4 fF of wire) and an encoder input
XPIN qpin q vdd 0 sg13g2_inv_1
XCQ q 0 cparasitic c=14f
XFA q 0 0 fas faco vdd 0 full_adder
.option reltol=1e-3 method=gear
