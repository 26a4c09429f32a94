* Continuous-time comparator: differential-difference preamp, cross-coupled hysteresis stage, read-out, inverter
.subckt comparator inp inn thp thn out ib vdd vss

* tail reference
XMB ib ib vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* preamp tails
XMTA ta ib vss vss sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMTB tb ib vss vss sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* differential-difference pairs
* 20 um2 a device, drawn wide and short for gm. The input capacitance stays below that of
* the 20u/1u pairs (73 against 80 fF on inp, ac run of the comparator testbench at typical,
* schematic), and four 10 um fingers suit a common-centroid layout.
XMAP kx inp ta vss sg13_lv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMAT ky thp ta vss sg13_lv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMBT kx thn tb vss sg13_lv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMBN ky inn tb vss sg13_lv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* cascodes, wide to leave the pairs their Vds at slow_cold
XMKX x vdd kx vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMKY y vdd ky vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* preamp loads
* The gain of about 3 divides every later offset. At 20 um the cell was 0.16 ns faster,
* but the offset sigma rose from 3.3 to 4.2 mV (comparator testbench, typical, 30 samples).
XRX vdd x vss rppd w=0.7u l=26u b=0 m=1
XRY vdd y vss rppd w=0.7u l=26u b=0 m=1

* hysteresis stage, a falls and b rises when inp - inn passes thp - thn
XMTC tc ib vss vss sg13_lv_nmos w=5.6u l=1u as=1.904p ad=1.904p ps=11.88u pd=11.88u
XMHA a y tc vss sg13_lv_nmos w=6u l=0.33u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMHB b x tc vss sg13_lv_nmos w=6u l=0.33u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* The cross devices are half the diodes in both halves, so the stage only adds gain and
* its rising trip is set by symmetry. A ratio above one latched, and its trip then sat on
* a fold that was slow to leave at a tenth of the slope.
XMDA a a vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMDB b b vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMXA a b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMXB b a vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* hysteresis
* Once out is high, a cross device of 1/16 of the diode's W/L is switched in beside XMXB
* and holds b up. Only the release point moves, and it follows the stage's own currents
* over the corners.
XMHS hs a vdd vdd sg13_lv_pmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMHW b outb hs vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSP outb out vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSN outb out vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* read-out, o falls when a falls
XMRA n a vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRB o b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNN n n vss vss sg13_lv_nmos w=1.5u l=0.4u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMNO o n vss vss sg13_lv_nmos w=1.5u l=0.4u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* output inverter, drives the toggle cell
XMOP out o vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMON out o vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends comparator
