* cmfb: common-mode loop gain of the integrator by double injection at the sense gates

.param vin_cm=0.8

* supplies, reference and static pins
vdd vdd 0 {vdd}
iref vdd iref 10u
vlo lo 0 0
vhi hi 0 {vdd}

* bias cell and vcgen at vctrim code 3, as in the encoder
xbias ib_gm ib_cmp1 ib_cmp2 ib_cmp3 ib_cmp4 vdd 0 bias
xvcgen iref th_p th_n tho_p tho_n vcm lo hi hi vdd 0 vcgen

* input at its common mode through 50 ohm and the chopper
vinp inpsrc 0 {vin_cm}
vinn innsrc 0 {vin_cm}
rinp inpsrc inp 50
rinn innsrc inn 50
xchop inp inn gin_p gin_n hi lo vdd 0 chopper
xint gin_p gin_n outp outn vcm ib_gm iref lo lo hi lo lo lo lo lo lo vdd 0 integrator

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

* Common-mode injection in series with both sense gates. Each source sits across a gate
* resistor (xint.XRSP, xint.XRSN) and is 0 V at dc, so the loop stays closed, and both the
* fast and the slow CMFB path pass through this point.
vinjp xint.sp outp dc 0 ac 0
vinjn xint.sn outn dc 0 ac 0
iinjp 0 xint.sp dc 0 ac 0
iinjn 0 xint.sn dc 0 ac 0

.control
set num_threads=1
save v(outp) v(outn) v(vcm) v(xint.sp) v(xint.sn) i(vinjp) i(vinjn)

op
let ucm = (v(outp)+v(outn))/2
let vref = v(vcm)
echo "vcm_v = $&vref"
echo "vout_cm = $&ucm"

* voltage injection
alter vinjp acmag=1
alter vinjn acmag=1
ac dec 40 1k 10g
let tv = -(v(outp)+v(outn))/(v(xint.sp)+v(xint.sn))

* current injection
alter vinjp acmag=0
alter vinjn acmag=0
alter iinjp acmag=1
alter iinjn acmag=1
ac dec 40 1k 10g
let iv = (i(vinjp)+i(vinjn))/2
let ti = iv/(1-iv)
let t = (ac1.tv*ti-1)/(ac1.tv+ti+2)
let tmag = mag(t)
let tdc = tmag[0]
meas ac fc when tmag=1 fall=1
let tph = 180*cph(t)/pi
meas ac phc find tph at=fc
let pm = 180+phc
let fc_mhz = fc/1e6
echo "loop_gain_dc = $&tdc"
echo "crossover_mhz = $&fc_mhz"
echo "phase_margin_deg = $&pm"
.endc
.end
