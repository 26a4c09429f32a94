* router steering: p and n events with sd high, then with sd low

* Events come from 2 kOhm sources with 100 ps edges, 1 ns wide. With sd high, p gives inc
* and n gives dec; with sd low the two swap.
vdd vdd 0 {vdd}
vp ps 0 pwl(0 0 10n 0 10.1n {vdd} 11n {vdd} 11.1n 0 40n 0 40.1n {vdd} 41n {vdd} 41.1n 0)
vn ns 0 pwl(0 0 20n 0 20.1n {vdd} 21n {vdd} 21.1n 0 50n 0 50.1n {vdd} 51n {vdd} 51.1n 0)
vsd sds 0 pwl(0 {vdd} 30n {vdd} 30.1n 0)
vsdb sdbs 0 pwl(0 0 30n 0 30.1n {vdd})
rp ps p 2k
rn ns n 2k
rsd sds sd 2k
rsdb sdbs sdb 2k

xrout p n sd sdb inc dec vdd 0 router

* each output loaded by the shaper's input stage
xmpi xi inc vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xmni xi inc 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpd xd dec vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xmnd xd dec 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
set num_threads=1
save v(p) v(inc) v(dec) v(vdd)
tran 10p 60n
meas tran supply find v(vdd) at=1n
let half = supply/2
let errors = 0
meas tran inc1 max v(inc) from=10n to=13n
meas tran dec1 max v(dec) from=10n to=13n
if inc1 < half | dec1 > half
  let errors = errors + 1
end
meas tran inc2 max v(inc) from=20n to=23n
meas tran dec2 max v(dec) from=20n to=23n
if inc2 > half | dec2 < half
  let errors = errors + 1
end
meas tran inc3 max v(inc) from=40n to=43n
meas tran dec3 max v(dec) from=40n to=43n
if inc3 > half | dec3 < half
  let errors = errors + 1
end
meas tran inc4 max v(inc) from=50n to=53n
meas tran dec4 max v(dec) from=50n to=53n
if inc4 < half | dec4 > half
  let errors = errors + 1
end
meas tran inc5 max v(inc) from=25n to=39n
meas tran dec5 max v(dec) from=25n to=39n
if inc5 > half | dec5 > half
  let errors = errors + 1
end
meas tran tdelay trig v(p) val=half rise=1 targ v(inc) val=half rise=1
let delay_ps = tdelay*1e12
echo "steering_errors = $&errors"
echo "delay_ps = $&delay_ps"
.endc
.end
