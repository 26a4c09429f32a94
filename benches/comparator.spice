Comparator offset, hysteresis and delay

.param ibias=10u

* the instance has its own supply so its current reads alone
Vdd vdd 0 {vdd}
Vddm vddm 0 {vdd}

* bias current from the bench, as the bias cell gives it
Iibm vdd ibm {ibias}

* 80 mV threshold from the bench
Vthp thps 0 0.84
Vthn thns 0 0.76
Rthp thps thp 1k
Rthn thns thn 1k

* inputs about 0.80 V: hold at 40 mV, slow ramp up to 120 mV and down,
* then a 25 mV/ns ramp for the delay
Vinp inps 0 pwl(0 0.82 50n 0.82 1050n 0.86 2050n 0.82 2100n 0.82 2105.6n 0.89)
Vinn inns 0 pwl(0 0.78 50n 0.78 1050n 0.74 2050n 0.78 2100n 0.78 2105.6n 0.71)
Rinp inps inp 200
Rinn inns inn 200

Xmain inp inn thp thn outm ibm vddm 0 comparator

* toggle cell gate load
Cloadm outm 0 10f

.control
set num_threads=1
save v(vdd) v(inp) v(inn) v(thp) v(thn) v(outm) i(vddm)
tran 0.05n 2112n 0 0.5n
let u = v(inp) - v(inn) - v(thp) + v(thn)
let half = v(vdd)[0] / 2

* trip points, delay and idle current of each instance
let missing = -1e9
let upm = missing
let downm = missing
let delm = missing
let supm = missing
meas tran tupm when v(outm)=$&half rise=1
meas tran upm find u at=$&tupm
meas tran tdownm when v(outm)=$&half fall=1
meas tran downm find u at=$&tdownm
meas tran delm trig u val=0 rise=2 targ v(outm) val=$&half rise=2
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
if supm > missing
  let supply = -1e6 * supm
  echo "supply_ua = $&supply"
end
.endc
.end
