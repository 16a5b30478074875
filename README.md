# rodscope

rodscope is an on-die equivalent-time waveform sampler in SKY130 (sky130A). It samples a 99 MHz
periodic input at 100 MHz with a bottom-plate track-and-hold, buffers the held plate, holds it
again and drives the result into 2 pF as a 1 MHz beat for a slow on-die ADC. A start-up trim
(a successive-approximation search in SystemVerilog, a comparator and a current DAC into the
output amplifier's feedback resistor) removes the constant pedestal and level shift, so the beat
is centred on the 0.9 V trim target.

Each sample lands 1/100 of an input period earlier on the waveform than the one before, and the
signal path inverts. The output is therefore the input inverted and reversed in time: in
equivalent time it is -vin(-t) about 0.9 V, and your ADC must read the record in reverse order
to see the input's shape.

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the block diagram, ports, operating
conditions, clock phases, trim sequence and every row of the specification with its typical and
worst figure and the run that made it. The design's history is in doc/design_failures.md, and the
review findings with the runs that cover them are in doc/design_review.rst.

![drawn core](doc/core_layout.png)

## Running

You need ngspice 45 with its Icarus shim (`ivlng`), Icarus Verilog, GNU make, Python 3.11,
Magic, Netgen and KLayout (for the drawn core), OpenROAD with its flow scripts at `$FLOW_HOME`
(for the trim logic), and the SKY130 kit under `$PDK_ROOT` (sky130A). The project also needs
`signoff`, the sign-off command installed on this machine: only its last line `SIGNOFF PASS`
means signed off, and `SIGNOFF OPEN` means that what failed is all on the list in
`signoff/pending`.

```
make          # the typical beat run: reset, trim and one beat period at tt
make test     # pytest, then the whole sign-off
```

Both install the Python packages of `requirements.txt` first and draw the core with `make layout`
under build/. `make` prints the beat figures and the rows they meet. `make test` runs pytest on
the measurements, the model and the trim model, then `signoff run` on the drawn core's
configuration (`signoff/rodscope_core.toml`) and on the whole chain (`signoff/rodscope.toml`).
`.ci/run` runs it after installing what it needs; on a fresh clone with an empty HOME it took
1496 s (24.9 minutes) on 8 cores in the last run, and 2205 s in the run before it with the same
decks, when the beats took 11.1 to 11.8 minutes against 7.8 and the trim samples up to 9.2 against 5.0
(Design failures, "CI of 36.8 minutes"). Raw files are read with spicelib's
reader (`rodscope/measure.py`).

Work on one bench at one corner with `signoff sim signoff/rodscope.toml BENCH --corner tt`.

| bench | what it runs |
|---|---|
| beat | the whole chain: reset, trim, one beat period of the 99 MHz tone |
| trim | the trim with the input held at vcal |
| track, pedestal, noise, clocks | the first track-and-hold, its follower and C2 with their neighbours |
| loop, vhold, startup, comparator, dac, trim_logic | the other blocks |
| model | the error-and-noise model from block benches at the corner, and at tt a transistor beat to compare |
| logic | the trim logic's testbench and reset test in Icarus (no corners) |
| flow | the trim logic through the stock OpenROAD flow, timed at slow and fast (no corners) |
| hold_chain, vhold_ripple | the sampler chain alone, and vhold's ripple; they hold no row |

The records too long for CI are make targets, each writing its table under build/records and
copying it to doc/records: `make node-table`, `make mismatch`, `make crossings`,
`make step-check`, `make model-table` (the model's terms at every corner),
`make model-records` (16 beat periods with noise and jitter, and 1000 trim samples, from the
model) and `make resistance-records` (track and the beat with the core's wire resistance).
`make flow` runs the flow script into build/flow. `make plots` draws the datasheet's
plots under doc/plots from a sign-off run's folders and the model records.

## Open items

`signoff/pending` holds every figure not met and every part of the specification not built yet,
and CI prints it. Not met: the slow-corner switch resistance row (19.5 ohm at ss_hot against
15 ohm, `track_bandwidth.sp`, core extracted, with its three attempts), the plan's noise budget
(394 uV at ff_hot against 360 uV, `noise.sp`, core extracted, with four attempts) and the switch
resistance at the crossing of slow devices with low passives (16.2 ohm, `make crossings`).
