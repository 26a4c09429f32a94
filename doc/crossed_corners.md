# Crossed corners

The locked corners pair a low supply with slow, cold transistors and a high supply with fast, hot
ones. The specification allows any supply from 1.08 to 1.32 V at any temperature from -20 to 85 C,
and the passives do not follow the transistors, so we also looked at the four crossings below. They
are checks outside CI and add no row.

| Corner | Transistors | Supply | Temperature | res, cap |
|---|---|---|---|---|
| A | ss | 1.32 V | -20 C | wcs |
| B | ff | 1.08 V | 85 C | bcs |
| C | ss | 1.08 V | -20 C | bcs |
| D | ff | 1.32 V | 85 C | wcs |

## What was run

Each block's shortest testbench ran once at each crossing, on the schematic, with the cells of this
tree. A and B are slow_cold and fast_hot with the supply moved, which `signoff sim` can do on the
sign-off configuration (`--corner slow_cold --at vdd=1.32`). C and D swap the passives, which a
locked corner cannot express, so the runs used a scratch configuration outside the tree that holds
the four crossings beside copies of the locked corners, with the same simulator options. The gm
testbench gave the same figures both ways at A and B. The lead testbench is not part of the
sign-off configuration and ran through the scratch one. vcm and the threshold differences come from
an operating-point run of vcgen alone at vctrim code 3 with the 10 uA reference, and its threshold
figures are the ones that the comparator testbench prints as threshold_mv. The comparator ran
without mismatch samples, so its offset is the systematic part only, and every comparator figure
belongs to the present cell, which is being replaced.

The encoder, model and comparator-offset sample runs were not made at the crossings.

## Results

The last three columns are the locked corners from the same testbenches on the same tree.

| Block | Figure | Limit or expectation | A | B | C | D | typical | slow_cold | fast_hot |
|---|---|---|---|---|---|---|---|---|---|
| bias | startup_ratio | at least 0.95 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 |
| bias | ib_gm (uA) | 6.7 to 15.6 over the locked corners | 7.46 | 14.43 | 8.98 | 11.58 | 10.10 | 6.70 | 15.61 |
| gm | A0 | 100 or more | **-109** | **16.4** | 123 | 316 | 338 | 142 | 133 |
| gm | hd3_dbc | at most -46 | -54.2 | -70.7 | -54.9 | -68.0 | -61.6 | -52.2 | -67.6 |
| gm | gm_us | 63 | 57.4 | 69.5 | 67.6 | 57.0 | 62.0 | 56.0 | 72.9 |
| gm | idd_ua | about 100 | 79.5 | 155.0 | 95.2 | 126.3 | 108.9 | 71.6 | 166.4 |
| cmfb | phase_margin_deg | at least 55 | 81.3 | 85.5 | 78.5 | 82.0 | 79.9 | 83.0 | 77.6 |
| lead | ctot_pf | about 1 | 0.967 | 0.999 | 0.881 | 1.018 | 0.936 | 0.995 | 0.914 |
| lead | lead_ns (rztrim 1) | near the loop delay | 2.73 | 1.39 | 1.56 | 2.48 | 2.02 | 2.48 | 1.53 |
| comparator | offset_mv, nominal | small against the 4 mV sigma | -0.18 | -0.02 | 0.59 | -0.20 | -0.01 | 0.45 | -0.19 |
| comparator | hysteresis_mv, full width | 5 mV or less a side | 4.67 | 7.69 | 5.30 | 6.65 | 5.63 | 6.04 | 6.62 |
| comparator | delay_ns | 0.6 | 1.96 | 1.77 | 2.08 | 1.79 | 1.85 | 2.43 | 1.60 |
| comparator | delay_slow_ns | 1.2 | 3.38 | 3.68 | 4.02 | 3.43 | 3.44 | 4.55 | 3.18 |
| loop | delay_ns | at most 3 | 0.425 | 0.389 | 0.631 | 0.299 | 0.409 | 0.630 | 0.300 |
| logic | sign_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| vcgen | vcm (V) | near 0.80 | **0.897** | **0.712** | 0.767 | 0.842 | 0.805 | 0.800 | 0.805 |
| vcgen | th_p - th_n (mV) | 80 at code 3 | 86.7 | 72.9 | 66.0 | 93.8 | 79.6 | 79.4 | 77.1 |
| vcgen | tho_p - tho_n (mV) | 200 at code 3 | 217.2 | 182.6 | 165.3 | 235.2 | 199.4 | 199.0 | 193.2 |
| derived | f0/VC against typical | within vctrim's 0.75 to 1.34 | 0.82 | 1.15 | **1.40** | **0.72** | 1.00 | 0.85 | 1.24 |

