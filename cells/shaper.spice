* shaper: rising-edge one-shot and output driver

.subckt shaper in out vdd vss

* set-reset latch of NOR2 gates, set by in, reset by the delayed q
XMPL1 lm1 rd  vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; q = NOR2(rd, qb)
XMPL2 q   qb  lm1 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNL1 q   rd  vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNL2 q   qb  vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPL3 lm2 in  vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; qb = NOR2(in, q)
XMPL4 qb  q   lm2 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNL3 qb  in  vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; in pulls qb down first, the set path
XMNL4 qb  q   vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* reset delay, slow on the rising edge and fast on the falling one
* Long-channel PMOS in stages two and four set the 1 ns width; the fast falling edge keeps the dead time after a pulse short.
XMPR1 r1 q  vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNR1 r1 q  vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPR2 r2 r1 vdd vdd sg13_lv_pmos w=0.5u l=1.1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; starved pull-up, about 0.4 ns
XMNR2 r2 r1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPR3 r3 r2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNR3 r3 r2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPR4 rd r3 vdd vdd sg13_lv_pmos w=0.5u l=1.1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNR4 rd r3 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output driver into the delay-line input and its 20 fF of wire
XMPO out qb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNO out qb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire loads
CWQ  q  vss 2f
CWQB qb vss 2f

.ends shaper
