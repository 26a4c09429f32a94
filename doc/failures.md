# Design failures

Each entry gives what failed, its cause and the fix. Figures are from schematic runs at typical unless the entry says otherwise.

## Toggle and logic

**sd cleared to 1 after reset.** The first flip-flops used a NOR2 of the master node and rst in both latches. That holds the master output low during reset, and the slave passed the low on, so sd came out high once rst fell. Every token after a reset then had the wrong sign in the logic testbench. Fix: the master latch output is a NAND2 with rstb (high during reset) and the slave node is pulled high by a reset PMOS, so both flip-flops leave reset at 0.

**sd loaded the old s.** With a 200 ps event pulse, s changed only 60 ps before the end of the event, and the sd master did not settle in time, so sd stayed at 0 for a whole run. Fix: the edge-detector chains use L = 0.45 um, which gives a 360 ps event and leaves about 150 ps between s settling and sd loading.

**Comparator edge to s took 0.52 ns against a 0.3 ns budget.** The event clock went through the p and n NAND2 gates, a NOR2 and an inverter, and the slave output was a NOR2 with two series PMOS. Fix: the event clock is a NAND4 of the four detector pulses, and the slave output is a plain inverter with a reset pull-up on its input. The edge to s is now 0.41 ns (logic testbench with an ideal 100 ps input edge), still above the budget, which the Rz C zero absorbs. The loop_delay row (3 ns) holds with margin.

**The flip-flop toggle cost most of the simulation time and set off the timestep failures.** With 120 MOS devices, transmission-gate latches with ratioed keepers and three-inverter edge chains, the toggle, router and shapers took about 260 s of every 320 s of a 2 us encoder run, and the encoder ran through only when they were replaced by behavioural gates (see the whole-encoder notes below). Fix: the toggle became a pair of clocked-inverter latches (sd open between events, s open during the event with D = not sd, so s toggles at the start of an event and sd loads it at the end), one slow NOR per input for the edge detection, an AOI22 per side for p and n, and a 2 to 3 fF wire load on every node. It has 70 MOS devices, and the shaper became a stretcher and driver of 4 devices (18 before). The logic testbench gives no sign error at any corner, the planted router fault still gives 6, and a 3 us speed deck (benches/logic_speed.spice) took 172 s of CPU against 380 s.

**The event was too short at slow_cold in the first latch pair.** With one slow NOR stage at L = 0.6 um the event pulse fell only to 0.27 V at slow_cold, sq stopped at 0.43 V and its holding inverter pulled it back, so s never toggled (5 sign errors). L = 0.7 and 0.8 um still failed there. Fix: both latches are clocked by e and eb, which two gates sharpen, and the slow pull-down is 0.3u/1u. Only L = 0.5 um now fails (at slow_cold), so the event can shrink by about 40% before the logic breaks.

**A smaller sb driver slowed the loop.** With a 6u/3u driver on sb, s came earlier but the loop delay rose from 0.377 to 0.423 ns, because the chopper flip follows sb, whose PMOS carries the 0.8 V common mode. The drivers stay at 8u/4u, and sb, driven straight from the latch, now leads s by 40 to 80 ps. The two PMOS paths of the chopper overlap for that time and join inp and inn through their gates.

## Integrator

**Wide single-finger devices were mis-modelled.** A 48 um PMOS finger gave 5.1 uA against 4.5 uA for 10 um at the same bias, and a 30 um NMOS gave 4.3 times a 10 um one. The kit's PSP model is outside its width range there. Fix: fingers of 10 um or less using ng, and mirrors built from equal unit fingers.

**Mirrors were off by up to 35%.** A 2u/2u NMOS from a 10u/2u diode gave 1.32 uA instead of 2 uA, because of narrow-width threshold shifts in weak inversion at L = 2 um. Fix: 1 um unit fingers at L = 4 um, in moderate inversion.

**The outputs latched to 0.02 V with a 2/3 ratio of fixed load to tail current.** The CMFB could not supply the rest of the tail current, so the other stable state won. Fix: fixed loads set below the tail current by mirror ratio, and CMFB loads sized to cover twice the remainder.

**A0 was about 9 before the cross-coupled pair.** The input pair's drain conductance (15 uS at 0.4 V) dominated, even with degeneration. This is the limit that resistive common-mode sensing and plain loads would have set. Fix: a 30u/3u input pair, common-mode sensing at MOS gates, and a cross-coupled pair that cancels most of the output conductance.

**The first CMFB left a 20 to 45 mV common-mode error** (loop gain about 12). Fix: wider weak-inversion sense pairs, a 4:1 load-to-diode ratio, and a dummy diode so both halves of each sense pair see the same drain voltage.

**The CM loop could not be reached for double injection through the cell's ports.** Fix: a 1.1 kOhm rppd between the CMFB diode and the load gates, which the cmfb testbench bypasses with its voltage source.

**`.param ln=...` failed in ngspice** with "Undefined parameter [l]", because ln is a function name. Fix: the parameter was renamed.

**The CMFB needed no compensation, so its planted fault could not be caught.** The first CMFB had 67.8 deg without its capacitors, because its loop gain was only 22 to 58 with the sense pairs in triode at slow_cold, which also left a 5 to 12 mV common-mode error. Fix: moderate-inversion sense devices and a slow integrating path on node cmi, compensated by the 1 pF XCI. The loop gain is now 400 to 590 with 81 to 91 deg, the common-mode error under 2 mV, and without XCI the margin falls to -24, -46 and 31 deg at typical, slow_cold and fast_hot (cmfb testbench on a patched copy). Two earlier tries failed: a mirror-loaded sense stage driving the load gates through an Rs-Cs network reached only 37.6 deg, and a slow path injecting into the CMFB diode formed a local positive-feedback loop that latched the outputs at 1.08 V.

**A0 misses 100 at slow_cold.** The PMOS loads' Vds is vdd - 0.8 V, only 0.28 V at slow_cold, and mirroring cannot make the cross-coupled pair's current track the load conductance. The ratio was chosen so that fast_hot, where the cancellation is strongest, stays positive with 10% more cross-pair current (a 1/7 ratio latched there). A0 was 96, 23 and 118 at the three corners with the first input pair, and 69 at typical with the faster one below (gm testbench). A0 is not a transistor row; it enters the model_dr row, which is open.

**The current reversal after a chopper flip took 1.5 ns.** The 30u/3u input devices and the 60u/1u self-cascode put about 0.1 pF on each source node behind the 10 kOhm degeneration, and the output current crossed zero 1.46 ns after s (hand run, chopper and integrator with the outputs held). With the comparator, the loop delay reached 5 ns against a 6.4 ns TGRAN, and every token carried 4 ns of extra travel. Fix: 15u/1.5u input devices, a 30u/1u self-cascode and a 0.1 pF bypass across the degeneration, which cancels the source-node pole. The reversal now takes 0.37 ns, with Gm 61.7 uS, HD3 -54.5 dBc and A0 69 (gm testbench, typical).

**The integrating capacitor was 0.5 pF too large.** The four comparators, the loads and the CMFB sense put about 0.5 pF straight on each output, and with 1 pF behind Rz the dc calibration gave f0/VC at 0.66 of nominal. Fix: C is 0.5 pF per side, and Rz was raised to keep Rz C.

**A0 fell to 13 at slow_cold at the real bias, and HD3 came within 1.9 dB of its row.** The block testbenches took an ideal 10 uA with the outputs at 0.80 V, while in the encoder the bias cell gives 6.7 uA at slow_cold and vcgen's vcm sat at 0.862 V there. With the gm and cmfb testbenches biased from the bias cell and vcgen and loaded by the four comparators, the old cell gave A0 of 66.5, 13.2 and 81.7 and HD3 of -47.9 dBc at slow_cold. Fix: 45 uA input tails (18 fingers) for HD3 at 6.7 uA of ib, 9u input devices to keep Gm near 62 uS, 10 uA of the fixed-load current and the CMFB loads fed into the cascode nodes d1 and d2, where their drain conductance does not load the outputs, and a strong-inversion cross-coupled pair (0.3u/11u) whose gm follows the output conductance over the corners. A0 is now 338, 142 and 133, HD3 -61.6, -52.2 and -67.6 dBc, and the CMFB loop gain 2,000 to 2,800 with 74 to 80 deg (gm and cmfb testbenches). Tried first: a weak-inversion cross pair with more tail current (its gm follows ib, and it latched at typical before slow_cold reached A0 = 100), wider or longer fixed loads (at most 10% less conductance), 12u/2u CMFB loads (a pole at cmg, 41 to 47 deg), 46% of the tail into the cascode nodes (HD3 -46.3 dBc at slow_cold), and a doubled slow-path mirror (the planted compensation fault then left 81 deg at fast_hot).

**f0 sat 13% above the plan.** The calibration at typical gave f0/VC = 2.83e8 /Vs with 0.5 pF of C and 0.83 pF in all on each output. Fix: C is 0.6 pF, Ctot 0.936 pF (lead testbench), and the calibration now gives 2.51e8 /Vs and 816 tokens on the full-scale tone, 2% over 800. With C larger at the same Rz, the lead Rz C^2/Ctot rose from 1.62 to 2.02 ns, which is where the loop delay sits with the present comparator (residual -108 to -2 ps).

