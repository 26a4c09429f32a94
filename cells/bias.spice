* Constant-gm bias on rppd with start-up
.subckt bias ib_gm ib_cmp1 ib_cmp2 ib_cmp3 ib_cmp4 vdd vss

* core: M2 is four times M1 and carries the same current through the rppd
XMN1 vn vn vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2 vr vn vs vss sg13_lv_nmos w=8u l=2u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u $ four 2 um fingers of XMN1
XRS vs vss vss rppd w=1u l=47u b=0 m=1
XMP1 vn vr vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMP2 vr vr vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u

* start-up: sense goes low once vn rises, which turns XMS off
XMSU sense vss vdd vdd sg13_lv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSD sense vn vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS vr sense vn vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* outputs
XMOG ib_gm vr vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMOC1 ib_cmp1 vr vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMOC2 ib_cmp2 vr vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMOC3 ib_cmp3 vr vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMOC4 ib_cmp4 vr vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u

* wire loads
CWN vn vss 5f
CWR vr vss 10f
CWS sense vss 2f
.ends bias
