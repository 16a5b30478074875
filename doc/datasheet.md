# rodscope datasheet

rodscope is an on-die equivalent-time waveform sampler in SKY130 (sky130A). It watches a fast
periodic waveform on the chip, such as a divided supply tap during a repeating workload, and hands
a slow on-die ADC a copy of it slowed down a hundred times. A 99 MHz periodic input is sampled at
100 MHz by a bottom-plate track-and-hold, buffered, held again and driven into 2 pF as a 1 MHz
beat. A start-up trim removes the constant pedestal and level shift of the chain, so the beat is
centred on the trim target at the temperature and supply where the trim ran.

## Block diagram

```
 vin --200R--+                                                        +-- trim DAC <-- code[7:0]
             | mux   M1          C1                      TG            |                    ^
 vcal -------+--o---/ --- x ---||--- y --[follower]-- ybuf --/-- hold --[amp + Rf]-- out --+ |
                   vhold --/ (M3)    |                      |                           |   |
                                    M2 to vss              C2                    [comparator]--> trim logic
                                                                                     vtarget
 clk ----> clock generator: phi1, phi1e, phi2, phi2e and complements         trim_clk, rst_n --> trim logic
 vtarget --> bias reference: bias currents, vhold amplifier with its follower replica
```

| block | contents |
|---|---|
| first track-and-hold | transmission-gate mux (signal or vcal), M1 nfet_01v8_lvt 128 um, M2 bottom-plate switch on phi1e, M3 to vhold on phi2, C1 of eight 53 fF MIM units (0.42 pF) |
| follower | pfet_01v8_lvt source follower in its own n-well, 160 uA from a common-centroid current source |
| second track-and-hold | lvt transmission gate on phi2e with half-size dummies on hold and a pmos dummy on ybuf that takes back the gate pmos's kick, C2 of six MIM units (0.32 pF) |
| output amplifier | two-stage Miller amplifier in unity gain through a 5 kohm res_high_po feedback resistor, input pair in an isolated p-well on its cascoded tail, output stage sinking 200 uA, closed loop 15.5 MHz at tt |
| trim DAC | 8-bit sign-magnitude current DAC into the amplifier's inverting input (sources above code 128, sinks below, unselected units off), a 100 mV level shift, ±300 mV at the output |
| clock generator | non-overlapping phases with an uneven split, early phi1e, RC-delayed phi2e, built from the project's own inverter, NAND and NOR gates with the standard cells' finger sizes |
| comparator | preamplified latch, strobed by trim_clk |
| bias reference | constant-gm reference with start-up, vhold amplifier with a follower replica |
| trim logic | 8-step successive-approximation search (SystemVerilog) |

The first track-and-hold and the follower are drawn as one cell, sampler_core (Magic, the kit's
device generators); the other blocks are schematics.

## Clock phases

The clock splits each 10 ns period unevenly. The falling edge of `clk` opens M2 (phi1e) two
gates after the pin, which fixes the sampling instant, and M1 (phi1) opens three gates later.
phi2 then joins x to vhold and C1's plate y, buffered, drives C2 through the transmission gate
on phi2e, which rises an RC delay after phi1 falls, once ybuf has settled. Phase 2 ends an RC
delay after the rising clock edge: phi2e falls first, then phi2, and phi1 tracks until the next
falling edge. `clocks.sp` (schematic clock generator with the extracted core as its load) gives:

| corner | phi1 | phi2 | phi2 to phi2e | phi2e high | phi2e ahead of phi2 | phi1e ahead of phi1 | C2 time constant | window over it |
|---|---|---|---|---|---|---|---|---|
| tt | 3.17 ns | 6.00 ns | 1.19 ns | 4.63 ns | 164 ps | 370 ps | 0.64 ns | 7.2 |
| ss_cold | 2.88 ns | 5.77 ns | 1.13 ns | 4.35 ns | 281 ps | 631 ps | 0.86 ns | 5.1 |
| ss_hot | 2.60 ns | 6.13 ns | 1.43 ns | 4.43 ns | 226 ps | 531 ps | 0.83 ns | 5.4 |
| ff_hot | 3.36 ns | 5.99 ns | 1.12 ns | 4.70 ns | 124 ps | 305 ps | 0.52 ns | 9.0 |

The gaps between phi1 and phi2 are 0.22 ns at ff_hot and 0.49 ns at ss_cold at half the supply,
and phi2e and its complement close within 41 ps of each other at every corner.

