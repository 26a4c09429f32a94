* vctrim: vcgen's thresholds at every code

* supply and static levels
vdd vdd 0 {vdd}
vlo lo 0 0
vhi hi 0 {vdd}

* one vcgen a code, each on its own 10 uA reference
iref0 vdd iref0 10u
xvcgen0 iref0 thp0 thn0 thop0 thon0 vcm0 lo lo lo vdd 0 vcgen
iref1 vdd iref1 10u
xvcgen1 iref1 thp1 thn1 thop1 thon1 vcm1 lo lo hi vdd 0 vcgen
iref2 vdd iref2 10u
xvcgen2 iref2 thp2 thn2 thop2 thon2 vcm2 lo hi lo vdd 0 vcgen
iref3 vdd iref3 10u
xvcgen3 iref3 thp3 thn3 thop3 thon3 vcm3 lo hi hi vdd 0 vcgen
iref4 vdd iref4 10u
xvcgen4 iref4 thp4 thn4 thop4 thon4 vcm4 hi lo lo vdd 0 vcgen
iref5 vdd iref5 10u
xvcgen5 iref5 thp5 thn5 thop5 thon5 vcm5 hi lo hi vdd 0 vcgen
iref6 vdd iref6 10u
xvcgen6 iref6 thp6 thn6 thop6 thon6 vcm6 hi hi lo vdd 0 vcgen
iref7 vdd iref7 10u
xvcgen7 iref7 thp7 thn7 thop7 thon7 vcm7 hi hi hi vdd 0 vcgen

.control
set num_threads=1
op
let vc0 = 1000 * (v(thp0) - v(thn0)) / 2
let vco0 = 1000 * (v(thop0) - v(thon0)) / 2
echo "vc0_mv = $&vc0"
echo "vco0_mv = $&vco0"
let vc1 = 1000 * (v(thp1) - v(thn1)) / 2
let vco1 = 1000 * (v(thop1) - v(thon1)) / 2
echo "vc1_mv = $&vc1"
echo "vco1_mv = $&vco1"
let vc2 = 1000 * (v(thp2) - v(thn2)) / 2
let vco2 = 1000 * (v(thop2) - v(thon2)) / 2
echo "vc2_mv = $&vc2"
echo "vco2_mv = $&vco2"
let vc3 = 1000 * (v(thp3) - v(thn3)) / 2
let vco3 = 1000 * (v(thop3) - v(thon3)) / 2
echo "vc3_mv = $&vc3"
echo "vco3_mv = $&vco3"
let vc4 = 1000 * (v(thp4) - v(thn4)) / 2
let vco4 = 1000 * (v(thop4) - v(thon4)) / 2
echo "vc4_mv = $&vc4"
echo "vco4_mv = $&vco4"
let vc5 = 1000 * (v(thp5) - v(thn5)) / 2
let vco5 = 1000 * (v(thop5) - v(thon5)) / 2
echo "vc5_mv = $&vc5"
echo "vco5_mv = $&vco5"
let vc6 = 1000 * (v(thp6) - v(thn6)) / 2
let vco6 = 1000 * (v(thop6) - v(thon6)) / 2
echo "vc6_mv = $&vc6"
echo "vco6_mv = $&vco6"
let vc7 = 1000 * (v(thp7) - v(thn7)) / 2
let vco7 = 1000 * (v(thop7) - v(thon7)) / 2
echo "vc7_mv = $&vc7"
echo "vco7_mv = $&vco7"
.endc
.end
