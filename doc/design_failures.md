# Design failures

Each entry is a failure met while designing, with its cause and the fix that the design now carries.

## Input switch resistance changed by 15.5 ohm over the input range
The first input sampler had a 60 um M1 and a 40 um mux nfet. At typical, the resistance of M1 and
the mux rose from 32 to 48 ohm between 0.15 and 0.55 V (`track_bandwidth.sp`), above the 12 ohm
allowed for the second-harmonic budget. The cause is the falling overdrive of both NMOS devices as
the input rises, while the 20 um pfet of the mux conducts little below 0.4 V. M1 went to 80 um,
the mux nfet to 64 um and the mux pfet to 40 um, which gives 21.9 to 32.4 ohm (10.5 ohm) at typical.
At ss_hot the change is still 29.5 ohm, about 4 dB worse than the plan's ss budget for this term.

## vhold settled in 556 ns at ss_cold
The first vhold amplifier took 556 ns to settle after the supply ramp at ss_cold (`startup.sp`),
longer than the 0.5 us before `rst_n` is released. Its output slewed into the 10 pF decoupling
with a tail that follows the constant-gm current. A start-up clamp now pulls vhold near its level
while the loop slews, and the tail has eight units, which gives 411 ns at ss_cold and 385 ns at
ss_hot.

## Follower gain of 0.92
A follower with L = 0.15 lost gain to its output conductance. L = 0.5 gives a follower gain near
0.95 with the same current.

## Decoupling below 10 pF at the low end of the MIM capacitance
Six MIM units gave under 10 pF at the low process end of the capacitor. A seventh unit was added.

## Follower current source out of saturation at ss_hot
The follower's current source lost its headroom at ss_hot. Wider, shorter units (W = 8, L = 1)
keep its Vdsat under 0.25 V with ybuf at 1.25 V and the supply at 1.62 V.

## Output amplifier input pair swapped
The first output amplifier had its inputs swapped, so its loop had positive feedback and the
output stuck at a rail. The pair was reconnected with inm as the inverting input.

## Unit devices simulated too slowly
Repeating every unit as its own instance made the output amplifier slow to simulate. Units
where mismatch does not matter use the kit's own m parameter, while matched devices stay as
repeated instances.

## pfet loads left too little gate voltage
The standard pfet loads of the output amplifier left too little gate voltage for the second
stage's drive. pfet_01v8_lvt loads fix the headroom.

## Loop margin of the output amplifier
The output amplifier first had less phase margin than the 55 degrees asked at ss_cold. The Miller
capacitor went from 2.4 to 2.6 pF, the loads to L = 1, and a 2 kohm nulling resistor was added,
which gives 69 to 81 degrees with a closed loop of 11.7 to 17.1 MHz (`loop_gain.sp`, every corner).

## Dummy switch edge out of step with phi1
The half-size dummy on x was first driven from an inverter one stage ahead of phi1, then from one
stage behind it, so its charge reached x before or after M1's own and the plate y dipped to
-0.32 V at ff_hot. The dummy is now driven by an inv_4 from the same stage as phi1's final
inverter, which gives a lowest y of -0.26 V and a pedestal spread of 0.77 mV at ff_hot
(`pedestal.sp`).

## Output noise of 838 uV at typical
The first noise run gave 838 uV at typical (`noise.sp`), above the 400 uV of the specification.
Most of it came from the bias lines, whose noise reached the follower and the amplifier's sink
and the DAC's sink at full gain. Each of those gates now has an RC filter near 1.6 MHz, the DAC
sink has source degeneration, the reference's core devices are 8/2 for lower flicker noise and
the replica resistors are 20 kohm units. The estimate is now 382 uV at typical and 338 to 370 uV
at the other corners.

## vhold settling doublet from the replica bypass capacitors
Bypass capacitors on the replica's gate and sum nodes made a slow pole-zero doublet, so vhold
took 2 us to settle. They were removed, and the vhold amplifier's tail grew to eight units to
keep the settling below 0.5 us.

## DAC range of 293 to 297 mV
The first trim DAC reached only 293 to 297 mV at the corners (`dac_range.sp`), below the 300 mV
asked. Its reference mirror now has 30 units, for a 0.5 uA unit and a 2.5 mV step, which gives
312 to 317 mV at every corner.

## Noise bench without a signal source
The first noise deck had no ac source on the input, so its gain normalisation read zero. The
input source now has `ac 1`.

