Argel noise: input-referred noise of the outer comparator, an estimate from .noise
* ngspice has no periodic noise analysis and its devices are silent in transient, so this is an
* ESTIMATE from a linearised state that stands for the comparator's integration phase:
*
* 1. Frozen integration phase (XF, cmp_p150 at trim code 0; signoff gives it the extraction): CLK
*    high (tail on), both outputs O1 and O2 held at VDD (the latch's cross pairs off: no
*    regeneration), both integration nodes X1 and X2 held at VDD - 0.15 V (mid-way through the
*    integration phase, where X falls from VDD by about one NMOS threshold before the latch's
*    NMOS conduct; the input pair is in saturation there). The held X nodes sink the two branch
*    currents I1 and I2; a CCVS of 1 ohm per side turns them into voltages, so that the output
*    v(out, outn) is I1 - I2 in volts. The differential input is one source (VFD) split about the
*    0.8 V common mode, through the bench's 100 ohm a side and the macro's MIM decoupling.
*    A DC sweep finds the balance (I1 = I2, vbal) and the transconductance G = d(I1 - I2)/dVd
*    there; .noise at the balance gives the output current noise spectrum (noise.txt).
* 2. A transient copy (outer_block.inc: the comparator's block run with its clock driver, SR
*    latch, sibling replicas and trim drivers, code 0) converts once more with its input at vbal;
*    its CKI, X and O waveforms (tran.txt) give the integration time and the X nodes' capacitance.
* The post script (benches/noise_post.py, meas/noise.py) integrates the output noise over the
* integration window and refers it to the input through G, and adds the X nodes' reset noise.
*
* Prints vbal_mv, gm_us, ibranch_ua (mean of I1 and I2 at the balance).
.include outer_block.inc
* --- 1. the frozen comparator ---------------------------------------------------------------
* the source (bench instruments): one differential source, split about the 0.8 V common mode by
* two noiseless controlled sources, then 100 ohm a side and the macro's MIM decoupling
VFD fd 0 dc 0.15 ac 1
EFP fp_s 0 vol='0.8 + v(fd)/2'
EFN fn_s 0 vol='0.8 - v(fd)/2'
RFP fp_s fp 100
RFN fn_s fn 100
XFDCP fp 0 cap_cmim w=36.5u l=36.5u
XFDCN fn 0 cap_cmim w=36.5u l=36.5u
* trim code 0: each pin from a kit inverter (the fuse register's output stage), input high
XFT0 ft0 vdd vdd 0 sg13g2_inv_1
XFT1 ft1 vdd vdd 0 sg13g2_inv_1
XFT2 ft2 vdd vdd 0 sg13g2_inv_1
XFT3 ft3 vdd vdd 0 sg13g2_inv_1
* CLK held high: the tail conducts and every precharge device is off
XF fp fn vdd ft0 ft1 ft2 ft3 fdp fdn vdd 0 cmp_p150
* outputs held at VDD: the cross pairs carry no current (no regeneration)
VFO1 xf.o1 0 dc {vdd}
VFO2 xf.o2 0 dc {vdd}
* integration nodes held mid-way (VDD - 0.15 V); the G and the noise density move by under 1 %
* between VDD - 0.05 and VDD - 0.3 V (doc/notes/datasheet-measurements.md)
VFX1 xf.x1 0 dc {vdd-0.15}
VFX2 xf.x2 0 dc {vdd-0.15}
* the branch currents as voltages, 1 ohm (noiseless controlled sources)
HF1 out 0 VFX1 1
HF2 outn 0 VFX2 1
.control
* the balance: differential input from 0 to 350 mV in 1 mV steps (the ideal is 150 mV)
dc vfd 0 0.35 0.001
let di = i(vfx1) - i(vfx2)
let isum = i(vfx1) + i(vfx2)
meas dc vbal when di=0
let gdi = deriv(di)
meas dc gbal find gdi at=vbal
meas dc ibal find isum at=vbal
set vb = "$&vbal"
let vbalmv = vbal*1000
let gmus = abs(gbal)*1e6
let ibua = abs(ibal)*0.5e6
echo
echo vbal_mv = $&vbalmv
echo
echo gm_us = $&gmus
echo
echo ibranch_ua = $&ibua
* the output current noise at the balance, 20 points a decade from 1 kHz to 1 THz
alter vfd dc = $vb
noise v(out,outn) vfd dec 20 1e3 1e12
setplot noise1
wrdata noise.txt onoise_spectrum
* --- 2. the integration time: the block run's comparator, input at vbal, its second conversion
* (clock edge at 6 ns); 5 ps steps and reltol 1e-4 for the X nodes' slope (at the block runs'
* 1e-3 the capacitance read 7 % higher, the estimate 0.3 % higher: notes)
let vpv = 0.8 + $vb/2
let vnv = 0.8 - $vb/2
alter vp dc = vpv
alter vn dc = vnv
save v(cki) v(xdut.x1) v(xdut.x2) v(xdut.o1) v(xdut.o2)
option reltol=1e-4
tran 5p 7.5n
wrdata tran.txt v(cki) v(xdut.x1) v(xdut.x2) v(xdut.o1) v(xdut.o2)
.endc
.end
