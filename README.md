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

## Block diagram

```
 vin --200R--+                                                        +-- trim_dac <-- code[7:0]
             | mux   M1          C1                      TG            |                    ^
 vcal -------+--o---/ --- x ---||--- y --[follower]-- ybuf --/-- hold --[amp + Rf]-- out --+ |
                   vhold --/ (M3)    |                      |                           |   |
                                    M2 to vss              C2                    [comparator]--> trim logic
                                                                                     vtarget
 clk ----> clock generator: phi1, phi1e, phi2, phi2e and complements         trim_clk, rst_n --> trim logic
 vtarget --> bias reference: bias currents, vhold amplifier with its follower replica
```

The clock splits each 10 ns period unevenly. The falling edge of `clk` opens M2 (phi1e) two
gates after the pin, which fixes the sampling instant, and M1 (phi1) opens three gates later.
phi2 then joins x to vhold and C1's plate y, buffered, drives C2 through the transmission gate
on phi2e, which rises an RC delay after phi1 falls, once ybuf has settled. Phase 2 ends an RC
delay after the rising clock edge: phi2e falls first, then phi2, and phi1 tracks until the next
falling edge. `clocks.sp` (schematic clock generator with the extracted core as its load) gives:

| corner | phi1 | phi2 | phi2 to phi2e | phi2e high | phi2e ahead of phi2 | phi1e ahead of phi1 | C2 time constant | window over it |
|---|---|---|---|---|---|---|---|---|
| tt | 3.24 ns | 5.99 ns | 1.18 ns | 4.64 ns | 154 ps | 350 ps | 0.64 ns | 7.3 |
| ss_cold | 3.00 ns | 5.77 ns | 1.14 ns | 4.36 ns | 263 ps | 592 ps | 0.86 ns | 5.1 |
| ss_hot | 2.72 ns | 6.11 ns | 1.43 ns | 4.45 ns | 207 ps | 498 ps | 0.83 ns | 5.4 |
| ff_hot | 3.41 ns | 5.98 ns | 1.12 ns | 4.71 ns | 117 ps | 292 ps | 0.52 ns | 9.0 |

The gaps between phi1 and phi2 are 0.20 ns at ff_hot and 0.43 ns at ss_cold at half the supply,
and phi2e and its complement close within 37 ps of each other at every corner.

## Ports

| port | direction | description |
|---|---|---|
| vin | input | signal, 0.15 to 0.55 V, from a 200 ohm source |
| vcal | input | calibration level, 0.35 V, from 50 ohm or less: C1 draws about 15 uA from it while the calibration leg is selected |
| vtarget | input | trim target, 0.9 V, high impedance |
| clk | input | 100 MHz sample clock |
| trim_clk | input | 10 MHz trim clock |
| rst_n | input | low holds the trim logic in reset, the rising edge starts a trim |
| out | output | beat, -vin(-t) about 0.9 V, into 2 pF |
| done | output | trim finished and the signal selected |
| vdd, vss | supply | 1.62 to 1.98 V |

## Results

Every figure below comes from `signoff sim signoff/rodscope.toml BENCH --corner CORNER`, run on
2026-12-25, or from the make target named. "Extracted" means the first track-and-hold and its
follower simulated from the layout that `make layout` draws, with the other blocks as
schematics; "schematic" means the same command with `--schematic`. Where a bench holds no drawn
block, the two are the same run. Each cell gives the typical figure and then the worst with its
corner; the corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 105 C) and
ff_hot (1.98 V, 105 C). The whole sign-off holds the mismatch rows (trim and the comparator) at
typical; their other corners come from `make mismatch` and the same command with `--corner`.