**A0 holds only along the locked corners.** At the crossed corners (Crossed corners, Results) A0 is -109 with ss devices at -20 C and 1.32 V, where the integrator latches with no input (about 1.8 us time constant, hand-run transient), and 16.4 with ff devices at 85 C and 1.08 V (gm testbench). The cross-coupled pair is sized against the output conductance, and the locked corners only ever pair a low supply with slow, cold devices. With the pair taken out, the outputs see two parts (operating points and ac runs of the gm testbench's circuit). The PMOS loads give 0.58 uS at the first crossing and 4.3 uS at the second, where vdd - vcm is 0.37 V against a vdss of 0.31 V. The cascoded input pair gives 0.50 uS cold and 1.4 to 1.7 uS hot, because its share grows with ib and with temperature. In all, the outputs see 1.07 uS at the first crossing and 2.43 uS at fast_hot, so no pair gm on the outputs suits both, and the pair's own gm moves only from 1.5 to 1.9 uS. vcm held at 0.80 V gave -105 and 2.9, and the pair's tail from 0.5 to 3 times its size gave 14.8 to 22.8 at the second crossing, while half the tail brought fast_hot down to 68. Four further tries failed:

| Try | Result |
|---|---|
| loads three times as wide at L = 8 um | the loads give 1.3 uS at the second crossing (A0 57), but typical sits 0.02 uS from latching (A0 3,128) and the first crossing still latches |
| loads 306u/12u, and a weak-inversion pair (40u/2u, 2.5 uA tail) on the cascode nodes d1 and d2 in place of the output pair | A0 219, 105 and 286 at the locked corners and 534, 75, 117 and 327 at the crossings A to D, phase margin 77 to 81 deg, but HD3 -33.6 to -37.0 dBc and Gm 50 to 64 uS (gm and cmfb testbenches). d1 and d2 follow the input through the self-cascode gates, so the pair sees about 160 mV and saturates. The Gm offset sigma at 27 C with ff devices also rose from 135 to 377 nA |
| the self-cascode gates tied to vcm, so d1 stays still | HD3 -34 to -53 dBc, A0 -135 at the fourth crossing |
| a cross-pair tail that falls with the supply (a resistor current from vdd taken off it) | A0 52 to 658 across the seven corners, because the current taken off does not follow ib over process |
| loads 306u/12u, a 40u/1.5u self-cascode, and a weak-inversion output pair (2u/2u) on a tail of about 40 nA (a 0.15u/38u mirror of ib) | A0 141, 111 and 113 at the locked corners and 476, 48, 113 and 131 at A to D, HD3 -52.1 dBc or better, phase margin 76 to 81 deg, gm_offset_residual at most 0.70, 2.25 and 2.68 (gm, cmfb and gm_offset testbenches). Not adopted: Ctot rises to 1.090, 1.153 and 1.061 pF (lead testbench), which moves f0/VC and the lead, the loop delay grows to 0.431, 0.656 and 0.317 ns against 0.409, 0.630 and 0.300 ns (loop testbench), and neighbouring tail sizes lost the operating point at slow_cold or settled with the CMFB slow path at the rail (outputs at 1.03 V at A) |

The last try is the nearest. Its weak-inversion pair has a gm that follows ib over temperature, which suits the cascode's share, and the long loads and cascode shrink both shares. Linearizing a pair on d1 and d2 would need tails of about 20 uA a side. Not fixed: the cancellation has to follow the cascode's share over temperature and the loads' share over supply, or one of the two has to shrink well below the other, and the second crossing still needs about 0.75 uS more cancellation than that pair gives there.

**Tracking misses at 1.08 V and 85 C.** The locked corners pair the low supply only with -20 C. With each locked corner's process and passives moved to 1.08 V and 85 C (rows tracking_low_supply_hot and token_total_low_supply_hot of the encoder testbench, trims searched at 27 C and 1.2 V and held), the running counts part by 4, 4 and 2 tokens with typical, slow and fast transistors, while the token totals agree within 0.31 to 0.89%. A0 falls to 14, 10 and 17 there, because the loads and the cascoded input pair add conductance as the headroom vdd - vcm shrinks and the temperature rises, while the cross pair's gm moves little. At 1.32 V and -20 C the same pair over-cancels, and the free outputs rest about 250 mV apart with typical, slow and fast transistors (hand operating points of the gm testbench's circuit). Three integrator cells were tried against the gm and cmfb testbenches at the three locked corners and at each of them moved to 1.08 V and 85 C and to 1.32 V and -20 C (schematic).

| Try | Result |
|---|---|
| self-cascode loads (68u/4u under 140u/1u), a 40u/1u self-cascode, the same pair on a 50 nA tail | A0 positive at all nine, but 85, 88 and 66 at the locked corners and 31 to 38 at 1.08 V and 85 C. With ideal loads the cascoded input pair alone gives 1.35 uS there (ff), which caps A0 near 51 without cancellation, because XM1 and XMC share only about 0.4 V between the sources and the outputs |
| loads at L = 4 um and a weak-inversion pair whose tail adds a current that grows as vdd - vcm nears the loads' saturation voltage | A0 152 to 21,270 and the outputs balanced at all nine, but fast_hot rests on a net conductance of 0.003 uS, 4% more fixed tail latches three of the nine, and three of eight gm_offset samples miss at typical |
| cascoded loads (544u/4u under a 64u/0.5u cascode), an 80u/1u self-cascode, a 0.5u/2u weak-inversion pair on a 16 nA tail | A0 141 to 501 at seven of the nine and 97, 88 and 70 at 1.08 V and 85 C, outputs balanced everywhere, HD3 -51.9 dBc at worst, phase margin 72 deg or more, Ctot 11 to 12 fF more |

The third cell went through the encoder testbench at all six conditions. At 1.08 V and 85 C it gave 1, 4 and 2 tokens (typical, slow, fast), and at the locked corners 2, 3 and 1 tokens, a token total 3.3% off at slow_cold, and an SNDR of 32.7 dB at typical against at least 36 dB. At the search conditions its loop came out 0.33 to 0.38 ns (typical) and 0.67 to 0.73 ns (slow) shorter than the lead at the nominal rztrim code (calibration), so rztrim ran out of range at typical and slow_cold, and the model's own SNDR fell to 33.6 and 33.5 dB there. It was not adopted, and the cell stays as it was.

The slow-process run of the third cell shows that A0 is not the whole cause. With A0 at 87.5 the counts still part by 4 tokens, and the gap builds up within the first 1.25 us after rst is released and then stays at 2 to 3 tokens for the rest of the record. Over the first 0.3 us its tokens come 7.21 ns apart against 7.40 to 7.51 ns at the same phase of later periods, while the model's stay at 7.49 to 7.55 ns. In the present cell's CI runs at 1.08 V and 85 C, sampled every 0.5 us, the gap reaches 2 of its 3 tokens by 1.5 us with typical transistors, 3 by 1.5 us with slow ones, and 1 by 1 us with fast ones, which add one more by 4 us. Hand runs of the encoder's main deck over the first 2 us, saving the integrator's nodes, show the same start with the present cell at typical, 1.08 V and 85 C (codes 3, 2, 0): its first tokens come 8.58 ns apart against 8.92 ns at the next peak of the tone. In both runs the output common mode sits 6 to 7.5 mV under vcm for the first 0.5 us after the release and then rings back through the CMFB's slow path (cmi) with a period of about 1.4 us, +6.7 mV at 1 us and -2.6 mV at 1.5 us with the present cell. The dc calibration run at 200 mV of the third cell shows the same start without a tone: at slow process, 1.08 V and 85 C the period of a token pair grows from 12.56 to 13.01 ns over the first 1.1 us after the release and then holds, with fast transistors it moves by 1.2%, and at typical, 1.08 V and 85 C and at the three locked corners it holds within 0.4% from the first 0.15 us. The present cell's own runs at 200 mV (CI run of this tree, 1.08 V and 85 C) show a larger start: the period grows by 2.8%, 6.4% and 0.7% over the 1.5 us run with typical, slow and fast transistors, and with slow ones it is still growing at the end. The fit and the model take one rate for the whole run, so they carry neither the start nor its effect on the record. A short deck confirmed the cause at typical, 1.08 V and 85 C: the CI run's 200 mV calibration deck of the present cell, once as it is and once with the CMFB's slow-path node cmi held at its reset value by a voltage source (a diagnostic change only). As it is, the output common mode leaves reset 6 mV under vcm, the slow path pulls it to +1.9 mV by 1.2 us, and the pair period follows from 15.02 to 15.45 ns, about 0.37% a mV. With cmi held the common mode stays 4.8 to 5.8 mV under vcm and the period holds within 0.25% (15.04 to 15.08 ns). So the running loop moves the output common mode away from where rst leaves it, the slow path settles it over about 1.5 us, and at 1.08 V and 85 C the loop's rate follows the common mode. A smaller XCI only makes the slow path ring harder. With 0.5 and 0.25 pF in the same deck the common mode overshoots to +2.5 and +3.4 mV by 0.6 us and swings back to -2.3 and -3.6 mV, with a period near 0.9 us at 0.25 pF, and the period follows it, while the cmfb testbench still gives 78.5 and 78.8 deg at typical. That phase margin is taken at the fast loop's 10 MHz crossover and does not see the slow path's damping. A rppd of about 230 kOhm in series with XCI, in the same deck, damps it: the common mode settles within 0.4 mV of vcm by 0.8 us with no swing back, and the period holds from 0.65 us on. It still starts 6 mV low and 2% fast, so it shortens the start but does not remove it, and it was not run through the encoder testbench or the cmfb testbench. Not fixed: the tracking row stands in signoff/pending. The mend has to make the rate insensitive to the output common mode at that headroom, or keep the common mode where the running loop needs it through rst, or settle it faster, and the cell must then be checked at all six conditions of the encoder testbench.

A fourth try went at the loads. Operating points of the gm testbench's circuit show the fixed loads XMPF1 and XMPF2 near triode at 1.08 V and 85 C: 24, 46 and 65 mV from their saturation voltage with slow, typical and fast transistors, against 155 mV at typical and 93 mV at slow_cold, because the constant-gm bias raises their current by 20 to 40% there while vdd - vcm falls to 0.30 to 0.37 V. Their drain capacitance then follows the output common mode: ac runs of the same circuit with the CMFB's reference moved by -8 to +8 mV give 4.5 and 3.0 fF a mV on about 1.1 pF per output with slow and typical transistors, against 0.03 fF a mV at typical. That is the 0.4% a mV by which the rate followed the common mode, and the comparators add under 0.1% a mV (comparator delay 0.5 to 3 ps a mV in a deck of the comparator with its bias cell and vcgen). Holding the cross pair's tail gate through the release changed nothing (calibration deck at typical, 1.08 V, 85 C). The cell tried: loads, feeds, diode and cross tail three times as wide at the same length (204u/8u loads), a 230 kOhm rppd in series with XCI, a cross-pair tail of 0.3 uA in place of 0.4 uA so that the outputs do not latch at typical, and C cut to 0.39 pF with Rz 1.52 times longer so that Ctot (0.976 pF) and the lead (1.77 ns at rztrim 2, typical) stay where they were. A0 came out 337, 278 and 137 at the locked corners, 55, 50 and 49 at 1.08 V and 85 C, HD3 -52.5 dBc at worst and the CMFB phase margin 76.8 deg at worst (gm and cmfb testbenches), and at 1.32 V and -20 C the conductance at balance stays negative (-0.29 to -0.32 uS with the outputs' difference forced by a source), so the outputs still latch apart at rest there. The 200 mV calibration runs at 1.08 V and 85 C drift by 0.6, 2.0 and -0.1% over 1.5 us against 2.8, 6.4 and 0.7%. Through the encoder testbench (trims searched and held as in CI, codes 3, 2, 0; 1, 1, 0; 6, 3, 0) it gave 1, 2 and 1 tokens at 1.08 V and 85 C, but 3 tokens and an SNDR of 27.8 dB at slow_cold, 2 tokens at fast_hot, and 2 tokens at typical, 1.32 V and -20 C, where the present cell gives 1. The typical run was stopped before its end. An earlier version of the same cell, with C and Rz unchanged, gave Ctot 1.07 to 1.18 pF, moved vctrim to its bottom code at slow_cold and rztrim to its top at fast_hot, and gave 2 tokens at slow_cold and fast_hot. Not adopted: the loads' extra drain area moves every loop, and the locked corners' tracking, which held on a narrow plateau, does not survive it. The cause stands as found; a mend needs load headroom at 1.08 V and 85 C without the drain area, for instance a bias for the loads that does not rise with temperature, and then the whole encoder testbench at the nine conditions.

A fifth try damped the slow path alone, on the present cell: a rppd of about 230 kOhm in series with XCI, which puts a zero near 0.7 MHz in the slow path. The CMFB phase margin came out 78.5, 81.3 and 76.9 deg at the locked corners and 90.0, 99.9 and 84.6 deg at 1.08 V and 85 C, and the planted fault that removes the compensation still fails every corner (cmfb testbench, -54, -62 and -32 deg). The 200 mV calibration runs at 1.08 V and 85 C drift by 1.5, 4.5 and 0.5% over 1.5 us, against 2.8, 6.4 and 0.7%, and the common mode still leaves rst about 6 mV low. Through the encoder testbench (codes 3, 2, 0; 1, 1, 0; 6, 3, 0, held as in CI) it gave 2, 4 and 2 tokens at 1.08 V and 85 C, 1 token at slow_cold and at fast_hot, with SNDR 31.9 and 40.5 dB against 31.9 and 40.7 dB for the present cell (CI run of this tree), and 3 tokens at typical, 1.32 V and -20 C, where the present cell gives 1 in the same testbench. There the transistors gave 859 tokens against the present cell's 857, but the model's lead and token delay moved (2.934 to 2.858 ns and 4.147 to 4.067 ns) and put the model on a graze: its largest u came within 0.1 mV of the overflow level (102.0 mV against a vco of 102.1 mV, and 40.9 mV with the present cell) and its SNDR fell to 40.3 dB, against 43.2 to 44.4 dB at f0/VC 0.2 and 0.4% either side. At typical the testbench stopped at its graze case: the calibration and the lead came out as before (f0/VC 2.523e8 /Vs, loop less lead 64, 59, 6, 104 and 103 ps, lead 1.779 ns), but the model's overflow comparator acted nowhere within 3% of full scale, where it acts at x1.002 with the present cell. A hand run of that folder's main deck against the model it had written gave 1 token, 0.89% and 38.1 dB, as the present cell does. Not adopted: the row still misses with slow and fast transistors, and the typical testbench would stop at its graze case.

Why the row is out of reach in this cell. The gap builds while the output common mode settles after rst, and the loop's rate follows the common mode only because the fixed loads run within 24 to 65 mV of triode at 1.08 V and 85 C, where vdd - vcm is 0.30 to 0.37 V and their saturation voltage is 0.28 to 0.31 V. A margin of 100 mV there needs a saturation voltage near 0.2 V, so up to (0.31 / 0.2)^2, about 2.4 times the W/L at the same current. At L = 8 um that is the drain area of the fourth try, which moved every loop and broke tracking at the locked corners. At a shorter L the loads' drain conductance grows as 1/L, and the cross pair, which already over-cancels at 1.32 V and -20 C and under-cancels at 1.08 V and 85 C, would have to cancel twice as much. Damping the slow path only shortens the start (this try); a slower slow path, not tried, would by the same account spread the drift over the record. The row stands in signoff/pending as unmet, with 4, 4 and 2 tokens for the cell in the tree and 1, 2 and 1 as the best that a tried cell gave.

**The gmos code held from 27 C does not hold at the corner.** The DAC units mirror ib, which the bias cell makes close to proportional to absolute temperature. From 27 C and 1.2 V to the corner's own temperature and supply, bit 4 grows by 22 to 24% at fast_hot and shrinks by 13 to 14% at slow_cold, while the offset current itself moves by only -9 to +24 nA at fast_hot and -8 to +5 nA at slow_cold (a drift deck made from the gm_offset testbench, 8 samples a corner). A code that cancels 250 nA at 27 C therefore leaves about 55 nA at fast_hot. The step is too coarse as well. A residual of 0.5 VC needs the held offset current within 0.5 VC Gm/A0, which is 3.7, 7.9 and 10.6 nA at typical, slow_cold and fast_hot with the present A0, against half a step of 14 to 19 nA. Typical alone, with no drift, reaches 2.64 (typical sample 7, code 3). The offset sigma is 106 to 135 nA at 27 C (gm_offset testbench). With mismatch switched off (mm_ok=0) on every integrator device but one group, typical gives the split below (8 samples each, the same drift deck). The other cells add nothing measurable.

| Group | Offset sigma (nA) |
|---|---|
| input pair XM1, XM2 | 104 |
| tails XMT1, XMT2 | 47.7 |
| CMFB loads XMPC1, XMPC2 | 31.6 |
| self-cascode XMC1, XMC2 | 7.5 |
| fixed loads XMPF1, XMPF2 | 7.1 |
| feeds XMPG1, XMPG2 | 4.4 |
| cross pair XMX1, XMX2 | 2.7 |
| all others | under 0.01 |

Together they give 119 nA, as the whole cell does. The input pair alone is 1.7 mV at the input, and its area is held down by the current reversal after a chopper flip. Note also that the offset's own drift to the corner (up to 24 nA at fast_hot) would miss the row at the present A0 even with a DAC that tracked perfectly. A reference that adds a Vgs/R current to the ib copy only moved its falling part by 10% over the corners, and one mismatch sample lost its first operating point. Not fixed: the row needs A0 near 100 to 150 at the locked corners, a DAC reference that is flat in temperature to a few percent, a step near 8 nA, and a smaller offset, mostly from a larger input pair, which then has to be made fast enough in some other way.

**The gmos trim needs a flat reference, a finer step and a smaller offset.** We first worked out what the residual needs, in the gm_offset testbench's own terms, where the offset current is half the difference of the held output currents and u is that current over the held differential conductance g. The row then asks for a held residual within 0.5 VC g. Sample by sample, g at the corner is 0.11 to 0.18 uS at typical (two samples reach 1.9 and 6 uS), 0.13 to 0.42 uS at slow_cold and 0.46 to 0.57 uS at fast_hot, so the residual must stay within 2.1 to 3.5, 2.5 to 8 and 8.7 to 11 nA. Three things add to it: the quantization, the range and the drift from the search condition to the corner.

| Need | Figure | Consequence |
|---|---|---|
| step | half a step within 2.1 nA at the lowest g at typical | a step of 4 nA or less |
| range | offset sigma 134, 119 and 152 nA at typical, slow_cold and fast_hot, 8 samples up to 273 nA | 31 steps of 4 nA cover 124 nA, so the offset sigma must fall to about 40 nA to cover three sigma |
| drift of the DAC | the offset keeps its size to within about 5% on average at both corners | a DAC current flat in temperature and supply to a few percent, not one that follows ib |
| drift of the offset | the rest moves at random, sigma about 5 nA at slow_cold and 11 nA at fast_hot | only a smaller mismatch shrinks it, by the same factor of about 3 |

The drift came from a deck built from the gm_offset testbench circuit, which measures the offset current, Gm, ib, each bit's current and g at 27 C and 1.2 V and again at the corner, on the row's 8 samples. With the DAC off, the offset moved by +0.4, -10.3, -25.4, -4.1, -0.3, -2.7, +3.8 and -4.4 nA at slow_cold and by -16.1, -0.5, -12.2, -23.1, -2.1, +3.1, +5.7 and +5.1 nA at fast_hot, from offsets of -160 to +273 nA. A fit against the offset at 27 C gives about -4% at both corners, and the rest does not follow the offset at all. The same deck with mismatch on one device group at a time shows why. The input pair, the tails and the CMFB loads each drift by 5 to 7 nA sigma at fast_hot, and a group's drift bears no relation to its own offset (the tails of sample 5 go from +13.6 to -2.1 nA), because Vt mismatch and beta mismatch scale differently with temperature. Meanwhile ib moves by +30% at fast_hot and -22% at slow_cold, and Gm by +5% and 0%. Of the references at hand, the external iref is the nearest to what the offset does.

Fix: the DAC now takes its current from iref through a new integrator port, iref, that sits on vcgen's iref diode. An R-2R ladder of devices with the same 4 um length as the vcgen units divides it down. The bit switches and the sign switches are PMOS, and an unselected bit flows from vcm, so every bit device keeps its drain near vcm at every supply and the bits add up. The coding is still sign and magnitude with the bits adding, and the trim search already uses the measured bit currents, so the ratio of about 1.9 between bits needs no change there. The tails and the ib mirrors now use 2u/8u fingers, four times the area at the same current, which took the offset sigma of the row's samples to 91, 82 and 103 nA (gm_offset testbench). Three versions came before this one.

| Try | Result |
|---|---|
| ladder of 1u/10u units, NMOS switches, unselected bits into vdd | a ratio of about 2.3 between bits, and bit 0 lost 30% at fast_hot, because the bit devices run in weak inversion with 0.6 V more Vds than the series devices and the kit's long devices still gain 8 to 15% from it |
| units matched to vcgen's 0.5u/4u and narrower bit devices | the ladder alone holds its current to -1.3 and +1.4% at -20 and 85 C (tt), but in the cell bit 4 lost 5 to 9% at slow_cold, because the NMOS switches need their Vgs at 1.08 V and pull the bit drains down to about 0.5 V |
| a 1.44 times larger input pair (10.8u/1.8u), 3u/2u CMFB loads | the CMFB phase margin fell to 0 deg, the tails carried 16 uA more, and A0 fell to 121 to 222 at typical (gm and cmfb testbenches). With the tails alone fixed, the larger pair still took A0 from 372 to 204, and 13.5u/1.5u took it to 105, because the pair's size sets the self-cascode's share of the output conductance that the cross pair cancels |

With PMOS switches, bit 4 moves by -2.5 to -4.9% at slow_cold and by -0.6 to +1.2% at fast_hot from its value at 27 C and 1.2 V, against -13% and +22% before. At typical sample 1 the bits are 3.8, 8.0, 12.8, 21.7 and 45.7 nA, against 37 to 568 nA before, so the step is 3.8 nA and the range about 90 nA. The row now reads as below (gm_offset testbench, 8 samples a corner, schematic).

| Corner | u_over_vc, samples 1 to 8 | Missed | Before |
|---|---|---|---|
| typical | 0.167, 14.8, 0.000, 1.54, 0.219, 0.098, 0.210, 0.136 | 2 | 6, up to 2.45 |
| slow_cold | 0.059, 8.27, 0.004, 0.582, 0.604, 0.413, 0.161, 0.669 | 4 | 5, up to 5.83 |
| fast_hot | 0.401, 4.75, 0.082, 0.122, 0.092, 0.319, 0.338, 0.185 | 1 | 6, up to 4.20 |

Sample 2 (159 nA at typical) and sample 4 (100 nA) lie beyond the range. Samples 5 and 8 at slow_cold hold a code that fitted at 27 C and miss by the offset's own drift (-1.4 and -4.2 nA) together with the DAC's -3% at g of 0.17 and 0.20 uS. The rest of the integrator is held (gm and cmfb testbenches, a hand run of the reversal deck and of the lead deck under the gm testbench's corner header, schematic).

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| gm_us, before and after | 61.979, 61.772 | 55.961, 55.892 | 72.853, 72.923 |
| hd3_dbc, before and after | -61.6, -62.2 | -52.2, -52.6 | -67.6, -61.7 |
| a0, before and after | 338, 372 | 142, 155 | 133, 135 |
| phase_margin_deg, before and after | 79.9, 79.7 | 83.0, 82.8 | 77.6, 77.6 |
| reversal_ns, before and after | 0.2229, 0.2220 | 0.2355, 0.2346 | 0.2206, 0.2212 |
| Ctot on each output (pF), before and after | 0.9358, 0.9357 | 0.9954, 0.9954 | 0.9143, 0.9141 |

The lead at typical moved from 2.021 to 2.007 ns. Note that the dumped bit currents, 0 to 190 nA by code, pull vcm down by up to 4 mV (0.8046 to 0.8008 V at typical, gm testbench), which is where most of the rise in A0 comes from.

Not fixed: the offset itself. Both the range and the random drift need the offset sigma near 40 nA. The input pair alone gives about 104 nA and would need about nine times its area, while twice its area already makes the reversal 0.31 ns (reversal deck, typical), and any change in its size upsets the cancellation that sets A0. A larger pair therefore has to come together with a new self-cascode and cross-pair balance, checked at the crossed corners as well. A ladder of twice the current (7.6 nA step) covers samples 2 and 4 but still misses seven times in all, at 0.715 for typical sample 5, 0.867, 0.662, 1.47 and 0.514 for slow_cold samples 2, 6, 7 and 8, and 0.812 and 0.677 for fast_hot samples 2 and 4 (gm_offset testbench), so the finer step was kept.

## Comparator and loop timing

**The first comparator took 4.5 ns.** Its 2u/3u pairs on 10 uA tails and a near-latching hysteresis stage met the offset row (sigma 3.1 to 3.7 mV) but not the speed, and at slow_cold it failed outright (sigma 16 mV, 3 of 30 samples never tripped). A first stage set to latch gave 6 to 8 ns, because the off side's node slewed 0.2 to 0.4 V. At a quarter of the current the overflow comparators had -25 mV of built-in offset, more than their margin, so all four now run at 10 uA.

**The second comparator is at 1.85 ns, against a 0.35 ns budget.** Crossed differential-difference pairs (2 x 10u/0.4u a side, 20 uA tails), a second resistor-loaded stage, a 5T stage with a copy stage that tracks its balance point over corners, and hysteresis from the output steering 0.5 uA into the first loads. Offset sigma is 2.78, 3.36 and 4.73 mV at typical, fast_hot and slow_cold (30 samples each), so the row is missed at slow_cold. Faster variants traded offset: an rppd second stage with plain inverters reached 1.11 ns but gave sigma 5.4 mV at slow_cold and -25 mV of systematic offset at fast_hot. The first stage alone takes 0.3 to 0.45 ns with the 8 um2 a side that the offset needs.

**Two faster comparators missed the offset row.** The first redesign (preamp with rppd loads of gain 2.5, a cross-coupled stage just short of latching, a current-threshold output and two inverters, 20 MOS) reached 1.64 ns at full-scale slope and 2.36 ns at a tenth, with 5.6 mV of offset sigma at typical; cascodes under its pairs left 30 mV of Vds at slow_cold, and a cross ratio above one gave 2.5 to 8 mV of hysteresis and 5 to 7 ns at a tenth of the slope. The second (10 um2 input devices on 30 uA tails, a cross-coupled stage at ratio 1/3, a mirror read-out and one inverter) reached 1.23 ns and 1.87 ns but 4.8 mV of offset sigma at 115 uA, because the read-out's short devices are divided down by a gain of only about 4. Both were measured in the comparator testbench biased from the bias cell and vcgen. Where the 1.23 ns goes: 0.38 ns to the preamp's crossing (about 25 fF on its outputs, mostly the input devices' drains), 0.24 ns in the cross-coupled stage, 0.48 ns for the read-out node's 0.55 V swing, and 0.13 ns in the inverter. The present cell stays, so the loop is about 2 ns (pending row loop_speed).

**The comparator's offset grew with real bias.** In the comparator testbench biased from the bias cell and vcgen and loaded by the toggle, the present cell gives 3.94, 5.65 and 3.78 mV of offset sigma at typical, slow_cold and fast_hot (30 samples), against 2.78, 4.73 and 3.36 mV with the ideal 10 uA and fixed thresholds. The row (samples at typical) holds by 0.06 mV. Not fixed yet.

**With a 2.5 ns loop, the plan's Rz C of 0.5 ns and 15 mV overflow margin broke the loop.** At full-scale slope y overshot VC by the slope times the loop delay before the reversal, reached the overflow level and fired the opposite token, and the integrator ran away after the first two tokens (dc calibration runs at 0.1 and 0.2 V). Fix: Rz C is 2.6 ns at the nominal rztrim code, and the overflow comparators sit 60 mV beyond VC per side. Rz C cannot grow much further, because y drops by 2 Rz C times the slope at each reversal, 66 mV at full scale, and must stay above -VC.

**A third comparator was faster and met the offset row at every corner, but was not merged.** The second cell lost its time on high-impedance nodes that had to travel 0.3 to 0.6 V on about 10 uA each (second stage, 5T, copy stage), and its 2.8 mV per side of hysteresis added 1.1 ns at a tenth of the slope. Its offset grew at slow_cold, where its 4 um cascodes pushed the input pairs towards triode and its later stages sat behind a preamp gain of 3.4. The new cell keeps the differential-difference pairs, now 20u/1u a device under 16 um cascodes with rppd loads (gain 3.1 at typical and 2.5 at slow_cold), and drives one 5T stage and two inverters. The hysteresis copies 1/50 of the 5T diode current into the 5T output once the first inverter has switched, so only the release point moves. It has 22 instances against 40, which also shortens the whole-encoder runs. All figures below are from the schematic, in the comparator testbench (bias cell, vcgen, toggle load) and the loop testbench.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| delay_ns | 1.18 | 1.78 | 0.91 |
| delay_slow_ns | 1.35 | 3.64 | -1.09 |
| offset sigma, 30 samples (mV) | 2.78 | 3.42 | 3.08 |
| nominal offset (mV) | -2.2 | +0.8 | -6.9 |
| hysteresis_mv (full width) | 1.23 | 2.10 | 0.43 |
| supply_ua | 97.6 | 67.2 | 159.7 |
| loop delay_ns | 0.41 | 0.61 | 0.30 |

At slow_cold the cell misses both the 1.4 ns target and the limit of 0.6 ns more at a tenth of the slope. Where the typical 1.18 ns goes: about 0.45 ns for the preamp (about 30 fF on x and y, half of it the 5T gates), 0.45 ns for the 5T output w to climb from about 0.3 V to the first inverter's trip, and 0.3 ns in the two inverters. At a tenth of the slope w acts as a linear node with a time constant of 1 to 2 ns (the output resistance of the short 5T devices times about 12 fF, most of it the inverter's Miller capacitance), and at slow_cold that is most of the 3.6 ns. The nominal offset is the first inverter's trip against the 5T diode voltage p (0.49, 0.64 and 0.80 V at the three corners), divided by a gain of about 40. At the overflow thresholds (200 mV from vcgen, in a copy of the comparator testbench) the nominal offset is -2.3, +1.3 and -7.1 mV and delay_ns is 1.21, 2.12 and 0.91 ns at typical, slow_cold and fast_hot, so the overflow comparators trip with the same systematic error as the main ones.

The offset budget was found with a DC sweep of the trip over 30 seeds, with the mismatch switched off (mm_ok=0) on all but one group of devices. With 10 um2 input devices the four of them alone gave 3.1 mV of sigma at typical, the 5T pair 2.1 mV, its PMOS mirror 1.3 mV and the rppd loads 0.6 mV. The cascodes must be wide. In the variant with PMOS current sources below, 8 um cascodes left the input pairs 55 mV of Vds at slow_cold, and the sigma there was 3.5 mV against 2.2 mV with 16 um ones.

In the whole encoder the third cell did not hold up. Its four 20 um2 input devices raised Ctot from 0.936 to 1.085 pF, so C went to 0.48 pF and Rz was stretched to keep f0/VC near 2.5e8 /Vs and to centre the loops of the three corners in the rztrim range (lead 1.16 to 1.79 ns at typical). With that, and a 100 ps step cap, the encoder testbench gave at typical 1 token of tracking, 0.26% of token total, 807.6 uW and a transistor SNDR of 48.8 dB, but the model gave 55.4 dB, so model_agreement missed its 3 dB by 3.6 dB. The transistors took one more token than the model at the last input peak (7.99 us) and gave it back 60 ps before the end of the record, so their running count sat one token off for 0.5 us, which leaves an error floor near -63 dB in every bin. The model at the same parameters stays at 54 to 59 dB across f0/VC -0.6% to +0.6%, and neither its hysteresis, vos nor A0 brings that token back. With the SNDR near 50 dB a single such token decides the agreement row, where the second cell's 38 to 40 dB hid it. At slow_cold the tracking was 2 tokens (693 against 688 tokens), also with five calibration inputs in place of three. Drawn and extracted, the cell chattered once at fast_hot on the comparator testbench's slow triangle, because its hysteresis there is only 0.43 mV on the schematic and 0.06 mV extracted. So the encoder keeps the second cell. A fourth cell needs more hysteresis at fast_hot, a slow_cold delay at a tenth of the slope within 0.6 ns of the full-scale one, and the model needs to follow the transistors at the input peaks before the agreement row can hold at 50 dB.

We tried these before settling, all in the comparator testbench at typical unless noted:

| Variant | Result |
|---|---|
| cross-coupled PMOS loads (ratio 0.5 to 0.8) as the second stage | the off node rose to vdd, 0.5 to 0.8 ns in that stage alone, a bleed current did not hold it because the cross device fed the off node |
| copy stage after the 5T, as in the second cell | tracks p exactly but added 0.5 ns |
| PMOS-heavy first inverter (2u/0.13u over 0.5u/0.25u) | nominal offset -0.5, +1.0 and -1.9 mV, but 0.1 ns slower |
| PMOS current sources beside the rppd loads (preamp gain about 5) | sigma 2.1 mV but 1.38 ns, and with the gain traded back for 1.15 ns, -18 mV of nominal offset at fast_hot, because the PMOS share moves the common mode of x and y |
| second rppd-loaded stage before the 5T | 1.29 ns at 79 uA |
| 10 um2 input devices (l=0.5u), no cascodes | 1.08 ns, but sigma 4.75 mV |

To reach 1.4 ns at slow_cold the 5T output needs a lower impedance, and its trip must then track p, because the gain left in front of the inverter is too small to hide the gap.

**A fourth comparator, with the cross-coupled hysteresis stage, met the offset row but not the 1.2 ns delay aim.** The earlier cells lost their time on high-impedance nodes driven by about 10 uA, and their hysteresis did not follow the corners. The second cell steered a fixed current into the preamp loads (5.6 mV in all at typical), which moves the rising trip by half that width and so costs ten times as much delay at a tenth of the slope, and the third cell's copy device gave only 0.43 mV at fast_hot. The new cell keeps the differential-difference pairs at 20 um2 a device, now 40u/0.5u in four fingers, under the wide cascodes with rppd loads (gain about 3). Behind them sits a differential pair whose loads are diode-connected PMOS with cross-coupled PMOS of half their size beside them, so the stage adds gain without latching. A current read-out (two PMOS copies and an NMOS mirror) turns it into a rail-to-rail node, and one inverter drives the toggle. Hysteresis comes from one more cross device, 1/16 of the diode, that is switched in beside the b-side cross device once out is high. It moves only the release point, and it scales with the stage's own currents. The cell has 28 instances against 40 in the second cell and 22 in the third.

The figures below are from the schematic in the comparator testbench (bias cell, vcgen, toggle load), with the offset sigma over 30 samples from `signoff sim ... comparator --corner <corner>`, and from the loop testbench.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| delay_ns | 1.32 | 1.66 | 1.13 |
| delay_slow_ns | 1.30 | 2.40 | 0.78 |
| hysteresis_mv (full width) | 1.64 | 2.44 | 1.66 |
| nominal offset (mV) | -1.88 | -1.32 | -2.63 |
| offset sigma, 30 samples (mV) | 3.27 | 3.95 | 3.40 |
| supply_ua | 95.8 | 73.9 | 143.2 |
| loop delay_ns | 0.44 | 0.69 | 0.33 |

At the overflow thresholds (tho_p and tho_n, in a copy of the comparator testbench) the nominal offset is -1.96 mV at typical against -1.88 mV on th_p and th_n, so the overflow comparators share the main ones' systematic error. The input capacitance on inp is 73 fF against 80 fF for the third cell's 20u/1u pairs and 40 fF for the second cell (ac run at 10 MHz on the comparator testbench at typical), with the same 20 um2 of gate on inp as the third cell. Each integrator output sees two inp and two inn pins, so Ctot rises as it did with the third cell, and C and Rz need the same retune before the encoder testbench is run with this cell.

Where the typical delay goes: the preamp outputs cross 0.64 ns after the input, the hysteresis stage's outputs 0.84 ns, the read-out node reaches half supply at 1.15 ns, and the inverter adds the rest. At slow_cold the full-scale delay misses 1.2 ns by 0.47 ns, and at a tenth of the slope the read-out node acts as a linear node, so the delay grows by 0.73 ns against the 0.6 ns allowed. The hysteresis is 0.8 to 1.2 mV a side and within 0.8 mV of itself over the corners, against 0.43 to 2.10 mV in all for the third cell. A larger hysteresis device would not slow the rising edge, but was not tried.

We tried these first, all in the comparator testbench at typical unless noted:

| Variant | Result |
|---|---|
| cross to diode ratio 1.1, PMOS loads 2u/0.5u | 3.8 ns, because the stage integrates the preamp's current on about 40 fF before it flips |
| ratio 1.29 in both halves, small loads | hysteresis 1.5 mV, 1.77 ns and 3.16 ns at a tenth of the slope, the trip being a fold of the latch |
| ratio 1.57 in both halves | hysteresis 8.6 mV |
| ratio 1 on the rising side and 1.3 to 1.4 on the falling side | release-only hysteresis, but a systematic offset of -4.1 to -9.4 mV, because the weakly conducting cross device on the far side steals current from the diode the trip depends on |
| pairs loaded by the diode and cross devices directly, no rppd preamp | 1.63 to 2.05 ns |
| read-out into a rising node and two inverters | 1.40 ns against 1.37 ns with one inverter and the same read-out |
| hysteresis switch driven from the read-out node instead of a copy of out | offset -5.7 mV and hysteresis 0.48 mV at fast_hot |
| preamp loads of 20 um | 0.16 ns faster, offset sigma 4.16 mV |
| PMOS loads at l = 0.2 um in place of 0.13 um | 1.54 ns against 1.32 ns |

A larger mirror and stage pair behind the 20 um loads took the sigma only from 4.35 to 4.16 mV, while the longer loads brought it to 3.26 mV, so the preamp gain is what holds every later stage's share down. Not fixed: delay_ns at typical and slow_cold and delay_slow_ns at slow_cold. A faster cell needs fewer nodes between the preamp and out, or more current than the 100 uA row leaves.

**With the fourth comparator drawn, the whole encoder tracks at every corner, but the loop is still over TGRAN/4 and the model parts from the transistors by 3.7 dB at typical.** The new cell's 20 um2 input devices raised Ctot from 0.936 to 1.060 pF on the schematic (lead deck, typical), so C went to 0.48 pF. The drawn cell then added 40 fF of wiring on the inputs (Ctot 0.977 pF, f0/VC 2.52e8 /Vs at vctrim 3), and its loop is 0.2 to 0.3 ns longer than the schematic's. Rz was set from the trim search's own figures. At 27 C and 1.2 V the loops of the three processes need Rz of about 5.9, 7.0 and 8.3 kOhm (ss, tt, ff), because the ff resistors and capacitors are the lowest while the loop is only a little shorter there, so rztrim now spans 5.8 to 8.35 kOhm in 850 Ohm steps.

| Encoder testbench | typical | slow_cold | fast_hot |
|---|---|---|---|
| trims (vctrim, rztrim, gmos) | 3, 2, 0 | 1, 1, 0 | 6, 3, 0 |
| loop less lead at 20, 60, 100, 200, -200 mV (ps) | 64, 60, 6, 104, 103 | 438, 506, 404, 445, 433 | -265, -248, -296, -248, -251 |
| tracking, count error | 1 | 1 | 1 |
| token total, transistors and model | 791, 784 | 733, 727 | 832, 832 |
| SNDR, transistors and model (dB) | 38.1, 41.9 | 31.9, 32.1 | 40.7, 39.2 |
| model SNDR across f0/VC -0.4% to +0.4% (dB) | 38.6 to 41.9 | 31.8 to 32.1 | 37.8 to 39.2 |
| power (uW) | 827 | 530 | 1316 |

All figures are from one encoder testbench run a corner on this tree (chopper, router, toggle and comparator extracted). The same tree with the comparator's schematic gave tracking of 1, 1 and 2 tokens, and at typical 48.3 dB on transistors against 50.2 dB in the model, with the loop 0.3 ns shorter there. The trims hold only what the search sees at 27 C and 1.2 V. Between the search and the corner the drawn cell's loop grows by about 0.5 ns at slow_cold and shrinks by about 0.37 ns at fast_hot (the second cell's grew by a similar amount at slow_cold but moved by only 0.05 ns at fast_hot). The likely cause is that the new cell's nodes are charged by currents that follow the bias cell, which scales them by 0.66 to 1.56 over the corners; this was not isolated by a run. The calibration in place measures what is left, so tracking holds, but the SNDR at slow_cold falls to 32 dB and the loop is 1.88, 2.44 and 1.22 ns against TGRAN/4. At typical the main record comes within 0.1 mV of the overflow level, and the model's SNDR moves by 3.3 dB across +-0.4% of f0/VC, so the 3.7 dB gap to the transistors is one graze apart. Not fixed: a comparator whose delay does not follow the bias current over temperature and supply, or a lead that follows the loop, is needed before the loop can meet TGRAN/4 at every corner.

## Model and measurement

**Icarus rejected release, before and after as variable names**, which are SystemVerilog keywords. Fix: release_time, earlier and later.

**A case statement on a string compared wrongly in vvp** (`%cmp/u operand width mismatch`), so valid parameter keys were reported as errors. Fix: if/else chains with ==.

**Icarus reads "\r" in a string literal as a plain r**, so the key rzc lost its first letter. Fix: white space is tested by character code.

**Icarus 13 lacks string casts of bytes, associative arrays and queues as task arguments**, and vvp crashed on a for loop passing an array element as a task output. Fix: module-level queues and unrolled calls.

**The first model took 1 s per 8 us record.** vvp spends about 0.5 us a real statement, and automatic tasks, int loop indices, `**` and `$abs` were slow. Fix: static tasks on the event path, a scan step of 0.5 ns or more that grows only where bounds on the first two derivatives of y show no crossing, and probes either side of a linear estimate before bisection. An 8 us record now takes 0.27 s.

**Event times were biased late** by up to half a scan step (110 ps against a 1e-15 s reference), and dc token intervals came out 0.5 ps long. Fix: the event time is interpolated inside the final 1 ps bracket. The dc interval now matches 2VC/(2 pi f0 v) to about 2e-17 s.

**Tcl's `expr {$sign > 0 ? "+1" : "-1"}` returns 1, not +1**, so written token files failed to read back. Fix: the string is picked with lindex.

**The model counted the Gm's compression twice and met a graze that the transistors did not.** At 0.995 of full scale, the amplitude where the encoder testbench found the model's overflow comparator acting at typical, the running counts parted by 2 tokens after the input peak at 2.0 us. All figures in this entry come from that testbench's runs at typical (chopper, router and toggle extracted, the rest schematic), from copies of its decks with more nodes saved, and from the stored runs at the other corners. On the graze deck rerun to 2.2 us, the transistors did nothing unusual at that peak, and their overflow comparators never fired (o1 and o2 stayed below 0.03 V). y crossed +VC at 1.9635 us at 1.40e6 V/s, c1 rose 3.33 ns later, y fell back through the release point 1 ns after s turned, and c1 fired again at 2.0296 us. Their level therefore sat about 21 mV short of the turn of the input's integral. The model came to the same peak with its level only 4 mV short of the turn. u came back 2.3 mV, y stopped 0.4 mV above the release point, c1 never released, and the overflow comparator fired at y = 99.7 mV, 60 mV of travel late.

The 17 mV between the two built up over the half cycle before the peak. We paired the tokens of the main record one by one and turned each time difference into a level offset through the input's integral. Over every falling half cycle the transistors' levels moved 19 to 22 mV against the model's, and over every rising one 12 to 14 mV back. The calibration fitted each dc token interval as 2VC/(2 pi f0 v) + 2 (t_loop - lead), so its f0/VC and delay table already held the Gm's compression (the slopes are scaled by 1 + k3 v^2), and the model then added k3 v^3 on top. At slow_cold, where k3 is -0.245, the model's tokens fell behind the transistors' by up to 9.5 ns near the input's zero crossings.

Fix: the calibration fit divides the cubic term out, with k3 from the gm testbench (fit_calibration, tcltest cases fit-cubic and calibration-replay), so the delay table holds only the loop's timing and the model applies the compression once. Reprocessing the stored encoder testbench runs at the three corners with the new fit (no new simulation) gives:

| Figure | before | after |
|---|---|---|
| graze record at 0.995 (typical), count error | 2 tokens | 1 token |
| main, reset and two_tone records (typical), count error | 1, 1, 1 tokens | 1, 1, 1 tokens |
| model SNDR on the main record, typical (transistors 40.5 dB) | 42.5 dB | 41.2 dB |
| model SNDR across f0/VC -0.4% to +0.4%, typical | 41.8, 42.4, 42.5, 42.1, 41.6 dB | 41.6, 41.5, 41.2, 40.6, 40.0 dB |
| graze point found by the testbench's search | 0.995 | 1.009 |
| token delay fitted at typical | 2.830 ns | 2.933 ns |
| model SNDR, slow_cold (transistors 37.8 dB) | 34.3 dB | 36.3 dB |
| model SNDR, fast_hot (transistors 43.5 dB) | 43.1 dB | 44.1 dB |
| tracking at slow_cold and fast_hot | 2, 1 tokens | 2, 1 tokens |

With the fit and the model on the same k3, the result no longer depends on its value (k3 from 0 to -0.245 at slow_cold moved the model SNDR by 0.01 dB). The same correction made inside the model, by moving each delay row to the slope the cubic gives and taking the cubic's share off, gave the same figures within 0.1 dB, so it was left out to keep the model's delay table a plain lookup.

The graze row is still missed. At 1.009 of full scale the model grazes at the first peak (1.0 us) while the transistors' nearest level stays 16 mV clear of the turn and their overflow comparators again never fire (graze deck at 1.009, count error 2). The row needs the level at the graze peak to agree with the transistors' to within the hysteresis (2.8 mV of u), and four smaller errors found in the same runs are each larger than that.

- rst leaves u at -3.73 mV with the input near full scale at its peak, from the switch against the Gm current, and the model starts from zero.
- The calibration's vos of 0.33 mV is a timing skew and not a Gm offset. The straight and reversed intervals differ by 35.3, 37.2 and 51.6 ps at 20, 100 and 200 mV, nearly constant, where an offset would give a difference falling as 1/v^2. Dc runs at -20 and -200 mV, made from copies of the calibration decks, put the skew in the chopper (it turns 34 to 38 ps later after s falls than after s rises) and in c2 (13 ps slower than c1), and leave a Gm offset of about 1 uV. The model spends the 0.33 mV as an offset over the long intervals (40 to 120 ns) at each peak.
- Over the first rising half cycle after rst the levels move 0.17 mV a token against the model's at full-scale slope (5.4 mV from 0.52 to 0.75 us), against 0.01 to 0.03 mV a token in the later rising halves, so part of the loop is still settling for a few hundred nanoseconds after release.
- The loop residual has a bump between the calibration inputs. A dc run at 60 mV gave +88.6 ps at 3.77e6 V/s, where the table interpolates +7 ps, and the last tokens before each peak fall near that slope.

Added to the model on the stored parameters, the rst level and the 60 mV row each bring the graze record at 1.009 to 1 token but move the reset record to 2, and with all three the record at 1.009 is back at 2, so none of them is in the model yet. They need a calibration with dc inputs of both signs and one near 60 mV, vos from the part of the interval difference that falls as 1/v^2, and the rst level of u from an operating point of the integrator with rst held and a dc input. The third comparator's extra token at 7.99 us (Comparator and loop timing) came from a model with the same double count, and that run has not been repeated.

**At slow_cold the falling half cycles ran on a shorter loop than the calibration measured.** The encoder testbench at slow_cold (chopper, router and toggle extracted, the rest schematic) gave 707 transistor tokens against 704 from the model, and the running counts parted by 2 tokens. We paired the stored tokens by their running count and turned each time difference into a level through the input's integral. The transistors' levels drifted 8.7 mV a microsecond against the model's, and a steady drift fitted them better (3.3 mV rms) than a step at each turn of the integral (4.2 mV rms). The turns themselves behaved as the model expects. On the main deck rerun to 1.5 us with the loop nodes saved, c1 crossed VC for the last time before the 1.0 us turn at 1.7e6 V/s, y fell to -3.8 mV at the turn, 34 mV below the release point, and c1 fired again at 1.4e6 V/s. The comparator took 4.1 and 4.2 ns for these two tokens against 2.5 ns at full-scale slope, and the levels stepped by only 3 to 4 mV across the turn.

The dc calibration used positive inputs only, so it measured the loop of a rising input, where c1 turns s low and c2 turns it high. A falling input pairs each comparator with the other edge of s. Copies of the calibration decks at -20, -100 and -200 mV gave token periods 60, 39 and 52 ps shorter than at the same positive input, so each reversal is 10 to 15 ps shorter, and a straight-to-reversed difference Tb - Ta of 97 to 105 ps against 24 to 36 ps. The model used the rising loop for both directions, so every DEC token took 2 (13 ps) s of extra travel. The Tb - Ta difference barely changes from 20 to 200 mV, so it is timing and not the Gm offset vos that the model had carried. At typical and fast_hot the -200 mV run differs from the +200 mV run by +0.6 and -4.2 ps in r, with Tb - Ta of 102 and 88 ps against 52 and 18 ps.

Fix: the calibration adds dc runs at -0.2 V and at 0.06 V. The fit gives f0/vc from the runs of each sign about their own mean, so the falling run moves the residuals and not f0/vc, and it keeps the straight and reversed intervals apart as a skew in place of vos. The model reads its loop delay by slope, by the sign of the token and by the chopper state that the reversal turns to (tcltest cases delay-direction-state, delay-one-direction, fit-signs, fit-slow-cold, delay-table-falling and slow-cold-run). A falling input takes the rising rows moved by the -0.2 V run's difference, because one falling run cannot follow the rising residual's bump. The 0.06 V run measures that bump, which rises by 160 ps above the 20 mV residual at slow_cold (684 against 523 ps), 118 ps at typical and 73 ps at fast_hot. Reprocessing the stored encoder testbench runs with the added dc runs (no new main simulation) gives:

| Figure | before | after |
|---|---|---|
| count error, slow_cold (707 transistor tokens) | 2 (704 model tokens) | 1 (707) |
| count error at f0/VC -0.4% to +0.4% in 0.1% steps, slow_cold | 2 at all nine | 1 at five, 2 at four |
| level drift against the transistors, slow_cold | 8.7 mV/us | 0.1 mV/us |
| count error, typical and fast_hot | 1, 1 | 1, 1 |
| count error at f0/VC -0.4% to +0.4%, typical and fast_hot | 1 at all nine, 1 at eight | 1 at all nine, 1 at seven |
| reset, two_tone and graze at 0.995 records (typical) | 1, 1, 1 | 1, 1, 1 |
| model SNDR, slow_cold (transistors 37.8 dB) | 36.3 dB | 36.6 dB |
| model SNDR, typical (transistors 40.5 dB) | 41.2 dB | 40.8 dB |
| model SNDR, fast_hot (transistors 43.5 dB) | 44.1 dB | 42.4 dB |
| graze point found by the testbench's search | 1.009 | 0.991 |

The -0.2 V run alone was not enough. It brought slow_cold to 1 token, but the falling rows then carried the rising table's missing bump, and the reset record at typical and the main record at fast_hot (model SNDR 39.0 dB, a graze at the 6 us turn) went to 2 tokens. A full falling table from -20, -100 and -200 mV runs tracked no better at slow_cold (2 tokens at the nominal f0/VC) and costs two more runs a corner. The rst level was also tried. On the 1.5 us rerun rst leaves y and u at -4.4 mV at release. Starting the model there, with the token delay refitted, left 2 tokens at one f0/VC point of the nine instead of four, but that point is the nominal one, and the level needs a measurement that the testbench does not make, so it is not in the model.

Two smaller errors remain at slow_cold. The first two tokens after release leave the transistors' levels about 6 mV above the model's for the rest of the record, and the fitted token delay (4.09 ns) takes that offset in along with the true output delay. The transistors' output delay also grows from 3.3 ns at full-scale slope to 5.0 ns at the turns, where the model's is constant. The graze row gets worse. Its search now picks 0.991 of full scale, and the graze deck rerun there (typical) parts from the model by 4 tokens with the old fit and with the new one, against 2 tokens at 1.009 before. The model grazes at the 1.0 us peak, its last token 6.8 ns before the turn, and the transistors graze at the 2.0 us peak, 8.7 ns before it, so each run loses a level at a different peak.

## vcgen

**The tap-select vcgen cost a quarter of the encoder's simulation time.** Its first cut picked each of the four thresholds from a 32-tap rppd ladder through an 8:1 tree of transmission gates, 124 MOS devices and 49 resistors that ngspice evaluates at every time step although they never move. Fix: a current DAC instead of a tap selector. The ladder keeps four fixed resistors, and vctrim switches whole mirror units (35 + 4 code of 47) into it, steering unused units past it. The cell now has 24 MOS devices and 6 resistors, and th_p - th_n runs from 59.5 to 106.7 mV in 6.74 mV steps with 79.8 mV at code 3 (hand operating-point run, typical).

**A sink mirror at the bottom of the ladder did not match the source at its top.** With separate PMOS source and NMOS sink mirrors (1u/2u units in weak inversion), DIBL gave 13.2 uA in against 10.1 uA out, and the difference lifted vcm by 60 mV. Fix: 0.5u/4u units, no sink mirror, and the ladder sitting on its own replica, which always carries all 63 units so the threshold common mode moves only 15 mV over the codes.

**vcm moved 130 mV over the corners at the real bias.** The replica gave 0.806, 0.862 and 0.732 V, because its threshold rises at ss and cold, just where vdd is lowest. Fix: XRVA pulls vcm a fixed share of the way towards vdd, which cancels that drift, and the tail resistor was shortened, so vcm is 0.805, 0.800 and 0.805 V. The threshold pair then sat 43 to 66 mV off vcm at the extremes, and the same kind of resistor on the ladder's replica (XRLA, with a shorter XRTL) put it back within 3 mV at the three corners (operating-point runs of vcgen).

**vcm leaves 0.80 V at the crossed corners.** XRVA's share of vdd cancels the replica's drift only when the supply is low at slow, cold corners, so it adds up where the two cross: 0.897 V with ss devices at -20 C and 1.32 V, and 0.712 V with ff devices at 85 C and 1.08 V (operating-point runs of vcgen). Not changed: the comparator, loop and logic testbenches work at both, and the integrator does better at the low one (A0 16 against 2.9 at 0.80 V).

## Simulation of the whole encoder

**The 8.5 us transistor run is far slower than the plan's 10 minutes.** PSP through OSDI costs about 10 ms an iteration for the encoder's 500 or so devices, and each token takes about 115 time points (edge detectors, flip-flops, shaper and comparator edges). A 1.5 us run with 96 tokens took 625 s at reltol 1e-4 with the cells of that time (45 mV overflow step), and the same run with the present cells had not finished after 35 minutes. Fix, in part: the encoder bench runs at reltol 1e-3 with abstol 1e-11 and vntol 1e-5 (332 s for the same 1.5 us), and the calibration runs share the setting. The whole run still takes about 50 minutes at typical, so the encoder bench runs at typical only until the trim search exists, and CI runs past its 30 minute aim. The vcgen rewrite above came out of the same search for time.

**Looser tolerances stopped on "timestep too small".** reltol 1e-3, 3e-4 and 2e-4 with the default abstol and vntol, reltol 1e-3 with trapezoidal integration, with maxord 1 and with itl4 = 50 each stopped within the first 1.5 us, at nodes that switch hard (comparator inverters and outputs, the chopper inputs, iref). The setting above also stopped once, in a calibration run at 1.44 us. Fix: a run that stops is run again at reltol 7e-4, which takes another path through the steps. A 0.5 pF cap_cmim on iref, which also filters the reference line, removed the stop at iref.

**The retry at reltol 7e-4 stopped too.** In the CI run of this tree the main run stopped at 1.50 us (node xint.tp) and the 20 mV calibration run at 1.44 us (node c2), and at 7e-4 they stopped again at 0.75 us (iref) and 1.44 us (inc_raw), so the encoder rows have no figure. Cut to 1.7 us by hand, the same main deck ran through with trtol 3 added (573 s), and also with the iref capacitor left out (492 s), while leaving out the degeneration bypass made it stop at 0.60 us. A whole encoder bench with trtol 3, run on a copy of this tree, then stopped in the 200 mV calibration run at 0.51 us (node ib_cmp1). With rshunt = 1e11 the cut 1.7 us deck ran through (489 s), and with rshunt and 10 fF of wire on every bias line it stopped at 1.53 us (node p). A whole encoder bench with rshunt = 1e11 stopped in the 200 mV calibration run at 0.80 us (node iref). Its main run got to 2.46 us before it stopped (node inp). Up to 2.4 us its 177 tokens stayed within one token of the model fitted from the 20 mV and 100 mV calibration runs of the same bench (174 model tokens, fitted residual 0.70 ns, worked by hand with the measure procs), so the loop itself tracks where the simulator lets it run. The stops move from node to node and from setting to setting, so they look like a property of the kit's PSP models at hard-switching nodes more than of one cell. Still open: the encoder rows stand in signoff/pending.

**The cause of the stops was found on a short deck.** benches/diagnosis/stop_cut.spice (`make stop-cut`) is the encoder's first microsecond at a 1 ns time step. With the cells of commit 1e1fb10 it stopped at 0.537 us within 30 s, on node xdut.ib_gm. Each variant below was run to 2.5 us on a copy of that deck.

| Variant | Result |
|---|---|
| behavioural comparators and behavioural logic (XSPICE gates and a T flip-flop driving s and sb through DAC bridges) | ran through, 218 chopper flips |
| transistor comparators, behavioural logic | ran through |
| behavioural comparators, transistor toggle, router and shapers | stopped at 1.18 us |
| transistor toggle without router, shapers and loads | stopped at 0.65 us (0.76 us with behavioural comparators) |
| the transistor toggle alone on periodic comparator pulses, 3 us | ran through, 485 flips |
| 3 fF on every internal toggle node | stopped at 1.81 us |
| 5 fF on the comparator's output chain; no comparator hysteresis | stopped at 0.53 and 0.60 us |
| plain capacitors for cap_cmim, plain resistors for rppd, or both | stopped at 0.54, 0.57 and 1.11 us |
| rshunt 1e9 or 1e10 | stopped at 1.06 and 0.53 us |
| the time step capped at 50, 100 or 200 ps | ran through 2 us |

The saved states before each stop show the same pattern. The step had grown to 0.5 to 1 ns while the circuit was quiet, and one such step took in a fast edge (a comparator's output chain moved 0.3 to 0.7 V inside it). The step after that failed to converge, and so did every shorter one down to 1.25e-21 s. The node named in the message was the first node of the netlist (iref, inp, ib_gm), not a moving one, so the named node says nothing. Our reading is that the PSP devices, which ngspice runs through OSDI, start each retry from the failed Newton iterate rather than from a predicted value, and PSP has no voltage limiting, so a bad iterate is never left. Tolerances only move the first bad step around, which is why every setting tried before moved the stop from node to node. Fix: the toggle was redrawn with no contending or near-floating node (the latch pair above), which moved the 1 ns-step stop from 0.54 to 2.12 us, and every encoder run caps the time step at 50 ps, one setting for the main and the calibration runs with no retry. The whole 8.5 us bench then ran through at typical (main run 182,225 time points). Runs of the 8.5 us deck with the new toggle and a 100 ps or 200 ps cap also ran through, in 1,068 s and 921 s of CPU on a loaded machine.

**The model's tokens came out 0.85 ns early.** The bench gave the model the full-scale loop delay as the delay from a crossing to the token edge, but the token edge follows the comparator and the router and shaper, not the chopper reversal. With the tokens 0.85 ns apart, the running counts differ by one around every token, which leaves no margin for drift. Fix: the token delay is fitted from the early tokens of the 200 mV calibration run against the model's replay of that run (2.72 ns at typical). Reprocessing the same transistor run, the main record's tokens after the first now start within 0.1 ns of the model's.

**A 100 ps step cap saved 30% of the time but put the fit on a graze.** The whole encoder bench at typical with the cap at 100 ps (a copy of this tree, calibration and main runs alike) took 1,073 s for the main run against 1,536 s at 50 ps, but its fit (vos -0.20 mV against -0.14 mV, residual -121 ps at 200 mV against -108 ps) put the model's overflow comparator to work on the full-scale tone. The running counts then parted by 2 tokens and the transistor SNDR came out at 36.0 dB, with the model at 36.8 to 39.7 dB across f0/VC +-0.4%. At 50 ps the nearest graze band of the model starts 0.61% above the fitted f0/VC (doc/sweeps.md), so typical sits on a narrow plateau and the step cap stays at 50 ps. Not fixed: the margin to the graze bands has to grow, with a faster comparator and less overshoot, before the run can be made cheaper.

**With the chopper, router and toggle drawn, the 100 ps cap held.** The extracted cells moved the loop by 13 to 23 ps (loop testbench), and the encoder testbench at 100 ps then fitted a point off the graze bands at typical: the model gives 41.6 to 42.5 dB across f0/VC -0.4% to +0.4%, the transistors 40.5 dB, tracking 1 token and 0.12% of token total, with the main run at 1,230 s of analysis and 106,672 time points on a loaded machine. So every encoder run now takes the 100 ps cap. The plateau is still narrow, and the next change of the loop can put typical on a graze again, so the cap is checked with every change of a core cell.

**A longer step cap buys little time.** The typical main deck of the encoder testbench, cut to 2 us (hand runs, stored netlist, one thread each on a loaded machine), took 296 s of analysis at the 100 ps cap (24,032 time points), 250 s at 200 ps (16,682) and 251 s at 400 ps (13,262). Matrix loading, which is the PSP evaluation, took 88% of the time, and the longer steps were paid back in rejected points and Newton iterations (63,525 against 77,236). At 200 ps the tokens already parted from the 100 ps run by one token within 1.5 us of release, and at 400 ps by two. So the cap stays at 100 ps, and the run time has to come from fewer devices.

**reltol moves the token times.** Between reltol 1e-3 and 5e-4 the same 1.5 us run drifted by about 20 ps a token, and one token moved across the input's zero crossing. Because the model is calibrated from dc runs made at the same setting, this drift is mostly taken out, but it is one reason why the encoder bench keeps one setting for every run it makes.

## Layout

**The first toggle layout doubled the edge-to-s delay.** All 70 devices sat in one row, PMOS and NMOS of each group side by side, with one channel of metal3 tracks above for sources and drains and one below for gates. Every net that joins a PMOS and an NMOS ran the whole width of its group, and pb, e, eb, sq and sqb carried 28 to 38 fF of wire against 3 fF in the schematic's estimate. The toggle_delay testbench on the extracted cell gave 0.65, 1.05 and 0.46 ns at typical, slow_cold and fast_hot, against 0.32, 0.49 and 0.24 ns on the schematic with its wire estimates. Separate wells for the event, latch, driver and sd-latch groups and an empty row between the switching tracks brought slow_cold to 0.67 ns. Fix: the toggle is drawn as a PMOS row over an NMOS row with four channels. Beyond that, the sd latch sits ahead of the s latch, source and drain contacts get via1 only at their outer end instead of the generator's full-length metal2, each device has gate contacts on the inner side only, and the metal4 jumps are kept 1.6 um apart. The extracted toggle now gives 0.37, 0.58 and 0.27 ns (toggle_delay testbench). The row is 0.6 ns, the plan's budget for the comparator edge to the chopper flip.

**Magic exits with 0 when its script fails.** A script error (a jump that found no place) left the old GDS in build/layout/, and three toggle variants were judged on a stale layout before this was seen. Fix: the layout target deletes the GDS before Magic runs and fails when the log holds an error or no GDS was written.

**Finger widths were cut by integer division.** Tcl divides two integers as integers, so a 3 um device drawn as two fingers came out as two 1 um fingers, which LVS reported as W = 2 against 3. Fix: the finger width is computed in floating point.

**The router's planted fault stopped being caught once the router was drawn.** The fault swapped sd and sdb on the inc gate in the schematic, but the encoder testbenches now simulate the extracted router, so the token_logic row passed with it (CI run of this tree). Fix: the schematic slip moved to the router's own configuration, where LVS against the layout catches it, and a layout slip (the same four gate contacts on the wrong select track, tests/faults/router_layout_swapped_sd.patch, rebuilt with `make -B layout`) now guards token_logic, which gives 6 sign errors at every corner with it.

**A 0.15 um finger broke M1.b against its own gate contact.** The widened contact pads of the hysteresis device XMHS (0.15u/0.26u) reached past the gate edge, 0.11 um from our gate bar and then 0.145 um from the generator's gate contact metal. Fix: below 0.21 um of finger width the pads and their via1 sit 0.04 um further from the gate, and the gate bar steps back to 0.21 um from the diffusion. The pads still enclose the contacts.

**The drawn comparator is 0.25 to 0.6 ns slower than its schematic.** The comparator testbench (bias cell, vcgen, toggle load) gives these figures on the schematic, which no longer carries wire estimates, and on the extracted cell:

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| delay_ns, schematic / extracted | 1.22 / 1.54 | 1.54 / 1.96 | 1.05 / 1.30 |
| delay_slow_ns, schematic / extracted | 1.17 / 1.58 | 2.21 / 2.81 | 0.69 / 0.99 |
| hysteresis_mv, schematic / extracted | 1.60 / 1.63 | 2.34 / 2.59 | 1.64 / 1.60 |
| nominal offset (mV), schematic / extracted | -1.88 / -1.89 | -1.31 / -1.32 | -2.63 / -2.64 |

The hysteresis holds at every corner and no corner glitches, so the chatter of the third cell at fast_hot does not come back. The stage's two halves are mirror images, and the extracted a and b carry 7.3 and 7.9 fF of wire, of which 0.5 fF is the b side's coupling to hs. The first cut had 5.8 fF between x and y, where the two tracks ran side by side to the loads, and 6.9 fF between x and kx from the cascode's long source and drain straps. Fix: the cascodes, the loads and the stage pair are stacked at the left end, the cascodes hang from the top of the input row, and the o and out tracks keep an empty row between them. x-y is now 0.8 fF and x-kx 3.6 fF. In hand runs of the comparator_delay testbench at typical (extracted, 1.57 ns) with the wiring capacitors of some nets taken out, the read-out node o costs 0.19 ns for its 6.9 fF, a and b 0.14 ns, the preamp nodes 0.10 ns, out and outb 0.09 ns and n 0.06 ns. Without any wiring the cell takes 1.12 ns, faster than the schematic's 1.26 ns, because the strip's shared diffusions give the input devices smaller drains than the schematic's ad and as. Not fixed: the read-out node o is the place to gain, with its devices closer together.

**Split fingers moved the hysteresis stage's current at slow_cold.** With XMHA and XMHB drawn as two 3 um fingers each, the N row was 3 um lower and o and a shorter, and the cell was 30 to 60 ps faster (comparator_delay testbench, extracted). But the supply current at slow_cold fell from 73.9 to 70.3 uA and the nominal offset moved from -1.32 to -1.16 mV (comparator testbench, extracted), while typical and fast_hot kept the schematic's current. Fix: the pair keeps its single 6 um fingers, and the extracted cell now draws exactly the schematic's current at every corner.
