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

* chopper gates on s and sb, its inputs through 50 ohm and its outputs on 100 fF
vinp inps 0 0.85
vinn inns 0 0.75
rinp inps inp 50
rinn inns inn 50
xmpa outp sb inp vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.8p ad=4.8p ps=34.4u pd=34.4u
xmna outp s  inp 0   sg13_lv_nmos w=4u  l=0.13u ng=2 as=1.2p ad=1.2p ps=9.2u pd=9.2u
xmpb outn sb inn vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.8p ad=4.8p ps=34.4u pd=34.4u
xmnb outn s  inn 0   sg13_lv_nmos w=4u  l=0.13u ng=2 as=1.2p ad=1.2p ps=9.2u pd=9.2u
xmpc outp s  inn vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.8p ad=4.8p ps=34.4u pd=34.4u
xmnc outp sb inn 0   sg13_lv_nmos w=4u  l=0.13u ng=2 as=1.2p ad=1.2p ps=9.2u pd=9.2u
xmpd outn s  inp vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.8p ad=4.8p ps=34.4u pd=34.4u
xmnd outn sb inp 0   sg13_lv_nmos w=4u  l=0.13u ng=2 as=1.2p ad=1.2p ps=9.2u pd=9.2u
coutp outp 0 100f
coutn outn 0 100f

* router gates on p, n, sd and sdb: two PMOS and two NMOS each
xlp vdd p vdd vdd sg13_lv_pmos w=2u l=0.13u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xln 0   p 0   0   sg13_lv_nmos w=1u l=0.13u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlpn vdd n vdd vdd sg13_lv_pmos w=2u l=0.13u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlnn 0   n 0   0   sg13_lv_nmos w=1u l=0.13u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlpd vdd sd vdd vdd sg13_lv_pmos w=2u l=0.13u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlnd 0   sd 0   0   sg13_lv_nmos w=1u l=0.13u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlpb vdd sdb vdd vdd sg13_lv_pmos w=2u l=0.13u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlnb 0   sdb 0   0   sg13_lv_nmos w=1u l=0.13u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u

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
