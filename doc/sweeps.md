# Model sweeps

These sweeps run the real-number model alone (noise off) on the design-point parameter file
tests/cases/typical.params: f0 = 10 MHz, VC = 40 mV, overflow level 55 mV, 2 mV hysteresis, A0 = 100,
Rz C = 0.5 ns and a flat 0.6 ns loop delay. They are the plan's operating point, not the calibrated
transistor encoder, whose loop delay and overflow level have since moved (doc/failures.md). Each row
is an 8 us record after release on the full-scale 500 kHz tone. The count error is the largest gap
in running count against an ideal level-crossing quantizer run by the same model (no hysteresis,
no delay, no leak), so the 2 tokens of the baseline come from the residual delay and hysteresis.

## Plateau around typical (`make plateau`)

f0/VC was stepped by 0.05% over +-0.3%. SNDR stays between 43.5 and 44.0 dB and the token total
does not move, so typical sits on a plateau.

```
f0/VC step     SNDR dB  tokens  count error largest u mV
-0.30%           44.02     784            2        41.25
-0.25%           43.83     784            2        41.25
-0.20%           43.69     784            2        41.25
-0.15%           43.59     784            2        41.25
-0.10%           43.53     784            2        41.25
-0.05%           43.49     784            2        41.25
+0.00%           43.48     784            2        41.25
+0.05%           43.49     784            2        41.25
+0.10%           43.53     784            2        41.25
+0.15%           43.58     784            2        41.26
+0.20%           43.66     784            2        41.26
+0.25%           43.75     784            2        41.26
+0.30%           43.86     784            2        41.26
```

## Level grazes (`make graze`)

f0/VC was stepped by 0.01% from -2% to +2% (401 records). Rows where the largest u exceeds VC by more
than 5 mV had an overflow comparator act; every tenth row is printed as well. The overflow rule kept
the count within 2 tokens of the ideal quantizer at every step, and no record ran away. The worst
point by largest u is f0/VC scaled by 1.0152.

```
f0/VC step     SNDR dB  tokens  count error largest u mV
-2.00%           43.61     768            2        41.23
-1.90%           43.74     768            2        41.23
-1.80%           43.95     768            2        41.23
-1.70%           44.23     768            2        41.23
-1.60%           44.59     768            2        41.23
-1.50%           45.02     768            2        41.23
-1.40%           45.53     768            2        41.24
-1.30%           46.12     768            2        41.24
-1.20%           46.82     768            2        41.24
-1.10%           47.63     768            2        41.24
-1.00%           48.59     768            2        41.24
-0.90%           49.73     768            2        41.24
-0.80%           51.11     768            2        41.24
-0.70%           52.84     768            2        41.24
-0.64%           44.32     776            2        55.11
-0.63%           44.30     776            2        55.12
-0.62%           43.03     776            2        55.11
-0.61%           43.00     776            2        55.12
-0.60%           43.00     776            2        55.12
-0.59%           42.99     776            2        55.12
-0.50%           45.69     784            2        41.25
-0.40%           44.61     784            2        41.25
-0.30%           44.02     784            2        41.25
-0.20%           43.69     784            2        41.25
-0.10%           43.53     784            2        41.25
+0.00%           43.48     784            2        41.25
+0.10%           43.53     784            2        41.25
+0.20%           43.66     784            2        41.26
+0.30%           43.86     784            2        41.26
+0.40%           44.13     784            2        41.26
+0.50%           44.47     784            2        41.26
+0.60%           44.88     784            2        41.26
+0.70%           45.36     784            2        41.26
+0.80%           45.93     784            2        41.26
+0.90%           46.59     784            2        41.26
+1.00%           47.35     784            2        41.27
+1.10%           48.25     784            2        41.27
+1.20%           49.31     784            2        41.27
+1.30%           50.58     784            2        41.27
+1.40%           52.13     784            2        41.27
+1.46%           44.27     792            2        55.12
+1.47%           44.25     792            2        55.12
+1.48%           42.97     792            2        55.12
+1.49%           42.95     792            2        55.12
+1.50%           42.94     792            2        55.12
+1.51%           42.94     792            2        55.12
+1.52%           46.12     800            2        55.12
+1.60%           45.51     800            2        41.27
+1.70%           44.48     800            2        41.27
+1.80%           43.92     800            2        41.28
+1.90%           43.60     800            2        41.28
+2.00%           43.44     800            2        41.28
worst point: f0/VC scaled by 1.0152
worst            46.12     800            2        55.12
```