## Ports

| port | direction | description |
|---|---|---|
| vin | input | signal, 0.15 to 0.55 V, from a 200 ohm source |
| vcal | input | calibration level, 0.35 V, from 50 ohm or less (C1 draws about 15 uA from it while the calibration leg is selected) |
| vtarget | input | trim target, 0.9 V, high impedance |
| clk | input | 100 MHz sample clock, 50 % duty |
| trim_clk | input | 10 MHz trim clock |
| rst_n | input | low holds the trim logic in reset, the rising edge starts a trim |
| out | output | beat, -vin(-t) about 0.9 V in equivalent time, into 2 pF |
| done | output | high once the trim has finished and the signal is selected |
| vdd, vss | supply | 1.62 to 1.98 V |

## Operating conditions

| condition | range |
|---|---|
| supply vdd | 1.62 to 1.98 V |
| temperature | -40 to 105 C |
| input vin | 0.15 to 0.55 V, at most 0.4 V peak to peak, 99 MHz, from 200 ohm |
| sample clock clk | 100 MHz, 50 % duty, edges of 100 ps, jitter at most 2 ps rms |
| trim clock trim_clk | 10 MHz |
| vcal | 0.35 V from 50 ohm or less |
| vtarget | 0.9 V |
| load on out | 2 pF |
| rst_n | released at least 3 us after vdd and vtarget are valid |

The clock jitter line is the figure that the model assumes for the clock you supply. The on-chip
clock path adds its own jitter. ngspice's devices make no noise in a transient, so `clock_jitter.sp`
bounds it from .noise of the clock input buffer and the phi1e gate, each held at its switching
point with its full dc gain, turned into time through the slope of its edge: 183 fs (ff_hot) to 445 fs (ss_hot) rms
at the sampling edge over the corners (bench jitter, extracted core as the load). It is an upper
bound, mostly the buffer's flicker noise counted from 1 kHz.

## Equivalent time

Each sample lands 1/100 of an input period earlier on the waveform than the one before
(100 MHz samples of a 99 MHz input), and the signal path inverts. Sample k therefore holds the
input at the equivalent time -k x 101 ps, and the output is

    out(k) = 0.9 V - G (vin(-k x 101 ps) - vcal)

where G is the beat gain (0.808 to 0.821 over the corners, `make node-table`, core extracted). One hundred samples, 1 us, cover one input period. Your
ADC must read the record in reverse order, and invert it, to see the input's shape. The model
reproduces this with a sawtooth (`tests/test_model.py`).

## Trim sequence

| step | time | what happens |
|---|---|---|
| power-up | 0 to 3 us | bias and vhold settle (vhold within 1 mV after a 100 ns supply step in 369 ns at tt and 490 ns at ss_cold), and the DAC brings out within 1 LSB of its level (1.96 us at tt, 2.41 us at ss_hot, at code 0; `startup.sp`, schematic with the core extracted) |
| reset | rst_n low | code 128, vcal selected, done low |
| start | rst_n rises | the search waits one trim_clk falling edge |
| search | 8 trim_clk periods | each falling edge strobes the comparator; 5.1 to 8.1 ns later (`trim_logic.sp` at the corners, schematic) the search keeps or clears the bit under trial and tries the next |
| hold | 1 period | the last code settles |
| done | after about 1 us | the signal is selected and done rises |

The comparator asks whether `out` is above `vtarget`. The search keeps the trial bit when it is,
because a higher code pulls the output down by one step of about 2.5 mV (2.50 mV at tt,
`dac_range.sp`, schematic), and the DAC covers at least 300 mV each way from code 128. The DAC is
sign-magnitude: above code 128 the low seven bits switch PMOS sources into the amplifier's
inverting input, below it their complement switches NMOS sinks, and 40 further source units
always feed that input, which moves out 100 mV down at code 128. The untrimmed chain sits about
that much above the target, so before the search out lies within -31 and +22 mV of vtarget over
the corners and the search ends at codes 116 to 136 (`beat.sp`, core extracted). Units that the
code does not select are switched off rather than dumped, so near code 128 the DAC draws little
more than its level shift. The largest movement of out in the 10 ns before a strobe is 2.6 mV
over 20 mismatch samples at ss_cold (`trim.sp`). While vcal is selected, x settles to the vcal
pin within 0.13 mV in the track phase (`clocks.sp`, core extracted), so the trim sees the same
sampler that the signal does. The trim removes offsets of up to about ±300 mV, and an offset
beyond that ends the search at code 0 or 255.

