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

RESULTS_TABLE

## Using it

The tools come from the machine: ngspice 45, Icarus Verilog, tclsh 8.6 with tcllib, the IHP SG13G2
kit under `$PDK_ROOT`, and `signoff`, the sign-off command that the project needs. Only a run whose
last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in
signoff/pending.

| Command | What it does |
|---|---|
| `make encoder` | runs the transistor encoder at typical on the full-scale 500 kHz tone, with its in-place calibration and the model beside it, and prints the token counts, the first tokens and the SNDR |
| `make test` | builds the model, runs the tcltest suite and runs `signoff run signoff/encoder.toml` whole |
| `make plateau`, `make graze`, `make two-tone` | model sweeps whose results are kept in doc/sweeps.md |

`.ci/run` installs what it uses, calls `make test` and prints signoff/pending.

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
