* token logic speed: toggle, router and shapers against the chopper, 3 us of alternating events

* c1 and c2 fire in turn, 2 ns high every 12.3 ns, as the loop does with a steady input. Every
* token then has the same sign, so the run must give one dec pulse per event and no inc pulse.
.include delay_line_input.spice

vdd vdd 0 {vdd}
vrst rst 0 pwl(0 {vdd} 5n {vdd} 5.3n 0)
vc1 c1s 0 pulse(0 {vdd} 10n 300p 300p 1.7n 12.3n)
vc2 c2s 0 pulse(0 {vdd} 16.15n 300p 300p 1.7n 12.3n)
rc1 c1s c1 2k
rc2 c2s c2 2k
ro1 0 o1 2k
ro2 0 o2 2k

xtog c1 c2 o1 o2 rst s sb sd sdb p n vdd 0 toggle
xrout p n sd sdb inc_raw dec_raw vdd 0 router
xshinc inc_raw inc vdd 0 shaper
xshdec dec_raw dec vdd 0 shaper
xload_inc inc vdd 0 delay_line_input
xload_dec dec vdd 0 delay_line_input

* chopper as the load of s and sb
vinp inpsrc 0 0.85
vinn innsrc 0 0.75
rinp inpsrc inp 50
rinn innsrc inn 50
xchop inp inn gin_p gin_n s sb vdd 0 chopper
cgin_p gin_p 0 500f
cgin_n gin_n 0 500f

.control
set num_threads=1
option reltol=1e-3 abstol=1e-11 vntol=1e-5 method=gear
save v(inc) v(dec) v(s)
tran 1n 3u 0 50p
rusage time totiter traniter tranpoints tranaccepts
let last = length(v(dec)) - 1
let inc_high = v(inc)[1,last] gt 0.6
let inc_before = v(inc)[0,last-1] gt 0.6
let dec_high = v(dec)[1,last] gt 0.6
let dec_before = v(dec)[0,last-1] gt 0.6
let inc_pulses = mean(inc_high gt inc_before)*last
let dec_pulses = mean(dec_high gt dec_before)*last
echo "inc_pulses = $&inc_pulses"
echo "dec_pulses = $&dec_pulses"
.endc
.end