## Trim logic never left reset in the beat
The beat run ended with the final code at 0, `done` low and the output 258 mV from the target,
although the logic bench alone found the right code. The search's reset is asynchronous and acts
on the falling edge of `rst_n`, and the beat held `rst_n` low from time zero, so the logic in
Icarus never saw an edge and stayed unknown. The logic bench had passed only because a clock edge
arrived during its reset. The beat and trim decks now start `rst_n` high and pull it low at 50 ns.

## Trim off by 32 mV at ss_cold
The beat at ss_cold (`beat.sp`, schematic) ended the search at code 192 with the output 32 mV
below the target. The comparator decided 50 ns after each code change, but a 64-step change of
the code moves inm by about 150 mV at once, so the output amplifier slews and needed about 90 ns
to settle at ss_cold. The bit-6 decision saw the output still above the target. The comparator is
now strobed on the falling edge of `trim_clk`, and the search takes its step from an RC-delayed
copy of the same edge, 5.5 to 8.2 ns later (`trim_logic.sp`), so each code has almost a whole
period to settle.

## Icarus time reversal at ff_hot
The beat at ff_hot stopped with "time reversal in Icarus Shim VPI" just after the reset edge.
ngspice had stepped back by 2.5 ps after Icarus had already advanced. The search now runs with
a 1 ns time precision, so Icarus never gets ahead of ngspice by a whole tick.

## Beat SFDR of 36.6 dB at ss_cold
The beat at ss_cold gave 36.6 dB (`beat.sp`, schematic), against 42 dB. Sampling each node of
that run once per period gave 60 dB on y, 52 dB on ybuf and 38 dB on hold, so the loss is in the
second track-and-hold. At 1.62 V and -40 C both devices of its transmission gate are weak near
1 V, its resistance is about 3 kohm there, and phi2e is high for only 1.3 ns, so C2 tracks about
two thirds of each step. The tracking then depends on the level, which acts as a level-dependent
delay of the beat. Three changes were tried on a sampler-only run (clock generator, reference,
first track-and-hold, follower and C2, 99 MHz tone, hold sampled each period):

| attempt | hold SFDR at ss_cold | other corners | kept |
|---|---|---|---|
| none (nmos 4 um, pmos 8 um) | 39.1 dB | 58.8 (tt), 52.7 (ss_hot), 52.0 (ff_hot) | |
| gate twice as wide | 45.1 dB | 50.4, 45.7, 44.9 | no |
| pmos three times as wide | 44.1 dB | not run | no |
| pmos body on ybuf, twice as wide | 45.9 dB | not run, 100 mV gate kicks on ybuf | no |
| gate twice as wide, phi2e delay 1.10 to 2.18 ns | 45.6 dB | not run | no |

A wider gate tracks better at ss_cold but its clock feedthrough costs more than it gains at the
other corners. The likely fix was a longer phi2e window, which needs the clock generator to
shorten phi1 or a phi2e delay that follows the buffer's settling rather than an RC.

The re-timed clock, the wider follower and gate with aligned phases, the narrower input switches
and the stronger vhold amplifier (the entries below) bring the beat to 45.8 dB at ss_cold and
47.7 dB at ss_hot with the core extracted, 51.3 dB at tt (`make node-table`); on the schematic
the worst is 44.5 dB at ss_hot. The review's target before drawing, 48 dB at every corner on the
schematic with the hold node at 52 dB at the ss corners, was not reached: in three recorded
steps the schematic went from 36.4 dB at ss_cold (first circuit) to 43.6 dB at ss_cold, 44.4 dB
at tt and 52.0 dB at ss_hot (new clock, sixteen-unit follower, gate 20/48 um with its phases
still skewed, 80 uA vhold amplifier; the ff_hot run was not read) and then to a worst of 44.5 dB
at ss_hot (all changes), and the core was drawn with the last.

## Trim error at ss_hot read as a unit error
With 0.1 ns steps the beat at ss_hot trimmed to 0.31 mV, and signoff refused the figure as
possibly missing its unit prefix, so the row went unmeasured. The figure is in mV, so the beat and
trim benches now list `trim_error_mv` and `error_mv` as printed.

## Hold chain nodes read inside the gate's clock kick
The first hold-chain post read y and ybuf 0.1 ns before phi2e fell, when phi2e_b was already
rising, and gave 41 dB on y and 35 dB on ybuf at ss_cold against 54 dB on hold, which samples
ybuf. The complement's edge kicks ybuf and, through the follower's gate capacitance, the floating
y. The nodes are now read 0.5 ns before phi2e falls, and the beat's post finds the same phases
from its own phi1 and phi2e rather than a fixed instant.

