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
through `signoff sim BENCH --corner C` and `signoff run` on this tree. The whole 8.5 us transistor
encoder run does not finish yet: ngspice stops on "timestep too small" near 1.5 us, so the encoder
rows have no figure (doc/failures.md). A shorter run of an earlier version of these cells (overflow
step 45 mV) did finish: its 1 us record at typical held 96 tokens, where the full-scale tone should
give about 100, all INC while the input was positive.

| Row | Limit | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| tracking: count error | at most 1 token | no figure | not run | not run | encoder |
| token total error | at most 2% | no figure | not run | not run | encoder |
| SNDR over 2 MHz | at least 36 dB | no figure | | | encoder |
| power, full-scale input | at most 1000 uW | no figure | | | encoder |
| model against transistors | at most 3 dB | no figure | | | encoder |
| loop delay, comparator edge to chopper flip | at most 3 ns | 0.60 ns | 0.92 ns | 0.44 ns | loop |
| transconductor HD3 | at most -46 dBc | -54.5 dBc | -55.7 dBc | -53.3 dBc | gm |
| comparator offset sigma, 30 samples | at most 4 mV | 2.78 mV | 4.73 mV | 3.36 mV | comparator |
| CMFB phase margin | at least 55 deg | 80.8 deg | 87.6 deg | 77.8 deg | cmfb |
| bias start-up ratio | at least 0.95 | 1.00 | 1.00 | 1.00 | bias |
| token logic errors (own row) | 0 | 0 | 0 | 0 | logic |
| model SNDR, model DR | 38 dB, 46 dB | not built | not built | not built | model |

The comparator offset at slow_cold and fast_hot comes from 30-sample runs of the same cell at those
corners; the locked row draws its samples at typical. The encoder bench stops at slow_cold and
fast_hot because the trim search away from typical is not built. Everything open is listed in
signoff/pending.

| Block figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| Gm | 61.7 uS | 60.7 uS | 61.8 uS |
| integrator A0 | 69 | 22 | 67 |
| integrator supply | 91.6 uA | 89.8 uA | 93.1 uA |
| comparator delay at full-scale slope | 1.85 ns | 2.07 ns | 1.85 ns |
| comparator hysteresis | 5.5 mV | 6.1 to 7.9 mV | 6.1 to 7.0 mV |
| th_p - th_n at vctrim 3, vcm | 79.5 mV, 0.806 V | 79.2 mV, 0.862 V | 77.4 mV, 0.732 V |

The comparator delay at slow_cold and fast_hot and the threshold figures come from hand ngspice runs
of the cells, not from signoff.

## Using it

The tools come from the machine: ngspice 45, Icarus Verilog, tclsh 8.6 with tcllib, the IHP SG13G2
kit under `$PDK_ROOT`, and `signoff`, the sign-off command that the project needs. Only a run whose
last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in
signoff/pending.

| Command | What it does |
|---|---|
| `make encoder` | runs the transistor encoder at typical on the full-scale 500 kHz tone, with its in-place calibration and the model beside it, and prints the token counts, the first tokens and the SNDR (for now it stops near 1.5 us, see Results) |
| `make test` | builds the model, runs the tcltest suite and runs `signoff run signoff/encoder.toml` whole |
| `make plateau`, `make graze`, `make two-tone` | model sweeps whose results are kept in doc/sweeps.md |

`.ci/run` installs what it uses, calls `make test` and prints signoff/pending. A CI run of this tree
in a fresh clone took 1075 s on 8 cores and ended SIGNOFF OPEN. It is that short only because the
transistor encoder run stops early; a finished run at typical would add about 50 minutes.

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and encoder.spice, which connects them |
| benches/ | ngspice testbenches, the encoder bench (Tcl) and the delay-line input load |
| model/ | the real-number SystemVerilog model and its sweeps |
| measure/ | Tcl token reading, running-count comparison, SNDR, DR read-out and calibration fit |
| tests/ | tcltest suites, test inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review table, failure notes and sweep results |
