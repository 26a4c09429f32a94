* gm: transconductor Gm, HD3 and k3 with the outputs held, and A0 with the outputs free

.param vin_cm=0.8 amp=0.2 fin=500k vu_cm=0.8

* supplies and bias currents from the bench
vdd vdd 0 {vdd}
vddf vddf 0 {vdd}
ibg vdd ibg 10u
ibf vddf ibf 10u
vvcm vcm 0 {vu_cm}
vlo lo 0 0
vhi hi 0 {vdd}

* full-scale tone through 50 ohm per side
vinp inpsrc 0 sin({vin_cm} {amp/2} {fin} 0 0 0)
vinn innsrc 0 sin({vin_cm} {amp/2} {fin} 0 0 180)
rinp inpsrc inp 50
rinn innsrc inn 50

* chopper held straight, outputs held at vcm
xchop inp inn gin_p gin_n hi lo vdd 0 chopper
xint gin_p gin_n outp outn vcm ibg lo lo hi lo lo lo lo lo lo vdd 0 integrator
voutp outp 0 {vu_cm}
voutn outn 0 {vu_cm}

* second copy with free outputs and comparator loads for A0
vacp facp 0 dc {vin_cm} ac 0.5
vacn facn 0 dc {vin_cm} ac -0.5
rfp facp finp 50
rfn facn finn 50
xchopf finp finn fgin_p fgin_n vddf lo vddf 0 chopper
xintf fgin_p fgin_n foutp foutn vcm ibf lo lo vddf lo lo lo lo lo lo vddf 0 integrator
cfp foutp 0 20f
cfn foutn 0 20f

.control
set num_threads=1
save i(voutp) i(voutn) i(vddf) v(foutp) v(foutn)

* free copy: dc gain per side and supply current
op
let idd = -i(vddf)*1e6
let ucm = (v(foutp)+v(foutn))/2
echo "idd_ua = $&idd"
echo "vout_cm = $&ucm"
ac lin 1 10 10
let u = (v(foutp)-v(foutn))/2
let a0 = real(u)
echo "a0 = $&a0"

* held copy: 2 us to settle, then four whole cycles
tran 2n 10u 0 2n
let idiff = (i(voutp)-i(voutn))/2
linearize idiff
let fin = 500e3
let amp = 0.2
let t = time
let w = t ge 2u
let ph = 2*pi*fin*t
let norm = mean(w)
let a1 = 2*mean(w*idiff*cos(ph))/norm
let b1 = 2*mean(w*idiff*sin(ph))/norm
let m1 = sqrt(a1*a1+b1*b1)
let phi = atan(a1/b1)
let a3 = 2*mean(w*idiff*cos(3*ph))/norm
let b3 = 2*mean(w*idiff*sin(3*ph))/norm
let m3 = sqrt(a3*a3+b3*b3)
let p3 = 2*mean(w*idiff*sin(3*ph+3*phi))/norm
if b1 > 0
  let gm = m1/amp*1e6
  let hd3 = 20*log10(m3/m1)
  let k3 = -4*p3/(m1*amp*amp)
  echo "gm_us = $&gm"
  echo "hd3_dbc = $&hd3"
  echo "k3 = $&k3"
else
  echo "gm: fundamental of the output current has the wrong sign"
end
.endc
.end
