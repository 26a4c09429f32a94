Comparator offset, hysteresis and delay at the encoder's bias

* supplies, the comparator on its own so that its current reads alone
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
Vlo lo 0 0

* bias cell, the spare outputs into diodes like the comparator's own
xbias ib_gm ib_cmp1 ib_cmp2 ib_cmp3 ib_cmp4 vdd 0 bias
XLGM ib_gm ib_gm 0 0 sg13_lv_nmos w=4u l=4u ng=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLC2 ib_cmp2 ib_cmp2 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLC3 ib_cmp3 ib_cmp3 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLC4 ib_cmp4 ib_cmp4 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* thresholds and common mode from vcgen, vctrim code 3 unless the encoder testbench sets the
* corner's code
Iref vdd iref 10u
.param vt2=0 vt1=1 vt0=1
Vvt2 vt2 0 {vt2*vdd}
Vvt1 vt1 0 {vt1*vdd}
Vvt0 vt0 0 {vt0*vdd}
xvcgen iref th_p th_n tho_p tho_n vcm vt2 vt1 vt0 vdd 0 vcgen

* u is inp - inn less the threshold difference at the pins
* From -30 mV a 0.1 mV/ns triangle to +30 mV and back gives the trip points. Then a 25 mV/ns
* ramp from -100 mV crosses at 1284 ns and a 2.5 mV/ns ramp from -50 mV crosses at 1340 ns.
Vu u 0 pwl(0 -0.03 50n -0.03 650n 0.03 1250n -0.03 1260n -0.1 1280n -0.1 1288n 0.1
+ 1300n 0.1 1310n -0.05 1320n -0.05 1360n 0.05)
Binp inps 0 v = v(vcm) + 0.5 * (v(th_p) - v(th_n) + v(u))
Binn inns 0 v = v(vcm) - 0.5 * (v(th_p) - v(th_n) + v(u))
Rinp inps inp 200
Rinn inns inn 200

xdut inp inn th_p th_n out ib_cmp1 vddc 0 comparator

* load: the toggle cell's edge detector and wire
xtog out lo lo lo lo s sb sd sdb p n vdd 0 toggle
Cwire out 0 5f

.control
set num_threads=1
save v(vdd) v(inp) v(inn) v(th_p) v(th_n) v(out) i(vddc)
tran 20p 1365n 0 100p
let ud = v(inp) - v(inn) - v(th_p) + v(th_n)
let vth = v(th_p) - v(th_n)
let half = v(vdd)[0] / 2

* A failed meas keeps an old value, so every figure starts at a marker and prints only once measured.
let missing = -1e9
let tup = missing
let tdown = missing
let up = missing
let down = missing
let thr = missing
let del = missing
let delslow = missing
let sup = missing
meas tran tup when v(out)=$&half rise=1 from=50n to=650n
meas tran tdown when v(out)=$&half fall=1 from=650n to=1250n
if tup > missing and tdown > missing
  meas tran up find ud at=$&tup
  meas tran down find ud at=$&tdown
end
meas tran thr avg vth from=50n to=1250n
meas tran del trig ud val=0 rise=1 td=1280n targ v(out) val=$&half rise=1 td=1280n
meas tran delslow trig ud val=0 rise=1 td=1320n targ v(out) val=$&half rise=1 td=1320n
meas tran sup avg i(vddc) from=20n to=50n


if thr > missing
  let threshold = 1000 * thr
  echo "threshold_mv = $&threshold"
end
if up > missing and down > missing
  let offset = 500 * (up + down)
  let hysteresis = 1000 * (up - down)
  echo "offset_mv = $&offset"
  echo "hysteresis_mv = $&hysteresis"
end
if del > missing
  let delay = 1e9 * del
  echo "delay_ns = $&delay"
end
if delslow > missing
  let delayslow = 1e9 * delslow
  echo "delay_slow_ns = $&delayslow"
end
* one clean edge each way on the triangle, or the hysteresis is too small
if tup > missing and tdown > missing
  let tupa = tup - 2n
  let tupb = tup + 2n
  let tdowna = tdown - 2n
  let tdownb = tdown + 2n
  meas tran lowmax max v(out) from=50n to=$&tupa
  meas tran highmin min v(out) from=$&tupb to=$&tdowna
  meas tran lastmax max v(out) from=$&tdownb to=1250n
  let glitches = (lowmax gt half) + (highmin lt half) + (lastmax gt half)
  echo "glitches = $&glitches"
end
if sup > missing
  let supply = -1e6 * sup
  echo "supply_ua = $&supply"
end
.endc
.end
