* Gm-C integrator: degenerated NMOS pair, CMFB-driven PMOS loads, Rz + C per side

.subckt integrator inp inn outp outn vcm ib iref rst rztrim1 rztrim0 gmos5 gmos4 gmos3 gmos2 gmos1 gmos0 vdd vss

* bias from ib
XMB0 ib ib vss vss sg13_lv_nmos w=8u l=8u ng=4 as=2.72p ad=2.72p ps=17.4u pd=17.4u $ 10 uA diode, 2u/8u unit fingers in moderate inversion, four times the area of 1u/4u against tail mismatch
XMB1 nbp ib vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2.5 uA into the fixed-load diode, so XMNI steers a sixth of the fixed-load current
XMB3 cs1 ib vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2.5 uA sense tail
XMB4 cs2 ib vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2.5 uA sense tail

* cross-coupled tail, a fixed fraction of the fixed-load current
XMPX nx nbp vdd vdd sg13_lv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one finger of XMPF1, 1.5 uA
XMNX nx nx vss vss sg13_lv_nmos w=4u l=4u ng=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 4 unit fingers
XMB5 sx nx vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one unit finger, about 0.4 uA

* input pair, split tails, degeneration
XM1 d1 inp s1 vss sg13_lv_nmos w=9u l=1.5u ng=3 as=3.06p ad=3.06p ps=18.68u pd=18.68u $ sets Gm with XRD at 45 uA, small for a fast reversal after a chopper flip
XM2 d2 inn s2 vss sg13_lv_nmos w=9u l=1.5u ng=3 as=3.06p ad=3.06p ps=18.68u pd=18.68u $ matches XM1
XRD s1 s2 vss rppd w=1u l=38.8u b=0 m=1 $ about 10 kOhm, sets Gm with 2/gm
* With the earlier 15u input devices the source nodes loaded XRD with about 0.1 pF, which held
* the current reversal after a chopper flip to 1.5 ns. A bypass of that size across XRD cancels
* the pole.
XCBY s1 s2 cap_cmim w=8.2u l=8.2u $ 0.1 pF
XMT1 s1 ib vss vss sg13_lv_nmos w=36u l=8u ng=18 as=12.2p ad=12.2p ps=72.7u pd=72.7u $ 45 uA tail against the 12.6 uA full-scale swing, HD3 at slow_cold where ib is 6.7 uA, 2u/8u fingers halve its share of the Gm offset
XMT2 s2 ib vss vss sg13_lv_nmos w=36u l=8u ng=18 as=12.2p ad=12.2p ps=72.7u pd=72.7u $ matches XMT1

* self-cascode on the input pair
* The wide upper device runs in weak inversion with a lower Vgs than XM1, so XM1 sits at
* the edge of triode and the pair adds far less output conductance.
XMC1 outn inp d1 vss sg13_lv_nmos w=30u l=1u ng=3 as=10.2p ad=10.2p ps=60.68u pd=60.68u $ weak inversion, Vds near its own Vgs
XMC2 outp inn d2 vss sg13_lv_nmos w=30u l=1u ng=3 as=10.2p ad=10.2p ps=60.68u pd=60.68u $ matches XMC1

* cross-coupled pair
* Its -gm cancels 80 to 90% of the output conductance. In strong inversion its gm grows only
* as the root of ib, close to how the output conductance moves over the corners. A
* weak-inversion pair follows ib itself and latches at typical long before slow_cold reaches
* A0 = 100. With 10% more or less tail current A0 stays over 100 and the pair does not latch.
XMX1 outp outn sx vss sg13_lv_nmos w=0.3u l=11u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ strong inversion, small gate load on the outputs
XMX2 outn outp sx vss sg13_lv_nmos w=0.3u l=11u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matches XMX1

