* cmfb: common-mode loop gain of the integrator by double injection at the load gates

.param vin_cm=0.8 vu_cm=0.8 vc=0.04 vco=0.055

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

* Injection across the gate line resistor xint.XRG: the source in parallel with it is a series
* voltage injection between the diode (xint.cmg) and the load gates (xint.cmgl), and the dc
* path stays closed because the source is 0 V at dc.
vinj xint.cmgl xint.cmg dc 0 ac 0
iinj 0 xint.cmgl dc 0 ac 0

.control
set num_threads=1
save v(xint.cmg) v(xint.cmgl) i(vinj) v(outp) v(outn)

op
let ucm = (v(outp)+v(outn))/2
echo "vout_cm = $&ucm"

* voltage injection
alter vinj acmag=1
ac dec 40 1k 10g
let tv = -v(xint.cmg)/v(xint.cmgl)

* current injection
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 1k 10g
let ti = i(vinj)/(1-i(vinj))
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
