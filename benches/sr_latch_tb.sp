sr_latch bench: decisions from kit inverters, Q loaded by THERM pin, a full adder's inputs and wire
* Slots of 5 ns (a conversion at 200 MS/s). In each the comparator precharges (SB = RB = high),
* then one output falls 0.5 ns into the slot and stays low 2 ns: SB for a 1, RB for a 0.
* Decisions by slot: 1 0 1 0 1 0 1 1 - 0 -  ('-': no decision, inputs static, for leakage).
* Slot 0 gives the latch its first state; slots 1-6 alternate (every one flips Q, the worst energy);
* slot 7 repeats a 1 (Q must not move); slot 8 holds Q = 1 static; slot 10 holds Q = 0 static.
* VDD feeds only the latch (its energy and leakage are judged); VDRV feeds the bench's kit cells.
VDD vdd 0 {vdd}
VDRV vdrv 0 {vdd}
VS sin 0 PWL(0n 0 1n 0 1.08n {vdd} 3n {vdd} 3.08n 0 11n 0 11.08n {vdd} 13n {vdd} 13.08n 0 21n 0 21.08n {vdd} 23n {vdd} 23.08n 0 31n 0 31.08n {vdd} 33n {vdd} 33.08n 0 36n 0 36.08n {vdd} 38n {vdd} 38.08n 0)
VR rin 0 PWL(0n 0 6n 0 6.08n {vdd} 8n {vdd} 8.08n 0 16n 0 16.08n {vdd} 18n {vdd} 18.08n 0 26n 0 26.08n {vdd} 28n {vdd} 28.08n 0 46n 0 46.08n {vdd} 48n {vdd} 48.08n 0)
* The comparator outputs DP/DN, here kit inverters with 80 ps input edges.
XDS sbd sin vdrv 0 sg13g2_inv_1
XDR rbd rin vdrv 0 sg13g2_inv_1
* 0 V sources: ammeters for the charge that each latch input takes (its load on the comparator).
VSBI sbd SB 0
VRBI rbd RB 0
XDUT SB RB Q vdd 0 sr_latch
* Q's load: the THERM pin (a kit inverter plus 10 fF), one input of a full adder (an XOR2 input
* and a NAND2 input, their other inputs static), and 10 fF of wire.
XTH therm Q vdrv 0 sg13g2_inv_1
XCP Q 0 cparasitic c=10f
XFX fx Q 0 vdrv 0 sg13g2_xor2_1
XFN fn Q vdrv vdrv 0 sg13g2_nand2_1
XCW Q 0 cparasitic c=10f
.tran 2p 55.5n 0 10p
.control
run
let h = 0.5*v(vdd)[0]
* A failed measure leaves its vector as it was, so each is preset to 1 s (or 1 kV): a failure then
* shows as an absurd figure rather than a stale one.
* Delays, input 50 % to Q 50 %: sets in slots 2, 4, 6; resets in slots 1, 3, 5, 9 (slot 0 starts
* from no state). Flip: input 50 % to the last node of the path that holds Q once the input
* returns high (after SB: the core, QH, then QB falling, which turns XPO2 on; after RB: the core,
* then QH falling, which turns XPD2 on): it must end well inside the input's low pulse, or the
* latch falls back when the input rises.
compose tset values 10.5n 20.5n 30.5n
compose trst values 5.5n 15.5n 25.5n 45.5n
let sd = 0
let rd = 0
let fl = 0
let i = 0
while i < length(tset)
  let s = tset[i]
  let t = 1
  meas tran t trig v(sb) val=$&h td=$&s fall=1 targ v(q) val=$&h td=$&s rise=1 > /dev/null
  let sd = sd + (t - sd)*(t gt sd)
  let t = 1
  meas tran t trig v(sb) val=$&h td=$&s fall=1 targ v(xdut.qb) val=$&h td=$&s fall=1 > /dev/null
  let fl = fl + (t - fl)*(t gt fl)
  let i = i + 1