## Two tones (`make two-tone`)

100 mV at 500 kHz plus 105.5 mV at 1.5 MHz in phase, f0/VC stepped by 0.01% over +-2%. The SNDR column
counts the 1.5 MHz tone as error, so it reads near 0 dB by construction. The count stayed within
2 tokens of the ideal quantizer at every step and u stayed under 56 mV, so the lock-up of two
reversals inside the hysteresis bands did not occur at this operating point with 2 mV of
hysteresis. With 5 mV of hysteresis (`tclsh model/sweep.tcl two-tone -hyst 0.005`) every row came out the same. The level-acting guard that would cover it is not built.

```
f0/VC step     SNDR dB  tokens  count error largest u mV
-2.00%           -0.44     520            1        55.17
-1.80%           -0.44     528            1        40.98
-1.60%           -0.45     528            1        40.98
-1.40%           -0.45     528            1        40.98
-1.20%           -0.45     528            1        40.99
-1.00%           -0.45     528            1        40.99
-0.80%           -0.45     528            1        40.99
-0.60%           -0.45     528            1        40.99
-0.40%           -0.44     528            1        40.99
-0.20%           -0.44     528            1        41.00
+0.00%           -0.44     528            1        41.00
+0.20%           -0.43     528            1        41.00
+0.40%           -0.43     528            1        41.00
+0.60%           -0.43     528            1        41.00
+0.80%           -0.42     528            1        41.01
+1.00%           -0.42     528            1        41.01
+1.20%           -0.43     544            1        41.01
+1.40%           -0.44     544            1        41.01
+1.60%           -0.45     544            1        41.01
+1.80%           -0.45     544            1        41.02
+2.00%           -0.45     544            1        41.02
worst point: f0/VC scaled by 1.0105
worst            -0.42     536            2        55.17
```

## Level grazes at the encoder bench's own parameters

The same graze sweep was run on the parameters that the encoder bench fitted at typical (f0 = 9.99
MHz, VC = 39.8 mV, overflow level 99.7 mV, 2.7 mV of hysteresis, A0 = 338, lead 2.02 ns, loop delay
1.91 to 2.02 ns against slope, token delay 2.72 ns), taken from that run's model.params with the
token delay that the bench now fits:
`tclsh model/sweep.tcl graze -params FILE`. An overflow comparator acted in 44 of the 401 records,
at -1.35% to -0.95% and +0.61% to +0.86% of f0/VC. In every one the count stayed within 3 tokens
of the ideal quantizer (2 at the points without an overflow) and the SNDR within 36.7 to 38.0 dB,
and no record ran away. At the printed points without an overflow (every tenth step) the SNDR runs
from 38.0 to 41.7 dB.

```
f0/VC step     SNDR dB  tokens  count error largest u mV
-1.35%           36.71     801            3        99.68
-1.21%           38.02     807            3        99.68
-0.95%           37.76     814            3        99.68
+0.00%           40.35     816            2        39.84
+0.61%           37.85     823            3        99.68
+0.77%           36.89     824            3        99.68
+0.86%           37.60     824            3        99.68
+0.90%           40.49     832            2        39.83
```

A whole 8.5 us transistor run at typical was made by hand at the amplitude that puts the bench's
model on a graze (the full-scale tone times 1.007, 201.4 mV peak, equivalent to f0/VC times 1.007):
the model's overflow comparator acts there, giving 824 tokens and 36.9 dB, while the transistors
gave 832 tokens and 39.3 dB. The running counts stayed within one token up to the integral peak near
7.0 us and parted by 2 tokens after it, against the one token that the tracking rows allow, so the
model's handling of a graze does not yet follow the transistors.
