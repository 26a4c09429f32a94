* token logic: toggle, router and shapers on a fixed event sequence

* Comparator outputs come from 2 kOhm sources with 100 ps edges. c1 is high while rst falls, as
* after a release with signal present; its swallowed edge must not count. The events at 20, 60,
* 70, 90, 100 and 120 ns then give inc dec inc inc dec dec, the ones at 70 ns and 100 ns from the
* overflow comparators.
.include delay_line_input.spice

vdd vdd 0 {vdd}
vrst rst 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
vc1 c1s 0 pwl(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0 90n 0 90.1n {vdd} 110n {vdd} 110.1n 0)
vc2 c2s 0 pwl(0 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0 60n 0 60.1n {vdd} 80n {vdd} 80.1n 0 120n 0 120.1n {vdd} 130n {vdd} 130.1n 0)
vo1 o1s 0 pwl(0 0 100n 0 100.1n {vdd} 105n {vdd} 105.1n 0)
vo2 o2s 0 pwl(0 0 70n 0 70.1n {vdd} 75n {vdd} 75.1n 0)
rc1 c1s c1 2k
rc2 c2s c2 2k
ro1 o1s o1 2k
ro2 o2s o2 2k

xtog c1 c2 o1 o2 rst s sb sd sdb p n vdd 0 toggle
xchop inp inn gin_p gin_n s sb vdd 0 chopper
vinp inp 0 0.85
vinn inn 0 0.75
cgin_p gin_p 0 100f
cgin_n gin_n 0 100f
xrout p n sd sdb inc_raw dec_raw vdd 0 router
xshinc inc_raw inc vdd 0 shaper
xshdec dec_raw dec vdd 0 shaper
xload_inc inc vdd 0 delay_line_input
xload_dec dec vdd 0 delay_line_input

.control
set num_threads=1
save v(inc) v(dec) v(vdd)
tran 0.1n 140n
meas tran supply find v(vdd) at=1n
let half = supply/2
let errors = 0
meas tran inc0 max v(inc) from=10n to=19n
meas tran dec0 max v(dec) from=10n to=19n
if inc0 > half | dec0 > half
  let errors = errors + 1
end
meas tran inc1 max v(inc) from=20n to=23n
meas tran dec1 max v(dec) from=20n to=23n
if inc1 < half | dec1 > half
  let errors = errors + 1
end
meas tran inc2 max v(inc) from=90n to=93n
meas tran dec2 max v(dec) from=90n to=93n
if inc2 < half | dec2 > half
  let errors = errors + 1
end
meas tran inc3 max v(inc) from=100n to=103n
meas tran dec3 max v(dec) from=100n to=103n
if inc3 > half | dec3 < half
  let errors = errors + 1
end
meas tran inc4 max v(inc) from=60n to=63n
meas tran dec4 max v(dec) from=60n to=63n
if inc4 > half | dec4 < half
  let errors = errors + 1
end
meas tran inc5 max v(inc) from=70n to=73n
meas tran dec5 max v(dec) from=70n to=73n
if inc5 < half | dec5 > half
  let errors = errors + 1
end
meas tran inc6 max v(inc) from=120n to=123n
meas tran dec6 max v(dec) from=120n to=123n
if inc6 > half | dec6 < half
  let errors = errors + 1
end
meas tran inc7 max v(inc) from=40n to=58n
meas tran dec7 max v(dec) from=40n to=58n
if inc7 > half | dec7 > half
  let errors = errors + 1
end
meas tran width trig v(inc) val=0.6 rise=1 targ v(inc) val=0.6 fall=1
let width_ns = width*1e9
echo "sign_errors = $&errors"
echo "pulse_width_ns = $&width_ns"
.endc
.end
