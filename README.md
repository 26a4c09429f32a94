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

## Operating conditions

| Condition | Value |
|---|---|
| supply | 1.08 to 1.32 V, 1.2 V nominal |
| temperature | -20 to 85 C |
| input | 400 mVpp differential at full scale, 0.80 V common mode, 50 ohm source on each side |
| iref | 10 uA into the pin |

The inputs are driven at a common mode of 0.80 V, each side through the 50 ohm source, and every
figure here was taken there. The chopper passes the common mode straight to the transconductor's
NMOS gates. iref takes a 10 uA reference current into the pin, and the thresholds and the gmos step
scale with it. After power-up the integrator's output common mode settles through the slow path of
its CMFB, which takes far longer than the bias start-up, and tokens are valid only once it has
settled. rst shorts outp to outn and does not shorten that wait.

## Results

The figures come from ngspice 45 with the kit's models, through `signoff sim signoff/encoder.toml
BENCH --corner C` (and `signoff run` for the drawn cells) on this tree. The core (chopper, router,
toggle and comparator) is simulated from its extracted layout, every other block from its schematic.
The encoder figures come from the encoder testbench at each corner: the trim search, the 8.05 us
transistor run on the full-scale 500 kHz tone, its dc calibration runs and the model beside it, all
at the 100 ps step cap. rst is released 50 ns into each run, with the tone at its positive peak there.

| Row | Limit | typical | slow_cold | fast_hot | Testbench |
|---|---|---|---|---|---|
| tracking: count error | at most 1 token | 1 token | 1 token | 1 token | encoder |
| token total error | at most 2% | 0.89% (791 and 784) | 0.83% (733 and 727) | 0% (832 and 832) | encoder |
| tracking at 1.08 V and 85 C, each corner's process and passives (own row) | at most 1 token | 4 tokens (missed) | 4 tokens (missed) | 2 tokens (missed) | encoder |
| token total at 1.08 V and 85 C (own row) | at most 2% | 0.89% | 0.63% | 0.31% | encoder |
| SNDR over 2 MHz | at least 36 dB at typical | 38.1 dB | 31.9 dB | 40.7 dB | encoder |
| power, full-scale input | at most 1000 uW at typical | 827 uW | 530 uW | 1316 uW | encoder |
| model against transistors | at most 3 dB at typical | 3.7 dB (model 41.9 dB, missed) | 0.2 dB | 1.6 dB | encoder |
| loop delay, comparator edge to chopper flip | at most 3 ns | 0.45 ns | 0.69 ns | 0.33 ns | loop |
| transconductor HD3 | at most -46 dBc | -62.2 dBc | -52.6 dBc | -61.7 dBc | gm |
| comparator offset sigma, 30 samples | at most 4 mV | 2.81 mV | 3.62 mV | 2.96 mV | comparator |
| CMFB phase margin | at least 55 deg | 78.4 deg | 81.5 deg | 76.6 deg | cmfb |
| bias start-up ratio | at least 0.95 | 1.00 | 1.00 | 1.00 | bias |
| token logic errors (own row) | 0 | 0 | 0 | 0 | logic |
| rst with a 2 mV offset: sign errors, count error (own rows) | 0, at most 1 token | 0, 1 token | | | encoder |
| two tones: count error (own row) | at most 1 token | 1 token | | | encoder |
| graze point: count error (own row) | at most 1 token | 2 tokens (missed) | | | encoder |
| gm offset after the held gmos trim, 8 samples (own row) | at most 0.5 VC | 14.8 VC (missed) | 8.50 VC (missed) | 4.75 VC (missed) | gm_offset |
| model SNDR, model DR | 38 dB, 46 dB | 41.9 dB, no DR | 32.1 dB (missed), no DR | 39.2 dB, no DR | encoder (its model), model bench not built |

The encoder figures at every corner and the worst corner of each block row are those of the CI run
below. The model SNDR is the one that the model inside the encoder testbench prints (model_sndr_db).
The locked model rows need the model bench, which is not built, so they stand in signoff/pending. At
1.08 V and 85 C most of the gap between the running counts builds within 1.5 us of the release of
rst, while the integrator's output common mode settles, and after five tries that row stands as out
of reach in this cell (Design failures, Integrator). The comparator
offset is the locked row's 30 samples with the extracted comparator (typical in the locked row,
slow_cold and fast_hot from the same testbench with `--corner`). The gm offset figures are the worst
of the row's 8 samples a corner in the CI run (6 of 24 samples miss). The model's SNDR across f0/VC
-0.4% to +0.4% is 38.6 to 41.9 dB at typical. Everything open is listed in signoff/pending.

| Trim search result | typical | slow_cold | fast_hot |
|---|---|---|---|
| vctrim, rztrim, gmos | 3, 2, 0 | 1, 1, 0 | 6, 3, 0 |
| f0/VC from the calibration at the corner | 2.52e8 /Vs | 2.53e8 /Vs | 2.43e8 /Vs |
| loop less lead at 20, 60, 100, 200, -200 mV dc | 64, 60, 6, 104, 103 ps | 438, 506, 404, 445, 433 ps | -265, -248, -296, -248, -251 ps |
| loop at full-scale slope (lead plus residual) | 1.88 ns | 2.44 ns | 1.22 ns |

| Block figure | typical | slow_cold | fast_hot | Testbench |
|---|---|---|---|---|
| Gm | 61.8 uS | 55.9 uS | 72.9 uS | gm |
| integrator A0 | 372 | 155 | 135 | gm |
| integrator supply, with its ib | 109.7 uA | 72.4 uA | 167.3 uA | gm |
| vcm, output common mode | 0.801, 0.801 V | 0.797, 0.797 V | 0.801, 0.801 V | gm |
| Ctot and lead of the loaded output, at the chosen rztrim | 0.977 pF, 1.78 ns | 1.015 pF, 1.99 ns | 0.984 pF, 1.47 ns | lead, in the encoder testbench |
| comparator delay at full-scale slope, at a tenth | 1.54, 1.58 ns | 1.95, 2.78 ns | 1.33, 1.13 ns | comparator |
| comparator hysteresis, full width | 1.63 mV | 2.58 mV | 1.65 mV | comparator |
| th_p - th_n at the chosen vctrim | 79.6 mV | 66.6 mV | 96.6 mV | encoder |

| Drawn cell | Area | Wiring | Own row | typical | slow_cold | fast_hot |
|---|---|---|---|---|---|---|
| chopper | 224 um2 | 70 fF | on-resistance, at most 1000 Ohm | 306 Ohm | 393 Ohm | 222 Ohm |
| router | 402 um2 | 79 fF | steering errors, 0 | 0 | 0 | 0 |
| toggle | 2,394 um2 | 231 fF | comparator edge to s flip, at most 0.6 ns | 0.37 ns | 0.58 ns | 0.27 ns |
| comparator | 1,614 um2 | 133 fF | delay at 25 mV/ns into the toggle, at most 2.0 ns | 1.57 ns | 1.94 ns | 1.37 ns |

The drawn cells are DRC clean in the kit's KLayout deck and LVS matched, by `signoff run` on their
own configurations; their pictures are doc/layout_chopper.png, doc/layout_router.png,
doc/layout_toggle.png and doc/layout_comparator.png. The toggle's testbench loads it with the drawn chopper and router, as
the encoder does, so its configuration extracts all three (signoff run, same figures).

The comparator's own testbench drives it from an ideal bias current equal to the bias cell's at the
corner (6.7, 10 and 15.6 uA) and loads it with the drawn toggle. In the comparator testbench
(bias cell, vcgen, toggle, no mismatch) the extracted comparator keeps the schematic's offset and
hysteresis, and is 0.25 to 0.6 ns slower:

| Comparator testbench | typical | slow_cold | fast_hot |
|---|---|---|---|
| delay_ns, schematic / extracted | 1.22 / 1.54 | 1.54 / 1.96 | 1.05 / 1.30 |
| delay_slow_ns, schematic / extracted | 1.17 / 1.58 | 2.21 / 2.81 | 0.69 / 0.99 |
| offset_mv, schematic / extracted | -1.88 / -1.89 | -1.31 / -1.32 | -2.63 / -2.64 |
| hysteresis_mv, schematic / extracted | 1.60 / 1.63 | 2.34 / 2.59 | 1.64 / 1.60 |
| glitches, schematic / extracted | 0 / 0 | 0 / 0 | 0 / 0 |

The offset sigma of the extracted comparator is 2.81 mV over the row's 30 samples at typical,
against 3.27 mV on the schematic. The extracted strip has sixteen finger instances, each with its
own mismatch draw, so its samples are not those of the schematic's four devices.

## Trims and calibration

The encoder has three static trims, and the encoder testbench searches them at each corner's
process with 27 C and 1.2 V, then holds them at the corner's own supply and temperature, as a
part would be trimmed once at test.

| Trim | Pins | Nominal | What it sets | How the search picks it |
|---|---|---|---|---|
| vctrim | vctrim2 to vctrim0 | 3 | 2VC from 0.75 to 1.33 times 80 mV | dc calibration runs of the encoder at 20, 100 and 200 mV give f0/VC at code 3, vcgen gives VC at every code, and the code nearest 2.5e8 /Vs wins |
| rztrim | rztrim1, rztrim0 | 1 | the lead Rz C^2/Ctot, 0.17 to 0.3 ns a step over the processes | the calibration's residual (loop delay less lead) at full-scale slope and the lead testbench at every code give each code's residual, and the one nearest zero wins |
| gmos | gmos5 (sign), gmos4 to gmos0 | 0 | a current into one output against the Gm offset | the offset current and each bit's current with the outputs held, and the code with the smallest residual current wins |

After the search the testbench calibrates again in place at the corner, at 20, 60, 100, 200 and
-200 mV (at the search conditions with the codes nominal, the search's three runs are reused). The
model takes from it f0/VC, the loop delay against slope with the Gm's cubic term divided out, and
the difference between the two chopper states and the two directions of the input. The fit's old
input offset turned out to be that timing skew, so the model carries no Gm offset. The gm_offset testbench runs
the same gmos search on eight mismatch samples per corner, because a nominal circuit has no offset
to trim.

## Using it

The tools come from the machine: ngspice 45, Icarus Verilog, tclsh 8.6 with tcllib, the IHP SG13G2
kit under `$PDK_ROOT`, and `signoff`, the sign-off command that the project needs. Only a run whose
last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in
signoff/pending.

| Command | What it does |
|---|---|
| `make encoder` | runs the transistor encoder at typical on the full-scale 500 kHz tone, with its trim search, in-place calibration, review cases and the model beside it, and prints the token counts, the first tokens and the SNDR (about 30 minutes) |
| `make test` | builds the model and the drawn cells, runs the tcltest suite, and runs `signoff run` on signoff/encoder.toml and on each drawn cell's configuration |
| `make plateau`, `make graze`, `make two-tone` | model sweeps whose results are kept in doc/sweeps.md |
| `make layout` | draws the chopper, router, toggle and comparator into build/layout/ (a few seconds) |
| `make layout-png` | writes the pictures of the drawn cells in doc/ |
| `make stop-cut` | the short deck behind the notes on the timestep failures (doc/failures.md) |

`.ci/run` installs what it uses, calls `make test` and prints signoff/pending. A CI run of this tree
in a fresh clone with an empty HOME, held to 2 of the machine's 8 CPUs by taskset, took 7,378 s and
ended SIGNOFF OPEN for the encoder (only pending items failing) and SIGNOFF PASS for the chopper,
router, toggle and comparator, with the 110 tcltest cases passed and both planted faults caught. It
used 236 CPU minutes (the times of its children, which .ci/run prints), over the 150-minute budget,
and its 123 minutes are 3 minutes over CI's 120-minute limit on a 2-core machine (pending as
ci_time). The encoder testbench takes 7,257 s of it, two conditions at a time: the main runs took
1,710, 2,612 and 1,300 s of analysis at the locked corners and 1,600, 1,234 and 990 s at 1.08 V and
85 C.

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and encoder.spice, which connects them |
| benches/ | ngspice testbenches, the encoder bench (Tcl), the delay-line input load, and in diagnosis/ the short deck behind the timestep notes |
| model/ | the real-number SystemVerilog model and its sweeps |
| measure/ | Tcl token reading, running-count comparison, SNDR, DR read-out and calibration fit |
| tests/ | tcltest suites, test inputs in tests/cases/, planted faults in tests/faults/ |
| layout/ | one Magic script a drawn cell |
| signoff/ | the sign-off configurations (the encoder's and one a drawn cell), the locked limits and the pending list |
| doc/ | design review table, failure notes and sweep results |