* fixed PMOS loads
* Only 26 uA of the 45 uA tail reaches the outputs. XMPG and the CMFB loads feed the rest
* into d1 and d2, below the self-cascode, where their drain conductance does not load the
* outputs, so the outputs see about half the conductance for the cross pair to cancel.
* Feeding more there starves XMC at full scale and costs HD3 at slow_cold.
XMPB nbp nbp vdd vdd sg13_lv_pmos w=8u l=8u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ diode for XMB1 and XMNI, 4 um unit fingers
XMPF1 outn nbp vdd vdd sg13_lv_pmos w=68u l=8u ng=17 as=23.12p ad=23.12p ps=136.68u pd=136.68u $ 26 uA, long for low gds
XMPF2 outp nbp vdd vdd sg13_lv_pmos w=68u l=8u ng=17 as=23.12p ad=23.12p ps=136.68u pd=136.68u $ matches XMPF1
XMPG1 d1 nbp vdd vdd sg13_lv_pmos w=28u l=8u ng=7 as=9.52p ad=9.52p ps=56.68u pd=56.68u $ 10 uA into the cascode node
XMPG2 d2 nbp vdd vdd sg13_lv_pmos w=28u l=8u ng=7 as=9.52p ad=9.52p ps=56.68u pd=56.68u $ matches XMPG1

* CMFB loads, into the cascode nodes
XMPC1 d1 cmg vdd vdd sg13_lv_pmos w=6u l=1u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 7.5 uA, the rest of the tail, short for a light cmg
XMPC2 d2 cmg vdd vdd sg13_lv_pmos w=6u l=1u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ matches XMPC1

* CMFB sense pairs at MOS gates
XRSP outp sp vss rppd w=1u l=4u b=0 m=1 $ about 1.1 kOhm, lets the cmfb testbench inject
XRSN outn sn vss rppd w=1u l=4u b=0 m=1 $ matches XRSP
XMS1 cmr sp cs1 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ moderate inversion keeps cs1 low, headroom at slow_cold
XMS2 cmg vcm cs1 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches XMS1
XMS3 cmr sn cs2 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches XMS1
XMS4 cmg vcm cs2 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches XMS1

* CMFB fast path, diode at the load gates
XMPD cmg cmg vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2.5 uA at balance, a third of a CMFB load
XMPE cmr cmr vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches XMPD

* CMFB slow path
* It integrates the difference of the two sense currents on cmi and steers the fixed loads
* through XMNI, so the output common mode settles on vcm whatever the fast path's gain.
XMPO cmi cmg vdd vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ about 0.4 uA
XMPV cmn cmr vdd vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches XMPO
XMNN cmn cmn vss vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ diode
XMNO cmi cmn vss vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches XMNN
XMNI nbp cmi vss vss sg13_lv_nmos w=0.6u l=4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ about 0.4 uA at the current density of XMNN, so XMNO sees XMNN's Vds

* CMFB compensation
* XCI keeps the slow path's phase dip near 250 kHz, far below the fast loop's crossover.
* Without it the slow path, with the pole at nbp, takes over near the crossover and the
* phase margin goes below 35 deg at every corner.
XCI cmi vss cap_cmim w=25.8u l=25.8u $ 1 pF

* reset switch
XMR1 outp rst outn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ weak at 0.8 V, the PMOS carries the reset
XMR2 outp rstb outn vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ carries the reset at 0.8 V
XMR3 rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ inverter
XMR4 rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ inverter

* integrating capacitors with Rz to vss
* Rz is placed below C, so the trim switches work near 0 V with full gate drive.
* The drawn comparators, the loads and the CMFB sense put about 0.50 pF straight on each output.
* C is 0.48 pF, so Ctot is about 0.98 pF and f0/VC sits near 2.52e8 /Vs at vctrim code 3 (lead deck
* and dc calibration of the encoder testbench, typical). The lead that the comparators see is Rz C^2/Ctot, set near the loop delay at
* full-scale slope. The codes must span the loops of the three corners at the search conditions,
* from the slow process's, whose resistors are the highest, to the fast one's, whose resistors are
* the lowest against a loop only a little shorter. An on switch leaves about 30 Ohm across its
* segment. From the rppd sheet resistance, Rz is about 5.8, 6.65, 7.5 and 8.35 kOhm for codes 0 to
* 3; the calibration measures what the loop really sees.
XCP outp tp cap_cmim w=17.8u l=17.8u $ 0.48 pF
XRP0 tp ap vss rppd w=2u l=44.2u b=0 m=1 $ base, 5.8 kOhm
XRP1 ap bp vss rppd w=2u l=6.5u b=0 m=1 $ 850 Ohm segment, one step
XRP2 bp vss vss rppd w=2u l=13u b=0 m=1 $ 1.7 kOhm segment, two steps
XMP1 ap rz0b bp vss sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ shorts the one-step segment
XMP2 bp rz1b vss vss sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ shorts the two-step segment
XCN outn tn cap_cmim w=17.8u l=17.8u $ 0.48 pF
XRN0 tn an vss rppd w=2u l=44.2u b=0 m=1 $ matches XRP0
XRN1 an bn vss rppd w=2u l=6.5u b=0 m=1 $ matches XRP1
XRN2 bn vss vss rppd w=2u l=13u b=0 m=1 $ matches XRP2
XMN1 an rz0b bn vss sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ matches XMP1
XMN2 bn rz1b vss vss sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ matches XMP2

