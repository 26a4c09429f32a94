* vcgen: thresholds and common-mode reference from iref

.subckt vcgen iref th_p th_n tho_p tho_n vcm vctrim2 vctrim1 vctrim0 vdd vss

* iref in, mirrored up to the PMOS side
* Units are 0.5u/4u, long against DIBL, and 47 of them carry iref, so the trim steps are whole units (35 + 4 code).
XMNR iref iref vss vss sg13_lv_nmos w=0.5u l=4u m=47 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; iref diode, weak inversion keeps headroom
XMNM pd   iref vss vss sg13_lv_nmos w=0.5u l=4u m=47 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPD pd   pd   vdd vdd sg13_lv_pmos w=0.5u l=4u m=47 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ladder current into tho_p, 0.75 to 1.34 times iref by vctrim, the rest steered past the ladder
XMPB tho_p pd  vdd vdd sg13_lv_pmos w=0.5u l=4u m=35 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.745 iref at code 0
XMP0 sp0   pd  vdd vdd sg13_lv_pmos w=0.5u l=4u m=4  as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP1 sp1   pd  vdd vdd sg13_lv_pmos w=0.5u l=4u m=8  as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP2 sp2   pd  vdd vdd sg13_lv_pmos w=0.5u l=4u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSP0 tho_p t0b sp0 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series switch, a few mV at 2 uA
XSP1 tho_p t1b sp1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSP2 tho_p t2b sp2 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSQ0 tho_n vctrim0 sp0 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; an unused bit's current bypasses the ladder
XSQ1 tho_n vctrim1 sp1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSQ2 tho_n vctrim2 sp2 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* trim inverters
XMIP0 t0b vctrim0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIN0 t0b vctrim0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMIP1 t1b vctrim1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIN1 t1b vctrim1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMIP2 t2b vctrim2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIN2 t2b vctrim2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* ladder, 40 mV and 60 mV per side at code 3, over its own replica
* The overflow step is 60 mV, not 15 mV, because y overshoots VC by the slope times the whole
* loop delay before the reversal pulls it back, about 45 mV at full scale.
XRPO tho_p th_p  vss rppd w=2u l=41.7u b=0 m=1 ; the overflow step
XRPI th_p  mid   vss rppd w=2u l=27.6u b=0 m=1 ; VC, set by simulation since the mirror runs 10% high
XRNI mid   th_n  vss rppd w=2u l=27.6u b=0 m=1
XRNO th_n  tho_n vss rppd w=2u l=41.7u b=0 m=1
XML tho_n tho_n rl vss sg13_lv_nmos w=12u l=2u ng=2 as=4.08p ad=4.08p ps=25.4u pd=25.4u ; same replica as vcm's
XRTL rl vss vss rppd w=1u l=40u b=0 m=1 ; with XRLA, puts the threshold pair on vcm at every corner
* XRLA adds a vdd-dependent share to the replica, as XRVA does for vcm, so the threshold common
* mode follows vcm within 3 mV at the three corners instead of moving 66 mV with it.
XRLA vdd tho_n vss rppd w=1u l=140u b=0 m=1 ; about 36 kOhm, 14 uA at typical

* vcm from a replica of a comparator input device and its tail headroom, on a fixed iref
* The thresholds only need th_p - th_n right, so their common mode may move with the code, from
* 0.78 to 0.84 V over codes 0 to 7 at typical.
* A plain replica rises at ss and cold with the pair's threshold, just where vdd is lowest.
* XRVA pulls vcm a fixed share of the way towards vdd, which cancels that drift, so vcm stays
* within about 5 mV of 0.80 V at the three corners.
XMPV vcm pd vdd vdd sg13_lv_pmos w=0.5u l=4u m=47 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRVA vdd vcm vss rppd w=1u l=240u b=0 m=1 ; about 62 kOhm, sets the share of vdd, 6 uA at typical
XMR vcm vcm rs vss sg13_lv_nmos w=12u l=2u ng=2 as=4.08p ad=4.08p ps=25.4u pd=25.4u ; two 6 um fingers, 16 uA in all at typical with XRVA
XRT rs vss vss rppd w=1u l=94u b=0 m=1 ; tail headroom as an IR drop, a diode tail would add a whole threshold
CWRS rs vss 2f

* decoupling against comparator kickback
XCTH_P th_p vss cap_cmim w=18u l=18u
XCTH_N th_n vss cap_cmim w=18u l=18u
XCTHO_P tho_p vss cap_cmim w=18u l=18u
XCTHO_N tho_n vss cap_cmim w=18u l=18u
XCVCM vcm vss cap_cmim w=18u l=18u
XCIR iref vss cap_cmim w=18u l=18u ; filters the reference line, and keeps the solver off a bare current-fed diode

.ends vcgen
