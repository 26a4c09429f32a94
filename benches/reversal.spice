* reversal: output current of the integrator after a chopper flip, outputs held at vcm

.param vin_cm=0.8 vin_dm=0.1

* supplies, reference and static pins
vdd vdd 0 {vdd}
iref vdd iref 10u
vlo lo 0 0
vhi hi 0 {vdd}

* bias cell and vcgen at vctrim code 3, comparator bias inputs loaded by their diodes
xbias ib_gm ib_cmp1 ib_cmp2 ib_cmp3 ib_cmp4 vdd 0 bias
xvcgen iref th_p th_n tho_p tho_n vcm lo hi hi vdd 0 vcgen
xmd1 ib_cmp1 ib_cmp1 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmd2 ib_cmp2 ib_cmp2 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmd3 ib_cmp3 ib_cmp3 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmd4 ib_cmp4 ib_cmp4 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* 100 mV differential through 50 ohm
vinp inpsrc 0 {vin_cm+vin_dm/2}
vinn innsrc 0 {vin_cm-vin_dm/2}
rinp inpsrc inp 50
rinn innsrc inn 50

* chopper flips from straight to crossed at 20 ns with 50 ps edges
vs s 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
vsb sb 0 pwl(0 0 20n 0 20.05n {vdd})
xchop inp inn gin_p gin_n s sb vdd 0 chopper
xint gin_p gin_n outp outn vcm ib_gm iref lo lo hi lo lo lo lo lo lo vdd 0 integrator
cwgp gin_p 0 10f
cwgn gin_n 0 10f
cws s 0 10f
cwsb sb 0 10f

* outputs held at vcm
ehp hp 0 vcm 0 1
ehn hn 0 vcm 0 1
voutp outp hp 0
voutn outn hn 0

.control
set num_threads=1
save v(s) i(voutp) i(voutn)
tran 5p 25n
let idiff = (i(voutp)-i(voutn))/2
meas tran iwas find idiff at=19n
meas tran ts when v(s)=0.6 fall=1
meas tran tz when idiff=0 cross=1 from=19n
meas tran iend find idiff at=25n
if iwas*iend < 0
  let rev = (tz-ts)*1e9
  let iwas_ua = iwas*1e6
  let iend_ua = iend*1e6
  echo "reversal_ns = $&rev"
  echo "i_before_ua = $&iwas_ua"
  echo "i_after_ua = $&iend_ua"
else
  echo "reversal: the output current did not change sign"
end
.endc
.end