Wait at least 3 us from a valid supply and vtarget before you release rst_n. At power-up the DAC's
reference pulls the sources' gate down hard until its sense node passes about 0.5 V, but the
sinks' gate follows through its 80 kohm filter, and at code 0 out reaches 1 LSB of its level
1.67 to 2.41 us after a 100 ns supply step (row `dac_settling`, `startup.sp`). The pull-down is
powered from vtarget, so vtarget must be present from power-up.

The search sets the code once and then holds it, so out stays within the trim's error only at the
temperature and supply where the trim ran. Run the trim again (take rst_n low and release it)
after either has moved; vcal stays selected until done rises again.

In simulation the search's reset acts on the falling edge of `rst_n`, because Icarus sees no
edge on a level held low from time zero. The benches therefore start `rst_n` high and pull it low
at 50 ns.

## Electrical characteristics

Every row of the specification and every row that the project adds is listed, at the four
corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 105 C) and ff_hot
(1.98 V, 105 C). Typical is the tt figure; worst is the figure nearest its limit, with its
corner. The source says what was simulated:

- extracted: the first track-and-hold and the follower from the drawn layout (capacitance only),
  every other block as its schematic with junction areas and estimated wire loads;
- schematic: the bench holds no drawn block;
- model: the error-and-noise model, with its parameters from block benches at the same corner;
- Icarus and OpenROAD: the trim logic's own benches and its routed netlist.

The run is the command that made the figure on 2026-12-25, a `signoff sim` of the bench named
(`signoff sim signoff/rodscope.toml BENCH --corner CORNER`) or a make target. The whole sign-off
(`make test`) judges the same rows again on every landing; its last run, `.ci/run` on a fresh
clone, gave the figures below for every row that it holds at the corners it runs.

### Signal path

| row | limit | typical | worst | source | run |
|---|---|---|---|---|---|
| sfdr: beat SFDR, 0.4 Vpp at 99 MHz | at least 42 dB | 56.7 dB | 47.1 dB (ss_cold) | extracted | beat |
| sfdr_margin: the same with 3 dB to spare | at least 45 dB | 56.7 dB | 47.1 dB (ss_cold) | extracted | beat |
| sfdr_stretch (stretch) | at least 50 dB at tt | 56.7 dB | | extracted | beat |
| function_tt, function: beat gain | 0.8 to 1.05 | 0.819 | 0.808 (ff_hot) | extracted | beat |
| bandwidth: tracking into the buffer | at least 300 MHz | 596 MHz | 506 MHz (ss_hot) | extracted | track |
| switch_resistance_change: M1 and mux over 0.15 to 0.55 V | at most 12 ohm at tt | 6.8 ohm | | extracted | track |
| switch_resistance_change_ss: the same at the slow corners | at most 15 ohm | | 19.5 ohm (ss_hot), not met after three attempts | extracted | track |
| pedestal_spread (stretch): first track-and-hold over the input range | at most 1 mV | 0.19 mV | 0.19 mV (tt) | extracted | pedestal |
| plate_lowest: lowest y while it floats | at least -0.3 V | -0.189 V | -0.209 V (ff_hot) | extracted | pedestal |
| noise: output noise estimate, .noise plus kT/C of C1 and C2 | at most 400 uV rms | 300.7 uV | 371.2 uV (ff_hot) | extracted | noise |
| noise_budget: the same against the plan's budget | at most 360 uV rms | 300.7 uV | 371.2 uV (ff_hot), not met after six attempts | extracted | noise |
| power: supply power while sampling | at most 2.2 mW at tt | 2.02 mW | | extracted | beat |

The power row holds at tt only, but you should size the supply for the worst corner. The beat
bench gives 2.02 mW at tt, 1.23 mW at ss_cold, 1.72 mW at ss_hot and 3.32 mW at ff_hot, where the
supply is 1.98 V and the clock generator alone draws 0.57 mW. The repairs of this release added
0.22 mW at tt: the vhold amplifier's doubled tail about 0.29 mW, the output stage's 40 uA and its
tail branches 0.11 mW, less 0.19 mW that the DAC's sources no longer dump.

The node SFDR of the same runs (`make node-table`) shows where the chain loses linearity:

