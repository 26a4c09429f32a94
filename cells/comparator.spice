* Continuous-time comparator: differential-difference preamp, 5T stage, inverters
.subckt comparator inp inn thp thn out ib vdd vss

* tail reference
XMB ib ib vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* preamp tails, about 38 uA each at typical
XMTA ta ib vss vss sg13_lv_nmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMTB tb ib vss vss sg13_lv_nmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* differential-difference pairs
* 20 um2 a device, because the four add up: at 10 um2 the pairs alone gave 3.1 mV of sigma
* (comparator testbench as a DC trip sweep, typical, 30 seeds, schematic). l=1u keeps the
* drain capacitance of the 10 um2 version.
XMAP kx inp ta vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMAT ky thp ta vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMBT kx thn tb vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMBN ky inn tb vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* cascodes
* Wide, so that their small gate-source drop leaves the pairs about 75 mV of Vds at
* slow_cold (comparator testbench, schematic). At 8 um the pairs went into triode there and
* the offset sigma rose by half.
XMKX x vdd kx vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMKY y vdd ky vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* preamp loads, gain about 3.1 from a 0.4 V drop at typical
XRX vdd x vss rppd w=0.7u l=26u b=0 m=1
XRY vdd y vss rppd w=0.7u l=26u b=0 m=1

* 5T stage, w rises when inp - inn passes thp - thn
* The pair sits behind only the preamp gain, so its 1 um2 devices give about 2 mV of the
* offset sigma in the same DC sweep. Larger ones load x and y and cost more delay than they save.
XMTC tc ib vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCP p y tc vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCW w x tc vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDP p p vdd vdd sg13_lv_pmos w=2u l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRP w p vdd vdd sg13_lv_pmos w=2u l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* inverters, the second drives the toggle cell
* w balances at the diode voltage p while the first inverter trips near 0.58 V at typical.
* The 5T and preamp gain of about 40 turn that gap into -2 mV of offset at typical and -7 mV
* at fast_hot, where p is 0.8 V (comparator testbench, schematic). A PMOS-heavy inverter
* tracks p better but was 0.1 ns slower.
XMIP v w vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIN v w vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOP out v vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMON out v vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* hysteresis
* Once v falls, about 1/50 of the 5T diode current is copied into w and holds it high.
* It acts on the release only, so the rising trip stays put and the first inverter snaps.
XMHS hs p vdd vdd sg13_lv_pmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMHW w v hs vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* wire loads, estimates until the layout is extracted
CWKX kx vss 3f
CWKY ky vss 3f
CWX x vss 3f
CWY y vss 3f
CWP p vss 2f
CWW w vss 1f
CWV v vss 1f
CWOUT out vss 2f
.ends comparator
