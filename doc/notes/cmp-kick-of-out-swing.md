# Comparators: the kick of OUT's full swing on the taps, and the preamplifier pole at 10 MS/s

First cut against review findings E1, F1, F2, D1 and D3. Kept in the cells: the P type's
preamplifier at 1.5 times the tail and two thirds of the load (D1). Not kept: every change to
the N type that cut the kick of OUT's swing; each either misread codes in the column at 10 MS/s
or could not hold the 2 mV offset row and the 200 uW power row together. The kick is not fixed
by this cut. This note gives the numbers for the next pass.

## Seen

- E1: at ss_hot, 10 MS/s, OUT's full-scale swing kicks every tap up, and the tap has not
  recovered by the strobe. In column_10m at ss_hot (deck of this run, commit bad380b cells) the
  largest tap distance from settled at a read strobe is 9.06 mV, at T12 after S0b. The review
  measured 0.8 to 6.8 mV on the S0a-to-S15a read.
- D1: the P preamplifier (200 kOhm x about 80 fF) leaves 6.70 mV at ss_hot, 5.08 mV at ss_cold
  and 2.94 mV at tt at the 10 MS/s strobe (cmp_10m). The N residue is 0.1 to 0.2 mV.
- Offset: P 1.91 mV and N 1.98 mV at ff_hot against 2 mV.

## Where the charge comes from (measured)

Scratch decks in build/work-cmp/kick (not benches): `mkq.py` puts comparators on ideal taps and
steps OUT 0.4 <-> 1.3 V in 20 ns at the 10 MS/s timing, with the charge read from the tap
source. `mk.py` puts 15 comparators on the real dubcol_ladder with the same OUT and reads every
tap 0.3 ns before the strobe 85 ns after the step. Both run at ss_hot unless a corner is named.

Charge into an ideal tap over one step, fC (bad380b cells):

| tap voltage | P 0.43 | P 0.61 | P 0.79 | N 0.72 | N 0.99 | N 1.26 |
|---|---|---|---|---|---|---|
| OUT up | 7.2 | 12.4 | 15.0 | 30.9 | 32.4 | 64.2 |
| OUT down | -11.3 | -13.8 | -15.8 | -26.2 | -23.3 | -43.5 |

- The N type carries most of it. On the ladder the errors at the strobe are much the same on
  every tap (T4 to T15 within 3 mV of each other), because the ladder shares the charge. With
  isolated N types (below), T1 to T7 stayed within 0.9 mV with the unchanged P types.
- Two terms. (1) At the range ends the tap device takes the whole tail and goes into triode: at
  1.26 V the N pair's drain falls to 0.445 V with its source at 0.434 V. Its channel charge
  then keeps growing for 100 ns after the step (-18 fC at 20 ns, -54 fC at 130 ns), which is
  the slow part of the tap error. (2) The rest is the gate charge of a device that goes from the
  full tail to off. In the kit's models it scales with gate area, not with the inversion level:
  a 0.5 V source step from 5 uA down moves 23.6 fC on an nfet_01v8_lvt of 30/1 um, 28.4 fC on
  15/2 um, 28.6 fC on an nfet_01v8 of 15/2 um, but 3.1 fC on a pfet_01v8_lvt of 30/1 um
  (build/work-cmp/dev). The NMOS model's subthreshold gate-source capacitance is 1.3 to 3.2
  fF/um^2, the PMOS one 0.1 to 0.8 fF/um^2.
- So at a fixed pair offset (sigma proportional to 1/sqrt(area)) the charge is fixed: charge x
  sigma^2 is constant. Shorter or longer pairs of the same area moved 29 to 40 fC (N, 0.72 V).
  The offset rows have no room (below), so the charge can't be cut by area.
- Not the taps' capacitors: at 2 pF a tap the worst error at the strobe is 7.67 mV, at 0.2 pF
  5.03 mV (1.85 mV after the up step, 5.0 mV after the down one). A 5 pF T15 gives 7.89 mV; a
  5 pF T15 with 0.25 pF elsewhere gives 6.82 mV. 100 pF on the bias lines gives 7.25 mV, so the
  bias lines are not the path either. The bad380b cells give 7.05 mV in the same deck.

