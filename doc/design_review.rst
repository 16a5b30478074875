Design review
=============

The plan was reviewed twice by reading and hand calculation. Each finding below is a failing case
that the reviewers could show, with the fix that the design carries and the bench or run that
covers it. Where the covering run does not exist yet, the table says so and the item stands in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A resistive vhold (about 20 kohm) sags 40 to 50 mV each hold phase and follows the input,
       so the beat gain falls to about 0.8.
     - blocks function
     - vhold is driven by an amplifier, below 500 ohm at 100 MHz, with at least 10 pF of MIM
       decoupling.
     - ``beat.sp`` prints ``beat.gain`` and the vhold ripple at every corner. ``vhold_loop.sp``
       prints the impedance at 100 MHz, held to 500 ohm by the row ``vhold_impedance``.
   * - R2
     - An early tap of phi2 joins C2 to the buffer before y has settled, and the hold node dips
       by up to 0.5 V every cycle (36 to 40 dB SFDR at ss_cold).
     - blocks sfdr
     - phi2e rises at least 1 ns after phi2 and falls at least 100 ps before it.
     - ``clocks.sp`` at every corner, held by the rows ``clock_phi2e_delay`` and
       ``clock_phi2e_early``. The window that this left for C2 was too short at ss_cold; the
       review of the first circuit (F1 below) re-timed the phases.
   * - R3
     - The follower's level shift moves by about 0.45 V over the corners, beyond the output
       amplifier's input window.
     - blocks sfdr at ss_hot
     - vhold comes from a follower replica inside the vhold amplifier's loop, so the buffer
       output stays centred near 1.05 V. The amplifier's window covers 0.85 to 1.25 V.
     - ``loop_gain.sp`` prints the window at every corner, held by the rows ``amplifier_window_low``
       and ``amplifier_window_high``. ``beat.sp`` at ss_hot.
   * - R4
     - An 8 um2 nfet_01v8_lvt comparator pair has 2.7 mV rms offset, twice its budget.
     - blocks trim
     - nfet_01v8 input devices of at least 30 um2 each, in strong inversion.
     - ``comparator_offset.sp`` over 20 seeds at every corner (row ``comparator_offset``) and
       ``trim.sp`` over 20 seeds at typical (row ``trim``).
   * - R5
     - A 50 ohm change of switch resistance over the input range alone gives -48 dB HD2.
     - degrades sfdr margin
     - M1 and the mux change by at most 12 ohm at typical (now M1 128 um, mux 96 um
       nfet_01v8_lvt and 40 um pfet: 6.8 ohm at tt, core extracted).
     - ``track_bandwidth.sp`` prints the resistance at five levels, held at typical by the row
       ``switch_resistance_change`` and at the slow corners by ``switch_resistance_change_ss``
       (F3 below). ``beat.sp`` at every corner.
   * - R6
     - A DAC fed from the constant-gm current gives only ±178 mV range at ss_cold.
     - blocks centring at ss_cold
     - The DAC reference is vtarget across a res_high_po copy of Rf's unit.
     - ``dac_range.sp`` at every corner (rows ``dac_range_up`` and ``dac_range_down``).
       The logic bench (row ``logic_bench``) runs 41 searches that end at code 0 and 41 that
       end at code 255 among its 1037 cases.
   * - R7
     - Rf = 10 kohm, the DAC and the amplifier give up to 224 uV at 105 C.
     - degrades noise margin
     - Rf = 5 kohm with a ±60 uA DAC and a 15 MHz closed loop.
     - ``noise.sp`` at every corner (row ``noise``), with the DAC at full code.
   * - R8
     - The beat runs backwards in time, which the first text of the plan got wrong.
     - wrong description
     - The output is stated as -vin(-t) in equivalent time.
     - The datasheet states it. ``tests/test_model.py`` samples a rising sawtooth through the
       model and requires the record to match -vin(-t) and to fail against the inverted or the
       forward copy.
   * - R9
     - The trim starts while bias and vhold still settle.
     - degrades trim margin
     - Bias and vhold settle within 0.5 us, before ``rst_n`` is released.
     - ``startup.sp`` prints the vhold settling time, held by the row ``vhold_settling``.
       ``beat.sp`` releases ``rst_n`` at 0.45 us.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A trim that sticks at every bit passes gain and SFDR at ss_cold with the output 150 mV
       off its target, because only typical judged the trim.
     - blocks function at the corners
     - ``beat.sp`` prints the distance of the output from vtarget with vcal still selected after
       the search. The comparator's tail keeps headroom at ss_cold. The beat at ss_cold then
       showed a wrong bit-6 decision from a slow output, so the comparator is strobed just
       before the next step, which gives each code almost a whole trim_clk period to settle.
     - Row ``trim_target`` holds ``beat.trim_error_mv`` to 10 mV at every corner.
       ``comparator_offset.sp`` prints the tail margin at every corner (row ``comparator_headroom``).
       ``trim_logic.sp`` prints the delay from the strobe to the search's step (row
       ``trim_strobe_delay``).
   * - 2
     - M1's channel charge pulls the floating plate y below ground after M2 opens, so M2 leaks
       a signal-dependent charge at ff_hot.
     - degrades sfdr
     - A half-size dummy on x, clocked by phi1_b, takes back M1's charge.
     - ``pedestal.sp`` prints the lowest y between phi1e falling and phi2 rising over nine input
       levels (row ``plate_lowest``).
   * - 3
     - Only the output amplifier's loop was shown stable. The vhold and DAC reference loops
       could ring after every supply or load step.
     - hides instability
     - Both loops are broken in their own benches with their real loads.
     - ``loop_gain.sp`` prints the DAC reference loop's margin (row ``dac_phase_margin``) and
       ``vhold_loop.sp`` the vhold loop's (row ``vhold_phase_margin``), at every corner, each
       failing below 55 degrees.
   * - 4
     - Probing x alone in track hides M2's resistance, so a slow M2 passes the bandwidth row.
     - hides a bandwidth miss
     - ``track.bandwidth_mhz`` is the -3 dB frequency of V(x) - V(y) relative to the source
       voltage ahead of the 200 ohm.
     - ``track_bandwidth.sp`` with ``rodscope.measure.bandwidth``, run on the drawn core alone by
       ``signoff run signoff/rodscope_core.toml`` (511.3 MHz at ss_hot, 629.6 MHz at best,
       extracted) and with the whole chain in ``signoff/rodscope.toml``.