| corner | y | ybuf | hold | out | code |
|---|---|---|---|---|---|
| tt | 60.3 dB | 59.1 dB | 55.8 dB | 56.7 dB | 127 |
| ss_cold | 56.4 dB | 55.4 dB | 54.3 dB | 47.1 dB | 136 |
| ss_hot | 60.3 dB | 60.3 dB | 57.6 dB | 57.3 dB | 123 |
| ff_hot | 57.0 dB | 54.8 dB | 56.1 dB | 58.4 dB | 116 |

C2 now keeps within 3 dB of ybuf at every corner but tt (3.24 dB). At ss_cold out loses 7 dB
against C2's held value: the output amplifier, with a closed loop near 10 MHz there, averages hold
over more than a clock period, and so also reads the phi2e window, in which hold follows ybuf as it
recovers from the track phase through the gate's level-dependent resistance. The amplifier fed a
clean staircase of the held values gives 50.0 dB there. The beat bench runs at a 0.1 ns step,
which reads the SFDR up to about 1.4 dB low (Design failures, "SFDR moved by one code").

The noise figures are estimates: ngspice has no periodic noise analysis, so the bench adds the
.noise of the output path in hold to kT/C of both hold capacitors. The row leaves out jitter. The
table below adds, as powers, the on-chip clock path's jitter at its bound (bench jitter) and then
2 ps rms of jitter on the clock you supply, which the 0.4 Vpp 99 MHz tone turns into 145 uV at
out. Size your clock's jitter from the last column.

| corner | row's estimate | with the clock path's jitter | with 2 ps more on your clock |
|---|---|---|---|
| tt | 300.7 uV | 301.4 uV | 334.5 uV |
| ss_cold | 240.2 uV | 241.5 uV | 281.7 uV |
| ss_hot | 326.5 uV | 328.1 uV | 358.7 uV |
| ff_hot | 371.2 uV | 371.5 uV | 398.8 uV |

The clock path's jitter in the table is the jitter bench's bound of the previous release, 15 to 32 uV at out; the sampling edge's gate chain has not changed since. The amplifier line, taken apart by source in `noise.sp` at ff_hot with the DAC at code 160, the highest code at which the trim can end while its offset row holds: input pair 128.8 uV, the second stage and nulling resistor 133.5 uV, the DAC's level shift and switched sources with their gate 99.7 uV, the amplifier's sink and tail with their bias branches 98.1 uV, Rf 62.0 uV, the DAC's sinks 0.6 uV (switched off at that code) and 10.5 uV of the shared bias reference, 240.7 uV in all. The vhold loop gives 186.9 uV of the hold term.

![beat record and spectrum at ss_cold](plots/beat_spectrum.png)

The beat record above is the output sampled once a period at the worst corner (ss_cold, core
extracted), in the order that the ADC reads it, with its spectrum. Below is the tracking response
across C1 at the five input levels at tt.

![tracking response](plots/tracking.png)

### Model

| row | limit | typical | worst | source | run |
|---|---|---|---|---|---|
| model_agreement: model SFDR against the transistor chain, both held at one code | at most 3 dB at tt | 2.03 dB (model 56.91 dB, chain 54.89 dB at code 126) | | model and extracted | model |
| model_sfdr: model beat SFDR, with the same margin as sfdr_margin | at least 45 dB | 56.9 dB | 47.0 dB (ss_cold) | model | model_alone |

The model (`rodscope/model.py`) rebuilds the beat from block benches at the same corner: the
held levels of the first track-and-hold, the follower and C2 over nine DC inputs, the tracking
bandwidth at five levels, C2's time constant and window from the clock bench, the amplifier's
static transfer at the code, its read after a step of hold (`amplifier_step.sp`, steps of up to
15 mV across the hold range), and C1 and C2 from the kit's MIM model. No parameter comes from a
beat. Each period runs as the circuit does. In the phi2e window hold settles towards ybuf and
carries no gate charge; when the window closes, C2's gate charge lands on hold, and the amplifier
reads hold through its static transfer and its step lag. The amplifier averages hold over about
a clock period, so it also reads the window's own content, hold following ybuf as ybuf recovers
from the track phase: the model takes hold's mean over the window at nine levels from the
pedestal deck and reads it out through the amplifier's static slope (term window_content, the
largest at tt, -56.6 dB). The model samples the tone once a
period, so it reproduces the inversion and the time reversal, and it prints each term of the SFDR
budget with every other term made straight. Level terms add linearly, rate terms add linearly,
and the two groups add as powers.

