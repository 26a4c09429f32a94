* gm: transconductor Gm, HD3 and k3 with the outputs held, and A0 with the outputs free

.param vin_cm=0.8 amp=0.2 fin=500k

* supplies, reference and static pins
vdd vdd 0 {vdd}
vddi vddi 0 {vdd}
iref vdd iref 10u
vlo lo 0 0
vhi hi 0 {vdd}

* bias cell and vcgen, vctrim code 3 unless the encoder testbench sets the corner's code
xbias ib_gm ib_cmp1 ib_cmp2 ib_cmp3 ib_cmp4 vdd 0 bias
.param vt2=0 vt1=1 vt0=1
vvt2 vt2 0 {vt2*vdd}
vvt1 vt1 0 {vt1*vdd}
vvt0 vt0 0 {vt0*vdd}
xvcgen iref th_p th_n tho_p tho_n vcm vt2 vt1 vt0 vdd 0 vcgen
vib ib_gm ib 0

* full-scale tone through 50 ohm per side, with the ac drive for A0
vinp inpsrc 0 dc {vin_cm} ac 0.5 sin({vin_cm} {amp/2} {fin} 0 0 0)
vinn innsrc 0 dc {vin_cm} ac 0.5 180 sin({vin_cm} {amp/2} {fin} 0 0 180)
rinp inpsrc inp 50
rinn innsrc inn 50

* chopper held straight, integrator on its own supply, rztrim code 1
xchop inp inn gin_p gin_n hi lo vdd 0 chopper
xint gin_p gin_n outp outn vcm ib iref lo lo hi lo lo lo lo lo lo vddi 0 integrator

* the four comparators and the encoder's wire loads
xcmp1 outp outn th_p th_n c1 ib_cmp1 vdd 0 comparator
xcmp2 outn outp th_p th_n c2 ib_cmp2 vdd 0 comparator
xcmp3 outp outn tho_p tho_n o1 ib_cmp3 vdd 0 comparator
xcmp4 outn outp tho_p tho_n o2 ib_cmp4 vdd 0 comparator
cwgp gin_p 0 10f
cwgn gin_n 0 10f
cwop outp 0 15f
cwon outn 0 15f
cwc1 c1 0 5f
cwc2 c2 0 5f
cwo1 o1 0 5f
cwo2 o2 0 5f

* Output hold for the HD3 run. Each output is tied to a copy of vcgen's vcm node through
* rhp or rhn, which is 1 TOhm (open) for the operating point and A0 and 1 mOhm for the
* transient, so the held outputs follow vcm at every corner.
ehp holdp 0 vcm 0 1
ehn holdn 0 vcm 0 1
rhp holdp hp 1e12
rhn holdn hn 1e12
voutp outp hp 0
voutn outn hn 0

.control
set num_threads=1
save i(voutp) i(voutn) i(vddi) i(vib) v(outp) v(outn) v(vcm)

* free outputs: operating point, supply current and dc gain per side
op
let idd = (-i(vddi)+i(vib))*1e6
let ibias = i(vib)*1e6
let ucm = (v(outp)+v(outn))/2
let vref = v(vcm)
echo "idd_ua = $&idd"
echo "ib_ua = $&ibias"
echo "vcm_v = $&vref"
echo "vout_cm = $&ucm"
ac lin 1 10 10
let u = (v(outp)-v(outn))/2
let a0 = real(u)
echo "a0 = $&a0"

* held outputs: 2 us to settle, then four whole cycles
alter rhp resistance=1e-3
alter rhn resistance=1e-3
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