Review of the first circuit
---------------------------

The first circuit's review found six cases, F1 to F6. Every figure below names the bench that
made it; "extracted" means that the first track-and-hold and its follower were simulated from
their drawn layout, with the other blocks as schematics, and "schematic" that every block was.
The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 105 C) and ff_hot
(1.98 V, 105 C).

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - ``beat.sp`` at ss_cold gave 36.4 dB (HD2): phi2e was high for 1.3 ns, about one time
       constant of C2 through its gate and the follower.
     - blocks sfdr
     - The clock splits the period unevenly: phase 2 ends an RC after the rising clock edge, so
       phi1 is about 3 ns and phi2 about 5.8 ns at ss_cold while phi1e stays two gates behind
       its clock edge. The phi2e delay is an RC started by phi1's fall with the gate chain on
       both paths. The time constant into C2 was set by the follower more than by the gate
       (Design failures, "C2's time constant set by the follower, not the gate"), so the
       follower has sixteen 6 um units, the gate 20/48 um with half-size dummies, and phi2e and
       phi2e_b come from one node so that the gate's devices close together (Design failures,
       "Transmission gate charge left on C2 by skewed phases").
     - ``clocks.sp`` prints every line of the budget and the time constant over 0.85 to 1.25 V
       (rows ``clock_phi2e_high``, 4 ns, and ``clock_settling_ratio``, 5; worst 4.37 ns and 5.11
       at ss_cold). ``beat.sp``: 44.5 dB worst on the schematic (ss_hot) and 45.8 dB worst
       extracted (ss_cold), against 42 dB (row ``sfdr``) and 45 dB (row ``sfdr_margin``). The
       review's targets before drawing, 48 dB at every corner on the schematic and 52 dB on the
       hold node at the ss corners, were not reached: the schematic gave 46.6 dB at ss_cold and
       44.5 dB at ss_hot; the attempts are in Design failures.
   * - F2
     - HD2 terms of one tone add as phasors, so the plan's power sum hid 6 dB.
     - degrades sfdr margin
     - The budget sums each phase group linearly and the groups as powers.
     - ``make node-table`` samples y, ybuf, hold and out once a period at every corner; the
       table and its reading against the budget are in the section "Node table" below. The
       model bench prints each term of the budget, each group's linear sum and the total at
       every corner (``make model-table``, section "Model against the transistors").
   * - F3
     - The switch resistance changed by 20.1 ohm at ss_cold and 29.5 ohm at ss_hot against
       15 ohm, and ybuf's SFDR was 8 dB under y's at ss_cold.
     - degrades sfdr
     - The row ``switch_resistance_change_ss`` holds the ss corners to 15 ohm. Doubling the
       switches met it but cost y 9 dB at ss_cold through their junctions, so the design keeps
       128 um and 96 um and the row stays on the pending list (19.5 ohm at ss_hot, extracted).
       The follower's current-source units are 24/1 um, and ybuf is now 0.8 dB under y at
       ss_cold (node table, extracted).
     - ``track_bandwidth.sp`` at every corner; the node table.
   * - F4
     - Noise was 391 uV at tt against 400 uV, with no line for the vhold loop.
     - degrades noise
     - ``noise.sp`` prints each term and splits the hold term into the vhold loop, the
       transmission gate and the rest (follower, M3 and the open mux), with kT/C2 from its own
       copy. The plate term integrates V(x) - V(y) of the copy that holds the plate just before
       M2 opens. The vhold replica's network uses 10 and 5 kohm units.
     - ``noise.sp`` at every corner (row ``noise``, 400 uV, met: 394.0 uV worst at ff_hot,
       extracted). The plan's 360 uV (row ``noise_budget``) is missed at ff_hot and stays on the
       pending list; see the section "Noise and vhold" below.
   * - F5
     - vhold moved 26 to 31 mV each cycle, four to eight times what M3's charge explains.
     - open question
     - The ripple is the charge of about 0.3 pF on x swinging between the input and vhold each
       period, not M3's channel charge; its level-dependent part also took 8 % of the gain
       until the vhold amplifier's tail was doubled.
     - ``vhold_ripple.sp`` prints vhold's error at the end of phi2 against an idle copy at
       0.15, 0.35 and 0.55 V; see the section "Noise and vhold" below.
   * - F6
     - 0.1 ns steps had moved SFDR by up to 1 dB against 50 ps.
     - degrades trust in sfdr
     - The step is a deck parameter.
     - ``make step-check`` runs the beat at ss_cold at 0.1 ns and 50 ps; see the section
       "Time step" below.