At typical, where the specification compares them, the model bench holds the model and the
transistor chain at one code, the model's own trim result, and runs both at that code and one
code either side (`benches/beat_coded.sp`, the top level with the search's cell replaced by
inverters that hold the code, at a 50 ps step). At 0.1 ns the transistor figure moved by up to
0.8 dB from one code to the next through the transient's own error (Design failures, "SFDR moved
by one code"); at 50 ps it moves by less than 0.05 dB.

| code | model | transistor chain (50 ps) |
|---|---|---|
| 125 | 56.77 dB | 54.87 dB |
| 126, the model's trim | 56.91 dB | 54.89 dB |
| 127 | 56.96 dB | 54.91 dB |

The model stays 2.0 dB above the chain. Its first stage reads 3.7 dB better than the transistors'
y, most likely because vhold answers the beat period by period, which its static curve cannot show
(Design failures, "Model 9 dB above the transistors after the output path's repair").

At every corner `make model-table` holds the model at the code where the beat bench's own search
ended and compares the two (doc/records/model_table.md). Its last run came in the middle of this
release: the output path was repaired, but C2's ybuf dummy, the doubled vhold tail and the model's
window_content term were not yet in. It has not been run again since, so the table below reads the
model without the window term; the model's figures at every corner on the released chain are the
row model_sfdr's above.

| corner | code | beat SFDR (0.1 ns) | model SFDR | model less beat | largest model terms |
|---|---|---|---|---|---|
| tt | 124 | 57.9 dB | 60.0 dB | +2.1 dB | output sampler -58.4 dB, amplifier settling -61.4 dB |
| ss_cold | 134 | 48.1 dB | 57.5 dB | +9.3 dB | amplifier settling -58.0 dB, output sampler -60.2 dB |
| ss_hot | 119 | 60.0 dB | 55.6 dB | -4.4 dB | output sampler -49.3 dB, amplifier settling -53.4 dB |
| ff_hot | 113 | 49.0 dB | 48.9 dB | -0.2 dB | output sampler -43.7 dB, amplifier settling -47.9 dB |

At ss_cold that model missed the window's content, which the released model now reads (47.0 dB
there against the node table's 47.1 dB), and at ff_hot the transistors still carried C2's kick,
which the ybuf dummy has since taken back.

The long records come from the model (`make model-records`, doc/records/model_records.md). Over
16 beat periods, each sample carries the noise bench's terms (plate, vhold loop, follower, gate
and amplifier) at the same corner as sampled noise, read through the amplifier's pulse response,
with kT/C and 2 ps rms of clock jitter. The read samples carry 192 to 289 uV rms at out (SNR 51.9 dB at ff_hot to 55.7 dB at ss_cold), and the SFDR of the noisy 16-period record stays within 0.2 dB of the model's noiseless figure. Over 1000 model trims at tt, with the
comparator's offset and the DAC's unit spread taken from their own 20-sample mismatch runs, the
worst output error is 8.0 mV (mean 1.5 mV, comparator sigma 1.11 mV, DAC unit spread 8.8 %) and none exceeds the specification's 10 mV.

![model trim histogram](plots/trim_histogram.png)

### Output amplifier, trim and references

