.subckt comparator inp inn thp thn out ib vdd vss
XMB ib ib vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTA1 ta ib vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTA2 ta ib vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTB1 tb ib vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTB2 tb ib vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTC1 tc ib vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTC2 tc ib vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMKX x vdd kx vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMKY y vdd ky vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMAP1 kx inp ta vss sg13_lv_nmos w=6u l=2u as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMAP2 kx inp ta vss sg13_lv_nmos w=6u l=2u as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMAN1 ky inn ta vss sg13_lv_nmos w=6u l=2u as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMAN2 ky inn ta vss sg13_lv_nmos w=6u l=2u as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMBP1 ky thp tb vss sg13_lv_nmos w=6u l=2u as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMBP2 ky thp tb vss sg13_lv_nmos w=6u l=2u as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMBN1 kx thn tb vss sg13_lv_nmos w=6u l=2u as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMBN2 kx thn tb vss sg13_lv_nmos w=6u l=2u as=2.04p ad=2.04p ps=12.7u pd=12.7u
XRX vdd x vss rppd w=2u l=140u b=0 m=1
XRY vdd y vss rppd w=2u l=140u b=0 m=1
XMSP p y tc vss sg13_lv_nmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMSQ q x tc vss sg13_lv_nmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMLP p p vdd vdd sg13_lv_pmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLQ q q vdd vdd sg13_lv_pmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMHP p q vdd vdd sg13_lv_pmos w=1.2u l=0.6u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMHQ q p vdd vdd sg13_lv_pmos w=1.2u l=0.6u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMOP z p vdd vdd sg13_lv_pmos w=3u l=0.6u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMOQ w q vdd vdd sg13_lv_pmos w=3u l=0.6u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMMZ z z vss vss sg13_lv_nmos w=1.5u l=0.6u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMMW w z vss vss sg13_lv_nmos w=1.5u l=0.6u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMIP out w vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIN out w vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMFT h ib vss vss sg13_lv_nmos w=0.2u l=8u as=0.068p ad=0.068p ps=1.08u pd=1.08u
XMFX x out h vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMFY y w h vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
CWX x vss 2f
CWY y vss 2f
CWP p vss 2f
CWQ q vss 2f
CWZ z vss 2f
CWW w vss 2f
CWOUT out vss 2f
.ends comparator
