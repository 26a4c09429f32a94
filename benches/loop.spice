* loop delay: comparator edge to chopper reversal, integrator as load

.param vin_cm=0.8 vin_dm=0.1 vu_cm=0.8 vth_cm=0.8 vth_dm=0.08

* supplies, and bias currents from the bias cell as in the encoder
vdd vdd 0 {vdd}
xbias ibg ibc ibc2 ibc3 ibc4 vdd 0 bias
xmd2 ibc2 ibc2 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmd3 ibc3 ibc3 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmd4 ibc4 ibc4 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* integrator outputs ramping through the threshold at 25 mV/ns differential
vup upsrc 0 pwl(0 {vu_cm} 20n {vu_cm} 26.4n {vu_cm+0.08})
vun unsrc 0 pwl(0 {vu_cm} 20n {vu_cm} 26.4n {vu_cm-0.08})
rup upsrc up 100
run unsrc un 100
vthp thp 0 {vth_cm+vth_dm/2}
vthn thn 0 {vth_cm-vth_dm/2}

* chopper input, 100 mV differential through 50 ohm
vinp inpsrc 0 {vin_cm+vin_dm/2}
vinn innsrc 0 {vin_cm-vin_dm/2}
rinp inpsrc inp 50
rinn innsrc inn 50

* static controls
vrst rst 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
vrsti rsti 0 {vdd}
vlo lo 0 0
vhi hi 0 {vdd}
vvcm vcm 0 {vu_cm}

xcmp up un thp thn c1 ibc vdd 0 comparator
xtog c1 lo lo lo rst s sb sd sdb p n vdd 0 toggle
xchop inp inn gin_p gin_n s sb vdd 0 chopper
xint gin_p gin_n outp outn vcm ibg lo rsti lo hi lo lo lo lo lo lo vdd 0 integrator

.control
set num_threads=1
save v(c1) v(gin_p) v(gin_n) v(s)
tran 10p 40n
meas tran tc1 when v(c1)=0.6 rise=1
let gdiff = v(gin_p)-v(gin_n)
meas tran tflip when gdiff=0 rise=1
if tflip > tc1
  let delay = (tflip - tc1)*1e9
  echo "delay_ns = $&delay"
else
  echo "loop: no chopper reversal after the comparator edge"
end
.endc
.end
