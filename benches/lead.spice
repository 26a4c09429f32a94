* lead: Ctot and the Rz lead of the loaded integrator output, from its admittance

* bias, thresholds and vcm from their own cells
vdd vdd 0 {vdd}
iref vdd iref 10u
vlo lo 0 0
vhi hi 0 {vdd}
xbias ib_gm ib_cmp1 ib_cmp2 ib_cmp3 ib_cmp4 vdd 0 bias
* vctrim code 3 unless the encoder testbench sets the corner's code
.param vt2=0 vt1=1 vt0=1
vvt2 vt2 0 {vt2*vdd}
vvt1 vt1 0 {vt1*vdd}
vvt0 vt0 0 {vt0*vdd}
xvcgen iref th_p th_n tho_p tho_n vcm vt2 vt1 vt0 vdd 0 vcgen

* input at its common mode through 50 ohm, chopper straight, gmos 0, rztrim code from rz1 and rz0
.param rz1=0 rz0=1
vrz1 rz1 0 {rz1*vdd}
vrz0 rz0 0 {rz0*vdd}
vinp inpsrc 0 0.8
vinn innsrc 0 0.8
rinp inpsrc inp 50
rinn innsrc inn 50
xchop inp inn gin_p gin_n hi lo vdd 0 chopper
xint gin_p gin_n outp outn vcm ib_gm iref lo rz1 rz0 lo lo lo lo lo lo vdd 0 integrator

* every load that the encoder puts on the outputs
xcmp1 outp outn th_p th_n c1 ib_cmp1 vdd 0 comparator
xcmp2 outn outp th_p th_n c2 ib_cmp2 vdd 0 comparator
xcmp3 outp outn tho_p tho_n o1 ib_cmp3 vdd 0 comparator
xcmp4 outn outp tho_p tho_n o2 ib_cmp4 vdd 0 comparator
cwop outp 0 15f
cwon outn 0 15f
cwgp gin_p 0 10f
cwgn gin_n 0 10f
cwc1 c1 0 5f
cwc2 c2 0 5f
cwo1 o1 0 5f
cwo2 o2 0 5f

* differential test current, 1 A ac into outp and out of outn
iinj outn outp dc 0 ac 1

.control
set num_threads=1
save v(outp) v(outn)

* Y = g + jw Ctot (1 + jw tau2)/(1 + jw tau1) per side, and the lead is tau1 - tau2.
* At 1 MHz, w^2 tau1 tau2 is about 1.4e-4 with C = 0.6 pF, so Re(Y) - g = w^2 Ctot lead and
* Im(Y) = w Ctot to that order.
ac dec 1 1k 1meg
let y = 2/(v(outp)-v(outn))
let last = length(y)-1
let g = real(y[0])
let w = 2*pi*frequency[last]
let ctot = imag(y[last])/w
let lead = (real(y[last])-g)/(w*imag(y[last]))
let ctot_pf = ctot*1e12
let lead_ns = lead*1e9
let gout_us = g*1e6
echo "ctot_pf = $&ctot_pf"
echo "lead_ns = $&lead_ns"
echo "gout_us = $&gout_us"
.endc
.end