end
let i = 0
while i < length(trst)
  let s = trst[i]
  let t = 1
  meas tran t trig v(rb) val=$&h td=$&s fall=1 targ v(q) val=$&h td=$&s fall=1 > /dev/null
  let rd = rd + (t - rd)*(t gt rd)
  let t = 1
  meas tran t trig v(rb) val=$&h td=$&s fall=1 targ v(xdut.qh) val=$&h td=$&s fall=1 > /dev/null
  let fl = fl + (t - fl)*(t gt fl)
  let i = i + 1
end
* Input load: charge out of SB as it falls in slot 2 (Q was 0) and out of RB in slot 3 (Q was 1),
* the mirror-image cases, over 0.6 ns from 0.1 ns before the edge; C = charge / VDD.
meas tran qsb integ i(vsbi) from=10.9n to=11.5n > /dev/null
meas tran qrb integ i(vrbi) from=15.9n to=16.5n > /dev/null
* Q must hold: from 0.5 ns after each decision (the whole slot when the decision repeats or none
* comes) to just before the next decision, Q stays within 10 % of VDD of its rail (qlev: 1 or 0).
* q_disturb_mv is the worst departure from the rail there, either way (the inputs' edges couple in).
compose ha values 6.5n 11.5n 16.5n 21.5n 26.5n 31.5n 35.5n 40.5n 46.5n 50.5n
compose hb values 10.95n 15.95n 20.95n 25.95n 30.95n 35.95n 40.95n 45.95n 50.95n 55.5n
compose qlev values 0 1 0 1 0 1 1 1 0 0
let herr = 0
let droop = 0
let i = 0
while i < length(ha)
  let a = ha[i]
  let b = hb[i]
  let qx = -1e3
  let qy = 1e3
  meas tran qx min v(q) from=$&a to=$&b > /dev/null
  meas tran qy max v(q) from=$&a to=$&b > /dev/null
  let rail = qlev[i]*v(vdd)[0]
  let dv = abs(qx - rail)
  let dv = dv + (abs(qy - rail) - dv)*(abs(qy - rail) gt dv)
  let droop = droop + (dv - droop)*(dv gt droop)
  let herr = herr + (dv gt 0.1*v(vdd)[0])
  let i = i + 1
end
* Energy from the latch's supply over whole slots: slots 1-6 (each flips Q) and slot 7 (a repeat).
let pdd = -v(vdd)*vdd#branch
meas tran e6 integ pdd from=5.5n to=35.5n > /dev/null
meas tran e1 integ pdd from=35.5n to=40.5n > /dev/null
* Leakage: mean supply current over the last 3 ns of the static slots 8 (Q = 1) and 10 (Q = 0).
let idd = -vdd#branch
meas tran i1 avg idd from=42.5n to=45.5n > /dev/null
meas tran i0 avg idd from=52.5n to=55.5n > /dev/null
let set_delay_ps = sd*1e12
let reset_delay_ps = rd*1e12
let flip_ps = fl*1e12
let energy_fj = e6/6*1e15
let energy_repeat_fj = e1*1e15
let hold_errors = herr
let q_disturb_mv = droop*1e3
let cin_sb_ff = abs(qsb)/v(vdd)[0]*1e15
let cin_rb_ff = abs(qrb)/v(vdd)[0]*1e15
let leak_q1_na = i1*1e9
let leak_q0_na = i0*1e9
let leak_na = leak_q1_na + (leak_q0_na - leak_q1_na)*(leak_q0_na gt leak_q1_na)
echo "set_delay_ps = $&set_delay_ps"
echo "reset_delay_ps = $&reset_delay_ps"
echo "flip_ps = $&flip_ps"
echo "energy_fj = $&energy_fj"
echo "energy_repeat_fj = $&energy_repeat_fj"
echo "hold_errors = $&hold_errors"
echo "q_disturb_mv = $&q_disturb_mv"
echo "cin_sb_ff = $&cin_sb_ff"
echo "cin_rb_ff = $&cin_rb_ff"
echo "leak_q1_na = $&leak_q1_na"
echo "leak_q0_na = $&leak_q0_na"
echo "leak_na = $&leak_na"
.endc
.end