## Choices weighed

Worst tap error at the strobe in the ladder deck at ss_hot (7.05 mV with the bad380b cells;
target 2 mV). Offsets are from cmp_offset_n at ff_hot, two mismatch runs.

| N type | tap error | what else it did |
|---|---|---|
| loads 100 kOhm, same tail (no triode) | 1.26 V: 64 to 8.1 fC; 0.72 V unchanged (31 fC) | half the load, half the gain: the StrongARM's share doubles, offset over 2 mV; not run further |
| PMOS bleeds, 1.3 uA of the 2.5 uA a side from VDD (no triode at T13..T15) | 4.32 mV | gain 10 to 9.4 at tt; offset 1.70 to 1.95 mV; column_10m ss_hot: 3 codes wrong (S13a, S14a, S15a), tap 6.52 mV |
| bleeds 2.2 uA | 4.44 mV | gain 6.3 (the bleed leaves saturation at balance) |
| bleeds 1.3 uA + cross-coupled dummies W = 7.5 (half XM2) | 3.25 mV | residue 1.64 mV at 1.26 V; strobe kick 2.62 mV at ff_hot |
| the same, dummies W = 15 | 1.77 mV | strobe kick 3.38 mV at ff_hot; with 60 fF on the outputs 1.95 mV and 2.47 mV of kick, but residue 8.7 mV and 5 codes wrong in column_10m ss_hot (tap 4.81 mV) |
| dummies W = 22.5, W = 30 | 2.51, 3.76 mV | over-compensated |
| NMOS followers (60/2 um, 2 uA) ahead of a PMOS core | 1.45 mV | offset 2.18 to 2.27 mV; 204 uW; the followers' NMOS sinks kick BIASN by 2.3 mV (cmp_10m refuses) |
| NMOS followers with 300 kOhm resistor sinks | 0.91 mV | 222 uW; residue 75.7 mV and 5 wrong at N 0.72 V in cmp_10m: OUT's follower falls through its 300 kOhm; preamp offset 1.40 to 1.48 mV DC plus the core's dynamic share (about 1.5 mV) |

Why the cross-coupled dummies fail in the column: the dummy whose gate is OUT sits with its
source and drain on oN. With OUT high and oN low its channel forms (about 125 fF for 15 um^2).
That slows oN's recovery: at S13a, 22 mV above T13, oP - oN is still +30 mV at the strobe and
falling about 5 mV/ns. The bleeds fail the same reads for a smaller reason that this cut did not
separate. cmp_10m did not show either, because its steps have 1 ns edges and land 14.6 mV from
the tap. The column's OUT settles with a 35 ns time constant.

The one choice that reached the target, input followers, isolates the tap: its device keeps a
constant current whatever OUT does. Its open items, in numbers:
(1) the OUT-side follower must pull its source down 0.6 V within the 85 ns: about 2.4 uA into
150 fF at the low end of the range;
(2) power: two followers of about 1.5 uA in each of the eight N types take the 200 uW row;
(3) offset: the followers add 0.73 mV (120 um^2) in series with a PMOS core. The core's pair
gives 1.21 mV at 128 um^2, and its StrongARM and latch add about 1.5 mV (the cmp_offset figure
against the DC offset of the same draws). Together they already fill the 2 mV row.
The offset rows need room first, from the StrongARM share, which is the largest term in both
types (next pass). Then the tap side can be isolated.

## Kept: P preamplifier 9 uA, 133 kOhm (D1)

1.5 times the tail at two thirds of the load keeps the output level (0.6 V) and nearly the gain:
6.5 at tt, 0.61 V (7.0 before) and 7.2 at ss_cold, 0.43 V (7.7 before). The pole drops to about
two thirds, and the residue drops further: the clipped swing recovers from the same level
through a lower R.