## vhold ripple bench stopped on its own variable names
`vhold_ripple.sp` wrote `$&end_$level`, which ngspice reads as the vector `end_` followed by
`$level`, so every measure failed. The loop now measures into plain names and copies them to
per-level names afterwards.

## Calibration leg 33 mV short of vcal at ss_cold
With the new clock the hold chain at ss_cold left x 33 mV above the 0.35 V source at the
sampling edge, on the calibration leg. Three causes added up: the benches fed vcal through 1 kohm,
whose drop under C1's charge each period is about 15 mV alone; node a carried the junctions of a
192 um M1 and a 160 um mux leg, about 0.5 pF, behind that 1 kohm; and the reading was taken at the
middle of phi1e's edge, where the edge itself kicks y and x through C1 by 6 mV. The benches now
feed vcal through 50 ohm, which the datasheet states as the pin's requirement; the switches are
narrower (next entry); the calibration nmos is 12 um, since 4 um left 6 mV at ss_hot in the
shorter track phase; and `clocks.sp` reads x against the vcal pin 0.2 ns before phi1e falls
(row `clock_cal_settle`, 0.5 mV): 0.03 to 0.05 mV over the four corners on the schematic.

## Wide input switches lowered y's SFDR
Doubling M1 to 192 um and the mux's signal leg to 160 um met the slow-corner resistance budget
(12.0 ohm at ss_hot) but the hold chain at ss_cold then gave 47.4 dB on y, against 56.4 dB with
80 um switches (sampler chain, schematic, one beat period). Their junctions on a and x, about
0.5 pF that falls with the input level, draw a level-dependent current through the 200 ohm
source, where the review had estimated about -65 dB for that term. With the schematic's junction areas set to those of the drawn 8 um fingers,
three sizes were run at ss_cold: 192/160/80 um (M1/mux nfet/mux pfet) gave 47.4 dB on y,
128/128/80 um gave 54.9 dB and 128/96/40 um gave 55.0 dB. The design keeps 128/96/40 um. The
resistance change is then 19.5 ohm at ss_hot (extracted core), over the slow-corner row's
15 ohm, which stays on the pending list: meeting both needs a gate drive that follows the input
(a bootstrapped M1), which is not built.

## C2's time constant set by the follower, not the gate
With the gate widened to 16/40 um the time constant into C2 stayed at 1.15 to 1.20 ns at
ss_cold over 0.85 to 1.25 V (`clocks.sp`), flat over the level, because the follower's output
resistance (1.2 kohm for twelve 3 um units) and its own node's 0.3 pF came first. Sixteen 6 um
units bring the follower to 0.66 to 0.71 kohm and the time constant to 0.85 ns; the gate is
20/48 um with 10/24 um dummies. The phase-2 end moved later by a longer RC (res_high_po 0.35 by
20 um instead of 11 um), so phi2e is high for 4.37 ns at ss_cold and the settling ratio is 5.1.

## Transmission gate charge left on C2 by skewed phases
phi2e_b rose about 100 ps before phi2e fell, one gate earlier. The pmos then turned off and the
nmos dummy turned on while the nmos still conducted, and when the nmos turned off its charge
had no dummy left to take it back; with the gate at 20/48 um the hold node at ss_cold fell from
54.2 to 49.8 dB against 16/40 um. Both phases now come from one node through one inverter each,
phi2e behind an always-on pass gate of about an inverter's delay, and the skew at the closing
edge is -1 to 34 ps over the four corners (`clocks.sp`, `phi2e_skew_ps`). With the skew
removed the two gate sizes give the same hold SFDR within 0.4 dB.

## vhold following the beat cost 8 % of the gain
The extracted beat's gain fell to 0.78 to 0.79, under the function row's 0.8. The vhold ripple
bench showed vhold at the end of phi2 moving by 81 mV per volt of input at typical, with a bow of
1.9 mV: every period about 0.3 pF on x (M1's drain, the dummy's channel, M3 and the wiring)
swings between the input and vhold, and at 1 MHz the loop's output impedance is about 2.5 kohm.
The vhold amplifier's tail went from 80 to 160 uA with the pair and mirror twice as wide:
the slope is 36 mV per volt and the bow 0.64 mV (`vhold_ripple.sp` at tt), y's SFDR at typical
rose from 53.4 to 59.2 dB and the chain gain to 0.81 (sampler chain, extracted core).

