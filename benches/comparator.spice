Comparator offset, hysteresis and delay

.param ibias=10u

* the instance has its own supply so its current reads alone
Vdd vdd 0 {vdd}
Vddm vddm 0 {vdd}

* bias current as the bias cell gives it
Iibm vdd ibm {ibias}

* 80 mV threshold through the tap resistance
Vthp thps 0 0.84
Vthn thns 0 0.76
Rthp thps thp 1k
Rthn thns thn 1k

* u = inp - inn - (thp - thn): -40 mV, slow ramp to +40 mV and back, then from -80 mV
* a 25 mV/ns ramp to +100 mV, then from -30 mV a 2.5 mV/ns ramp to +20 mV
Vinp inps 0 pwl(0 0.82 50n 0.82 1050n 0.86 2050n 0.82 2060n 0.80 2100n 0.80 2107.2n 0.89
+ 2120n 0.89 2125n 0.825 2140n 0.825 2160n 0.85 2165n 0.85)
Vinn inns 0 pwl(0 0.78 50n 0.78 1050n 0.74 2050n 0.78 2060n 0.80 2100n 0.80 2107.2n 0.71
+ 2120n 0.71 2125n 0.775 2140n 0.775 2160n 0.75 2165n 0.75)
Rinp inps inp 200
Rinn inns inn 200

Xmain inp inn thp thn outm ibm vddm 0 comparator

* toggle cell gate load
Cloadm outm 0 10f

.control
set num_threads=1
save v(vdd) v(inp) v(inn) v(thp) v(thn) v(outm) i(vddm)
tran 0.02n 2165n 0 0.2n
let u = v(inp) - v(inn) - v(thp) + v(thn)
let half = v(vdd)[0] / 2

* a failed meas keeps an old value, so every figure starts at a marker
let missing = -1e9
let tupm = missing
let tdownm = missing
let upm = missing
let downm = missing
let delm = missing
let delslowm = missing
let supm = missing
meas tran tupm when v(outm)=$&half rise=1
meas tran tdownm when v(outm)=$&half fall=1
if tupm > missing and tdownm > missing
  meas tran upm find u at=$&tupm
  meas tran downm find u at=$&tdownm
end
meas tran delm trig u val=0 td=2099n rise=1 targ v(outm) val=$&half td=2099n rise=1
meas tran delslowm trig u val=0 td=2139n rise=1 targ v(outm) val=$&half td=2139n rise=1
meas tran supm avg i(vddm) from=20n to=50n

if upm > missing and downm > missing
  let offset = 500 * (upm + downm)
  let hysteresis = 1000 * (upm - downm)
  echo "offset_mv = $&offset"
  echo "hysteresis_mv = $&hysteresis"
end
if delm > missing
  let delay = 1e9 * delm
  echo "delay_ns = $&delay"
end
if delslowm > missing
  let delayslow = 1e9 * delslowm
  echo "delay_slow_ns = $&delayslow"
end
if supm > missing
  let supply = -1e6 * supm
  echo "supply_ua = $&supply"
end
.endc
.end