| row | limit | schematic | extracted | bench | status |
|---|---|---|---|---|---|
| sfdr | at least 42 dB | 51.5; 44.5 dB (ss_hot) | 51.3; 45.8 dB (ss_cold) | beat | met |
| sfdr_margin | at least 45 dB | 51.5; 44.5 dB (ss_hot) | 51.3; 45.8 dB (ss_cold) | beat | met extracted |
| function_tt, function | gain 0.8 to 1.05 | 0.860; 0.860 (ff_hot) | 0.817; 0.813 (ff_hot) | beat | met |
| power | at most 2.2 mW at tt | 1.68 mW | 1.70 mW | beat | met |
| sfdr_stretch | at least 50 dB at tt (stretch) | 51.5 dB | 51.3 dB | beat | met |
| trim_target | at most 10 mV | 2.8; 2.8 mV (tt) | 0.90; 1.38 mV (ss_hot) | beat | met |
| trim | at most 10 mV, 20 mismatch samples at tt | | 4.56 mV worst (offset before trim 83.9 to 108.2 mV); 4.86 mV at ss_cold, 3.40 mV at ff_hot (`make mismatch`) | trim | met |
| bandwidth | at least 300 MHz, extracted | 685; 577 MHz (ss_hot) | 603; 511 MHz (ss_hot) | track | met |
| switch_resistance_change | at most 12 ohm at tt | 6.8 ohm | 6.8 ohm | track | met |
| switch_resistance_change_ss | at most 15 ohm at ss_cold and ss_hot | 13.0; 19.2 ohm (ss_hot) | 13.3; 19.5 ohm (ss_hot) | track | not met, pending |
| noise (estimate) | at most 400 uV rms | 337.8 uV (tt only) | 331.8; 394.0 uV (ff_hot) | noise | met |
| noise_budget | at most 360 uV rms | | 331.8; 394.0 uV (ff_hot) | noise | not met at ff_hot, pending |
| phase_margin | at least 55 degrees | 74.5; 69.1 (ff_hot) | same | loop | met |
| dac_phase_margin | at least 55 degrees | 81.6; 78.4 (ss_cold) | same | loop | met |
| amplifier_window_low | at most 0.85 V | 0.592; 0.647 V (ff_hot) | same | loop | met |
| amplifier_window_high | at least 1.25 V | 1.380; 1.380 V (tt) | same | loop | met |
| vhold_impedance | at most 500 ohm at 100 MHz | 130.2; 150.1 ohm (ff_hot) | same | vhold | met |
| vhold_phase_margin | at least 55 degrees | 84.9; 83.1 (ff_hot) | same | vhold | met |
| startup | at least 1 uA | 9.91; 6.44 uA (ss_cold) | same | startup | met |
| vhold_settling | at most 500 ns | 256; 297 ns (ss_cold) | same | startup | met |
| pedestal_spread | at most 1 mV (stretch) | | 0.19; 0.19 mV (tt) | pedestal | met |
| plate_lowest | at least -0.3 V | | -0.194; -0.216 V (ff_hot) | pedestal | met |
| clock_phi1e_early | at least 100 ps | | 350; 292 ps (ff_hot) | clocks | met |
| clock_phi2e_delay | at least 1 ns | | 1.18; 1.12 ns (ff_hot) | clocks | met |
| clock_phi2e_early | at least 100 ps | | 154; 117 ps (ff_hot) | clocks | met |
| clock_phi2e_high | at least 4 ns | | 4.64; 4.36 ns (ss_cold) | clocks | met |
| clock_settling_ratio | at least 5 time constants | | 7.3; 5.1 (ss_cold) | clocks | met |
| clock_cal_settle | at most 0.5 mV | | 0.003; 0.048 mV (ss_hot) | clocks | met |
| comparator_offset | sigma at most 1.5 mV, 20 samples | 1.11 to 1.20 mV (worst ff_hot) | same | comparator | met |
| comparator_headroom | at least 0 mV | 72.8 mV worst (ss_cold) | same | comparator | met |
| dac_range_up, dac_range_down | at least 300 mV | 316.9, 314.0; 315.8 (ss_hot), 312.1 mV (ff_hot) | same | dac | met |
| trim_strobe_delay | at least 2 ns | 6.1; 5.5 ns (ff_hot) | same | trim_logic | met |
| model_agreement | at most 3 dB at tt | | | | not built |
| logic rows | | | | | not built |

