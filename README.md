# Chopped Gm-C level-crossing encoder, IHP SG13G2

This is a clockless level-crossing ADC for the IF chain of a low-power receiver, built as hard IP at
transistor level on IHP SG13G2 at 1.2 V. A transmission-gate chopper feeds the differential input
into a Gm-C integrator, two continuous-time comparators watch the integrator outputs against the
threshold VC, and every crossing reverses the chopper and emits one token on inc or dec. Seen from
outside, the loop is an integrator, a level-crossing quantizer with VLSB = 2VC and a differentiator,
so the token density follows the input with first-order shaped error and no sampling clock. The
technique follows S. Patil, "Energy-Efficient Time-Based Encoders and Digital Signal Processors in
Continuous Time", PhD thesis, Columbia University, 2017, section 3.3.

```
 inp,inn        +---------+   +------------------+ outp,outn +-------------+ c1,c2 +--------+ inc_raw +--------+ inc
 --50 ohm-----> | chopper |-->| integrator       |---+------>| comparators |------>| toggle |-------->| shaper |----> delay-line
                | (TG)    |   | Gm, CMFB, Rz + C |   |       | main x2     | o1,o2 | router |-------->| (x2)   |----> input
                +---------+   +------------------+   +------>| overflow x2 |------>|        | dec_raw +--------+ dec
                     ^ s, sb     ^ rst, rztrim, gmos         +-------------+       +--------+
                     |                                          ^ th, tho             | s, sb
                     +----------------------------------------------------------------+
 iref --> vcgen (vctrim) --> th, tho, vcm        bias (constant-gm, start-up) --> integrator, comparators
```

## Results

All figures come from the schematic (no layout is drawn yet) in ngspice 45 with the kit's models,
through `signoff sim signoff/encoder.toml BENCH --corner C` on this tree. The encoder figures come
from one whole encoder bench at typical: the 8.5 us transistor run on the full-scale 500 kHz tone,
its three dc calibration runs and the model beside it.

| Row | Limit | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| tracking: count error | at most 1 token | 1 token | not run | not run | encoder |
| token total error | at most 2% | 0.0% (816 and 816 tokens) | not run | not run | encoder |
| SNDR over 2 MHz | at least 36 dB | 38.4 dB | | | encoder |
| power, full-scale input | at most 1000 uW | 750 uW | | | encoder |
| model against transistors | at most 3 dB | 1.9 dB (model 40.4 dB) | | | encoder |
| loop delay, comparator edge to chopper flip | at most 3 ns | 0.41 ns | 0.63 ns | 0.30 ns | loop |
| transconductor HD3 | at most -46 dBc | -61.6 dBc | -52.2 dBc | -67.6 dBc | gm |
| comparator offset sigma, 30 samples | at most 4 mV | 3.94 mV | 5.65 mV | 3.78 mV | comparator |
| CMFB phase margin | at least 55 deg | 79.9 deg | 83.0 deg | 77.6 deg | cmfb |
| bias start-up ratio | at least 0.95 | 1.00 | 1.00 | 1.00 | bias |
| token logic errors (own row) | 0 | 0 | 0 | 0 | logic |
| model SNDR, model DR | 38 dB, 46 dB | not built | not built | not built | model |

The comparator offset at slow_cold and fast_hot comes from 30-sample runs of the same bench at those
corners; the locked row draws its samples at typical, and slow_cold misses 4 mV. The bias start-up
ratios are from the CI run of this tree. The
encoder bench stops at slow_cold and fast_hot because the trim search away from typical is not
built. Everything open is listed in signoff/pending.

| Block figure | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|
| Gm | 62.0 uS | 56.0 uS | 72.9 uS | gm |
| integrator A0 | 338 | 142 | 133 | gm |
| integrator supply, with its ib | 108.9 uA | 71.6 uA | 166.4 uA | gm |
| vcm, output common mode | 0.805, 0.805 V | 0.800, 0.800 V | 0.805, 0.805 V | gm |
| Ctot and lead of the loaded output, rztrim 1 | 0.936 pF, 2.02 ns | | | lead, by hand |
| comparator delay at full-scale slope, at a tenth | 1.85, 3.44 ns | 2.43, 4.55 ns | 1.60, 3.18 ns | comparator |
| comparator hysteresis, full width | 5.6 mV | 6.0 mV | 6.6 mV | comparator |
| th_p - th_n at vctrim 3 | 79.6 mV | 79.4 mV | 77.1 mV | comparator |

The encoder bench's calibration at typical gives f0/VC = 2.51e8 /Vs and a loop residual (loop delay
less the lead) of -64, -2 and -108 ps at 20, 100 and 200 mV dc. The model at those parameters gives
38.8 to 41.5 dB across f0/VC -0.4% to +0.4%, and u peaks at 39.8 mV, below the 99.7 mV overflow
level. In the CI runs of this tree the main run took 1,536 and 1,605 s of analysis and 182,606 time
points.

## Using it

The tools come from the machine: ngspice 45, Icarus Verilog, tclsh 8.6 with tcllib, the IHP SG13G2
kit under `$PDK_ROOT`, and `signoff`, the sign-off command that the project needs. Only a run whose
last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in
signoff/pending.

| Command | What it does |
|---|---|
| `make encoder` | runs the transistor encoder at typical on the full-scale 500 kHz tone, with its in-place calibration and the model beside it, and prints the token counts, the first tokens and the SNDR (about 25 minutes) |
| `make test` | builds the model, runs the tcltest suite and runs `signoff run signoff/encoder.toml` whole |
| `make plateau`, `make graze`, `make two-tone` | model sweeps whose results are kept in doc/sweeps.md |
| `make stop-cut` | the short deck behind the notes on the timestep failures (doc/failures.md) |

`.ci/run` installs what it uses, calls `make test` and prints signoff/pending. A CI run of this tree
in a fresh clone with an empty HOME took 1,628 s on 8 cores (60 minutes of CPU) and ended SIGNOFF
OPEN, with the 79 tcltest cases passed. The typical encoder bench is its longest part: its main run
alone took 1,605 s of analysis there, and by the total CPU time a 2-core machine needs at least
30 minutes.

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and encoder.spice, which connects them |
| benches/ | ngspice testbenches, the encoder bench (Tcl), the delay-line input load, and in diagnosis/ the short deck behind the timestep notes |
| model/ | the real-number SystemVerilog model and its sweeps |
| measure/ | Tcl token reading, running-count comparison, SNDR, DR read-out and calibration fit |
| tests/ | tcltest suites, test inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review table, failure notes and sweep results |
