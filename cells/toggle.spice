* toggle: edge detectors, s and sd latch pair, chopper drivers

.subckt toggle c1 c2 o1 o2 rst s sb sd sdb p n vdd vss

* reset inverter
XMPR rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNR rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* delayed inverse of each input, held low by rst
* The slow long-channel pull-down alone sets the event width. rst in the same NOR holds the
* delayed inverse low, so an input that is high while rst falls never makes an event.
XMPC1A c1m c1  vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; re-arm only, not timed
XMPC1B c1late rst c1m vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNC1A c1late c1  vss vss sg13_lv_nmos w=0.3u l=1u as=0.10p ad=0.10p ps=1.28u pd=1.28u ; slow fall, about 450 ps of event at typical (logic testbench)
XMNC1B c1late rst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPO1A o1m o1  vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPO1B o1late rst o1m vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNO1A o1late o1  vss vss sg13_lv_nmos w=0.3u l=1u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMNO1B o1late rst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPC2A c2m c2  vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPC2B c2late rst c2m vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNC2A c2late c2  vss vss sg13_lv_nmos w=0.3u l=1u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMNC2B c2late rst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPO2A o2m o2  vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPO2B o2late rst o2m vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNO2A o2late o2  vss vss sg13_lv_nmos w=0.3u l=1u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMNO2B o2late rst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* p event, pb = not (c1 c1late + o1 o1late)
XMPP1 ppu c1     vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; ends the event, not timed
XMPP2 ppu c1late vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPP3 pb  o1     ppu vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPP4 pb  o1late ppu vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNP1 pb  c1     pc  vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; input nearest the output, first on the way to s
XMNP2 pc  c1late vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNP3 pb  o1     po  vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNP4 po  o1late vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPP5 p pb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the router
XMNP5 p pb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* n event, nb = not (c2 c2late + o2 o2late)
XMPN1 npu c2     vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPN2 npu c2late vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPN3 nb  o2     npu vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPN4 nb  o2late npu vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNN1 nb  c2     nc  vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNN2 nc  c2late vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNN3 nb  o2     no  vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNN4 no  o2late vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPN5 n nb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNN5 n nb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* event, e = pb nand nb, and its inverse
XMPE1 e pb vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; one PMOS lifts e, the fast edge
XMPE2 e nb vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNE1 e pb em  vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNE2 em nb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPEB eb e vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; eb falling opens the sq pull-up
XMNEB eb e vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* s latch, transparent during the event, sq = not sd
* Clocked inverters with the same e and eb on both latches, so no node is driven from two sides
* and a change of sq can never run on through the sd latch within one event.
XMPSF1 sfp  sd vdd  vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; sq carries the sb driver
XMPSF2 sq   eb sfp  vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNSF1 sq   e  sfn  vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNSF2 sfn  sd vss  vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPSK1 skp  sqb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds sq between events
XMPSK2 sq   e   skp vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNSK1 sq   eb  skn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNSK2 skn  sqb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* sqb = not (sq rstb), high in reset, so the holding inverter clears sq
XMPSB1 sqb sq   vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; drives the s driver
XMPSB2 sqb rstb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNSB1 sqb sq   sbm vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNSB2 sbm rstb vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* sd latch, transparent between events, sd = not sqb
XMPDF1 dfp  sqb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small, sd has until the next event to settle
XMPDF2 sd   e   dfp vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNDF1 sd   eb  dfn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNDF2 dfn  sqb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPDK1 dkp  sdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds sd through the event
XMPDK2 sd   eb  dkp vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNDK1 sd   e   dkn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNDK2 dkn  sdb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPDB sdb sd vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNDB sdb sd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* chopper drivers
* sb is driven straight from sq to save a stage, so sb leads s by 40 to 80 ps. When s rises the
* chopper's two PMOS paths then overlap briefly, which only joins inp and inn through the gates.
XMPCS s  sqb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u ; 40 fF of chopper gates plus wire
XMNCS s  sqb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.4u pd=9.4u
XMPCB sb sq  vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u
XMNCB sb sq  vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.4u pd=9.4u

.ends toggle