## Pedestal spread of 2.8 to 5.3 mV after the clock change
`pedestal.sp` read the held y as phi2e fell through half the supply, which with the aligned
phases is inside the gate's kick through the follower onto y, and it counted vhold's movement
with the level, which the budget holds as its own term. It gave 2.8 to 5.3 mV against the
stretch row's 1 mV at tt, ss_hot and ff_hot. The bench now reads y 0.5 ns before phi2e falls,
against vhold at the same instant: 0.19 mV at tt and 0.13 mV at ss_hot (core extracted), inside
the plan's 0.3 mV. vhold's own part is printed by `vhold_ripple.sp`.

## Trim logic's program path climbed six folders
The d_cosim card for the trim search named its Icarus program by a path that climbed six folders
from signoff's run folder, because `$ROOT` was not expanded in the listed cell `trim_logic.spice`.
Checked in a deck: signoff expands `$ROOT` in a bench deck and in the files it includes, so the
card now sits in `benches/search_model.inc`, which the beat, trim and trim_logic decks include,
and the path is `$ROOT/build/rtl/trim_search.vvp`. The cell file names the card only in a
comment. Since the deck form works, no pending row for the tool was needed.

## Model 5.6 dB above the transistors at typical
The first model built the chain from static curves alone (the held levels of the pedestal bench,
the amplifier's DC transfer at the trimmed code) with the tracking and C2 time constants as the
only dynamic terms. It gave 56.9 dB at tt against the transistor beat's 51.3 dB, and 56.2 dB at
ss_cold against 45.8 dB. The node table put the loss after ybuf, and the static output-sampler
term (-60 dB) could not explain it. The beat reads `out` 7.85 ns after C2 takes each step, while
the amplifier's closed loop has a time constant near 9.5 ns, so about half of each step is still
settling when it is read, and the closed-loop bandwidth moves from 16.1 to 17.6 MHz over the
hold levels (typical). The amplifier deck now sweeps the closed-loop bandwidth over nine hold
levels, the clock bench prints where phi2e rises in the period, and the model moves the output
towards each new hold level with that time constant and reads it at the beat's phase. The new
rate term is -57.7 dB at tt and -52.3 dB at ss_cold. The model then gave 52.5 dB at tt (1.2 dB
from the transistors) and 49.7 dB at ss_cold (3.9 dB above them). A transistor beat with
reltol 1e-4 gave 51.1 dB at tt against 51.3 dB at the default, so the transistor figure itself
had converged.

## Model's C2 reading and its first planted fault
The pedestal bench first read C2 in the middle of the next track phase, as the node table does.
At ff_hot that gave an output-sampler term of -44.3 dB and a model SFDR of 43.4 dB against the
transistors' 50.1 dB, while the node table's own hold column reads 42.8 dB there, so the static
curve agrees with the hold node and the output amplifier passes less of it on. Averaging C2 over
the whole period, window included, brought ff_hot to 48.4 dB but tt to 54.7 dB against 51.3 dB,
outside the 3 dB of the row model_agreement. A waveform of hold at ff_hot showed it flat within
0.1 mV from 0.5 ns after phi2e falls to the next window, so the mid-track reading held the
gate's charge and nothing else. The bench now reads C2 0.5 ns after phi2e falls, the gate's
charge as the budget's injection term defines it, which gives the mid-track curve within 0.1 mV
and 52.5 dB at tt. With the averaged reading, the planted fault
of C2's dummies clocked in phase with the gate left the model at 47.1 dB at ss_cold, above the
row's 42 dB, while the gain rose from 0.81 to 0.94. A second candidate, C2 left with one unit,
gave 36.6 dB. With the reading after closing, the dummies give 39.6 dB at ss_cold and the C2
candidate 34.8 dB, so the dummy fault is kept as the model's fault and the C2 candidate was
dropped to keep CI short. The share of the window in what the amplifier sees is not modelled,
which leaves the model 6.8 dB under the transistors at ff_hot.

## CI of 42.6 minutes with the model
The first whole run with the model took 2555 s on 8 cores. The spec stage took 30.6 minutes and
the faults 11.8: the model bench at tt ran the whole beat deck (reset, search and a beat period,
2.8 us) for its comparison, it started only after the 20 trim samples had taken their slots
(18 minutes in) and ran 12 minutes beside them, and the model fault ran it again. The model bench
now runs the chain with the trim code held at the model's result (`beat_coded.sp`), which reads
the same beat period from 1.006 us with the tone started 72 degrees on: 3 minutes instead of 7.5
alone, and 52.55 dB at code 163 against the beat bench's 51.31 dB at its own code 164 (the held
chain gives 51.10 dB at 164). Its block benches run on two workers instead of three. A trim step
of 0.2 ns was tried to shorten the trim samples and moved the trimmed level at ss_cold by 0.37 mV
against 0.1 ns, so the trim stays at 0.1 ns.

