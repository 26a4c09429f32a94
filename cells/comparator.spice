* Continuous-time comparator: differential-difference preamp, gain stage, 5T stage, copy stage, inverters
.subckt comparator inp inn thp thn out ib vdd vss

* tail reference, ended in a diode
XMB ib ib vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tails, 20 uA each from two unit fingers
XMTA1 ta ib vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTA2 ta ib vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTB1 tb ib vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTB2 tb ib vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTC1 tc ib vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTC2 tc ib vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTD1 td ib vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTD2 td ib vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* The pairs compare inp with thp and thn with inn, so both sit near balance at the
* trip and keep their full gain for the 80 mV main and 200 mV overflow thresholds. 8 um2 a side
* sets the offset.
XMAP1 kx inp ta vss sg13_lv_nmos w=10u l=0.4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMAP2 kx inp ta vss sg13_lv_nmos w=10u l=0.4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMAT1 ky thp ta vss sg13_lv_nmos w=10u l=0.4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMAT2 ky thp ta vss sg13_lv_nmos w=10u l=0.4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMBT1 kx thn tb vss sg13_lv_nmos w=10u l=0.4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMBT2 kx thn tb vss sg13_lv_nmos w=10u l=0.4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMBN1 ky inn tb vss sg13_lv_nmos w=10u l=0.4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMBN2 ky inn tb vss sg13_lv_nmos w=10u l=0.4u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* Cascodes with their gates on vdd keep the large pair drains off the load nodes.
XMKX x vdd kx vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMKY y vdd ky vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* first loads, gain about 3.4 with 0.3 V drop at typical
XRX vdd x vss rppd w=0.7u l=39u b=0 m=1
XRY vdd y vss rppd w=0.7u l=39u b=0 m=1

* second stage, gain about 2, sized for its offset behind the first gain
XMSP1 p y tc vss sg13_lv_nmos w=2u l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSP2 p y tc vss sg13_lv_nmos w=2u l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSQ1 q x tc vss sg13_lv_nmos w=2u l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSQ2 q x tc vss sg13_lv_nmos w=2u l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRP vdd p vss rppd w=0.7u l=35u b=0 m=1
XRQ vdd q vss rppd w=0.7u l=35u b=0 m=1

* 5T stage, w falls when inp - inn passes thp - thn
XMDZ z p td vss sg13_lv_nmos w=2u l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDW w q td vss sg13_lv_nmos w=2u l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMMZ z z vdd vdd sg13_lv_pmos w=2u l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMMW w z vdd vdd sg13_lv_pmos w=2u l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* A copy of the 5T diode against 10 uA decides on w. Its trip tracks the balance point
* of w over the corners, where a plain inverter left up to 25 mV of offset at fast_hot.
XMIP v w vdd vdd sg13_lv_pmos w=2u l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMIN v ib vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* inverters, the second drives the toggle cell
XMKP vb v vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMKN vb v vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMJP out vb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMJN out vb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Hysteresis: out and vb steer about 0.5 uA into the first load that holds the present
* decision, about 5.5 mV of input at typical. The long tail keeps the current small.
XMFT h ib vss vss sg13_lv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMFX x out h vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMFY y vb h vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wire loads
CWKX kx vss 3f
CWKY ky vss 3f
CWX x vss 3f
CWY y vss 3f
CWP p vss 2f
CWQ q vss 2f
CWZ z vss 2f
CWW w vss 2f
CWV v vss 1f
CWVB vb vss 1f
CWOUT out vss 2f
.ends comparator