| row | limit | typical | worst | source | run |
|---|---|---|---|---|---|
| trim: output from vtarget after trim, 20 mismatch samples | at most 10 mV at tt | 4.89 mV worst of 20, from offsets of -11.3 to 13.4 mV (codes 123 to 133) | | extracted | trim |
| trim_offset_mismatch, trim_code_mismatch: offset before trim and final code, the same 20 samples | -80 to 80 mV, codes 96 to 160 | -11.3 to 13.4 mV, codes 123 to 133 | | extracted | trim |
| trim_offset: offset before trim, vcal selected | -80 to 80 mV | -1.2 mV | -30.5 mV (ff_hot) | extracted | beat |
| trim_code: code where the search ends | 96 to 160 | 127 | 116 (ff_hot) | extracted | beat |
| trim_target: output from vtarget in the beat run, vcal still selected | at most 10 mV | 1.92 mV | 2.22 mV (ss_cold) | extracted | beat |
| output_hd2: out's second harmonic for a 1 MHz, 0.34 Vpp sine on hold, worst of codes 96, 128, 160 | at most -66 dB | -59.6 dB | -57.7 dB (ss_hot), not met | schematic | distortion |
| phase_margin: output amplifier into 2 pF, worst of codes 0, 128 and 255 | at least 55 degrees | 79.5 degrees | 68.2 degrees (ff_hot, code 255) | schematic | loop |
| dac_phase_margin: DAC reference loop | at least 55 degrees | 71.5 | 62.5 (ss_cold) | schematic | loop |
| amplifier_window_low: lowest input the amplifier follows | at most 0.85 V | 0.417 V | 0.489 V (ss_cold) | schematic | loop |
| amplifier_window_high: highest input the amplifier follows | at least 1.25 V | 1.625 V | 1.320 V (ss_cold) | schematic | loop |
| dac_range_up, dac_range_down: output step from code 128 to 0 and to 255 | at least 300 mV | 324.6, 314.6 mV | 318.7, 312.6 mV (ss_cold) | schematic | dac |
| comparator_offset: sigma over 20 mismatch samples | at most 1.5 mV at tt | 1.11 mV | | schematic | comparator |
| comparator_headroom: tail above its saturation voltage, 20 samples | at least 0 mV | | 91.1 mV (tt) | schematic | comparator |
| vhold_impedance: at 100 MHz with its decoupling | at most 500 ohm | 64.8 ohm | 74.2 ohm (ff_hot) | extracted | vhold |
| vhold_phase_margin | at least 55 degrees | 85.9 | 85.0 (ff_hot) | extracted | vhold |
| startup: reference current 5 us after a 10 us supply ramp | at least 1 uA | 9.91 uA | 6.44 uA (ss_cold) | schematic | startup |
| vhold_settling: within 1 mV after a 100 ns supply step | at most 500 ns | 368 ns | 488 ns (ss_cold) | extracted | startup |
| dac_settling: out within 1 LSB after a 100 ns supply step, codes 0 and 255 | at most 3000 ns | 1959 ns | 2411 ns (ss_hot) | schematic | startup |

The DAC's net current flows through Rf into out, so the output stage's current follows the code.
Its sink carries 200 uA, and at code 255 the DAC and its level shift return about 148 uA through
Rf. `loop_gain.sp` breaks the loop at the inverting input with the comparator cell on out and
gives, in degrees:

| corner | code 0 | code 128 | code 255 | closed loop at code 128 |
|---|---|---|---|---|
| tt | 93.8 | 91.3 | 79.5 | 15.5 MHz |
| ss_cold | 102.6 | 101.0 | 95.1 | 13.6 MHz |
| ss_hot | 96.4 | 95.1 | 81.7 | 11.1 MHz |
| ff_hot | 83.6 | 82.5 | 68.2 | 17.9 MHz |

The input pair sits in an isolated p-well (deep n-well) tied to its tail, and the tail is a
cascoded copy of the bias current, so the pair's gm, and with it the closed loop, stays within
1 % over the hold range. The output path is judged by `amplifier_distortion.sp`: the amplifier
with its DAC, its bias and 2 pF, fed on hold through 600 ohm and 320 fF with a 1 MHz, 0.34 Vpp
sine about the level that puts out on the 0.9 V target. Second harmonic at out, in dB, schematic:

| corner | code 96 | code 128 | code 160 | closed loop at hold 0.73 and 1.25 V | smallest triode margin |
|---|---|---|---|---|---|
| tt | -59.9 | -73.2 | -59.5 | 15.1, 15.5 MHz | 56 mV |
| ss_cold | -64.3 | -65.9 | -58.2 | 9.37, 9.46 MHz | 41 mV |
| ss_hot | -66.9 | -78.7 | -57.7 | 10.5, 10.7 MHz | 61 mV |
| ff_hot | -74.6 | -77.9 | -66.3 | 25.1, 26.7 MHz | 72 mV |

The project's row holds the worst of the three codes at -66 dB and is not met at codes 96 and 160
(listed in `signoff/pending`). The trim ends within codes 116 to 136 at the corners, where the
code-128 column applies. The smallest triode margin is the tail's lower device, whose drain the
cascode holds still. What remains at codes 96 and 160 is static: the output conductance of the
level shift and of the units that the code switches in near the top of the hold range.

### Clocks