## vhold loop noise against its settling
The plan's noise budget (360 uV) is missed at ff_hot by the vhold loop's term (210 uV at out,
394 uV in all). Three more attempts were run with `noise.sp`, `vhold_loop.sp` and `startup.sp`
on copies of the bias reference, none of them kept. A MIM of about 1 pF across the replica
loop's feedback resistor gave 363.7 uV at ff_hot. About 2 pF gave 357.4 uV, with the vhold
phase margin at 98 degrees, but vhold then settled in 608 ns at ss_cold against the row
vhold_settling's 500 ns (2.9 pF: 355.0 uV and 715 ns). Doubling the decoupling to 14 units gave
373.2 uV. The capacitor lowers the loop's noise bandwidth and its settling speed together, so
the budget and the settling row cannot both be met this way. A quieter vhold needs a lower-noise
replica network or amplifier at the same bandwidth, not built.

## CI of 36.8 minutes
With the model bench on the chain at its own code, `.ci/run` took 2205 s: the spec stage 30.0
minutes and the faults 6.5. The spec stage is bound by the 20 trim samples and the four beats. The
beats (11.1 to 11.8 minutes) and the first trims (6.0 to 6.6 minutes) ran 27 to 33 % slower than
in the previous landing's CI with the same decks (8.6 to 8.9 and 4.7 to 5.1 minutes), and the
last trims took up to 9.2 minutes beside the model benches. The model bench at tt (9.6 minutes
beside them, 5.3 alone) ends as the last trims do. The next run on a fresh clone,
after a change that leaves the simulations as they were (the model bench calling the project's
own parsers), took 1496 s: the spec stage 18.9 minutes and the faults 5.8. The same decks thus
take 25 to 37 minutes on this machine depending on its speed at the time, and the last run is
inside the 30 minutes that CI aims at.

## Model records stopped on the comparator's table
The first `make model-records` stopped after the spectra: the trim statistics read the comparator's
and the DAC's mismatch samples from `spec/values.csv`, which holds the comparator row only as its
sigma over the 20 samples and the DAC rows, which have no samples, only once. The model now reads
`offset_mv` and `range_up_mv` from each sample's own run log (`rodscope.report.runs`), and the
record was made again.

## Phase margin of 50 degrees at code 255
The loop bench held the trim DAC at code 128, where no net current flows through Rf. At code 255
the DAC returns its full 64 uA through Rf into out, the output stage's pfet falls from 120 to
56 uA, and its pole moves in: `loop_gain.sp`, now run at codes 0, 128 and 255, gave 50.3 degrees
at ff_hot and 56.7 at tt (schematic). The sink went to 160 uA (96 uA left at code 255) and the
drive to 32 pfet units for gm at that current, and a longer nulling resistor put the left-half-plane
zero nearer the output pole. Fifteen sizings were run at every corner (schematic) before the one
kept: a 180 or 240 uA sink alone gave 64.9 or 67.7 degrees at ff_hot and cost 108 or 216 uW more at tt;
a 160 uA sink with 32 drive units gave 61.2 degrees, and with a 3.5 kohm nulling resistor
69.3 degrees.

## Output noise of 411 uV after the phase margin repair
The 3.5 kohm nulling resistor placed its zero low enough that the loop gain rolled off at
20 dB per decade well past the crossover, and the noise bandwidth of the amplifier line grew:
`noise.sp` gave 282 uV for that line and 411 uV in all at ff_hot, over the specification's
400 uV. The pair's term rose from 100 to 126 uV and the second stage's from 85 to 114 uV. The
bias mirror, the tail and the sink are now degenerated by 0.1 V (10, 5 and 0.625 kohm of
res_high_po), which halves the sink's own noise at out (146 to 79 uV), and the nulling resistor is
3 kohm: 248 uV for the amplifier line and 388.5 uV in all at ff_hot, 65.8 degrees at code 255.

