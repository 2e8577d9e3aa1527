Argel power: the whole converter on transistors at 200 MS/s, worst activity, then stopped
* 12 conversions (two warm-up) with the input alternating between -250 mV (code 0) and +250 mV
* (code 7) of VINP - VINN: beyond every comparator's code-0 threshold with margin at every corner
* (the outer ones trip at -180 and +162 mV at tt, near +205 mV at fast; design review E1), so
* every comparator, latch and encoder output toggles each conversion. The deck checks that: it
* reads each THERM and CODE pin just before each capture edge of the measured conversions and
* prints toggled_pins, the pins at a full logic level at every read that changed at every one,
* and power_mw only when all ten did (otherwise no power figure, and the row fails). Power is the
* macro's own supply averaged over the 10 whole conversions after the warm-up (the activity
* repeats every two conversions); then the clock
* stops low, then high, and the supply current is read from the same transient (an operating
* point can leave the latches metastable). Bench instruments (clock buffer, pin loads) run from
* their own supply VDDB, so that only the macro's current is measured. The pins' waveforms go
* to pins.txt in the run's folder.
.include cells/ones7.spice
.include cells/argel.spice
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
* input: 100 ohm a side; it moves 0.2 ns after CLK falls, with 80 ps edges
VSP inp_s 0 pulse({0.8-0.125} {0.8+0.125} 3.7n 80p 80p 4.92n 10n)
VSN inn_s 0 pulse({0.8+0.125} {0.8-0.125} 3.7n 80p 80p 4.92n 10n)
RSP inp_s vinp 100
RSN inn_s vinn 100
* clock: 80 ps edges, running until 59 ns, low until 86 ns, then high (a bench instrument
* shapes the kit buffer's input; nothing ideal reaches the macro)
VCKP ckp 0 pulse(0 {vdd} 1n 80p 80p 2.42n 5n)
VRUN run 0 pwl(0 1 59n 1 59.08n 0)
VHLD hld 0 pwl(0 0 86n 0 86.08n 1)
BCK ckin 0 v = v(ckp)*v(run) + {vdd}*v(hld)
XBCK clk ckin vddb 0 sg13g2_buf_4
* trim pins at code 0 (all low), each from a kit inverter (the fuse register's output stage,
* on the bench supply) and 10 fF of wire
VTRI tri 0 {vdd}
XTR0_0 tr0_0 tri vddb 0 sg13g2_inv_1
XTW0_0 tr0_0 0 cparasitic c=10f
XTR0_1 tr0_1 tri vddb 0 sg13g2_inv_1
XTW0_1 tr0_1 0 cparasitic c=10f
XTR0_2 tr0_2 tri vddb 0 sg13g2_inv_1
XTW0_2 tr0_2 0 cparasitic c=10f
XTR0_3 tr0_3 tri vddb 0 sg13g2_inv_1
XTW0_3 tr0_3 0 cparasitic c=10f
XTR1_0 tr1_0 tri vddb 0 sg13g2_inv_1
XTW1_0 tr1_0 0 cparasitic c=10f
XTR1_1 tr1_1 tri vddb 0 sg13g2_inv_1
XTW1_1 tr1_1 0 cparasitic c=10f
XTR1_2 tr1_2 tri vddb 0 sg13g2_inv_1
XTW1_2 tr1_2 0 cparasitic c=10f
XTR1_3 tr1_3 tri vddb 0 sg13g2_inv_1
XTW1_3 tr1_3 0 cparasitic c=10f
XTR2_0 tr2_0 tri vddb 0 sg13g2_inv_1
XTW2_0 tr2_0 0 cparasitic c=10f
XTR2_1 tr2_1 tri vddb 0 sg13g2_inv_1
XTW2_1 tr2_1 0 cparasitic c=10f
XTR2_2 tr2_2 tri vddb 0 sg13g2_inv_1
XTW2_2 tr2_2 0 cparasitic c=10f
XTR2_3 tr2_3 tri vddb 0 sg13g2_inv_1
XTW2_3 tr2_3 0 cparasitic c=10f
XTR3_0 tr3_0 tri vddb 0 sg13g2_inv_1
XTW3_0 tr3_0 0 cparasitic c=10f
XTR3_1 tr3_1 tri vddb 0 sg13g2_inv_1
XTW3_1 tr3_1 0 cparasitic c=10f
XTR3_2 tr3_2 tri vddb 0 sg13g2_inv_1
XTW3_2 tr3_2 0 cparasitic c=10f
XTR3_3 tr3_3 tri vddb 0 sg13g2_inv_1
XTW3_3 tr3_3 0 cparasitic c=10f
XTR4_0 tr4_0 tri vddb 0 sg13g2_inv_1
XTW4_0 tr4_0 0 cparasitic c=10f
XTR4_1 tr4_1 tri vddb 0 sg13g2_inv_1
XTW4_1 tr4_1 0 cparasitic c=10f
XTR4_2 tr4_2 tri vddb 0 sg13g2_inv_1
XTW4_2 tr4_2 0 cparasitic c=10f
XTR4_3 tr4_3 tri vddb 0 sg13g2_inv_1
XTW4_3 tr4_3 0 cparasitic c=10f
XTR5_0 tr5_0 tri vddb 0 sg13g2_inv_1
XTW5_0 tr5_0 0 cparasitic c=10f
XTR5_1 tr5_1 tri vddb 0 sg13g2_inv_1
XTW5_1 tr5_1 0 cparasitic c=10f
XTR5_2 tr5_2 tri vddb 0 sg13g2_inv_1
XTW5_2 tr5_2 0 cparasitic c=10f
XTR5_3 tr5_3 tri vddb 0 sg13g2_inv_1
XTW5_3 tr5_3 0 cparasitic c=10f
XTR6_0 tr6_0 tri vddb 0 sg13g2_inv_1
XTW6_0 tr6_0 0 cparasitic c=10f
XTR6_1 tr6_1 tri vddb 0 sg13g2_inv_1
XTW6_1 tr6_1 0 cparasitic c=10f
XTR6_2 tr6_2 tri vddb 0 sg13g2_inv_1
XTW6_2 tr6_2 0 cparasitic c=10f
XTR6_3 tr6_3 tri vddb 0 sg13g2_inv_1
XTW6_3 tr6_3 0 cparasitic c=10f
XDUT vinp vinn clk tr0_0 tr0_1 tr0_2 tr0_3 tr1_0 tr1_1 tr1_2 tr1_3 tr2_0 tr2_1 tr2_2 tr2_3 tr3_0 tr3_1 tr3_2 tr3_3 tr4_0 tr4_1 tr4_2 tr4_3 tr5_0 tr5_1 tr5_2 tr5_3 tr6_0 tr6_1 tr6_2 tr6_3 therm0 therm1 therm2 therm3 therm4 therm5 therm6 code0 code1 code2 vdd 0 argel
* pin loads: a kit inverter and 10 fF each
XLD_therm0 ld_therm0 therm0 vddb 0 sg13g2_inv_1
XCL_therm0 therm0 0 cparasitic c=10f
XLD_therm1 ld_therm1 therm1 vddb 0 sg13g2_inv_1
XCL_therm1 therm1 0 cparasitic c=10f
XLD_therm2 ld_therm2 therm2 vddb 0 sg13g2_inv_1
XCL_therm2 therm2 0 cparasitic c=10f
XLD_therm3 ld_therm3 therm3 vddb 0 sg13g2_inv_1
XCL_therm3 therm3 0 cparasitic c=10f
XLD_therm4 ld_therm4 therm4 vddb 0 sg13g2_inv_1
XCL_therm4 therm4 0 cparasitic c=10f
XLD_therm5 ld_therm5 therm5 vddb 0 sg13g2_inv_1
XCL_therm5 therm5 0 cparasitic c=10f
XLD_therm6 ld_therm6 therm6 vddb 0 sg13g2_inv_1
XCL_therm6 therm6 0 cparasitic c=10f
XLD_code0 ld_code0 code0 vddb 0 sg13g2_inv_1
XCL_code0 code0 0 cparasitic c=10f
XLD_code1 ld_code1 code1 vddb 0 sg13g2_inv_1
XCL_code1 code1 0 cparasitic c=10f
XLD_code2 ld_code2 code2 vddb 0 sg13g2_inv_1
XCL_code2 code2 0 cparasitic c=10f
.option reltol=1e-3 method=gear
.control
set num_threads=1
save i(vdd) v(vdd) v(clk) v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(code0) v(code1) v(code2)
tran 100p 116n
meas tran iconv avg i(vdd) from=11n to=61n
meas tran vsup avg v(vdd) from=11n to=61n
meas tran ilow avg i(vdd) from=70n to=85n
meas tran ihigh avg i(vdd) from=100n to=115n
let pmw = -iconv*vsup*1000
let lowua = -ilow*1e6
let highua = -ihigh*1e6
* Toggling: conversion n (CLK rising at 1 + 5 n ns) is read 0.1 ns before the next edge, at
* 5.9 + 5 n ns. Reads of conversions 1 to 11 (the one before the window, then the ten measured,
* edges 11 to 56 ns): a pin counts when every read is below 10 % or above 90 % of VDD and each of
* the ten measured conversions changed it. A read left at mid-supply (a failed meas) counts as
* undecided.
let vdv = vsup
let nt = 0
foreach pin therm0 therm1 therm2 therm3 therm4 therm5 therm6 code0 code1 code2
  let flips = 0
  let undec = 0
  let prev = -1
  let k = 1
  while k le 11
    let tk = (5.9 + 5*k)*1e-9
    let vk = 0.5*vdv
    meas tran vk find v($pin) at=$&tk > /dev/null
    let lev = 1*(vk gt 0.9*vdv) + 2*(vk lt 0.1*vdv)
    let undec = undec + (lev eq 0)
    let flips = flips + (prev ge 0)*(lev ne prev)
    let prev = lev
    let k = k + 1
  end
  echo pin $pin changed at $&flips of 10 measured conversions with $&undec undecided reads
  let nt = nt + (flips eq 10)*(undec eq 0)
end
wrdata pins.txt v(clk) v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(code0) v(code1) v(code2)
echo "toggled_pins = $&nt"
if nt eq 10
  echo "power_mw = $&pmw"
else
  echo fewer than ten pins toggled at every measured conversion: no power figure
end
echo "idle_low_ua = $&lowua"
echo "idle_high_ua = $&highua"
.endc
.end
