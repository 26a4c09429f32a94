* chopper on-resistance at the 0.8 V input common mode, both positions

.param vin_cm=0.8 vdrop=10m

vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0

* straight: s high
vinp1 inp1 0 {vin_cm+vdrop/2}
vinn1 inn1 0 {vin_cm+vdrop/2}
voutp1 outp1 0 {vin_cm-vdrop/2}
voutn1 outn1 0 {vin_cm-vdrop/2}
xstraight inp1 inn1 outp1 outn1 hi lo vdd 0 chopper

* crossed: s low
vinp2 inp2 0 {vin_cm+vdrop/2}
vinn2 inn2 0 {vin_cm+vdrop/2}
voutp2 outp2 0 {vin_cm-vdrop/2}
voutn2 outn2 0 {vin_cm-vdrop/2}
xcrossed inp2 inn2 outp2 outn2 lo hi vdd 0 chopper

.control
set num_threads=1
op
let ipath = abs(i(voutp1))
if abs(i(voutn1)) < ipath
  let ipath = abs(i(voutn1))
end
if abs(i(voutp2)) < ipath
  let ipath = abs(i(voutp2))
end
if abs(i(voutn2)) < ipath
  let ipath = abs(i(voutn2))
end
let ron = 10m / ipath
echo "ron_ohm = $&ron"
.endc
.end