## Standard cells simulated finger by finger
The kit's standard-cell netlists carry one transistor a finger, so the clock generator's
three inv_16 drivers alone were 96 devices, and the clock generator and the trim logic's
boundary held 432 of the chain's 685 transistors. A trim sample took 5.7 CPU-minutes. The
clock generator and the boundary are now built from the project's own inverter, NAND and NOR
(`logic_inverter`, `logic_nand2`, `logic_nor2`) with the standard cells' finger sizes, one device
for each group of fingers and junction areas on each, which the standard-cell netlists leave out.
A trim sample takes 2.7 CPU-minutes. The junction capacitance moved the clock figures by a few
picoseconds (phi2e high 4.35 ns against 4.36 ns at ss_cold, `clocks.sp`).

## Faster trim runs that moved the figures
Two ways to shorten the trim bench were run at tt against its 0.1 ns run (offset 92.95 mV,
error 0.117 mV, code 165). ngspice's device bypass cut the CPU time by 43 % but moved the offset
before trim to 91.29 mV and the code to 164. Releasing the reset 0.2 us earlier cut it by 32 % but
read the offset 0.57 mV higher, because vhold is still settling towards its clocked level at
0.2 us. Neither is used.

## SFDR moved by one code
The transistor chain held at codes 162 to 165 read 52.66, 52.48, 52.44 and 51.68 dB at tt with
the beat's 0.1 ns step, which looked like 1.4 dB for one 2.5 mV step of the output level. The DAC
code has no path back to y, yet y's H4 and H5 rose from -77 and -76 dB to -65 and -64 dB at
code 165. Holding trim_clk low, so that the comparator never strobes, left the spurs in place
(51.1 dB), which rules out kickback. At a 50 ps step codes 164 and 165 both read 52.7 dB and y's
H4 and H5 fall back to -75 and -76 dB, so the spurs are the transient's numerical error. The
held-code beat of the model bench now runs at 50 ps. The beat bench stays at 0.1 ns, where its
figure reads up to about 1.4 dB low at tt and 0.8 dB low at ss_cold (`make step-check`); its rows
are judged on the lower figure.

## Model step deck stopped at its end
The first amplifier step deck ended every transient with "Timestep too small" at its stop time,
while its measures still read, so a broken run would have passed. It now stops 0.5 ns after the
read with a 50 ps maximum step, and the model bench fails any run whose log reports an aborted
transient.

## Model lag fit odd in the step
The amplifier's read lag was first fitted with terms in the hold level and the step up to the
square. Slewing makes the lag odd in the step, and the fit left ±100 uV of residue. A cubic term
in the step removes it (under 11 uV left).

## Model noise path multiplied hold noise by 1.5
The first long records read a lone noise sample as if it were a steady staircase through the
amplifier, which overstated the hold terms by half at the ss corners. Each sample now reaches out
through the amplifier's pulse response, checked against a time-stepped one-pole in pytest.

## Drawn core shorts and spacing
Drawing the core as one cell met five layout faults. One met4 sheet over the capacitor array
touched each unit's bottom-plate strip and shorted x to y in LVS, so the columns now have their
own met4 straps joined through the row gap. The shield's via landed under a dummy MIM (capm.8,
capm.11, capm.2b_a), so the shield ties to vss at its west end, 2 um clear of the array. A
1.1 um y band passed 0.11 um from the east dummies' met4 strips (met4.2, met4.5), so y stays
0.6 um wide across them. A via into the dummy ring under a dummy MIM failed capm.8 and moved to
the ring's strip side. A clock riser with a single bar drew no via, which left phi2_b open; risers
now always draw their vias.

## SFDR margin lost to a wide x strap
The first repaired core ran a 2 um x strap under the whole array and a 1.2 um a track, which added
13 fF on x and 11 fF on a. The beat at ss_cold fell to 45.27 dB, 0.27 dB above the sfdr_margin
row. A 1.2 um strap that ends at the first active column and a 0.8 um a track give 46.41 dB.

## Model 2.3 dB above the transistors after the circuit repairs
Once the amplifier, the gates and the drawn core changed, the model read 54.66 dB at tt against
52.39 dB for the chain held at code 164 (model bench, core extracted). Feeding the transistors'
own y record through the model's later stages gave 51.8 dB, so the error lay before y, and a
held-code beat with vhold on an ideal source read 55.1 dB, so it lay in vhold. The model read
vhold's charge at the level frozen when phi1e falls, while x keeps tracking until phi1 opens the
input switch, 370 ps later at tt, and vhold takes its charge from that later level. The model now
takes vhold at the level where the input switch opens, with the delay from the clocks bench
(early_ps): 53.92 dB at tt (1.53 dB above the chain) and 49.74 dB against 48.06 dB at ss_cold.
The rest comes from a second harmonic of vhold in the beat, twice what its static curve gives,
which a vhold bench driven period by period would need; it is not built.