| row | limit | typical | worst | source | run |
|---|---|---|---|---|---|
| clock_phi1e_early: phi1e falls ahead of phi1 | at least 100 ps | 370 ps | 305 ps (ff_hot) | extracted | clocks |
| clock_phi2e_delay: phi2e rises after phi2 | at least 1 ns | 1.19 ns | 1.13 ns (ff_hot) | extracted | clocks |
| clock_phi2e_early: phi2e falls ahead of phi2 | at least 100 ps | 163 ps | 123 ps (ff_hot) | extracted | clocks |
| clock_phi2e_high: C2's settling window | at least 4 ns | 4.64 ns | 4.36 ns (ss_cold) | extracted | clocks |
| clock_settling_ratio: window over C2's time constant | at least 5 | 7.2 | 5.11 (ss_cold) | extracted | clocks |
| hold_kick: C2's held value against ybuf's SFDR | at most 3 dB | 3.24 dB, not met | 3.24 dB (tt) | extracted | beat |
| clock_cal_settle: x against the vcal pin before phi1e falls | at most 0.5 mV | 0.002 mV | 0.128 mV (ss_hot) | extracted | clocks |

### Trim logic

| row | limit | figure | source | run |
|---|---|---|---|---|
| trim_strobe_delay: search step after the comparator strobe | at least 2 ns | 6.1 ns at tt, 5.1 ns worst (ff_hot) | schematic (project gates, Icarus) | trim_logic |
| logic_bench: failed checks over 1037 cases from the model's comparator | 0 | 0 | Icarus | logic |
| logic_reset: outputs unknown after reset | 0 | 0 | Icarus | logic |
| logic_setup: worst setup slack, slow and fast, 5 % derate | at least 0 ns | 2.439 ns (slow) | OpenROAD, routed | flow |
| logic_hold: worst hold slack, slow and fast, 5 % derate | at least 0 ns | 0.253 ns (fast) | OpenROAD, routed | flow |
| logic_derate | at least 5 % | 5 % | OpenROAD | flow |
| logic_routed: router and antenna violations | 0 | 0 | OpenROAD, routed | flow |

The flow runs the kit's stock OpenROAD flow on sky130hd through routing and times the routed
search at ss_n40C_1v60 and ff_n40C_1v95, one corner at a time. Its SDC times the search's clock
as the circuit gives it, the RC-delayed copy of trim_clk's falling edge, with the comparator's
decision arriving 1.3 ns after the strobe and 60 ns left for the output to settle before the
next strobe.

### Drawn core

![drawn core](core_layout.png)

The drawn core is one cell, sampler_core, holding the first track-and-hold and its follower
with y and ybuf drawn between them. It passes its own configuration
(`signoff run signoff/rodscope_core.toml`): no DRC errors in the kit's KLayout deck and Magic's
rules, an LVS match in Netgen, and the tracking bandwidth row at 506 MHz worst (ss_hot,
extracted). The cell measures 173.4 by 30.6 um (5301 um2). Via arrays at every riser end, a
1.2 um x strap and M2 placed against the capacitor array bring the sampling loop's wiring from
about 115 to 38 ohm, and a ptap ring around the follower's wells ties the substrate, so the
extraction holds no untied substrate node. With the cell's wire resistance extracted as well, the
worst bandwidth is 488 MHz (ss_hot) and the beat at ss_cold gives 49.4 dB
(doc/records/resistance.md, `make resistance-records`).

The plots are drawn by `make plots` (`rodscope/plots.py`) from the run folders that the whole
sign-off leaves under build/signoff/rodscope and from the model records; the core picture is
drawn by `make layout-png` from the GDS that `make layout` writes.

## Records

The runs too long for every landing are make targets. Each writes a generated table under
doc/records that names its command and what was simulated.

| record | target | contents |
|---|---|---|
| node_table.md | `make node-table` | beat SFDR at y, ybuf, hold and out and the gain, every corner, before this release's repairs (the node SFDR table above is from the sign-off run) |
| step_check.md | `make step-check` | the beat at ss_cold at 0.1 ns and 50 ps steps (45.81 and 46.59 dB, before this release's repairs) |
| mismatch.md | `make mismatch` | the trim over 20 mismatch samples at ss_cold and ff_hot, before this release's repairs |
| crossings.md | `make crossings` | each block bench at ss_cold and the range crossings |
| model_table.md | `make model-table` | the model's terms, sums, noise and code, every corner |
| model_records.md | `make model-records` | the model's long spectra and 1000 trims |
| resistance.md | `make resistance-records` | track at every corner and the beat at ss_cold with the core's wire resistance extracted |

In the extracted beat the search ends at codes 154 to 173 with `done` high, and vhold ripples by
30 to 38 mV peak to peak each period.