| figure (before -> after) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| cmp_10m residue, mV | 2.94 -> 0.42 | 5.08 -> 1.00 | 6.70 -> 1.48 | 0.98 -> 0.078 | 1.46 -> 0.138 |
| P offset sigma, two runs, mV | (1.36..1.91 over corners) -> 1.46..1.79 | -> 1.46..1.53 | -> 1.37..1.65 | -> 1.69..1.90 | 1.91 -> 1.68..1.93 |
| P decision at 0.5 mV, ns | 3.30 -> 3.32 | 5.34 -> 5.39 | 4.93 -> 4.95 | 2.28 -> 2.27 | 2.28 -> 2.27 |
| strobe kick, mV (P at 0.43 V is the worst) | 1.40 -> 1.44 | 0.68 -> 0.71 | 0.84 -> 0.89 | 2.24 -> 2.26 | 2.59 -> 2.53 |
| power of 15, uW | 150.1 -> 173.7 | | | | |
| P tail's Vds at 0.79 V, V | 0.450 -> 0.433 | 0.196 -> 0.180 | 0.321 -> 0.302 | 0.627 -> 0.611 | 0.756 -> 0.736 |

The P tail's drop at 0.79 V, ss_cold, falls by 16 mV (0.180 V), and the decision there stays
5.4 ns. Power at 5 MS/s, tt: 7 x 3 uA x 1.8 V = +38 uW, 173.7 uW in all. The crossing ff 1.98 V
85 C, resistors and capacitors high: strobe kick 3.33 mV (4.81 before), better but still over
3 mV; at that corner the P pair sits near triode at 0.43 V with the higher load. 20 fF in place
of 40 fF on the outputs would cut the pole further (0.43 mV residue at ss_hot) but gives 3.04 mV
of kick at ff_hot.

Column at ss_hot with this cut (the column decks as generated now, run folder of signoff sim with
the comparators swapped; build/work-cmp/colpost.py reads it, because the decks predate the
post's i(vsl)):

- 10 MS/s: 0 codes wrong, least margin 0.324 LSB, level error 0.080 LSB, largest tap distance
  at a strobe 9.29 mV. The bad380b cells give 0 wrong, 0.323 LSB, 0.082 LSB and 9.06 mV.
- 5 MS/s: 0 codes wrong, least margin 0.342 LSB (row: at least 0.25), level error 0.168 LSB,
  largest tap distance at a strobe 2.79 mV (T15 after S15a).
  The bad380b cells give 0.342 LSB, 0.168 LSB and 2.71 mV in the same deck.

F2 (two comparators a tap) is not addressed: the strobe kick is 2.53 mV at ff_hot and 3.33 mV
at the crossing, so two comparators strobed together on a tap would exceed 3 mV.

## D3: no memory in the preamplifier

A P comparator at 0.43 V, ff_hot, strobed with +8 mV then 0 mV, against -8 mV then 0 mV (input
changed 80 ns after the strobe, the offset bench's timing): the preamplifier's differential
output at the next strobe differs by 0.057 mV, which is 0.008 mV at the input. With this cut's
faster pole it is 0.001 mV. So the 0.25 to 0.9 mV moves between time steps do not come from the
preamplifier's memory of the previous decision. What is left is the StrongARM's integration, with
its weak tail, near a 0.125 mV bracket. This cut does not settle that.

## Runs

build/work-cmp: base_* (bad380b cells), fin3_cmp_*, fin3_10m_*, fin3_x (this cut),
fin_cmp_offset_p_ff_hot, fin2_cmp_offset_p_* (P offsets of this cut), runs/dbg_orig and
runs/dbg_orig_n (column_10m, bad380b cells and this cut), runs/dbg_fin1 and runs/dbg_final
(bleeds, and bleeds with dummies), runs/base_c5 and runs/fin3_c5 (column at 5 MS/s). The
scratch decks are in kick/. Fixed seeds throughout.
