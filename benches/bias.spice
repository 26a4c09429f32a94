Bias start-up from a supply ramp

* supply: dc level for the operating point, 1 us ramp from zero for the transient
Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})

Xbias gm c1 c2 c3 c4 vdd 0 bias

* loads: the receiving blocks' diodes, with a sense source in each
Vsgm gm gmd 0
Vsc1 c1 c1d 0
Vsc2 c2 c2d 0
Vsc3 c3 c3d 0
Vsc4 c4 c4d 0
XLgm gmd gmd 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLc1 c1d c1d 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLc2 c2d c2d 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLc3 c3d c3d 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLc4 c4d c4d 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* the running state, for the operating point only
.nodeset v(xbias.vn)=0.45 v(xbias.vr)=0.6

.control
set num_threads=1
save i(vsgm) i(vsc1) i(vsc2) i(vsc3) i(vsc4) i(vdd)

* running operating point; its values are kept as variables across plots
op
let opgm = i(vsgm)
let opc1 = i(vsc1)
let opc3 = i(vsc3)
let opsupply = -i(vdd)
set opgm = "$&opgm"
set opc1 = "$&opc1"
set opc3 = "$&opc3"
set opsupply = "$&opsupply"

* supply ramp with every node at zero
tran 10n 10u uic
let missing = -1e9
let upgm = missing
let upc1 = missing
let upc3 = missing
meas tran upgm find i(vsgm) at=10u
meas tran upc1 find i(vsc1) at=10u
meas tran upc3 find i(vsc3) at=10u

if upgm > missing and upc1 > missing and upc3 > missing
  let rgm = upgm / $opgm
  let rc1 = upc1 / $opc1
  let rc3 = upc3 / $opc3
  let ratio = rgm
  if rc1 < ratio
    let ratio = rc1
  end
  if rc3 < ratio
    let ratio = rc3
  end
  let igm = 1e6 * $opgm
  let icmp = 1e6 * $opc1
  let isupply = 1e6 * $opsupply
  echo "startup_ratio = $&ratio"
  echo "gm_current_ua = $&igm"
  echo "comparator_current_ua = $&icmp"
  echo "supply_ua = $&isupply"
end
.endc
.end