Node table
----------

``make node-table`` runs ``beat.sp`` at the four corners with the core extracted and samples y
and ybuf 0.5 ns before phi2e falls, hold in the middle of the next track phase and out at the
beat's own reading instant, each once a period over one beat period. Its generated record, the
node table, is kept under doc/records; the SFDR figures, in dB, are:

.. list-table::
   :header-rows: 1

   * - corner
     - y
     - ybuf
     - hold
     - out
     - limiting stage
   * - tt
     - 59.4
     - 58.9
     - 52.6
     - 51.3
     - second track-and-hold
   * - ss_cold
     - 56.1
     - 55.3
     - 53.1
     - 45.8
     - output amplifier and DAC
   * - ss_hot
     - 59.7
     - 59.9
     - 49.7
     - 47.7
     - second track-and-hold, then the output amplifier
   * - ff_hot
     - 57.8
     - 55.0
     - 42.8
     - 50.1
     - second track-and-hold

The hold column reads C2 while it holds, so it carries the gate's charge error in full, while
out follows C2 through the amplifier's 15 MHz loop over the whole period, tracking phase
included; where out reads better than hold (ff_hot), this averaging is the likely reason, and it
was not checked further. Against the plan's phase-grouped budget at the ss corners (level group
-52.6 dB, rate group -53.2 dB, total -49.9 dB), the first track-and-hold and the follower are
inside their lines (y and ybuf at 55 to 60 dB, where the budget allows the pedestal, switch
resistance and follower terms together about -54 dB). The output amplifier is not: the budget
gave it -80 dB, but a DC sweep of the amplifier with the DAC at code 179 (the beat's code at
ss_cold, schematic, outside CI) gives an HD2 of -56.6 dB over 0.83 to 1.18 V and -49.2 dB over
0.85 to 1.25 V, where its transfer bends toward the top of the window. The second track-and-hold's
charge error, budgeted at -68 dB, reads -43 to -53 dB at hold.

Noise and vhold
---------------

``noise.sp`` at the four corners with the core extracted gives, in uV rms at out:

.. list-table::
   :header-rows: 1

   * - term
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - plate, V(x) - V(y) as M2 opens, referred to out
     - 73.0
     - 61.1
     - 79.6
     - 86.9
   * - hold, all
     - 226.7
     - 178.5
     - 241.8
     - 286.0
   * - hold: vhold loop
     - 167.8
     - 132.5
     - 174.1
     - 209.6
   * - hold: follower, M3 and the open mux
     - 135.2
     - 104.9
     - 150.3
     - 174.9
   * - hold: transmission gate and dummies
     - 70.5
     - 57.5
     - 74.7
     - 85.3
   * - kT/C2, C2 charged through a resistor
     - 99.6
     - 83.3
     - 105.9
     - 118.4
   * - amplifier, Rf and DAC at full code
     - 231.0
     - 234.5
     - 240.7
     - 256.7
   * - estimate, plate, hold and amplifier as powers
     - 331.8
     - 300.9
     - 350.3
     - 394.0

kT/C2 is printed from its own copy and is not added again: C2's own sampled noise is the
integral of the gate's and the follower's noise on it, which the hold lines already hold. The
extracted sampler's devices have no names, so M3 can no longer be split from the follower, and
M2's gate in the hold copy sits 0.3 V under ground so that its off-state leakage does not charge
the floating plate for the seconds of a static analysis. The first bench gave an amplifier term
of 234 uV at tt and 96 uV at ss_hot; its amplifier copy took its input from a C2 behind an open
gate, whose level only leakage set. The bench now holds that input at the held level through an
inductor and 10 nF, and the term reads 231 to 257 uV at every corner; the old bench was not run
again to trace its 96 uV further. The total meets the specification's 400 uV and misses the
plan's 360 uV at ff_hot, where the vhold loop and the amplifier both grow with temperature and
the fast corner's wider loops.

``vhold_ripple.sp`` runs three copies of the sampler chain with its clock at 0.15, 0.35 and
0.55 V for 400 ns and reads vhold as phi2 falls in the last period, against an idle copy whose
hold switch stays open. With the core extracted, vhold ends under the idle copy by:

.. list-table::
   :header-rows: 1

   * - corner
     - 0.15 V
     - 0.35 V
     - 0.55 V
     - per volt of input
     - bow at 0.35 V
     - swing in the period, 0.15 to 0.55 V
   * - tt
     - 29.3 mV
     - 21.4 mV
     - 14.8 mV
     - 36.4 mV
     - 0.64 mV
     - 21.6 to 10.6 mV
   * - ss_cold
     - 31.2 mV
     - 19.3 mV
     - 10.8 mV
     - 51.1 mV
     - 1.76 mV
     - 15.4 to 5.0 mV
   * - ss_hot
     - 41.0 mV
     - 29.2 mV
     - 19.9 mV
     - 52.8 mV
     - 1.28 mV
     - 20.0 to 9.3 mV
   * - ff_hot
     - 27.7 mV
     - 20.1 mV
     - 15.2 mV
     - 31.3 mV
     - 1.41 mV
     - 30.1 to 16.7 mV

The per-volt figure is a gain loss of 3 to 5 % in the beat; the bow of 0.6 to 1.8 mV is this
static copy's, and the beat's y node, which carries it, reads 56 to 60 dB. The swing follows vhold minus the input, as the charge
of about 0.3 pF on x (M1's drain, the dummy's channel, M3 and the wiring) does when x moves
between the two each period; M3's channel charge, about 30 fC, moves the 12.6 pF of decoupling
by about 2 mV.

Time step
---------

``make step-check`` ran the beat at ss_cold, the worst corner with the core extracted, at the
deck's 0.1 ns step and at 50 ps. SFDR moved from 45.81 to 46.59 dB and the hold node from 53.11
to 54.00 dB, with the gain at 0.822 in both; the 0.1 ns figure that CI holds is the lower of the
two by 0.8 dB. Its generated record, the step check, is kept under doc/records.

Crossings
---------

