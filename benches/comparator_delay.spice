* comparator: delay at full-scale slope into the toggle's c1 input

* u = inp - inn - (thp - thn), about 0.80 V through 200 ohm a side. The bias cell and vcgen are
* not drawn, so ib is an ideal source at the bias cell's current for the corner (ibias, from the
* corner's params) and the thresholds are fixed.
* A 0.2 mV/ns ramp from -50 mV finds the rising trip point, and the delay is taken from that
* point on a 25 mV/ns ramp (the full-scale slope of outp - outn) from -100 mV, so that the
* systematic offset stays out of it.
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
iib vddc ib {ibias}
vthp thp 0 0.84
vthn thn 0 0.76
vinp inps 0 pwl(0 0.815 20n 0.815 520n 0.865 530n 0.79 545n 0.79 553n 0.89)
vinn inns 0 pwl(0 0.785 20n 0.785 520n 0.735 530n 0.81 545n 0.81 553n 0.71)
rinp inps inp 200
rinn inns inn 200
vlo lo 0 0

xdut inp inn thp thn out ib vddc 0 comparator

* load: the drawn toggle on c1 and 5 fF of wire
xtog out lo lo lo lo s sb sd sdb p n vdd 0 toggle
cwire out 0 5f

.control
set num_threads=1
save v(vdd) v(inp) v(inn) v(thp) v(thn) v(out)
tran 10p 560n 0 50p
let ud = v(inp) - v(inn) - v(thp) + v(thn)
let half = v(vdd)[0] / 2

* a failed meas keeps an old value, so each figure prints only once measured
let missing = -1e9
let tslow = missing
let trip = missing
let tramp = missing
let tout = missing
meas tran tslow when v(out)=$&half rise=1 from=20n to=525n
if tslow > missing
  meas tran trip find ud at=$&tslow
end
if trip > missing
  meas tran tramp when ud=$&trip rise=1 from=545n
  meas tran tout when v(out)=$&half rise=1 from=545n
end
if trip > missing
  let trip_mv = 1000 * trip
  echo "trip_mv = $&trip_mv"
end
if tramp > missing and tout > missing
  let delay_ns = 1e9 * (tout - tramp)
  echo "delay_ns = $&delay_ns"
end
.endc
.end
