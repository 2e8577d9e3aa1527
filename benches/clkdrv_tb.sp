clkdrv bench: CLK pin from a kit buf_4, CKI loaded by seven comparators' clock gates
* Supplies: VDD feeds the clock driver and the comparators' gate loads (its energy is judged),
* VDRV feeds the CLK pin's kit buffer (the macro's environment, not judged).
VDD vdd 0 {vdd}
VDRV vdrv 0 {vdd}
* CLK source: 200 MHz, 50 % duty, 80 ps edges, four cycles, then CLK held high 4 ns and low 4 ns.
VIN clkin 0 PWL(0n 0 1n 0 1.08n {vdd} 3.5n {vdd} 3.58n 0 6n 0 6.08n {vdd} 8.5n {vdd} 8.58n 0 11n 0 11.08n {vdd} 13.5n {vdd} 13.58n 0 16n 0 16.08n {vdd} 18.5n {vdd} 18.58n 0 21n 0 21.08n {vdd} 25n {vdd} 25.08n 0)
XBUF CLK clkin vdrv 0 sg13g2_buf_4
XDUT CLK CKI vdd 0 clkdrv
* CKI's load, bench devices, not cells: per comparator one tail NMOS (w=4u ng=4, drain and source
* at VSS) and four precharge PMOS (w=1u, drain and source at VDD); 7 comparators.
XT1 0 CKI 0 0 sg13_lv_nmos w=4u l=0.13u ng=4 as=1.02p ad=0.68p ps=4.04u pd=1.36u
XT2 0 CKI 0 0 sg13_lv_nmos w=4u l=0.13u ng=4 as=1.02p ad=0.68p ps=4.04u pd=1.36u
XT3 0 CKI 0 0 sg13_lv_nmos w=4u l=0.13u ng=4 as=1.02p ad=0.68p ps=4.04u pd=1.36u
XT4 0 CKI 0 0 sg13_lv_nmos w=4u l=0.13u ng=4 as=1.02p ad=0.68p ps=4.04u pd=1.36u
XT5 0 CKI 0 0 sg13_lv_nmos w=4u l=0.13u ng=4 as=1.02p ad=0.68p ps=4.04u pd=1.36u
XT6 0 CKI 0 0 sg13_lv_nmos w=4u l=0.13u ng=4 as=1.02p ad=0.68p ps=4.04u pd=1.36u
XT7 0 CKI 0 0 sg13_lv_nmos w=4u l=0.13u ng=4 as=1.02p ad=0.68p ps=4.04u pd=1.36u
XPC1 vdd CKI vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPC2 vdd CKI vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPC3 vdd CKI vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPC4 vdd CKI vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPC5 vdd CKI vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPC6 vdd CKI vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPC7 vdd CKI vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPC8 vdd CKI vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPC9 vdd CKI vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPC10 vdd CKI vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPC11 vdd CKI vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPC12 vdd CKI vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPC13 vdd CKI vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPC14 vdd CKI vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPC15 vdd CKI vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPC16 vdd CKI vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPC17 vdd CKI vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPC18 vdd CKI vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPC19 vdd CKI vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPC20 vdd CKI vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPC21 vdd CKI vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPC22 vdd CKI vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPC23 vdd CKI vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPC24 vdd CKI vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPC25 vdd CKI vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPC26 vdd CKI vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPC27 vdd CKI vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPC28 vdd CKI vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.tran 2p 29n 0 10p
.control
run
* Delays and edges from the third cycle (settled), CLK pin 50 % to CKI 50 %. A failed measure
* leaves its vector as it was, so each is preset to 1 s: a failure shows as an absurd figure.
let h = 0.5*v(vdd)[0]
let lo = 0.1*v(vdd)[0]
let hi = 0.9*v(vdd)[0]
let tdr = 1
let tdf = 1
let tr = 1
let tf = 1
meas tran tdr trig v(clk) val=$&h rise=3 targ v(cki) val=$&h rise=3 > /dev/null
meas tran tdf trig v(clk) val=$&h fall=3 targ v(cki) val=$&h fall=3 > /dev/null
meas tran tr trig v(cki) val=$&lo rise=3 targ v(cki) val=$&hi rise=3 > /dev/null
meas tran tf trig v(cki) val=$&hi fall=3 targ v(cki) val=$&lo fall=3 > /dev/null
* Energy: supply power integrated over cycles 2 to 4, whole cycles, starting 0.5 ns before a rising edge.
let pdd = -v(vdd)*vdd#branch
meas tran edd integ pdd from=5.5e-09 to=2.05e-08 > /dev/null
* Leakage: mean supply current over the last 2 ns of each static 4 ns (CLK high, then CLK low).
let idd = -vdd#branch
meas tran ilh avg idd from=2.3e-08 to=2.5e-08 > /dev/null
meas tran ill avg idd from=2.7e-08 to=2.9e-08 > /dev/null
let cki_delay_rise_ps = tdr*1e12
let cki_delay_fall_ps = tdf*1e12
let cki_rise_ps = tr*1e12
let cki_fall_ps = tf*1e12
let energy_fj = edd/3*1e15
let leak_high_na = ilh*1e9
let leak_low_na = ill*1e9
let leak_na = leak_high_na + (leak_low_na - leak_high_na)*(leak_low_na gt leak_high_na)
echo "cki_delay_rise_ps = $&cki_delay_rise_ps"
echo "cki_delay_fall_ps = $&cki_delay_fall_ps"
echo "cki_rise_ps = $&cki_rise_ps"
echo "cki_fall_ps = $&cki_fall_ps"
echo "energy_fj = $&energy_fj"
echo "leak_high_na = $&leak_high_na"
echo "leak_low_na = $&leak_low_na"
echo "leak_na = $&leak_na"
.endc
.end
