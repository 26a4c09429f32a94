# Crossed corners

The locked corners pair a low supply with slow, cold transistors and a high supply with fast, hot
ones. The specification allows any supply from 1.08 to 1.32 V at any temperature from -20 to 85 C,
and the passives do not follow the transistors, so we also run the four crossings below. Only the
encoder's tracking and token total at 1.08 V and 85 C are rows, run with each locked corner's process
and passives. The block runs here are checks outside CI.

| Corner | Transistors | Supply | Temperature | res, cap |
|---|---|---|---|---|
| A | ss | 1.32 V | -20 C | wcs |
| B | ff | 1.08 V | 85 C | bcs |
| C | ss | 1.08 V | -20 C | bcs |
| D | ff | 1.32 V | 85 C | wcs |

## What was run

Each block's shortest testbench ran once at each crossing with the cells of this tree, through a
scratch configuration outside the tree that holds the four crossings beside copies of the locked
corners, with the same simulator options and the drawn cells extracted. The comparator testbench ran
the offset row's 30 mismatch samples, so its figures are the spread of those samples. The locked
columns come from the same configuration at the locked corners and agree with the CI run of the same
tree. Their comparator figures are the CI run's 30 samples at typical and the testbench without
mismatch at slow_cold and fast_hot. Hand operating points of the gm testbench's circuit with the
outputs free give the latch at A.

## Results

| Block | Figure | Limit or expectation | A | B | C | D | typical | slow_cold | fast_hot |
|---|---|---|---|---|---|---|---|---|---|
| bias | startup_ratio | at least 0.95 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 |
| bias | ib_gm (uA) | 6.7 to 15.6 over the locked corners | 7.47 | 14.43 | 8.98 | 11.58 | 10.10 | 6.70 | 15.61 |
| gm | A0 | 100 or more | **latched** | **17.1** | 128 | 357 | 372 | 155 | 135 |
| gm | hd3_dbc | at most -46 | -54.6 | -62.9 | -55.3 | -65.2 | -62.2 | -52.6 | -61.7 |
| gm | gm_us | 63 | 57.3 | 69.4 | 67.6 | 56.7 | 61.8 | 55.9 | 72.9 |
| gm | idd_ua | about 100 | 80.4 | 155.8 | 96.3 | 126.8 | 109.7 | 72.4 | 167.3 |
| cmfb | phase_margin_deg | at least 55 | 96.7 (latched) | 84.4 | 77.4 | 80.2 | 78.4 | 81.5 | 76.6 |
| lead | ctot_pf | about 1 | 0.959 | 1.079 | 0.930 | 1.063 | 0.977 | 1.014 | 0.997 |
| lead | lead_ns (rztrim 1) | near the loop | 3.14 (latched) | 1.07 | 1.21 | 1.96 | 1.58 | 2.00 | 1.18 |
| reversal | reversal_ns | about 0.22 | 0.234 | 0.229 | 0.228 | 0.223 | 0.222 | 0.235 | 0.221 |
| comparator | offset sigma, 30 samples (mV) | at most 4 | 2.71 | 3.17 | 3.41 | 2.92 | 2.81 | 3.62 | 2.96 |
| comparator | hysteresis_mv, full width, samples | a few mV | 1.34 to 1.91 | 1.61 to 2.32 | 2.14 to 3.12 | 1.32 to 1.92 | 1.36 to 1.95 | 2.58 (nominal) | 1.65 (nominal) |
| comparator | delay_ns, samples | 2.0 (the drawn cell's own row, another testbench) | 1.49 to 2.00 | 1.12 to 1.71 | 1.38 to 2.17 | 1.29 to 1.80 | 1.32 to 1.84 | 1.95 (nominal) | 1.33 (nominal) |
| comparator | glitches | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| loop | delay_ns | at most 3 | 0.482 | 0.419 | 0.695 | 0.330 | 0.445 | 0.693 | 0.330 |
| logic | sign_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| chopper | ron_ohm | at most 1000 | 466 | 213 | 393 | 222 | 306 | 393 | 222 |
| router | steering_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| toggle | delay_ns | at most 0.6 | 0.360 | 0.376 | 0.584 | 0.270 | 0.37 | 0.58 | 0.27 |
| vcgen | vcm (V) | near 0.80 | **0.893** | **0.708** | 0.764 | 0.837 | 0.801 | 0.797 | 0.801 |
| vcgen | th_p - th_n at code 3 (mV) | 80 | 86.7 | 72.9 | 66.0 | 93.8 | 79.6 | 79.4 | 77.1 |
| derived | f0/VC against typical | within vctrim's 0.75 to 1.34 | 0.87 | 1.11 | **1.39** | **0.72** | 1.00 | 0.87 | 1.20 |

The last row is Gm / (Ctot (th_p - th_n)) from the rows above, relative to typical. It is an
estimate from block runs, not the loop calibration.

Failed: the integrator at A, where its outputs latch apart at rest, and at B, where A0 is 17.1, and
vcm at A (0.893 V) and B (0.708 V). The f0/VC estimate at C and D lies beyond vctrim's range. Every
locked row that these testbenches print (HD3, phase margin, start-up, loop delay, token logic,
comparator offset) and the chopper's, router's and toggle's own rows hold at all four crossings,
the toggle at C with 16 ps to spare.

## Integrator A0

The integrator gets its dc gain from a cross-coupled pair that cancels most of the output
conductance. That conductance comes from the PMOS loads, whose drain conductance rises as their Vds
(vdd - vcm) shrinks, and from the cascoded input pair, whose share grows with temperature, while the
pair's own gm moves little. Along the locked corners a low supply always comes with a low
temperature, so one pair size suits all three. At 1.32 V and -20 C the pair over-cancels, and the
outputs latch apart at rest with typical, slow and fast transistors (about 250 mV apart). At
1.08 V and 85 C A0 falls to about 10 to 17 with all three. The encoder's tracking row at 1.08 V and
85 C misses (signoff/pending), and after five tries it stands as out of reach in this cell. At
1.32 V and -20 C the encoder testbench gives 1 token with typical transistors (857 tokens against
the model's 858, a run of this tree outside CI). With slow transistors it stops there, because the
gm testbench's A0 is -107 and the model takes only a positive A0 (a run of the fifth try's cell,
whose only change, a resistor in series with XCI, leaves the dc operating point as it is). Design failures,
Integrator, gives the cells that were tried, and the runs that show the miss comes from the output
common mode, which settles for microseconds after rst while the loop's rate follows it.

## vcm and the thresholds

vcgen pulls vcm a fixed share of the way towards vdd to cancel the replica's rise at slow and cold
corners. That works when a low supply comes with slow devices and adds up at the crossings,
+93 mV at A and -92 mV at B. The comparator, the loop and the token logic run at both, so vcgen
was left as it is.

The thresholds follow iref times rppd, so C and D, with the passives against the transistors, give
the widest spread of f0/VC. From the block figures C needs about 4% more VC than vctrim's top code
gives and D about 4% less than its bottom code, before the temperature and supply parts that a trim
at 27 C and 1.2 V leaves. The lead spreads the same way, from 1.07 ns at B to 1.96 ns at D, so the
residual that rztrim must take out is larger at the crossings than at the locked corners. Neither
was checked with the loop calibration.