The last row is Gm / (Ctot (th_p - th_n)) from the rows above, relative to typical. It is an
estimate from block runs, not the loop calibration.

Failed: the integrator's A0 at A (-109, the integrator latches with no input) and at B (16.4), and
vcm at A (0.897 V) and B (0.712 V). Every locked row that these testbenches print (HD3, phase
margin, start-up, loop delay, token logic) holds at all four crossings.

## Integrator A0

The integrator gets its dc gain from a cross-coupled pair that cancels most of the output
conductance, and much of that conductance is the PMOS loads' drain conductance, which moves with
their Vds, vdd - vcm. Along the locked corners a low supply always comes with slow, cold devices, so
one pair size suits all three. At A the loads have 0.42 V and only 0.58 uS, the pair's 1.63 uS is
more than everything it works against (device operating points in the gm testbench's circuit), and
the output conductance is -0.53 uS a side (lead testbench). At B the loads sit at 0.37 V with twice
slow_cold's current and give 4.3 uS, which the pair cannot reach. With no input and a 20 nA kick,
the outputs at A drift apart with a time constant of about 1.8 us and are 0.22 V apart at 8.7 us,
where the run stopped on a timestep failure. At typical they settle back, from 3.8 mV at 1 us to 0.2
mV at 30 us (hand-run transients of the gm testbench's circuit with the outputs free).

Neither vcm nor the pair's size mends it. With vcm forced to 0.80 V, A0 is -105 at A and 2.9 at
B. Scaling the pair's tail from half to three times its size moves A0 at B only from 14.8 to
22.8. Half the tail makes A positive (649) but drops fast_hot from 133 to 68, and 0.7 times
already latches A again (-326). A0 over 100 across the whole supply range needs a cancellation
that follows the loads' conductance with the supply or loads whose conductance does not depend on
it, which is a change to the integrator's architecture and was not made here. A0 enters the
model_dr row, which is already open.

A second round split the output conductance into its parts (Design failures, Integrator). At A
the outputs see 1.07 uS in all and at fast_hot 2.43 uS, because the cascoded input pair's share
grows from 0.50 uS cold to 1.4 uS hot while the pair's gm moves only from 1.5 to 1.9 uS. A
weak-inversion pair on the cascode nodes follows that share and gave A0 of 105 or more at every
corner but B (75), but it costs 15 dB or more of HD3 (-33.6 to -37.0 dBc). A weak-inversion pair
on the outputs with longer loads and self-cascode gave 111 or more at every corner but B (48)
with HD3 intact, but it adds about 0.15 pF to Ctot and 0.02 ns to the loop delay. So the cell
stays as it is and the integrator rows of the table above still hold for this tree. The gm testbench on
the scratch configuration reproduces them, and the lead testbench gives Ctot 0.936, 0.995 and
0.914 pF with a lead of 2.02, 2.48 and 1.53 ns at typical, slow_cold and fast_hot (rztrim code 1).

## vcm and the thresholds

vcgen pulls vcm a fixed share of the way towards vdd to cancel the replica's rise at slow and cold
corners. That works when a low supply comes with slow devices and adds up at the crossings,
+97 mV at A and -88 mV at B. Nothing tested breaks on it. The comparator, the loop and the token
logic run at both, and the integrator at B does better with the low vcm (A0 16 at 0.712 V against
2.9 at 0.80 V), so vcgen was left as it is.

The thresholds follow iref times rppd, so C and D, with the passives against the transistors, give
the widest spread of f0/VC. From the block figures C needs 4% more VC than vctrim's top code gives
and D 4% less than its bottom code, before the temperature and supply parts that a trim at 27 C
and 1.2 V leaves. The lead spreads the same way, from 1.39 ns at B to 2.73 ns at A against a
comparator delay of 1.77 and 1.96 ns there, so the residual that rztrim must take out is larger
at the crossings than at the locked corners. Neither was checked with the loop calibration.
