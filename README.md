# rodscope

rodscope is an on-die equivalent-time waveform sampler in SKY130 (sky130A). It samples a 99 MHz
periodic input at 100 MHz with a bottom-plate track-and-hold, buffers the held plate, holds it
again and drives the result into 2 pF as a 1 MHz beat for a slow on-die ADC. A start-up trim
(a successive-approximation search in SystemVerilog, a comparator and a current DAC into the
output amplifier's feedback resistor) removes the constant pedestal and level shift, so the beat
is centred on the 0.9 V trim target at the temperature and supply where the trim ran.

Each sample lands 1/100 of an input period earlier on the waveform than the one before, and the
signal path inverts. The output is therefore the input inverted and reversed in time: in
equivalent time it is -vin(-t) about 0.9 V, and your ADC must read the record in reverse order
to see the input's shape.

```
 vin --200R--[mux]--a--[M1]--x--||C1--y--[follower]--ybuf--[TG]--hold--[amp + Rf]--out (2 pF)
 vcal ---------^           vhold-/ |                          |                ^  |
                                  M2                          C2        trim DAC  [comparator]
 clk --> clock generator (phi1, phi1e, phi2, phi2e)              code[7:0] <-- trim logic <-- trim_clk, rst_n
```

## Results

Every row below is judged by `signoff run` on every landing. Typical is the tt figure (1.8 V,
27 C); worst is the figure nearest the limit over tt, ss_cold (1.62 V, -40 C), ss_hot (1.62 V,
105 C) and ff_hot (1.98 V, 105 C). Extracted means the drawn core (the first track-and-hold with
its follower) from its layout, capacitance only, and every other block as its schematic. The
beat figures come from `make node-table` and the others from `signoff sim` of the bench named,
run on 2026-12-26; the whole sign-off that `.ci/run` runs judges the same rows again.

| row | limit | typical | worst | source | bench |
|---|---|---|---|---|---|
| beat SFDR, 0.4 Vpp at 99 MHz | at least 42 dB (45 dB project margin) | 56.7 dB | 47.1 dB (ss_cold) | extracted | beat |
| beat gain | 0.8 to 1.05 | 0.819 | 0.808 (ff_hot) | extracted | beat |
| tracking bandwidth | at least 300 MHz | 596 MHz | 506 MHz (ss_hot) | extracted | track |
| trim error, 20 mismatch samples at tt | at most 10 mV | 4.89 mV worst of 20 | | extracted | trim |
| output noise estimate | at most 400 uV rms | 300.7 uV | 371.2 uV (ff_hot) | extracted | noise |
| output noise, the plan's budget | at most 360 uV rms | 300.7 uV | 371.2 uV (ff_hot), not met | extracted | noise |
| phase margin, codes 0, 128 and 255 | at least 55 degrees | 79.5 degrees | 68.2 degrees (ff_hot, code 255) | schematic | loop |
| supply power while sampling | at most 2.2 mW at tt | 2.02 mW | 3.32 mW at ff_hot, where no row applies | extracted | beat |
| output path HD2, 1 MHz sine on hold, codes 96, 128, 160 | at most -66 dB (project) | -59.5 dB | -57.7 dB (ss_hot, code 160), not met | schematic | distortion |
| model SFDR against the transistors | at most 3 dB at tt | 2.03 dB (model 56.91 dB, chain 54.89 dB at code 126) | | model and extracted | model |
| switch resistance change, slow corners | at most 15 ohm | | 19.5 ohm (ss_hot), not met | extracted | track |

The trim now starts near its centre: before the search the output sits -30.5 to +21.5 mV from the
target over the corners, and the search ends at codes 116 to 136 (rows `trim_offset` and
`trim_code`, beat). The output path's HD2 at code 128, where the trim ends, is -73.2, -65.9,
-78.7 and -77.9 dB at tt, ss_cold, ss_hot and ff_hot. C2's held value reads within 3 dB of ybuf
at every corner but tt (3.24 dB, listed). The stretch rows, 50 dB of SFDR at tt and a pedestal
spread within 1 mV, give 56.7 dB and 0.19 mV, both met. The datasheet,
[doc/datasheet.md](doc/datasheet.md), gives the ports, operating conditions, clock phases, trim
sequence and every row of the specification and of the project with its figure at each corner and
the run that made it. The design's history is in doc/design_failures.md, and the review findings
with the runs that cover them are in doc/design_review.rst.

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
`.ci/run` runs it after installing what it needs and prints the wall time and the CPU time
(user plus system) of the whole run at its end. CI is budgeted in wall time on 8 cores: it aims
at 30 minutes and must stay under 60 on a machine about twice as slow. The runs of 2026-12-26 on a
fresh clone with an empty HOME took 28.0 minutes on 8 cores and 151.3 CPU-minutes (the chain's
rows 22.3 minutes, its three planted faults 5.5 minutes, the drawn core's configuration under a
minute), and 35.5 minutes and 176.9 CPU-minutes for the last one, which shared the machine with
another sign-off run for its first 19 minutes. The trim's 20 mismatch samples, the model at tt with its three held-code beats and the
model alone at every corner and under its fault take most of it. Raw files are read with spicelib's
reader (`rodscope/measure.py`).

Work on one bench at one corner with `signoff sim signoff/rodscope.toml BENCH --corner tt`.

| bench | what it runs |
|---|---|
| beat | the whole chain: reset, trim, one beat period of the 99 MHz tone |
| trim | the trim with the input held at vcal |
| track, pedestal, noise, clocks | the first track-and-hold, its follower and C2 with their neighbours |
| loop | the output amplifier's loop at trim codes 0, 128 and 255, and the DAC reference loop |
| distortion | the output amplifier with its DAC fed a 1 MHz sine on hold at codes 96, 128 and 160: second harmonic, closed loop at the ends of the hold range, each device's triode margin |
| jitter | the sampling edge's jitter from .noise of the phi1e chain, and its noise at out |
| startup | the bias reference from a slow ramp, and vhold and the DAC at codes 0 and 255 after a 100 ns supply step |
| vhold, comparator, dac, trim_logic | the other blocks |
| model | the error-and-noise model from block benches at the corner, and at tt the transistor chain held at one code and one code either side |
| model_alone | the model without the transistor beats, for its row at every corner |
| logic | the trim logic's testbench and reset test in Icarus (no corners) |
| flow | the trim logic through the stock OpenROAD flow, timed at slow and fast (no corners) |
| hold_chain, vhold_ripple | the sampler chain alone, and vhold's ripple; they hold no row, so the sign-off does not run them |

The records too long for CI are make targets, each writing its table under build/records and
copying it to doc/records: `make node-table`, `make mismatch`, `make crossings`,
`make step-check`, `make model-table` (the model's terms at every corner),
`make model-records` (16 beat periods with noise and jitter, and 1000 trim samples, from the
model) and `make resistance-records` (track and the beat with the core's wire resistance).
`make flow` runs the flow script into build/flow. `make plots` draws the datasheet's
plots under doc/plots from a sign-off run's folders and the model records.

## Open items

`signoff/pending` holds every figure not met and every part of the specification not built yet,
and CI prints it. Not met, each with its recorded attempts: the slow-corner switch resistance
row (19.5 ohm at ss_hot, `track_bandwidth.sp`), the plan's noise budget (371.2 uV at ff_hot
against 360 uV, `noise.sp`), the output path's HD2 at codes 96 and 160 (-57.7 dB at ss_hot
against -66 dB, `amplifier_distortion.sp`), C2's held value against ybuf at tt (3.24 dB against
3 dB, `beat.sp`), the switch resistance at the crossing of slow devices with low passives
(16.2 ohm, `make crossings`) and the model's goal of 2 dB against the beat at every corner
(`make model-table`). Two goals of the last review are not reached and are listed too: the beat
at its worst corner (47.1 dB at ss_cold against 50 dB), where out sits 7 dB below C2's held value
because the amplifier also reads the phi2e window, and so the sfdr_margin row stays at 45 dB.
Not built yet: the drawn output path (output_core and its configuration) and the fully
differential mode.