``make crossings`` runs each block's bench (track, loop, vhold, startup, pedestal, clocks,
comparator, dac, trim_logic and noise) at ss_cold and at three crossings that the
specification's ranges allow: ff_hot_low (ff devices, 1.62 V, 105 C, low resistors and
capacitors), ss_low_passives (ss devices, 1.62 V, 27 C, low resistors and capacitors) and
ff_high_passives (ff devices, 1.98 V, 27 C, high resistors and capacitors), with the core
extracted. Its generated record is kept under doc/records. Every block works at every crossing.
Two rows miss there: the slow-corner switch resistance row, 16.2 ohm at ss_low_passives, from
the same cause as at ss_hot, and the plan's noise budget, 386.5 uV at ff_hot_low. The first is on the
pending list as a crossing case, and the second's row is pending for ff_hot already. The closest passes are the phi2e delay, 1.003 ns at ss_low_passives against 1 ns,
where the low resistors shorten the RC while the slow gates stay slow, and the settling ratio,
5.10 at ss_cold.

Mismatch
--------

``make mismatch`` runs ``trim.sp`` over the 20 fixed seeds at ss_cold and ff_hot with the core
extracted (review R6); the sign-off itself runs the same 20 seeds at tt. The worst trim errors
are 4.86 mV at ss_cold, 3.40 mV at ff_hot and 4.56 mV at tt (``signoff sim`` at tt), against
the specification's 10 mV and the plan's 8 mV. The offsets before trim are 102.5 to 131.7 mV at
ss_cold, 64.8 to 86.1 mV at ff_hot and 83.9 to 108.2 mV at tt, and the final codes 168 to 181,
150 to 160 and 160 to 171 respectively. Its generated record is kept under doc/records.

Review of the model and the trim logic
--------------------------------------

The error-and-noise model, the trim logic's benches and flow, and the planted faults were reviewed
after they were built. The model, the model bench, the changed and new decks, the Makefile, CI's
script and the flow script and its SDC were read in full, and the two SystemVerilog testbenches,
their case generator and their tests in part. The model bench was run at every corner with the
core extracted, and the model was set against the transistor node table term by term. Each
finding below has the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - A model of static curves alone gave 56.9 dB at tt against the transistors' 51.3 dB.
     - blocks model_agreement
     - The output amplifier's closed-loop time constant is swept over the hold level, and the
       model reads the output at the beat's phase, 7.85 ns after C2 takes its step (new rate
       term ``amplifier_settling``).
     - The model bench at tt (row ``model_agreement``); Design failures, "Model 5.6 dB above the
       transistors at typical".
   * - M2
     - Read in the middle of the track phase or averaged over the period, C2's static curve
       either leaves ff_hot 6.8 dB under the transistors or tt 3.4 dB over them.
     - degrades model trust
     - C2 is read 0.5 ns after phi2e falls, the gate's charge as the budget defines it. The share
       of the window in what the amplifier sees is not modelled, and the section below gives the
       model's distance from the transistors at every corner.
     - ``make model-table``; Design failures, "Model's C2 reading and its first planted fault".
   * - M3
     - At ss_cold the model is 3.8 dB above the transistors, where the node table puts the loss
       between hold and out (53.1 to 45.8 dB) and the model's two amplifier terms give
       -59.9 and -52.2 dB.
     - degrades model trust at ss_cold
     - None yet. The amplifier's large-signal settling and its pull on C2 while it settles are
       not in the model.
     - ``make model-table`` beside ``make node-table``.
   * - M4
     - C2's dummies clocked in phase with the gate raise the model's gain at ss_cold from 0.824
       to 1.049, just inside the function row's 1.05. By hand it was run at ss_cold alone, where
       the model SFDR falls to 39.6 dB.
     - the fault is caught at one corner
     - The fault ``output_dummies_in_phase`` is aimed at the row ``model_sfdr`` (42 dB at every
       corner).
     - The whole sign-off's fault check.
   * - M5
     - The stock flow buffers ``decision`` with a 0.57 ns delay cell, inside its 3.9 ns window
       from the comparator's decision to the search's step.
     - degrades setup slack
     - None needed: the worst setup slack is 2.44 ns at the slow corner with a 5 % derate.
     - The flow bench (row ``logic_setup``).
   * - M6
     - The comparison beat holds the model's trim code (163) while the transistor search ends at
       164, and one code moves the transistor SFDR at tt by 1.4 dB (52.5 and 51.1 dB).
     - degrades model_agreement's meaning
     - The datasheet gives both figures beside the beat bench's 51.3 dB; the model's own code is
       kept because the model predicts the chain at the code that it computes.
     - The model bench at tt; ``beat_coded.sp`` run by hand at codes 163 and 164.

Model against the transistors
-----------------------------