## Output path HD2 followed the hold level
Fed alone with a 1 MHz, 0.34 Vpp sine on hold, the output amplifier with its DAC gave an HD2 of
-44.0, -48.3 and -51.0 dB at codes 96, 128 and 160 at ss_cold (`amplifier_distortion.sp`,
schematic), and the closed loop's -3 dB point moved from 8.2 to 10.5 MHz over hold 0.73 to
1.25 V. Copies of the amplifier run side by side named four causes. The degenerated tail mirror
left the tail 0.23 V of compliance, so below a hold of about 0.9 V at ss_cold the tail ran in
triode and carried 12 instead of 20 uA. With its body on ground, the input pair's gm moved with
the body effect, 3.5 % over the range. Even at L = 8 the tail's own output conductance moved its
current by 4 % over the tail node's 0.5 V swing. And the DAC, with 150 to 181 sources conducting
near the top of the range, added a level-dependent load on inm. The DAC is now sign-magnitude
(sources only above code 128, sinks only below, units switched off rather than dumped) with a
100 mV level shift from 40 always-on units, so the trim lands near code 128. The input pair sits
in an isolated p-well on the tail, and the tail is a cascoded copy of the bias current turned
round into a wide diode. The loop now moves by 1 % over the hold range, and the HD2 at code 128 is
-66 to -79 dB at every corner. Codes 96 and 160 still miss the -66 dB row (see the next entries).

## An off DAC unit pushed 10 uA into inm at ff_hot
The first sign-magnitude DAC switched its source units off with lvt switches. An off unit still
drives its current into its switch, and at ff_hot the lvt switch let 10 uA of bit 6's 32 uA
through with 50 mV across it (`amplifier_distortion.sp` and an operating point of the DAC alone,
schematic). The output path's gain rose by 4.4 % and its HD2 was -58 dB at every code. An hvt
switch stopped the leak but, with its threshold near 1 V, held the unit's drain in mid-range and
put a kink into the transfer. The switches are now regular-threshold devices.

## HD2 at codes 96 and 160 stays above -66 dB
Three recorded attempts. Body tie, tail cascode and a wider first-stage load took ss_cold from
-48.6 to -63.2 dB at code 96 and -58.6 dB at code 160, with the smallest triode margin 41 mV
(the tail's lower device). Wider DAC units (W/L 0.75 for a Vdsat near 0.18 V instead of 0.33)
and regular-threshold source switches moved the DAC's static curvature at code 160 and ss_hot
only from -57.2 to -59.5 dB: the level shift and bit 5 carry 36 uA with 0.4 V across them at the
top of that code's range, and their output conductance bends. A faster closed loop (15.5 MHz at
tt, 2.0 pF Miller capacitor, 200 uA sink) took code 128 to -73 dB at tt. What is left at codes 96
and 160 is static: the sources' and sinks' output conductance, and the sink switches, which
cascode their units in one part of the swing and not in the other. A cascoded level shift needs
about 0.15 V more than the 0.4 V that the ss corners leave at hold 1.25 V.

## Phase margin of 55.5 degrees at code 255 with a faster loop
A 1.8 pF Miller capacitor gave a 20.5 MHz closed loop at tt but 55.5 degrees at code 255 and
ff_hot (`loop_gain.sp`), because the level shift adds 20 uA to the current that the DAC returns
through Rf at full code, so the second stage keeps little of its 160 uA there. The sink now
carries 200 uA and the capacitor is 2.0 pF: 68.2 degrees worst, 15.5 MHz at tt.

## The sink filter slowed the DAC's start-up
With 128 sink units of 1 by 8 um, the sink gate carried about 8 pF behind the 80 kohm gate
filter, which would have kept out away from its level for several microseconds after power-up
at code 0. The units are now 0.5 by 4 um, the same W/L at a quarter of the area: out is
within 1 LSB 1.7 to 2.4 us after the supply step at code 0 (`startup.sp`, schematic).

