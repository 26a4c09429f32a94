* shaper: pulse stretcher and output driver

.subckt shaper in out vdd vss

* stretcher
* in pulls x down at once, and the long-channel pull-up brings it back about 0.6 ns after in
* falls. The output width is therefore the event width plus that recovery, near 1 ns at typical.
XMPS x in vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.10p ad=0.10p ps=1.28u pd=1.28u ; slow recovery sets the width
XMNS x in vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; fast set, keeps the rising edge

* output driver into the delay-line input and its 20 fF of wire
XMPO out x vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNO out x vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire loads
CWX x vss 2f

.ends shaper