``make model-table`` runs the model bench at every corner with the core extracted. Its terms set
beside the node table (``make node-table``, transistors):

.. list-table::
   :header-rows: 1

   * - Corner
     - Model SFDR
     - Transistor SFDR
     - Level sum
     - Rate sum
     - Largest terms
     - Node table: hold, out
   * - tt
     - 52.5 dB
     - 51.3 dB
     - -53.1 dB
     - -54.5 dB
     - C2's gate charge -60.0, amplifier settling -57.7
     - 52.6, 51.3 dB
   * - ss_cold
     - 49.6 dB
     - 45.8 dB
     - -49.5 dB
     - -50.9 dB
     - amplifier settling -52.3, amplifier -59.9, C2's gate charge -59.6
     - 53.1, 45.8 dB
   * - ss_hot
     - 45.0 dB
     - 47.7 dB
     - -43.9 dB
     - -49.1 dB
     - C2's gate charge -51.0, amplifier -51.8, amplifier settling -51.9
     - 49.7, 47.7 dB
   * - ff_hot
     - 43.3 dB
     - 50.1 dB
     - -42.5 dB
     - -54.5 dB
     - C2's gate charge -44.3
     - 42.8, 50.1 dB

The model and the node table agree on where the loss lies: the second track-and-hold at tt,
ss_hot and ff_hot, and the output amplifier at ss_cold. They disagree on how much of the hold
node reaches the output. At ff_hot the hold node reads 42.8 dB and the output 50.1 dB, so the
amplifier passes on only part of C2's gate charge, and the model, which passes all of it on, is
6.8 dB low. At ss_cold the model's amplifier terms leave it 3.8 dB high (finding M3). The budget's
own total at the ss corners was -49.9 dB; the model's group sums give -47.1 dB at ss_cold and
-42.8 dB at ss_hot, with the second track-and-hold's charge and the amplifier over their lines
(-68 and -80 dB).

Review of the built specification
---------------------------------