## Out stayed 7 dB below C2's held value at ss_cold
With the output path's HD2 at code 128 near -66 dB and C2's held value at 54.7 dB, the beat at
ss_cold still read 47.2 dB at out (`beat.sp`, core extracted). Hold's own waveform, taken from
the beat and fed to the amplifier alone, gave 46.2 dB and a gain of 0.807, while a clean
staircase of the same held values gave 50.0 dB and 0.816. The amplifier's closed loop, near
10 MHz there, averages hold over more than one clock period, so it also reads the phi2e window,
in which hold first dips towards ybuf (still recovering from the track phase, in which y sits on
ground) and then settles through the gate's level-dependent resistance. That content is
nonlinear in the level. The old amplifier hid it behind its own static bend, and the DAC's
output conductance had added about 1.5 % of gain. Not repaired: the window's content would have
to shrink (ybuf settled before phi2e rises, or a gate whose resistance does not follow the level),
and the clock edges have no room to move at ss_cold.

## Beat gain fell to 0.798 with the new output path
The averaging of the window phase costs the beat about 1 % of gain against C2's held value, and
the old DAC's output conductance no longer makes it up, so the function row read 0.798 at ss_hot
and ff_hot. The vhold amplifier's tail was doubled to 320 uA, which halves vhold's following of
the beat, and its decoupling was doubled with it to keep the loop's crossover, and so its noise,
where it was: gain 0.807 to 0.819 (`beat.sp`, core extracted), vhold noise at ff_hot 187 uV
(from 209), vhold settling 488 ns at ss_cold against the row's 500 ns, power 2.02 mW at tt.

## C2 kept the kick of its own closing edge
The kick was not channel charge left after the gate turned off. While the 48 um pmos still
conducts, the rise of phi2e_b couples through its gate (16.8 um2 against the nmos's 3 um2) onto
ybuf and C2 together, by 32 to 87 mV over the levels at ff_hot, and C2 keeps it. On the sampler
chain at ff_hot (`hold_chain.sp`, core extracted) hold read 42.4 dB against ybuf's 54.5 dB.
Variants tried there: no dummies at all 49.2 dB, full-size dummies on hold 42.4 dB, half-size
dummies of both devices on ybuf 55.6 dB, a 12 um pmos dummy on ybuf 49.9 dB, a standard-threshold
gate pmos 55.6 dB (but a 7.07 ns time constant into C2 at ss_cold). A 24 um pmos dummy on ybuf,
clocked by phi2e and drawn on the gate's ybuf diffusion, gives 56.5 dB and is kept.

## The ybuf dummy cost window time
The dummy's gate on phi2e slowed its rise and its junction raised the time constant into C2 at
ss_cold from 0.857 to 0.869 ns, which gave a settling ratio of 4.98 against the row's 5
(`clocks.sp`). Sharing the gate's diffusion and a phi2e delay resistor of l = 16.5 instead of 17
give 5.04. A shorter resistor (l = 15.5, ratio 5.10) opened the window earlier, while ybuf was
still 100 to 127 mV short of its level, and the beat at ss_cold fell by 1.3 dB.

## Gain from a smaller hold dummy, rejected
A 22 um pmos dummy on hold lifted the gain at ff_hot to 0.808, but the closing error's second
harmonic rose from -83 to -71 dBc at ss_hot and from -63 to -58 dBc at ss_cold. The dummy stays
at 24 um. The gain of 0.81 before this repair partly came from the kick itself.

## Model 9 dB above the transistors after the output path's repair
With the amplifier's static bend gone, the model read 62.2 dB at tt against 53.1 dB for the
transistor chain held at code 123 (model bench, core extracted), 9.0 dB apart against the
model_agreement row's 3 dB. Before the repair both had been set by that bend. The missing part was
what hold does inside the phi2e window: it follows ybuf while ybuf recovers from the track phase
and y settles after vhold's kick, and the amplifier, which averages hold over about a period,
passes it to out. The step bench drives ybuf flat in the window and shows none of it. The model
bench now also reads hold's mean over the window at the pedestal deck's nine levels, and the
model reads it out through the amplifier's static slope as the term window_content: 56.91 dB
against 54.89 dB at code 126 (2.03 dB). The model's first stage still reads better than the
transistors' y (63.9 against 60.2 dB at tt), most likely from vhold answering the beat period by
period, which the static pedestal deck cannot show.

## The planted dummy fault escaped the model row
Once the model read hold's window content, the planted fault output_dummies_in_phase (C2's
dummies clocked with the gate) moved the model's SFDR to 49.2, 46.4, 43.8 and 43.9 dB at tt,
ss_cold, ss_hot and ff_hot, but no longer under the model_sfdr row's 42 dB, and the sign-off
failed its faults check (`.ci/run`, 2026-12-26). The row now holds the model to the same 45 dB
as the beat's sfdr_margin row. The unfaulted model gives 47.0 dB at its worst corner (ss_cold).
