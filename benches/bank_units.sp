* BONIQ bank_units: the switched-capacitor banks' differential capacitance and Q, on and off, at 8 GHz,
* tt, 27 C, vdd 1.2 V, the tank's sides at vcc = 2.5 V DC (the coil's centre tap).
* Run from the worktree after `make netlists`, with the kit's .spiceinit beside it (kit notes, ngspice):
*   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/ && cd build && PDK=ihp-sg13g2 ngspice -b ../benches/bank_units.sp
* Each block sits between two sources of +-0.5 V a.c. on 2.5 V d.c., so the differential voltage is 1 V:
* Y = (i into tp - i into tn) / 2, C = Im(Y) / w, Q = Im(Y) / Re(Y) (the branch's own Q, not its share).
* Printed rows: "NAME on|off C_fF G_uS Q", ngspice's own arithmetic on the .ac vectors; then a transient
* of a bit's turn-off (the plates' mean after it, the plate switches' delay), ngspice's meas.
*   acq      one swcap unit (build/netlists/swcap.spice; its plate x7.net1 and g x7.net3 as xschem names them)
*   acq_se   the single-ended unit it replaced (cmim, 1.6 um switch and 20 k rppd a side), for comparison
*   pvt_lsb  pvt_bank at code 1 less code 0 (the LSB's own step; its G the difference of the bank's)
*   pvt_all  pvt_bank at code 63 (on) and code 0 (off)
*   pvt_se   the single-ended LSB cell it replaced (cmim 26 fF, 31 um switch and 20 k / m rppd a side)
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.include netlists/swcap.spice
.include ../spice/pvt_bank.sp

.subckt acq_se tp tn on vss
XCp tp xp cap_cmim w=1.14e-6 l=1.14e-6 m=1
XMp xp on vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 m=1
XRp xp vss vss rppd w=0.5e-6 l=39e-6 b=0 m=1
XCn tn xn cap_cmim w=1.14e-6 l=1.14e-6 m=1
XMn xn on vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 m=1
XRn xn vss vss rppd w=0.5e-6 l=39e-6 b=0 m=1
.ends acq_se
.subckt pvt_se tp tn on vss
XCp tp xp cap_cmim w=4.1e-6 l=4.1e-6 m=1
XMp xp on vss vss sg13_lv_nmos w=31u l=0.13u ng=4 m=1
XRp xp vss vss rppd w=0.5e-6 l=39e-6 b=0 m=1
XCn tn xn cap_cmim w=4.1e-6 l=4.1e-6 m=1
XMn xn on vss vss sg13_lv_nmos w=31u l=0.13u ng=4 m=1
XRn xn vss vss rppd w=0.5e-6 l=39e-6 b=0 m=1
.ends pvt_se

.param bit=0
Von on 0 {bit}
Vdd vdd 0 {vdd}
* acq unit, its single-ended forerunner, the pvt bank at code 0 and at code 1 (bit 0 on), code 63
X1 p1 n1 on vdd 0 swcap
X2 p2 n2 on 0 acq_se
X3 p3 n3 0 0 0 0 0 0 vdd 0 pvt_bank
X4 p4 n4 0 0 0 0 0 on vdd 0 pvt_bank
X5 p5 n5 on on on on on on vdd 0 pvt_bank
X6 p6 n6 on 0 pvt_se
Vp1 p1 0 dc 2.5 ac 0.5
Vn1 n1 0 dc 2.5 ac 0.5 180
Vp2 p2 0 dc 2.5 ac 0.5
Vn2 n2 0 dc 2.5 ac 0.5 180
Vp3 p3 0 dc 2.5 ac 0.5
Vn3 n3 0 dc 2.5 ac 0.5 180
Vp4 p4 0 dc 2.5 ac 0.5
Vn4 n4 0 dc 2.5 ac 0.5 180
Vp5 p5 0 dc 2.5 ac 0.5
Vn5 n5 0 dc 2.5 ac 0.5 180
Vp6 p6 0 dc 2.5 ac 0.5
Vn6 n6 0 dc 2.5 ac 0.5 180
* the turn-off: the tank swinging 0.3 V a side at 8 GHz, a bit falling at 1 ns in 20 ps (the osc bench's
* code edge); the plates' mean over 2-3 ns after, and the delay of the plate switches' gate g
Vbt bt 0 pwl(0 1.2 1n 1.2 1.02n 0)
Vtpt tpt 0 dc 2.5 sin(2.5 0.3 8e9)
Vtnt tnt 0 dc 2.5 sin(2.5 -0.3 8e9)
X7 tpt tnt bt vdd 0 swcap
X8 tpt tnt 0 0 0 0 0 bt vdd 0 pvt_bank
X9 tpt tnt bt bt bt bt bt bt vdd 0 pvt_bank

.control
set num_threads=1
foreach b 0 1.2
  alterparam bit=$b
  reset
  ac lin 1 8e9 8e9
  let w = 2*pi*8e9
  if $b = 0
    set st = off
  else
    set st = on
  end
  let y1 = (-i(vp1) + i(vn1)) / 2
  let y2 = (-i(vp2) + i(vn2)) / 2
  let y3 = (-i(vp3) + i(vn3)) / 2
  let y4 = (-i(vp4) + i(vn4)) / 2 - y3
  let y5 = (-i(vp5) + i(vn5)) / 2
  let y6 = (-i(vp6) + i(vn6)) / 2
  foreach k 1 2 5 6
    let cf = imag(y$k) / w * 1e15
    let g = real(y$k) * 1e6
    let q = imag(y$k) / real(y$k)
    echo "row $k $st C_fF $&cf G_uS $&g Q $&q"
  end
  if $b > 0
    let cf = imag(y4) / w * 1e15
    let g = real(y4) * 1e6
    echo "row 4 step C_fF $&cf G_uS $&g"
  end
end
alterparam bit=0
reset
tran 1p 4n
meas tran acq_plate avg v(x7.net1) from=3n to=4n
meas tran pvt_lsb_plate avg v(x8.x0p) from=3n to=4n
meas tran pvt_msb_plate avg v(x9.x5p) from=3n to=4n
meas tran t_bit when v(bt)=0.6 fall=1
meas tran t_g0 when v(x8.g0)=0.6 fall=1
meas tran t_g5 when v(x9.g5)=0.6 fall=1
meas tran t_ga when v(x7.net3)=0.6 fall=1
let d0 = (t_g0 - t_bit) * 1e12
let d5 = (t_g5 - t_bit) * 1e12
let da = (t_ga - t_bit) * 1e12
echo "turn-off: plates 2-3 ns after: acq $&acq_plate V, pvt bit 0 $&pvt_lsb_plate V, bit 5 $&pvt_msb_plate V; g after the bit: acq $&da ps, pvt bit 0 $&d0 ps, bit 5 $&d5 ps"
echo "rows: 1 acq, 2 acq_se, 4 pvt_lsb (code 1 less code 0), 5 pvt_all (code 63 on, code 0 off), 6 pvt_se"
.endc
.end