The ss_cold corners of the loop, comparator, dac and trim_logic rows come from `make crossings`,
which also runs each block bench at the range crossings: fast and
hot at 1.62 V, and slow devices with low resistors and capacitors or fast devices with high
ones. The extracted beat ends the search at codes 153 to 173 with `done` high, and vhold ripples
by 30 to 37 mV peak to peak each period. The node table of the beat at every corner
(`make node-table`), the time step check (`make step-check`) and the trim over mismatch at
ss_cold and ff_hot (`make mismatch`) are recorded with the crossings under doc/records, and the
Design review, in its sections on the first circuit, reads them against the plan. The drawn core alone passes its own
configuration, `signoff run signoff/rodscope_core.toml`: no DRC errors, an LVS match for both
cells, the tracking bandwidth row at 511.3 MHz worst (ss_hot, extracted) and its layout fault
caught.

![drawn core](doc/core_layout.png)

The picture is drawn by `make layout-png` from the GDS that `make layout` writes under build/.

## Start-up trim

After `rst_n` rises, the trim logic selects vcal and starts from code 128. On each falling edge of
`trim_clk` the comparator decides whether `out` is above `vtarget`, and 5.2 to 8.2 ns later
(`trim_logic.sp`, at the four corners and the crossings) the search keeps the bit under trial when
it is and tries the next one, so each code has almost a whole 100 ns period to settle. Eight
decisions and one held cycle follow, then the logic selects the signal and raises `done`. The
search needs about 1 us at 10 MHz. Bias and vhold must have settled before `rst_n` rises (0.45 us
after power-up in the benches). While vcal is selected, x settles to the vcal pin within 0.05 mV
in the track phase, which is 2.7 ns at ss_hot (`clocks.sp`, row `clock_cal_settle`), so the trim
sees the same sampler as the signal does.

In simulation the search's reset acts on the falling edge of `rst_n`, because Icarus sees no
edge on a level held low from time zero. The benches therefore start `rst_n` high and pull it low
at 50 ns.

## Running

You need ngspice 45 with its Icarus shim (`ivlng`), Icarus Verilog, GNU make, Python 3.11,
Magic, Netgen and KLayout (for the drawn core) and the SKY130 kit under `$PDK_ROOT` (sky130A). The project also needs `signoff`, the sign-off
command installed on this machine: only its last line `SIGNOFF PASS` means signed off, and
`SIGNOFF OPEN` means that what failed is all on the list in `signoff/pending`.

```
make          # the typical beat run: reset, trim and one beat period at tt
make test     # pytest on the measurements, then the whole sign-off
```

Both install the Python packages of `requirements.txt` first and draw the core with `make layout`
under build/. `make` prints the beat figures and the rows they meet. `make test` runs
`signoff run` on the drawn core's configuration (`signoff/rodscope_core.toml`) and then on the
whole chain (`signoff/rodscope.toml`); it took 17 to 18 minutes on 8 cores in the last two CI runs (`.ci/run` on a fresh clone with an empty HOME),
and `.ci/run` runs it after installing what it needs. Raw files are read with spicelib's reader (`rodscope/measure.py`).

Work on one bench at one corner with
`signoff sim signoff/rodscope.toml BENCH --corner tt` (benches: beat, trim, track, noise, loop,
vhold, startup, pedestal, clocks, comparator, dac, trim_logic, and two that hold no row:
hold_chain, the sampler chain alone over one beat period, and vhold_ripple). The records too long
for CI are make targets: `make node-table`, `make mismatch`, `make crossings` and
`make step-check`, each writing its table under build/records and copying it to doc/records.

## Open items

`signoff/pending` holds every figure not met yet and every part of the specification not built
yet, and CI prints it. Not met: the slow-corner switch resistance row (19.5 ohm at ss_hot against
15 ohm, with its three attempts), the plan's noise budget (394 uV at ff_hot against 360 uV) and
the switch resistance at the crossing of slow devices with low passives. Not built: the
error-and-noise model, the logic's self-checking bench and its flow, their faults, and the
datasheet.
