* dickson2 DC figures for the hand calculation
* The block's DC load at VOUT with RFIN grounded (limiter, divider and diode leakage),
* one lone 100 um diode, the chain's size in the first sizes, for its forward drop, and
* the current of a shunt at n1 against VOUT with n1 and n2 held.

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../cells/dickson2.spice

XDUT 0 VOUT 0 dickson2
VOUT VOUT 0 dc 1.2

* n1 held at 0.5 V, about the middle of its swing at +3 dBm, and n2 at half of VOUT,
* where the chain holds it. The 1 TOhm resistors keep both open until the last analysis.
VN1 n1_held 0 dc 0.5
RN1 n1_held xdut.n1 1e12
EN2 n2_held 0 VOUT 0 0.5
RN2 n2_held xdut.n2 1e12

* lone diode, gate on drain, source grounded
XDIODE anode anode 0 0 sg13_lv_nmos w=100u l=0.13u ng=4
VANODE anode 0 dc 0

.control
* block load current against VOUT
dc vout 1.0 1.6 0.005
let load = -i(vout)
meas dc load_a_at_1v225 find load at=1.225
meas dc load_a_at_1v35 find load at=1.35
meas dc load_a_at_1v5 find load at=1.5
let load_ma_1v225 = load_a_at_1v225 * 1e3
let load_ma_1v35 = load_a_at_1v35 * 1e3
let load_ma_1v5 = load_a_at_1v5 * 1e3
print load_ma_1v225 load_ma_1v35 load_ma_1v5

* diode forward drop at 0.1, 1 and 3 mA
dc vanode 0 1.0 0.002
let forward = -i(vanode)
meas dc drop_v_at_0ma1 when forward=0.1e-3
meas dc drop_v_at_1ma when forward=1e-3
meas dc drop_v_at_3ma when forward=3e-3

* shunt current into n1 against VOUT, n1 and n2 held
alter rn1 = 1e-3
alter rn2 = 1e-3
dc vout 1.0 2.4 0.005
let shunt = -i(vn1)
if vecmax(shunt) >= 0.1e-3
  meas dc clamp_v_at_0ma1 when shunt=0.1e-3
else
  echo no shunt at n1 reaches 0.1 mA by 2.4 V
end
if vecmax(shunt) >= 1e-3
  meas dc clamp_v_at_1ma when shunt=1e-3
else
  echo no shunt at n1 reaches 1 mA by 2.4 V
end
.endc
.end
