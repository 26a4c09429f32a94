* Continuous-time comparator: differential-difference preamp, hysteresis stage, inverter
.subckt comparator inp inn thp thn out ib vdd vss

* tail reference, ended in a diode
XMB ib ib vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tails, two unit fingers each so both pairs get matched currents
XMTA1 ta ib vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTA2 ta ib vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTB1 tb ib vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTB2 tb ib vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTC1 tc ib vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTC2 tc ib vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* signal pair, two fingers a side for the common-centroid layout
XMAP1 kx inp ta vss sg13_lv_nmos w=6u l=2u as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMAP2 kx inp ta vss sg13_lv_nmos w=6u l=2u as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMAN1 ky inn ta vss sg13_lv_nmos w=6u l=2u as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMAN2 ky inn ta vss sg13_lv_nmos w=6u l=2u as=2.04p ad=2.04p ps=12.7u pd=12.7u

* threshold pair, drains crossed so the trip is at inp - inn = thp - thn
XMBP1 ky thp tb vss sg13_lv_nmos w=6u l=2u as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMBP2 ky thp tb vss sg13_lv_nmos w=6u l=2u as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMBN1 kx thn tb vss sg13_lv_nmos w=6u l=2u as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMBN2 kx thn tb vss sg13_lv_nmos w=6u l=2u as=2.04p ad=2.04p ps=12.7u pd=12.7u

* Cascodes with their gates on vdd keep the large pair drains off the load nodes.
XMKX x vdd kx vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMKY y vdd ky vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* rppd loads, about 0.33 V drop at 20 uA
XRX vdd x vss rppd w=1u l=70u b=0 m=1
XRY vdd y vss rppd w=1u l=70u b=0 m=1

* second stage with diode and cross-coupled loads, loop gain 0.6 so it never latches
XMSP p y tc vss sg13_lv_nmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMSQ q x tc vss sg13_lv_nmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMLP p p vdd vdd sg13_lv_pmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLQ q q vdd vdd sg13_lv_pmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMHP p q vdd vdd sg13_lv_pmos w=1.2u l=0.6u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMHQ q p vdd vdd sg13_lv_pmos w=1.2u l=0.6u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* single-ended output stage
XMOP z p vdd vdd sg13_lv_pmos w=3u l=0.6u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMOQ w q vdd vdd sg13_lv_pmos w=3u l=0.6u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMMZ z z vss vss sg13_lv_nmos w=1.5u l=0.6u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMMW w z vss vss sg13_lv_nmos w=1.5u l=0.6u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* inverter into the toggle cell
XMIP out w vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIN out w vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Hysteresis: out steers about 0.2 uA into the preamp load that holds the present
* decision. A latch in the second stage gave the same hysteresis but recovered in ns.
XMFT h ib vss vss sg13_lv_nmos w=0.2u l=8u as=0.068p ad=0.068p ps=1.08u pd=1.08u
XMFX x out h vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMFY y w h vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wire loads
CWX x vss 2f
CWY y vss 2f
CWP p vss 2f
CWQ q vss 2f
CWZ z vss 2f
CWW w vss 2f
CWOUT out vss 2f
.ends comparator
