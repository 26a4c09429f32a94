* toggle: comparator edge to s, both directions of s, with the chopper and router as load

* c1 and then c2 fire from 2 kOhm sources with 100 ps edges after rst is released. Each event
* flips s, and the figure is the slower of the two flips.
vdd vdd 0 {vdd}
vrst rst 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
vc1 c1s 0 pwl(0 0 20n 0 20.1n {vdd} 25n {vdd} 25.1n 0)
vc2 c2s 0 pwl(0 0 40n 0 40.1n {vdd} 45n {vdd} 45.1n 0)
rc1 c1s c1 2k
rc2 c2s c2 2k
vlo lo 0 0

xtog c1 c2 lo lo rst s sb sd sdb p n vdd 0 toggle

* the encoder's neighbours: the chopper with its inputs through 50 ohm and its outputs on
* 100 fF for the integrator's input devices, and the router with a shaper's gate on each output
vinp inps 0 0.85
vinn inns 0 0.75
rinp inps inp 50
rinn inns inn 50
xchop inp inn gin_p gin_n s sb vdd 0 chopper
cginp gin_p 0 100f
cginn gin_n 0 100f
xrout p n sd sdb inc_raw dec_raw vdd 0 router
cinc inc_raw 0 2f
cdec dec_raw 0 2f

* wire estimates of the encoder's top level
cws s 0 10f
cwsb sb 0 10f

.control
set num_threads=1
save v(c1) v(c2) v(s) v(vdd)
tran 5p 60n
meas tran supply find v(vdd) at=1n
let half = supply/2
meas tran rise_s trig v(c1) val=half rise=1 targ v(s) val=half cross=1 td=15n
meas tran fall_s trig v(c2) val=half rise=1 targ v(s) val=half cross=2 td=15n
let delay_ns = rise_s*1e9
if fall_s > rise_s
  let delay_ns = fall_s*1e9
end
echo "delay_ns = $&delay_ns"
.endc
.end
