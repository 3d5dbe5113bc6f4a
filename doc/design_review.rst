Design review
=============

The plan was reviewed before design work by reading the specification and the architecture
(findings R1 to R9). A second reading and the review of the first cut, which ran the column
under mismatch, added C1 to C9. The change to a regulated ladder, bias lines from the core and
an interface block was reviewed once more against the specification alone (P1 to P6). The second
phase (reading at 10 MS/s, the sign-off closed, every block drawn) was reviewed against the design
as built (D1 to D5); the rows below hold D1, D2 and D4, which the 10 MS/s mode closes, and D5 as far as the 10 MS/s
work has paid for its runs. The review of commit bad380b (E1 to E6) and the third-phase review
(F1 to F5, of which F1, F3 and F4 bear on the single column) follow, with D3; F2 and F5 come with
the second column.

Every result below names its run. "Full run" is the ``signoff run`` of both configurations by
``.ci/run`` on a clean clone (signoff/dubcol.toml on the extracted core, all five corners);
"mc-column", "mc-column-10m" and "crossings" are the runs of ``make mc-column``,
``make mc-column-10m`` and ``make crossings`` (build/mc-column, build/mc-column-10m,
build/crossings), outside CI.

Threshold budget
----------------

The nominal least margin of OUT to a threshold (row threshold_margin) must be at least 0.25 LSB
at every corner. Mismatch adds two terms to it, largest at the smallest LSB (41.1 mV, R_F
4.19 kOhm, ff):

- comparator offset, three sigma of 2 mV: 6 mV, or 0.146 LSB;
- trim residual, at most half a step (0.6 mV at ff), times the noise gain in a read. With all 15
  rows on that gain is 1 + 15 R_F / 20 kOhm = 4.1, so the term is 2.5 mV, or 0.061 LSB.

Together they take 0.207 LSB. The 0.043 LSB (1.8 mV) left covers the ladder's tap error and the
tap shift once all comparators strobe, which their rows hold below 0.12 mV and 0.3 mV.

Noise is not in the 0.25 LSB. The .noise estimates of the noise bench (stretch rows noise_out,
noise_cmp_p, noise_cmp_n; ngspice has no periodic noise analysis, so these leave out the latch
and the sampling) give at most 0.017 LSB rms at OUT and 0.6 mV rms at an N-type preamplifier's
input (0.015 LSB at the smallest LSB): three sigma of their root sum of squares is 0.067 LSB. The least nominal margin
measured, 0.341 LSB at ss_hot (column bench of the full run), leaves 0.091 LSB over the gate, so
it holds the noise as well, with 0.024 LSB to spare; a design at exactly 0.25 LSB would not.

Random terms, vector by vector (review F3, F4)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The two terms above are not all that mismatch takes, and they are not the same on every vector.
Two more grow with the vector:

- the gain of R_F against the ladder's replica (F3). The thresholds are the replica's, the
  levels R_F's, so a relative error e between them moves level S against its tap by S e LSB.
  R_F is two units and the replica 29.3125, so e has a sigma of sqrt(1 + 2 / 29.3) times R_F's
  own: 0.537 % with the 0.518 % that the model's Monte Carlo measured on 20 copies of R_F at
  ff_cold (model_mc bench, sigma_rf). Three sigma of it is 0.24 LSB at full scale. The taps'
  spacing of 49.5 mV against the levels' 50 mV gives the higher sums 0.01 S LSB more nominal
  margin, which pays for 0.6 of it;
- the offset left after trim times each vector's own noise gain (F4): 1 + R_F G_rows at 5 MS/s,
  four units more with the 10 MS/s floor (R_F / 4 from BL to REF).

