* sg13_lv_nmos diode characterisation

* Corner, set per run by characterise.py
.lib cornerMOSlv.lib mos_tt
.temp 27

* Finger width and length of the device under test, in um
.param fw=25 len=0.13

* Body on VSS, source raised by VS (D2 to D4)
XF fa fa fs 0 sg13_lv_nmos w={2*fw*1e-6} l={len*1e-6} ng=2
VF fa fs dc 0 ac 1
VS fs 0 dc 0 ac 0

* Gate, drain and body on VSS, cathode driven (D1)
XK 0 0 kc 0 sg13_lv_nmos w={2*fw*1e-6} l={len*1e-6} ng=2
VK kc 0 dc 0 ac 1

* Gate driven apart from the drain (limiter shunt)
XS sd sg 0 0 sg13_lv_nmos w={2*fw*1e-6} l={len*1e-6} ng=2
VD sd 0 dc 1.5
VG sg 0 dc 0

.control
set num_threads=1

* Sizes, and the bias points of the capacitances. Every cathode point is paired
* with an anode point, so that one AC run serves both devices. Negative values
* are in parentheses, because compose reads "-0.4 -0.2" as a difference.
compose widths values 0.5 1 2 5 10 25 100
compose lengths values 0.13 0.2 0.3 0.5
compose cathode values (-0.4) (-0.2) 0 0.25 0.5 1 1.5 2 2.5 3
compose anode values (-1.5) (-1.25) (-1) (-0.75) (-0.5) (-0.25) 0 0.2 0.4 0.5
let f_rf = 2.45e9
let anode_source = 1.5
let linear_drain = 0.05
echo anode_source $&anode_source
echo linear_drain $&linear_drain
echo frequency $&f_rf

let size = 0
let i = 0
while i < length(widths)
  let j = 0
  while j < length(lengths)
    setplot const
    let w = widths[i]
    let l = lengths[j]
    alterparam fw = $&w
    alterparam len = $&l
    reset
    echo size $&size $&w $&l

    * Forward against source level
    dc vf 0 1.3 0.005 vs 0 3 0.25
    let id = -i(vf)
    write forward_{$&const.size}.raw v(fs) id

    * Forward and reverse with the body on the anode
    dc vk -1.3 3 0.01
    let id = i(vk)
    write cathode_{$&const.size}.raw id

    * Shunt against gate voltage at five drain voltages
    dc vg 0 1.5 0.01 vd 0.5 2.5 0.5
    let id = -i(vd)
    write shunt_{$&const.size}.raw v(sd) id

    * Linear region for the series resistance
    alter vd dc=$&const.linear_drain
    dc vg 0 1.5 0.01
    let id = -i(vd)
    write linear_{$&const.size}.raw id

    * Capacitances at 2.45 GHz
    setplot const
    let m = 0
    while m < length(cathode)
      setplot const
      let vk_bias = cathode[m]
      let vf_bias = anode[m]
      alter vk dc=$&vk_bias
      alter vf dc=$&vf_bias
      alter vs dc=$&anode_source
      ac lin 1 $&f_rf $&f_rf
      let c_cathode = imag(-i(vk))/(2*pi*f_rf)
      let c_anode = imag(-i(vf))/(2*pi*f_rf)
      let c_across = imag(i(vs) - i(vf))/(2*pi*f_rf)
      echo cap $&const.size $&const.vk_bias $&const.vf_bias $&c_cathode $&c_anode $&c_across
      setplot const
      let m = m + 1
    end

    let size = size + 1
    let j = j + 1
  end
  let i = i + 1
end
.endc

.end