Once every row was built, the chain's CI was run on a clean clone and its circuits, benches,
model and drawn core were read as a design review. The nine findings, G1 to G9, and the runs
that cover them are below. Figures name their bench and corner; extracted means the drawn core
(sampler_core) from its layout and the other blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The loop bench held the DAC at code 128. At code 255 the DAC's 64 uA through Rf left the
       output stage 56 uA, and the margin at ff_hot was 50.3 degrees (``loop_gain.sp``, run here
       at the three codes).
     - blocks phase_margin
     - A 160 uA sink, degenerated like its mirror, 32 drive units and a 3 kohm nulling resistor:
       the stage keeps 96 uA at code 255. The comparator load is the comparator cell itself.
     - ``loop_gain.sp`` at every corner prints the margin at codes 0, 128 and 255 and gives the
       worst to the row ``phase_margin``: 65.8 degrees (ff_hot, code 255) worst, 72.1 degrees at tt. The closed loop
       at code 128 stays 11.9 MHz (ss_hot) to 17.1 MHz (ff_hot).
   * - G2
     - The agreement row read the transistors at the model's own code, and one code moved the
       transistor SFDR by 1.4 dB.
     - weakens model_agreement
     - The model bench holds the model and the chain at one stated code and prints both one code
       either side. The 1.4 dB was the transient's 0.1 ns step, not the circuit: with the code
       held, y carried H4 and H5 near -65 dB at code 165 and -76 dB at 164, and at 50 ps both
       codes agree within 0.05 dB. The held-code beat now runs at 50 ps.
     - Bench ``model`` at tt (row ``model_agreement``): model 53.92 dB against the chain held at code 164, 52.39 dB (1.53 dB); at 163, 53.93 and 52.40 dB; at 165, 53.90 and 52.38 dB. Design failures,
       "SFDR moved by one code".
   * - G3
     - The model put C2's gate charge on the amplifier for the whole period and read the
       amplifier as one small-signal pole; the two errors cancelled at tt.
     - weakens the model
     - Each period runs the phi2e window (hold settles towards ybuf, no charge) and then the hold
       phase (charge on hold). The amplifier's read comes from ``amplifier_step.sp``, which
       steps hold by up to 15 mV across the hold range at the trimmed code. pytest checks the
       split against a closed form.
     - ``make model-table`` (doc/records/model_table.md): the model against the beat bench with its own search is +1.74 dB at tt, +3.54 dB at ss_cold, -0.86 dB at ss_hot and -2.14 dB at ff_hot (from +1.2, +3.8, -2.7 and -6.8 dB). The beat bench at 0.1 ns reads up to 1.4 dB low, and ss_cold and ff_hot stay outside the 2 dB goal, listed in ``signoff/pending``.
   * - G4
     - The long records held only kT/C and jitter, so the datasheet's SNR was too high.
     - overstated SNR
     - The records draw the noise bench's terms (plate, vhold loop, follower, gate, amplifier) as
       sampled noise at the same corner, each read through the amplifier's pulse response.
     - ``make model-records`` (doc/records/model_records.md): 192 to 289 uV at out and an SNR of
       51.9 to 55.7 dB, model, after the repairs.
   * - G5
     - The noise row had 6 uV of room with the clock path's jitter left out.
     - endangers noise
     - ``clock_jitter.sp`` bounds the sampling edge's jitter from .noise of the phi1e chain, stage
       by stage through each edge's slope. ``noise.sp`` prints the amplifier line by source, and
       the sink's term was cut by degeneration.
     - Bench ``jitter`` at every corner: 183 fs (ff_hot) to 445 fs (ss_hot) at the sampling edge, 13 to 32 uV at out, run with `signoff sim signoff/rodscope.toml jitter --corner tt,ss_cold,ss_hot,ff_hot`; no row reads it, so the sign-off does not run it. Bench ``noise``: 387.9 uV at ff_hot, the amplifier line 248.1 uV (input pair 119.7, DAC sources and their gate 139.9, second stage and nulling resistor 109.4, DAC sink 82.1, amplifier sink 78.8, Rf 48.5).
       The plan's 360 uV stays pending.
   * - G6
     - About 115 ohm of unextracted wiring in the sampling loop.
     - degrades bandwidth, sfdr and noise margins
     - Via arrays at every riser end, a 1.2 um x strap, M2 against the array with a short return
       to nearby vss pins.
     - ``make resistance-records`` (doc/records/resistance.md): the loop's wiring falls to 38 ohm,
       the worst bandwidth with resistance is 487.7 MHz (ss_hot, from 434.5) and the beat at
       ss_cold 49.42 dB (47.3 dB before the repair).
   * - G7
     - The follower cell had no substrate tap, so its extraction held an untied substrate node.
     - extracted rows assumed an ideal substrate
     - A ptap ring on vss around and between the follower's n-wells.
     - The core configuration's extraction (``signoff run signoff/rodscope_core.toml``), with no
       untied substrate node.
   * - G8
     - The core was two cells joined by an ideal wire, and y and ybuf were not drawn.
     - degrades trust in every extracted row
     - One drawn cell, sampler_core, with y short on met4 over its plate, ybuf at the edge
       towards C2, clock pins away from x and y, and a vss shield between the a and x tracks.
     - The core configuration (DRC, LVS, bandwidth 506 MHz (ss_hot)) and every bench of the chain.
   * - G9
     - The README had lost its block diagram and results table.
     - usability
     - The README opens with the design, a block diagram and the results table.
     - Reading the README.

The repair of G1 cost 40 uA of supply current (72 uW at tt) and, before the mirror was
degenerated, 17 uV of output noise at ff_hot; the degeneration took back more than that
(Design failures, "Output noise of 411 uV after the phase margin repair"). The clock generator
and the trim logic's boundary were rebuilt from the project's own gates on the way, which halved
the chain's simulation time.

Review after the repairs
------------------------