Each at three sigma and at the smallest LSB (ff_cold, R_F 4.19 kOhm), with the comparator's
sigma at its row's limit (2 mV) and the offset left after trim at its worst over the 150
calibration runs of the full run of commit fa25f3d (0.811 mV, ss_cold sample 25). Comparator
offset and gain add as a root sum of squares, the trim term linearly; "left" is what remains for
the systematic terms (level error, taps, kicks, the preamplifier's lag). Printed by
``python3 -m dubcol.budget --rf 4190 --sigma-cmp 2.0 --trim 0.811 --sigma-rf 0.00518``
(generated; the generator is dubcol/budget.py)::

   R_F 4190 Ohm, LSB 41.06 mV; comparator sigma 2 mV; offset left after trim 0.811 mV; R_F sigma 0.52 %, against the replica 0.535 %
   | vector | nominal margin | 3 sigma comparator | 3 sigma R_F against replica | trim left x noise gain, 5 MS/s | 10 MS/s | left, 5 MS/s | left, 10 MS/s |
   |---|---|---|---|---|---|---|---|
   | S0a | 0.663 | 0.146 | 0.000 | 0.020 | 0.099 | 0.497 | 0.418 |
   | S0b | 0.357 | 0.146 | 0.000 | 0.021 | 0.100 | 0.190 | 0.111 |
   | S1a | 0.357 | 0.146 | 0.016 | 0.024 | 0.103 | 0.186 | 0.107 |
   | S1b | 0.367 | 0.146 | 0.016 | 0.025 | 0.104 | 0.195 | 0.116 |
   | S2a | 0.367 | 0.146 | 0.032 | 0.028 | 0.107 | 0.190 | 0.111 |
   | S2b | 0.378 | 0.146 | 0.032 | 0.029 | 0.108 | 0.199 | 0.120 |
   | S3a | 0.378 | 0.146 | 0.048 | 0.032 | 0.111 | 0.192 | 0.113 |
   | S3b | 0.388 | 0.146 | 0.048 | 0.033 | 0.112 | 0.201 | 0.122 |
   | S4a | 0.388 | 0.146 | 0.064 | 0.036 | 0.115 | 0.192 | 0.113 |
   | S4b | 0.398 | 0.146 | 0.064 | 0.037 | 0.116 | 0.201 | 0.122 |
   | S5a | 0.398 | 0.146 | 0.080 | 0.040 | 0.119 | 0.191 | 0.112 |
   | S5b | 0.408 | 0.146 | 0.080 | 0.041 | 0.120 | 0.200 | 0.121 |
   | S6a | 0.408 | 0.146 | 0.096 | 0.045 | 0.124 | 0.189 | 0.110 |
   | S6b | 0.418 | 0.146 | 0.096 | 0.045 | 0.124 | 0.198 | 0.119 |
   | S7a | 0.418 | 0.146 | 0.112 | 0.049 | 0.128 | 0.185 | 0.106 |
   | S7b | 0.429 | 0.146 | 0.112 | 0.049 | 0.128 | 0.195 | 0.116 |
   | S8a | 0.429 | 0.146 | 0.128 | 0.053 | 0.132 | 0.181 | 0.102 |
   | S8b | 0.439 | 0.146 | 0.128 | 0.053 | 0.132 | 0.191 | 0.112 |
   | S9a | 0.439 | 0.146 | 0.145 | 0.057 | 0.136 | 0.176 | 0.097 |
   | S9b | 0.449 | 0.146 | 0.145 | 0.057 | 0.136 | 0.186 | 0.107 |
   | S10a | 0.449 | 0.146 | 0.161 | 0.061 | 0.140 | 0.171 | 0.092 |
   | S10b | 0.459 | 0.146 | 0.161 | 0.062 | 0.141 | 0.181 | 0.102 |
   | S11a | 0.459 | 0.146 | 0.177 | 0.065 | 0.144 | 0.165 | 0.086 |
   | S11b | 0.469 | 0.146 | 0.177 | 0.066 | 0.145 | 0.175 | 0.096 |
   | S12a | 0.469 | 0.146 | 0.193 | 0.069 | 0.148 | 0.158 | 0.079 |
   | S12b | 0.480 | 0.146 | 0.193 | 0.070 | 0.149 | 0.168 | 0.089 |
   | S13a | 0.480 | 0.146 | 0.209 | 0.074 | 0.153 | 0.151 | 0.072 |
   | S13b | 0.490 | 0.146 | 0.209 | 0.074 | 0.153 | 0.161 | 0.082 |
   | S14a | 0.490 | 0.146 | 0.225 | 0.078 | 0.157 | 0.144 | 0.065 |
   | S14b | 0.500 | 0.146 | 0.225 | 0.078 | 0.157 | 0.154 | 0.075 |
   | S15a | 0.500 | 0.146 | 0.241 | 0.082 | 0.161 | 0.136 | 0.057 |
   least left: 0.136 LSB at 5 MS/s (S15a), 0.057 LSB at 10 MS/s (S15a); it holds the systematic terms (level error, taps, kick, the preamplifier's lag)

So the least room is at full scale, not at the small sums where the nominal margin is least: at
5 MS/s 0.136 LSB remain on S15a for the level error (0.17 LSB nominal at ss_hot at worst, in a
larger LSB) and the taps, and at 10 MS/s 0.057 LSB, less than the preamplifier's lag and the
taps' kick at that rate take (E1, D1). An R_F of four series pairs of units (eight units, the
same value) would halve the gain term to 0.12 LSB at full scale; it costs four times R_F's area
and parasitic capacitance at BL and FB, against the no-row phase margin (58 deg at ff_hot on the
extracted core, 55 deg the row), and a redrawn core. It is weighed here, not taken in this
build; the column's mismatch runs (make mc-column) already carry the term, since their margins
are taken against the simulated taps.

Reading at 10 MS/s
------------------

With RATE high the clock period is 100 ns and the word lines change 15 ns after the strobe, three
times the slowest decision at 0.5 mV overdrive (5.35 ns, P type at ss_cold, row
cmp_decision_p), so OUT and the comparators' preamplifiers have 85 ns. Three poles in cascade
share that window, each a term of its own (full run; ss_hot is the slowest corner):

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - pole
     - time constant
     - left at the read, full-scale step
   * - the loop with all rows on, RATE high (noise gain up to 9.4 with the floor)
     - 14 ns (crossover 11.3 MHz at ss_hot, loop bench, fu_all_10m_mhz)
     - together with R_F C_F: 0.007 LSB at ss_hot, 0.037 LSB at worst (tt, where the step
       overshoots), settle bench, read_10m_lsb
   * - R_F C_F with C_F's part A (16 x 16 um)
     - 2.6 ns (tt) to 3.4 ns (ss_hot)
     - in the line above
   * - the preamplifier's output, R_L C (P type 16 ns at tt, 20 ns at ss_cold; N type 9 to 11 ns)
     - unchanged
     - 6.7 mV referred to its input, P type at ss_hot, 0.12 LSB; N type at most 0.2 mV
       (cmp_10m bench, row cmp_residue_10msps)

Against the 0.357 LSB a level has at best, at ss_hot: the least nominal margin of OUT at 10 MS/s
is 0.325 LSB (column_10m bench; it holds the OUT terms above and the static terms of the
threshold budget, with the offset left after trim times the larger noise gain). The P type's
residue takes 0.118 LSB of it and three sigma of comparator offset 0.105 LSB (6 mV at 57 mV),
which leaves 0.10 LSB; the trim residual's spread over samples comes out of that. The residue
above is for a step onto a still tap. In the column the taps are pulled by the comparators'
inputs during a full-scale step and still recover at the strobe, and OUT is still rising, so a
saturated preamplifier lags a difference that moves: over the mismatch run at ss_hot
(mc-column-10m, doc/mismatch.md) 1 of 30 samples misreads the full-scale vector after the zero
one (D15, 10.9 mV above its tap at the strobe). The preamplifier pole was not halved in this
build; that, with the load switched together with a doubled tail at 10 MS/s, is the open step of
D1.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run, and result
   * - R1
     - ss_hot, step 1.2 mV, comparator 1 at +9 mV: a truncating search leaves 2.15 mV
     - serious
     - Half-unit rounding cell switched on in the chosen polarity when the search ends; step 0.65 to 1.2 mV over the corners
     - RTL bench, offsets -25 to +25 mV at three steps and comparator offsets 0 and ±6 mV, every PG phase (row logic_failures): 0 cases worst, at tt (at most 0); offset_after_trim over 30 mismatch samples at each corner: 0.843 mV worst, at ff_cold sample 3 (at most 2)

   * - R2
     - ss_hot, 1.62 V, S = 15: full scale 1.28 V, an output stage clipping at 1.2 V gives 0.46 LSB
     - serious
     - Output swing to 1.32 V at 1.62 V with at least 72 dB loop gain there
     - column bench at ss_hot (codes_exact, level_error): 0.164 LSB worst, at ss_hot (at most 0.35); loop bench, all rows on (row loop_gain): 75.1 dB worst, at ss_hot (at least 72)

   * - R3
     - ff_cold: the fixed-mV error terms exceed the margin at the smallest LSB
     - serious
     - Budget kept in LSB at the smallest LSB; threshold_margin made a gate (see the budget above)
     - column bench, row threshold_margin: 0.341 LSB worst, at ss_hot (at least 0.25)

   * - R4
     - ss_cold, a level 0.5 mV from its tap: regeneration outlasts 10 ns and follows the next vector
     - serious
     - Word lines change 30 ns after the strobe; decision within 20 ns at 0.5 mV
     - cmp bench at both ends of each type's range (rows cmp_decision_p, cmp_decision_n, cmp_wrong): 5.35 ns worst, at ss_cold (at most 20); 3.23 ns worst, at ss_hot (at most 20); 0 decisions worst, at tt (at most 0)

   * - R5
     - ss_cold: comparators near the split keep 0.1 V or less for overdrive and tail
     - serious
     - Low-Vt input pairs; split between P (T1 to T7) and N (T8 to T15) types at 0.72 to 0.79 V
     - cmp bench at the range ends, ss_cold (the same rows as R4)

   * - R6
     - ff_cold, no row on, weights 1: the bitline pole costs 30 to 40 deg at the crossover
     - serious
     - C_F across R_F; no-row margin taken with weights all 1 and all 0 at every corner, on the schematic and the extracted core
     - loop bench, rows pm_no_rows and pm_all_rows, extracted: 60 deg worst, at ff_hot (at least 55); 99.3 deg worst, at ff_hot (at least 55); schematic: 65.0 deg worst, at ff_hot (core schematic, loop bench with --schematic)

   * - R7
     - ss_hot: T15 from 72 kOhm with 5 pF settles 100 mV low at the first read
     - serious
     - Tap decoupling 0.5 pF; the ladder regulated and fed at low impedance (P1)
     - column bench, row ladder_at_done: 0.00323 mV worst, at ss_cold (at most 0.3); ladder bench, row ladder_settle: 4.13e-05 mV worst, at ss_cold (at most 0.3)

   * - R8
     - ff_cold calibration: comparators 2..15 strobing kick OUT by several mV
     - moderate
     - The strobe CLKG of comparators 2..15 runs only once DONE is high
     - cal bench, row cal_strobes_idle: 0 toggles worst, at tt (at most 0)

   * - R9
     - 150 calibration runs at the column's rate would take 675 core-minutes
     - moderate
     - Seconds per simulated us measured first; the calibration deck's clock starts 150 ns before PG and the deck ends 0.3 us after DONE; the search decks hold a 0.1 ns step only around the clock edges; the planted DAC fault runs the DAC's own model bench
     - every bench's run time, README table of simulation cost: 170 core-minutes of decks and about 30 of command benches, 28.0 minutes on 8 cores with the faults, full run (README, simulation cost)

   * - C1
     - A code found at 0 C and read at 85 C is worth 2.5 mV more (tt)
     - major
     - A retrim request between reads, with the rule of when it is due
     - trim_drift bench (rows trim_drift, retrim_interval): 2.59 mV worst, at ss_cold (printed); 19.6 K worst, at ff_cold (printed); rtl bench, row retrim_time (the request in rtl/dubcol_logic.sv): 3.50 us (at most 4)

   * - C2
     - N type at 3.0 to 3.9 mV sigma: with the nominal margin some chips misread
     - serious
     - Sigma at most 2 mV for both types at both range ends, every corner: larger low-Vt pairs, preamplifier gain 7 to 10, tails on the bias lines
     - cmp_offset_p and cmp_offset_n benches (one deck a type), full run: P type 2.06 mV worst, at ff_hot sample 1 (at most 2), missed in both ff_hot runs of 10 and following the integration at ff, open in signoff/pending; N type 1.71 mV worst, at ff_hot sample 1 (at most 2)

   * - C3
     - 15 -> 0 with all lines on, read in order, is never tested
     - moderate
     - Every vector is read at least 7 sums after the one before it, 0 -> 15 and 15 -> 0 included (dubcol/vectors.py)
     - column bench read order, row codes_exact: 0 codes worst, at tt (at most 0)

   * - C4
     - ff_hot, S = 15 after calibration: T15 rises 21 mV, margin 0.12 LSB, one sample in nine reads 14
     - serious
     - The ladder regulated at low impedance (18 kOhm, 40 uA); design note "Ladder taps disturbed by the comparators' preamplifiers after a large step"
     - column bench, rows threshold_margin (gate, 0.25 LSB) and codes_exact_mc: 0.341 LSB worst, at ss_hot (at least 0.25); 0 codes worst, at tt sample 1 (at most 0); mc-column: 150 samples at five corners, no wrong code, least margin 0.252 LSB at ss_hot (doc/mismatch.md)

   * - C5
     - 7 of 16 samples at ff_hot give no figure: the tap extrapolation sees comparator 1's wobble
     - moderate
     - The tap figure is the largest tap move over the last four periods before DONE, read 2 ns before falling edges; codes and margin printed in every sample
     - column bench with samples, row codes_exact_mc (every sample gives a figure or the run fails): 0 codes worst, at tt sample 1 (at most 0)

   * - C6
     - CLK, PG, CAL, TRIM and the strobe come from ideal bridges; no wire loads between blocks
     - moderate
     - CLK and PG from 1 kOhm drivers; the logic's outputs through the inverter stages of the interface block; wire loads from the floorplan (doc/wire-loads.md)
     - every top-cell deck (column, cal, power, column_10m); rows codes_exact and cal_time: 3.15 us worst, at ss_cold (at most 4)

   * - C7
     - P type at ss_hot printed 2.27 mV though each end was 1.77 and 1.72 mV
     - moderate
     - Sigma at each end, the row takes the larger; tested with unequal known spreads in both orders (tests/test_blocks.py)
     - cmp_offset bench, rows cmp_offset_p and cmp_offset_n (as C2)

   * - C8
     - Preamplifier tails follow VDD and process: 65 uW at ss_cold against 197 uW at ff_cold
     - moderate
     - Tails mirrored from the core's bias lines BIASP and BIASN (2 uA diodes)
     - cmp bench at every corner, row cmp_power: 150 uW worst, at tt (at most 200); power row: 1.65 mW worst, at tt (at most 2.5)

   * - C9
     - ff_hot, 1.98 V: the diode-side PMOS cascode 95 mV into triode, offset moving with VDD after the code is held
     - moderate
     - Cascode bias from a replica of the mirror it protects
     - headroom bench (row core_headroom, at least 50 mV over Vdsat, every device): 75.3 mV worst, at ff_hot (at least 50); trim_supply bench: 0.506 mV worst, at ff_cold (printed)

   * - P1
     - REF sinks the ladder's 50 uA: wire resistance in REF shifts every level
     - serious
     - The ladder's foot on its own line REFL (6 Ohm modelled); REF carries no ladder current
     - column bench on the wire model, rows level_error and ladder_tap_error: 0.127 mV worst, at ff_hot (at most 1)

   * - P2
     - Calibration: does OUT settle after each trim move before the decision?
     - none
     - Held: the decision strobe comes 300 ns after each move (calibration sequence)
     - cal bench, rows cal_time and offset_after_trim (as R1)

   * - P3
     - P type at ss_cold with BIASP's 1.28 V Vsg: headroom of the pair; OUT's load of the 15 comparators in the loop
     - moderate
     - Low-Vt P pair; the loop and settle benches load OUT with the 15 comparators
     - cmp bench at ss_cold (rows cmp_decision_p, cmp_wrong); loop and settle benches (rows pm_no_rows, settling): 139 ns worst, at ss_hot (at most 150)

   * - P4
     - Regulator OTA offset 2.2 to 2.5 mV sigma from 2/2 um loads
     - minor
     - Loads 6/6 um and a 3 pF Miller capacitor; design note "Ladder regulator offset"
     - ladder bench, rows ladder_tap_error and ladder_regulator_pm: 65.7 deg worst, at ff_cold (at least 55)

   * - P5
     - The bias lines are high impedance and run beside CLKG
     - note
     - 0.25 pF MIM on each at the far end of the row (interface block; 1 pF held their start-up past DONE at ss_cold); shielding from CLKG noted for the top's layout
     - cmp bench (cmp_kick, cmp_wrong) with the decoupling in place, full run: 2.59 mV worst, at ff_hot (at most 3); column bench, row ladder_at_done: 0.0032 mV worst, at ss_cold (at most 0.3)

   * - P6
     - The 0.35 LSB margin is for ideal taps; with mismatch the 1% least margin is 0.16 to 0.18 LSB
     - note
     - None beyond the gate: the threshold budget above covers it
     - mc-column: 150 samples at five corners, no wrong code, least margin 0.252 LSB at ss_hot (doc/mismatch.md)

   * - D1
     - 10 MS/s: the budget left out R_F C_F and the preamplifiers' R_L C; ss_cold, S = 15 then 0, the P preamplifier 5.7 to 12 mV off at the strobe
     - serious
     - A 10 MS/s mode (RATE): noise-gain floor R_F / 4, Cc's and C_F's parts B switched out (C_F 16 x 16 um at 10 MS/s), word lines 15 ns after the strobe; each pole budgeted on its own (above). The P preamplifier at 1.5 times the tail into two thirds of the load (9 uA, 133 kOhm): the same output level and gain 6.5 against 7.0 at tt, its pole about two thirds, and the clipped swing recovering through the lower load (design note "Comparators: the kick of OUT's full swing on the taps, and the preamplifier pole at 10 MS/s"). The N type's residue was 0.2 mV at most and is unchanged
     - cmp_10m bench at every corner (row cmp_residue_10msps): 6.70 mV worst, at ss_hot, before; 1.48 mV worst, at ss_hot, after (full run of commit 4c92e82) after; column_10m at every corner, nominal (row codes_10msps): 0 codes at every corner (at most 0), full run of commit 4c92e82; mc-column-10m over 30 samples at every corner: not run on this cell (E2)

   * - D2
     - The cascode bias drop follows the res_high_po sheet: ff 1.98 V 85 C, resistors high, MPC3 8.5 mV over Vdsat; fs 1.62 V 85 C, resistors high, -28.3 mV
     - serious
     - The drop is 0.4 Vsg of a low-Vt PMOS, set by that Vsg across a string matched to R_B; mirror L 2 to 2.5 um for 22 mV more window at fs (design note "Core: the cascode bias drop followed the resistor sheet")
     - headroom bench at the five corners (row core_headroom): 71.6 mV worst, at ss_hot (at least 50); make crossings at nine crossings with both new ones (doc/crossings.md)

   * - D3
     - A 0.1 mV hysteresis bar is finer than the offset search resolves, and the P type's figure moves with the time step: at ff_cold and ff_hot 10 to 17 of 30 P offsets move 0.25 to 1 mV between the search decks' step and half of it, and a sigma by up to 0.10 mV
     - serious
     - The cause is the integration, not the comparator: a P comparator deciding test levels 0.1 mV apart gives decisions that are not monotone over a band 0.3 to 1 mV wide at the decks' step, and monotone at half of it or at reltol 1e-4; the preamplifier keeps 0.008 mV of the last decision at its input and the comparator at most about 0.1 mV of hysteresis. The N type converges at the decks' step. The P type's offset decks now run at half the step guide's step (design notes "Comparator offset benches: the offsets do not converge in the time step" and "Comparator offset benches: one deck a range end"). A P cell that the step does not decide (more gain ahead of the latch) is the next step
     - make offset-convergence (outside CI): each offset deck of one range end against its twin at half its step, the same draws, ff_cold and ff_hot, two samples. On the cells of commit bad380b at the guide's step: P missed in all 8 (type, end, corner, sample), N met in all 8 (every offset within one bracket, sigmas within 0.018 mV). P at half the step against a quarter (low end, ff_cold, both samples): 0 and 1 offsets beyond one bracket, sigmas 0.016 and 0.021 mV apart. On the present cells (commit 47087a7; the P type's decks at half the guide's step against a quarter, the N type's at the guide's step against half): N met in all 8; P within 0.0226 mV in every sigma (0.02 mV the gate) and 0 to 4 of 30 offsets beyond one bracket, at most 0.5 mV apart (correlation 0.996 to 0.999), missed in 6 of 8 by those few comparators. The sigmas at ff: P 1.54 to 1.94 mV, N 1.53 to 1.97 mV against 2 mV: met, with 0.03 to 0.06 mV of room, more than the 0.02 mV scatter the run shows between steps but not the 1.7 mV aimed at; the offset rows stay without real room until the StrongARM's share is cut

   * - D4
     - tt, 6.5 mV before trim: RATE rises in the last 1.3 us of the search; the held code is worth 8.8 mV and nothing retrims
     - serious
     - A change of RATE, at any time, leaves a retrim pending; a running search ends first, then the retrim starts, so every held code was found at the present rate. The search keeps its 200 ns pace on the 10 MHz clock
     - logic's bench around the model (row logic_failures): RATE toggled 1 ns before and after each falling edge of a power-up search and of a retrim, both directions, at both rates (192 cases) and while the code is held (12 cases): 0 cases (at most 0); worst retrim request to DONE, the RETRIM pin or a change of RATE while the code is held, both rates (row retrim_time, `make rtl-test`): 3.999 us (at most 4); from the RETRIM pin alone 3.499 us

   * - D5
     - CI is near the specification's 30 minutes, and the second phase adds runs with nothing paid for them
     - serious
     - Open in part. The 10 MS/s additions are partly paid by measured cuts: largest steps where nothing moves (settle 0.5 ns, the comparator bench on the search decks' step guide, cmp_10m and the model's ladder load 0.5 ns; design note "Bench cost: steps where nothing moves"), and DC sweeps that start each point from the one before instead of from scratch (trim, trim_drift, trim_supply, the model's core deck in model, model_dac and model_mc, model_mc's core mismatch deck; design note "Trim sweeps: each point from scratch"). Not yet paid: side by side at tt, nominal, every bench together still costs about a tenth more than before the 10 MS/s work; the 30-minute CI is not reached
     - ``signoff sim`` of every bench at tt, nominal, this design and commit 259ca36 side by side, four runs at a time each (user CPU of the whole command): 54.3 against 48.9 CPU minutes at commit fa25f3d, after both cuts; 56.9 against 46.2 after the step cuts alone (commit 5719379) and 67.4 against 52.5 before them (other pairs of runs). The 155 calibration runs cost the same on both designs. The DC-sweep cut, on its own decks: the same figures at the five corners (one 1 nV apart), gmin-stepping runs 1,200 instead of 2,212 over trim, trim_drift and trim_supply, the model's core deck 45 s of CPU against 96 s alone. The clean-clone CI of commit fa25f3d (empty HOME, nothing else running) took 76.4 minutes on 8 cores, SIGNOFF PASS for both configurations. On this machine the old commit's decks ran several times slower than when the README's runtimes of commit 4787f38 were taken, so minutes are compared side by side, not with those

   * - E1
     - OUT's full-scale swing kicks every tap through the comparators' input pairs; ss_hot, 10 MS/s, the taps 0.8 to 6.8 mV off at the strobe, and one sample of 30 misreads S15a
     - serious
     - A row, tap_at_strobe: each tap's largest distance from its settled value at the read strobes of the column bench (binding at 5 MS/s, stretch at 10 MS/s as the 10 MS/s read is). Cut at the preamplifier input first: most of the charge is the N type's (31 to 64 fC a step against 7 to 16 fC for the P type; the kit's NMOS has 1.3 to 3.2 fF/um^2 of subthreshold gate capacitance, the PMOS 0.1 to 0.8). Tried and not kept, each with its figures in the design note "Comparators: the kick of OUT's full swing on the taps, and the preamplifier pole at 10 MS/s": loads halved (offset over 2 mV), PMOS bleeds (3 codes wrong at 10 MS/s), bleeds with cross-coupled dummies (5 codes wrong), input followers (offset 2.2 mV, 204 to 222 uW), tap capacitors from 0.2 to 5 pF (no better). Open: the offset rows need room from the StrongARM's share (about 1.5 mV of it) before the tap side can be isolated
     - column bench, row tap_at_strobe: 2.80 mV worst, at ss_hot (1.43 to 1.81 mV at the other corners; at most 2), missed, full run of commit 4c92e82; column_10m, row tap_at_strobe_10msps: 9.30 mV worst, at ss_hot (1.89 to 4.88 mV elsewhere; stretch, missed); every code exact at both rates at every corner, nominal. Listed in signoff/pending

   * - E2
     - The 10 MS/s floor multiplies the offset left after trim by up to 9.4; the 10 MS/s mismatch run covered ss_hot alone
     - serious
     - Budgeted vector by vector at each rate (threshold budget, random terms): at the worst offset left after trim (0.811 mV) the 10 MS/s floor takes 0.10 to 0.16 LSB at ff_cold against 0.02 to 0.08 at 5 MS/s. make mc-column-10m now runs every corner. A smaller floor or a finer last trim step at 10 MS/s: not weighed in this build
     - make mc-column-10m at every corner, 30 samples each: not run on the present cells (about 150 column runs of 4 to 5 CPU minutes each on this machine); open

   * - E3
     - The taps' shift after the strobes is over its 1 mV line at 10 MS/s at two crossings (1.62 and 1.56 mV)
     - moderate
     - Part of E1's tap work; the row tap_at_strobe holds the shift and the kick together
     - make crossings: not run again on the present cells; open

   * - E4
     - The column over mismatch was not run again after the core changed; part of the least margin is the bench array's own mismatch
     - moderate
     - The column bench saves the array's current (i(vsl)) and prints, beside the margin, the largest move of a level by the array's own mismatch (array_shift_lsb) and the margin with that move taken out (margin_readout_lsb); make mc-column's table gives both a corner
     - tests of the measure (tests/test_measures.py, tests/test_mcsummary.py); make mc-column on the present cells: not run in this build (150 column runs); open

   * - E5
     - dnl_model_mc rose from 0.190 to 0.264 LSB with no change to either comparator
     - moderate
     - Cause: the core's new RATE devices shifted the kit's mismatch draws, so the model bench's eight comparators of each type drew anew, and a sigma of eight scatters by 27 %: 1.58 / 1.35 mV (P / N) at commit 259ca36, 2.20 / 1.88 mV at bad380b, both at ff_cold. The row follows it at 0.13 LSB a millivolt (design note "Model Monte Carlo: the DNL rose with a new draw of eight comparators"). Fix in the bench: 30 comparators of each type, 15 a deck, each deck its own seed (13 % scatter), the cores in decks of two for the cost. Fix in the design: a comparator sigma with room, which this build does not have
     - model_mc at ff_cold with 30 of each type (cells of commit bad380b): 2.25 / 1.56 mV, dnl 0.270 LSB, 356 s of CPU against 370 s with eight; full run of commit 4c92e82 (P decks of the model still at the guide's step): 0.279 LSB worst, at ff_hot, 0.277 at ff_cold, 0.164 to 0.222 elsewhere, missed; the model's P sigma at 0.6 V over 30 read 1.87 to 2.45 mV there, over the 2 mV the offset rows hold at the range ends. With the model's P decks at the P type's converged step too (commit after 4c92e82; signoff sim model_mc at three corners, run folders build/work-me/mmc3_*): 0.271 LSB at ff_hot, 0.272 at ff_cold, 0.220 at tt, the P sigma at 0.6 V 2.38, 2.27 and 2.17 mV. So the P type's middle reads above 2 mV where its ends read 1.80 to 1.94: the offset rows, which hold the ends as the plan set them, do not see it. A P comparator with room at every common mode is the open step. Listed in signoff/pending (stretch row)

   * - E6
     - CI time compared across machines (cal 27 s a run on one, 83 s on another)
     - moderate
     - Cost compared side by side only: make cost runs every bench once at tt in a work tree of a base commit and in this tree at the same time, and weights each by its runs in signoff run (dubcol/cost.py). Cuts: offset decks one a range end; model_mc's cores in decks of two; KLU in the model's reference decks. The calibration bench was not cut: every faster setting tried changed a trim code in at least one of 25 runs, and tighter references side with the bench as it is (design note "Calibration bench cost: bypass, trtol, step and clock, none kept"); the P offset decks at half the step cost 1.8 times their run (D3)
     - make cost against commit bad380b, every bench once at tt in both trees at the same time on one machine, weighted by its runs in signoff run (doc/cost.md): 268.0 against 260.1 core-minutes, 1.03 of bad380b; the issue's 0.75 is not met. Clean-clone .ci/run of commit 4c92e82 (empty HOME, 8 cores): SIGNOFF PASS for dubcol_core, SIGNOFF OPEN for dubcol (tap_at_strobe alone open), 38.7 minutes on 8 cores, 288 CPU-minutes of user time; the 76 to 82 minutes of earlier clean-clone runs were taken on slower machines of this kind and are not compared with it

   * - F1
     - In two columns the other column's swing kicks the tap a still level is read against
     - serious
     - As E1: the row tap_at_strobe holds the single column's part; the crosstalk sequence comes with dubcol2
     - as E1

   * - F3
     - The gain of each column against the shared taps has a random term from R_F's units against the replica
     - moderate
     - In the threshold budget's random terms, vector by vector: three sigma 0.24 LSB at full scale with R_F's 0.518 % (model_mc, 20 copies, ff_cold); an R_F of eight units weighed against the no-row phase margin and a redrawn core, not taken in this build
     - python3 -m dubcol.budget (threshold budget above): 0.136 LSB left for the systematic terms at 5 MS/s and 0.057 LSB at 10 MS/s, both on S15a; make mc-column carries the term (margins against the simulated taps)

   * - F4
     - The 10 MS/s floor's noise gain on the offset left after trim
     - serious
     - As E2
     - as E2

   * - I1
     - IREF and REF given without tolerance; REF's sunk current not given
     - moderate
     - Interface tables state IREF within 2 % of the read current and REF's 50 uA sink
     - threshold_margin 0.342 LSB (full run) over the top threshold's 14.5 LSB