* rztrim inverters
XMZ0 rz0b rztrim0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ inverter
XMZ1 rz0b rztrim0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ inverter
XMZ2 rz1b rztrim1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ inverter
XMZ3 rz1b rztrim1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ inverter

* Gm offset DAC
* The offset current keeps its size to within about 5% from 27 C and 1.2 V to either corner,
* while ib moves by -22 to +30%, so the DAC takes its current from the external iref instead.
* Every ladder device has a gate on vcgen's iref diode and the same 4 um length as its units.
* Bit 4 then moves by -2.5 to -4.9% at slow_cold and under 1.2% at fast_hot (gm_offset testbench
* circuit, 8 samples, schematic). An R-2R ladder divides the current down to the LSB, because a
* unit that small would need a 200 um channel.
* The bit devices run in weak inversion with 0.6 V more Vds than the series devices, and their
* channel-length modulation gains them 8 to 15%. Narrower bit devices take that back and leave a
* ratio near 1.9 between bits, so mismatch opens no gap between codes.
XML0 a0 iref vss vss sg13_lv_nmos w=1u l=4u ng=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series, two vcgen units, so each node splits its current in half
XML1 a1 iref a0 vss sg13_lv_nmos w=1u l=4u ng=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches XML0
XML2 a2 iref a1 vss sg13_lv_nmos w=1u l=4u ng=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches XML0
XML3 a3 iref a2 vss sg13_lv_nmos w=1u l=4u ng=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches XML0
XML4 a4 iref a3 vss sg13_lv_nmos w=1u l=4u ng=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches XML0
XMD4 x4 iref a0 vss sg13_lv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ bit 4, about 90 nA sunk at typical
XMD3 x3 iref a1 vss sg13_lv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ bit 3
XMD2 x2 iref a2 vss sg13_lv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ bit 2
XMD1 x1 iref a3 vss sg13_lv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ bit 1
XMD0 x0 iref a4 vss sg13_lv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ bit 0, about 7 nA sunk at typical
XMDT vcm iref a4 vss sg13_lv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ termination

* bit switches
* PMOS switches keep each bit device's drain within a few mV of vcm at every supply. NMOS
* switches at 1.08 V left it near 0.5 V and the bits lost 5% to channel-length modulation.
* An unselected bit flows from vcm, so every other bit keeps its share and the bits add up.
XMW0 dac b0b x0 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMW1 dac b1b x1 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMW2 dac b2b x2 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMW3 dac b3b x3 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMW4 dac b4b x4 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMV0 vcm gmos0 x0 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMV1 vcm gmos1 x1 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMV2 vcm gmos2 x2 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMV3 vcm gmos3 x3 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMV4 vcm gmos4 x4 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bit inverters
XMI0 b0b gmos0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMJ0 b0b gmos0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI1 b1b gmos1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMJ1 b1b gmos1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI2 b2b gmos2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMJ2 b2b gmos2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI3 b3b gmos3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMJ3 b3b gmos3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI4 b4b gmos4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMJ4 b4b gmos4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sign
XMG1 outn g5b dac vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ gmos5 high sinks from outn, so u rises
XMG2 outp gmos5 dac vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ gmos5 low sinks from outp
XMG3 g5b gmos5 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ inverter
XMG4 g5b gmos5 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ inverter

* wire loads
CWP outp vss 5f
CWN outn vss 5f
CWS1 s1 vss 3f
CWS2 s2 vss 3f
CWG cmg vss 3f
CWR cmr vss 2f
CWI cmi vss 2f
CWM cmn vss 2f
CWD1 d1 vss 2f
CWD2 d2 vss 2f
CWB nbp vss 3f
CWX sx vss 2f
CWNX nx vss 2f
CWC1 cs1 vss 2f
CWC2 cs2 vss 2f

.ends integrator