The repaired chain was run on a clean clone and read again at its worst corner. The four findings,
H1 to H4, and the runs that cover them are below. Beat figures come from ``make node-table``
(the drawn core extracted, every other block as its schematic); the output path's figures come
from ``amplifier_distortion.sp`` and ``loop_gain.sp`` (schematic).

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - Fed alone with a 1 MHz, 0.34 Vpp sine on hold at ss_cold, the amplifier with its DAC gave
       an HD2 of -48.6 dB, and its closed loop moved from 8.4 to 10.5 MHz over hold 0.75 to
       1.20 V. At code 173 the DAC's 150 to 181 conducting sources bent the static transfer to
       -56 dB, and the untrimmed chain sat 65 to 132 mV above the target.
     - weakens sfdr
     - A sign-magnitude DAC (sources above code 128, sinks below, units switched off through
       regular-threshold switches) with a 100 mV level shift, so the trim ends near code 128.
       The input pair sits in an isolated p-well on its tail, the tail is a cascoded copy of the
       bias current, the first-stage load is wider, and a 2.0 pF Miller capacitor with a 200 uA
       sink gives a 15.5 MHz closed loop at tt.
     - ``amplifier_distortion.sp`` at every corner (row ``output_hd2``, -66 dB): HD2 at code 128
       -73.2 (tt), -65.9 (ss_cold), -78.7 (ss_hot) and -77.9 dB (ff_hot); codes 96 and 160 miss,
       -57.7 dB worst (ss_hot, code 160), listed in ``signoff/pending`` with three attempts. The
       loop's -3 dB point moves by 1 % over hold 0.73 to 1.25 V at ss_cold (9.37 to 9.46 MHz),
       the smallest triode margin is 41 mV (the tail's lower device, whose drain the cascode
       holds still). Rows ``trim_offset`` and ``trim_code`` (beat, every corner) and their
       mismatch twins (trim, 20 samples at tt); ``phase_margin`` 68.2 degrees worst (ff_hot,
       code 255); noise 371.2 uV at ff_hot (from 387.9).
   * - H2
     - In the beat at ff_hot, ybuf rose 80 mV as phi2e_b rose, and C2 kept a level-dependent
       part of it: hold read 42.5 dB at ff_hot and 48.9 dB at ss_hot against ybuf's 56.1 and
       59.7 dB.
     - weakens sfdr
     - A pmos dummy on ybuf, clocked by phi2e, takes back the gate pmos's charge at the same
       edge; the hold-side pmos dummy is a little under half the gate pmos; the phi2e delay
       resistor is shorter. The clock bench prints the room on each edge against its row.
     - Row ``hold_kick`` (beat, every corner): C2's held value within 3 dB of ybuf's SFDR,
       1.16 dB (ss_cold), 2.72 dB (ss_hot) and -1.28 dB (ff_hot), but 3.24 dB at tt, listed in
       ``signoff/pending`` (``make node-table``). At ff_hot hold reads 56.1 dB (from 42.5). Clock
       rows at every corner (``clocks.sp``), with the room printed: 31 ps of window room at
       ss_cold, 24 ps of room on phi2e's early fall at ff_hot.
   * - H3
     - The same CI took 117.6 CPU-minutes on one machine and about twice that on another, so a
       CPU budget taken on one machine did not hold on the next.
     - blocks landing
     - CI is budgeted in wall time on 8 cores (aims at 30 minutes, at most 60), and ``.ci/run``
       prints its wall and CPU time.
     - The times printed by ``.ci/run`` at every landing.
   * - H4
     - After a supply step the DAC reference's 5 uA tail slewed about 13 pF of source gates for
       1.5 to 1.8 us, and a search started at 0.5 us ended at code 255.
     - blocks trim after a real power-up
     - A pull-down on the source gate, driven by an inverter on vtarget from the sense node,
       acts while sense is below about 0.5 V. The datasheet states a wait of 3 us from a valid
       supply to rst_n.
     - ``startup.sp`` holds the DAC with its reference and the amplifier at codes 0 and 255 from a
       100 ns supply step; row ``dac_settling`` (3000 ns): 1666 ns at tt, 2411 ns worst
       (ss_hot).
   * - Trim drift
     - The documents gave the trim's centring without its condition: the held code centres the
       beat only at the search's temperature and supply.
     - misleads
     - Both now state it; the datasheet says to trim again after either moves.
     - Documents only.

The beat after these repairs (``make node-table``, core extracted) reads 56.7 dB at tt, 47.1 dB
at ss_cold, 57.3 dB at ss_hot and 58.4 dB at ff_hot, with gains of 0.808 to 0.821. The last
review's goal of 50 dB at the worst corner is not reached: at ss_cold out sits 7 dB below C2's
held value, because the amplifier averages hold over more than a clock period and so reads the
phi2e window's level-dependent content (Design failures, "Out stayed 7 dB below C2's held value
at ss_cold"). The sfdr_margin row stays at 45 dB. The repairs cost 0.22 mW at tt (2.02 mW in
all): the vhold tail's doubling about 0.29 mW, the sink's 40 uA 0.07 mW and the amplifier's tail
branches 0.04 mW, less about 0.19 mW that the DAC's sources no longer dump.
