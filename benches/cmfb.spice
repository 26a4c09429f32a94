* cmfb: common-mode loop gain of the integrator by double injection at the sense gates

.param vin_cm=0.8 vu_cm=0.8 vc=0.04 vco=0.1

* supplies and bias currents from the bench
vdd vdd 0 {vdd}
ibg vdd ibg 10u
ibc1 vdd ibc1 10u
ibc2 vdd ibc2 10u
ibc3 vdd ibc3 10u
ibc4 vdd ibc4 10u
vvcm vcm 0 {vu_cm}
vlo lo 0 0
vhi hi 0 {vdd}
vthp th_p 0 {vu_cm+vc}
vthn th_n 0 {vu_cm-vc}
vthop tho_p 0 {vu_cm+vco}
vthon tho_n 0 {vu_cm-vco}

* input at its common mode through 50 ohm and the chopper
vinp inpsrc 0 {vin_cm}
vinn innsrc 0 {vin_cm}
rinp inpsrc inp 50
rinn innsrc inn 50
xchop inp inn gin_p gin_n hi lo vdd 0 chopper
xint gin_p gin_n outp outn vcm ibg lo lo hi lo lo lo lo lo lo vdd 0 integrator

* the four comparators and their wiring as loads
xcmp1 outp outn th_p th_n c1 ibc1 vdd 0 comparator
xcmp2 outn outp th_p th_n c2 ibc2 vdd 0 comparator
xcmp3 outp outn tho_p tho_n o1 ibc3 vdd 0 comparator
xcmp4 outn outp tho_p tho_n o2 ibc4 vdd 0 comparator
cwop outp 0 15f
cwon outn 0 15f

* Common-mode injection in series with both sense gates. Each source sits across a gate
* resistor (xint.XRSP, xint.XRSN) and is 0 V at dc, so the loop stays closed, and both the
* fast and the slow CMFB path pass through this point.
vinjp xint.sp outp dc 0 ac 0
vinjn xint.sn outn dc 0 ac 0
iinjp 0 xint.sp dc 0 ac 0
iinjn 0 xint.sn dc 0 ac 0

.control
set num_threads=1
save v(outp) v(outn) v(xint.sp) v(xint.sn) i(vinjp) i(vinjn)

op
let ucm = (v(outp)+v(outn))/2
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
