* toggle: event detectors, s and sd flip-flops, chopper drivers

.subckt toggle c1 c2 o1 o2 rst s sb sd sdb p n vdd vss

* reset inverter
XMPR0 rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNR0 rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* c1 edge detector
* Long-channel chain sets the event pulse near 400 ps, longer than the s flip-flop's clock-to-q, so sd samples a settled s.
XMPC1A c1d1 c1 vdd vdd sg13_lv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNC1A c1d1 c1 vss vss sg13_lv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPC1B c1d2 c1d1 vdd vdd sg13_lv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNC1B c1d2 c1d1 vss vss sg13_lv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPC1C c1d3 c1d2 vdd vdd sg13_lv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNC1C c1d3 c1d2 vss vss sg13_lv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPC1D c1pb c1   vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NAND3 of c1, its delayed inverse and rstb
XMPC1E c1pb c1d3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPC1F c1pb rstb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNC1D c1pb c1   c1m1 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; c1 nearest the output, first to arrive matters most
XMNC1E c1m1 c1d3 c1m2 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNC1F c1m2 rstb vss  vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* o1 edge detector
XMPO1A o1d1 o1 vdd vdd sg13_lv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNO1A o1d1 o1 vss vss sg13_lv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPO1B o1d2 o1d1 vdd vdd sg13_lv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNO1B o1d2 o1d1 vss vss sg13_lv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPO1C o1d3 o1d2 vdd vdd sg13_lv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNO1C o1d3 o1d2 vss vss sg13_lv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPO1D o1pb o1   vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPO1E o1pb o1d3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPO1F o1pb rstb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNO1D o1pb o1   o1m1 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNO1E o1m1 o1d3 o1m2 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNO1F o1m2 rstb vss  vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* c2 edge detector
XMPC2A c2d1 c2 vdd vdd sg13_lv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNC2A c2d1 c2 vss vss sg13_lv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPC2B c2d2 c2d1 vdd vdd sg13_lv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNC2B c2d2 c2d1 vss vss sg13_lv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPC2C c2d3 c2d2 vdd vdd sg13_lv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNC2C c2d3 c2d2 vss vss sg13_lv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPC2D c2pb c2   vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPC2E c2pb c2d3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPC2F c2pb rstb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNC2D c2pb c2   c2m1 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNC2E c2m1 c2d3 c2m2 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNC2F c2m2 rstb vss  vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* o2 edge detector
XMPO2A o2d1 o2 vdd vdd sg13_lv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNO2A o2d1 o2 vss vss sg13_lv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPO2B o2d2 o2d1 vdd vdd sg13_lv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNO2B o2d2 o2d1 vss vss sg13_lv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPO2C o2d3 o2d2 vdd vdd sg13_lv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNO2C o2d3 o2d2 vss vss sg13_lv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPO2D o2pb o2   vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPO2E o2pb o2d3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPO2F o2pb rstb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNO2D o2pb o2   o2m1 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNO2E o2m1 o2d3 o2m2 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNO2F o2m2 rstb vss  vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* p and n events (NAND2 of the active-low pulses)
XMPP1 p c1pb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the router
XMPP2 p o1pb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNP1 p c1pb pm1 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNP2 pm1 o1pb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPN1 n c2pb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPN2 n o2pb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNN1 n c2pb nm1 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNN2 nm1 o2pb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* event clock e, a NAND4 of the four active-low pulses
* Taken straight from the detectors, not from p and n, to save two gate delays on the way to s.
XMPE1 e c1pb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; one PMOS lifts e, the fast edge
XMPE2 e o1pb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPE3 e c2pb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPE4 e o2pb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNE1 e  c1pb em1 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; four in series, only the slow end of the pulse
XMNE2 em1 o1pb em2 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNE3 em2 c2pb em3 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNE4 em3 o2pb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPE5 eb e vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNE5 eb e vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* s flip-flop, toggling on the rising edge of e
* Transmission-gate master-slave; rst holds the master output high and pulls the slave node high.
XMNSM1 sa  eb sqb vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; master gate, open while e is low
XMPSM1 sa  e  sqb vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPSM2 sab  sa   vdd  vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NAND2 of sa and rstb, high while reset so the slave clears
XMPSM3 sab  rstb vdd  vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNSM2 sab  sa   sam1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNSM3 sam1 rstb vss  vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPSM4 saf  sab vdd  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak keeper, the master gate must win
XMNSM4 saf  sab vss  vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMNSM5 sa   e   saf  vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u ; master feedback, closed while e is high
XMPSM5 sa   eb  saf  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNSS1 ss   e   sab  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; slave gate, open while e is high
XMPSS1 ss   eb  sab  vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPSS2 sq   ss  vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; slave inverter, a NOR here cost 50 ps on the way to s
XMNSS2 sq   ss  vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPSS3 ss   rstb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; reset pull-up, holds the output low
XMPSS4 ssf  sq  vdd  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNSS4 ssf  sq  vss  vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMNSS5 ss   eb  ssf  vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u ; slave feedback, closed while e is low
XMPSS5 ss   e   ssf  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPSQ  sqb  sq  vdd  vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; toggle feedback
XMNSQ  sqb  sq  vss  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* sd flip-flop, loading s on the falling edge of e
XMNDM1 da  e  sq  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; master gate, open while e is high
XMPDM1 da  eb sq  vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPDM2 dab  da   vdd  vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NAND2 of da and rstb, high while reset so the slave clears
XMPDM3 dab  rstb vdd  vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNDM2 dab  da   dam1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNDM3 dam1 rstb vss  vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPDM4 daf  dab vdd  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNDM4 daf  dab vss  vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMNDM5 da   eb  daf  vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMPDM5 da   e   daf  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNDS1 ds   eb  dab  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPDS1 ds   e   dab  vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPDS2 dq   ds  vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; slave inverter, a NOR here cost 50 ps on the way to s
XMNDS2 dq   ds  vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPDS3 ds   rstb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; reset pull-up, holds the output low
XMPDS4 dsf  dq  vdd  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNDS4 dsf  dq  vss  vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMNDS5 ds   e   dsf  vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMPDS5 ds   eb  dsf  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* sd and sdb outputs
XMPDO1 sdb dq  vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNDO1 sdb dq  vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPDO2 sd  sdb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNDO2 sd  sdb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* chopper drivers
* s comes two stages after sq and sb three, so sb lags by one small inverter (about 20 ps).
XMPCD1 sx  sq  vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNCD1 sx  sq  vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMPCD2 s   sx  vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u ; 40 fF of chopper gates plus wire
XMNCD2 s   sx  vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.4u pd=9.4u
XMPCD3 sy  sx  vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNCD3 sy  sx  vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPCD4 sb  sy  vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u
XMNCD4 sb  sy  vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.4u pd=9.4u

* wire loads
CWE   e   vss 3f
CWEB  eb  vss 3f
CWP   p   vss 3f
CWN   n   vss 3f
CWSQ  sq  vss 2f
CWDQ  dq  vss 2f

.ends toggle
