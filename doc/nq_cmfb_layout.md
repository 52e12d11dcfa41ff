# Layout of nq_cmfb

![nq_cmfb](layout/nq_cmfb.png)

`nqgen` draws nq_cmfb with the same `Stack` generator as nq_gm, from the description in `src/cell.rs` that also writes `cells/nq_cmfb.spice`. The pfet groups stand in one n-well inside an n-tap ladder on VDD, the nfet groups in the rungs of the outer p-tap ladder on VSS, and every signal leaves its row on met2 to a met3 bus at the right. The MIM units sit in the n-well beside the pair PA, PB, whose 20 um fingers make its slot tall and short. The cell is 72.545 um by 77.72 um, 5,638.2 um^2 (nq_cmfb.area_um2 of the signoff run on 1e6ef24).

## Floorplan

A slot of the stack is the room between two rungs. The rows of one slot stand side by side and share one set of tracks, so each net of the slot takes a single met2 track across all of them. From the top:

| Slot | Rows | Pattern | Dummies share |
| --- | --- | --- | --- |
| pfet 1 | PR, beside it PTF | `DAAD`, one device | the drain (IBIAS) |
| pfet 2, 3 | PTA (A), PTB (B) | `DABD` over `DBAD` | the drains (A and B) |
| pfet 4 | PTT | `DAAAAAAD` | the drain (T) |
| pfet 5 | PRD | `DAAAAD` | the drain (TRACK) |
| pfet 6 | PA (A), PB (B), beside them CA and the PN/NP array | `DABBAD` | the drain (DUMP) |
| nfet 1, 2 | MS2 (N), MS1 (P), MR1 and MR2 (R) | `DNRD` over `DRPD` | the drains (A and B) |
| nfet 3 | MCMT (A), MDMP (B), both rows side by side | `DABD`, `DBAD` | the drains (CMT and DUMP) |
| nfet 4 | MREP | one device | none |

The sense cross puts MS1 and MS2 on the diagonal of the reference pair. Each row alone is off centre, so `nqgen check` holds the sense pair PN and the reference pair R to one centroid over both rows, and likewise A and B of the two other crosses. The ABBA pair and the single-letter rows are checked row by row, as in nq_gm. On ab8dc24 every group's centroids agree on the merged GDS, and both ladders are closed and tied.

A pair of one-finger devices has no common centroid, so the two crosses of such pairs draw each device as two units of half its width. The netlists change accordingly.

| Device | Before | Drawn |
| --- | --- | --- |
| PTA, PTB | 7.8 um by 12 um | two units of 3.9 um by 12 um each |
| MCMT, MDMP | 4 um by 2 um | two units of 2 um by 2 um each |
| CSP, CSN | one 9 um unit | two 6.3 um units each, 0.6 % less capacitance in the kit's combined model |
| all groups with a pattern | | 20 row dummies (MD1 to MD20), gate, source and body on the body net |
| MT of nq_gm | four units of one 4 um finger | four units of two 2 um fingers, `DAAAAAAAAD` |

MT changed with MCMT so that both sides of the trim mirror use 2 um fingers, which the kit's nfet_g5v0d10v5 model bins alike. With 4 um fingers MT fell in the 3 um to 5 um bin and MCMT's 2 um units in the 1.5 um to 3 um bin. PTA and PTB moved from the 7 um to 10 um bin to the 3 um to 5 um bin.

PTF and MREP are single one-finger devices, so they are drawn without dummies, as PCD and MCA are in nq_gm. CA is one 12 um unit. CSP and CSN form `PN/NP` on one met3 plate on B, without a dummy ring.

## Routing

- Met1 strips on the columns and met1 gate straps inside a row. Body columns are tied by li straight down into the rung below the row, so no row carries a body track. This keeps the 1.26 um sense rows at two tracks (A and B), the most their width takes.
- Met2 tracks from each row, and from each MIM unit, to the buses. The two sense rows' A tracks are joined on met2 at the rows' left end, and only the upper one runs on to the bus.
- Met3 buses T, DUMP, A, B, CMT, VC, OUTP, IBIAS, OUTN and TRACK from left to right, with the pins at their top ends and the inner nets A, B, T and DUMP labelled on their buses. The supplies are pinned on the met1 rings.
- Met4 is used only for the MIM top plates and the short stubs that carry each top plate past capm.11 to its via3.

Every MIM unit of the top row leaves upward, every unit of the bottom row downward, and CA both ways. The units farther left take tracks farther out, so no track crosses another unit's met3 riser. B leaves on a tab at the right of its plate, and the VSS plate of CA on a tab to the left, over the n-tap ladder to the p-tap ring.

The arrays' slot stands at the foot of the n-well and the sense rows right below it, so OUTP and OUTN need buses only about a third of the cell's height.

## Balance of the outputs

OUTP and OUTN take the same geometry on every layer. The layout was then arranged so that their surroundings match as well.

- Both sense rows strap their output gate above the row, from the row's first finger, so that the two straps are equally long and lie under a VSS rung alike.
- In both sense rows A takes the lower track and B the upper one, each from the first column with a track, and the A bus runs past both rows.
- CA's top plate leaves above and below, beside an OUTP track on one side and an OUTN track on the other.
- Each output bus has a bias bus beside it. Which output takes the upper sense row and which the farther bus was chosen in scratch builds of this floorplan (not committed): of three of the four combinations, MS2 in the upper row with OUTN on the farther bus left the least difference to VSS (0.22 fF, against 0.47 fF and 0.59 fF).

Wiring capacitance from `sim/pex/wiring.py` on the C-only netlist of the signoff run on ab8dc24, in fF:

| Net | All wiring | To VSS | To B | To A | To the other output |
| --- | --- | --- | --- | --- | --- |
| OUTP | 39.21 | 9.20 | 11.23 | 3.49 | 8.16 |
| OUTN | 39.59 | 9.42 | 11.33 | 3.44 | 8.16 |

To VSS the outputs are 0.22 fF (2.45 %) apart, and in all 0.37 fF. A carries 73.1 fF of wiring and B 71.9 fF.

## The outputs' load in the ac bench

With nq_cmfb drawn, signoff simulates its extracted netlist wherever a bench places it, and the wiring above loads the outputs of every transconductor. We ran the ac bench at two points, each once with the configuration as committed and once with nq_cmfb as a schematic (a scratch copy of the configuration with `layout = ""`), both with the extracted nq_gm.

| Point | Layout of | nq_cmfb | idd_ua | fc_max_mhz | fc_min_mhz | vc_10mhz_v |
| --- | --- | --- | --- | --- | --- | --- |
| tt, 27 C, 3.3 V | 88e340a | schematic | 129.82 | 23.215 | 6.672 | 1.1129 |
| tt, 27 C, 3.3 V | 88e340a | extracted | 139.78 | 22.271 | 6.397 | 1.1278 |
| ss, 125 C, 3.0 V | e338b69 | schematic | 237.99 | 14.699 | 5.752 | 1.2700 |
| ss, 125 C, 3.0 V | e338b69 | extracted | 257.11 | 14.143 | 5.531 | 1.2966 |
| ss, 125 C, 3.0 V | ab8dc24 | extracted | 254.51 | 14.214 | 5.560 | 1.2930 |
| ss, 125 C, 3.0 V | 4a10c54, 7.05 um output units | extracted | 238.30 | 14.690 | 5.748 | 1.2704 |

88e340a and e338b69 have the earlier floorplan, whose outputs carried about 45 fF of wiring each, and ab8dc24 takes that to about 39 fF. At ss, 125 C, 3.0 V the supply current exceeded the 250 uA of the supply_current row on ab8dc24. The output MIM units of nq_lpf and of the ac bench's integrator then went from 7.4 um to 7.05 um (b344d99), and the last row is the signoff run on 4a10c54 with those units.

## Opened-via fault

`tests/faults/cmfb_via_open.patch` leaves out the via2 by which the joined drain track of MS1 and MS2 reaches the A bus. On a clean copy of ab8dc24 the patch applied with `patch -p1` and `make views` built every view. `signoff run --only drc,lvs` then passed drc and failed lvs on nq_cmfb with one net more in the layout than in the schematic (the sense drains with their two dummies). We then ran the patched copy once by hand, on a clean clone of 4a10c54 with the patch applied (the layout of nq_cmfb is that of ab8dc24), at tt, 27 C, 3.3 V.

- `signoff sim signoff/nq_lpf.toml ac --corner tt --at temp=27 --at vdd=3.3 --samples 0`, which extracts the patched nq_cmfb and places it in the ac bench: dc_gain_db 0.058 dB (row: at least 30 dB), window_cm 1127.2 mV at VC = 1.0 V and 739.7 mV at VC = 1.6 V, fc_min 36.48 MHz and fc_max 42.80 MHz. The bench printed no idd_ua or excess_phase_deg on this copy.
- An operating point of the bench's integrator by hand (one extracted nq_gm and the extracted patched nq_cmfb, one 7.05 um unit on each output, both inputs at 1.2 V, VC = 1.2 V; the deck was not kept): OUTP and OUTN at 3.128 V, CMT at 1.084 V and TRACK at 1.988 V.

With node A open, PB carries the whole tail, CMT rises, the trims take more out of the mirror's diode node, and the mirror drives both outputs towards VDD. The transconductors then have no headroom and the filter has no gain, which is what the dc_gain row would catch. The patch still has no `[[fault]]` entry. For the halved-finger fault the faults check of a signoff run said that a row which fails without the fault can catch nothing (section Halved-finger fault of the design note of nq_gm), and the dc_gain row fails in the same way as long as nq_lpf has no layout, so we expect the same answer here. Two trial runs of `signoff run --only faults` with the entry were stopped after more than 15 minutes each, in the clean run of the spec rows, without a verdict, so the expectation is not a run. The entry comes with the layout of nq_lpf.

## Sign-off

On ab8dc24 `signoff run signoff/nq_lpf.toml --only drc,lvs,pex,lef,rebuilt` passed every item for nq_quad, nq_gm (12,041 um^2) and nq_cmfb. `make lefcheck` read all three LEF views, and `cargo test --release --locked` passed. Up to 88e340a the views of nq_quad and nq_gm that `make views` wrote were byte for byte those of 08d5c05, GDS included, and e338b69 then changed nq_gm's trims. The signoff run on 4a10c54 in `.ci/run` on a clean clone passed drc, lvs, pex, lef and rebuilt for all three cells again, with the same area.

## Transient bench with both cells extracted

The tran bench places nq_lpf, which has no layout yet, so signoff simulates the schematic nq_gm and nq_cmfb inside it. `make xtran` reruns the bench's deck with the netlists that `signoff extract` writes for both cells (section Transient bench with the extracted cells of the note Wiring capacitance of the outputs). On 5454f0e we ran `signoff extract signoff/nq_lpf.toml nq_gm nq_cmfb` and then `sim/pex/xtran.py` at the six points of `XTRAN_POINTS` and at four sf_lo points, five points on each of two cores, in about 5 minutes. VC is the 10 MHz setting that each run's deck printed in its log.

| Point | nq_gm and nq_cmfb | VC (V) | THD (dB) | HD2 (dB) | cm_settle (ns) | fc_xcheck (%) | startup (us) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| fs, -40 C, 3.6 V | schematic | 1.091 | -55.10 | -85.9 | 216.2 | 0.34 | 3.62 |
| fs, -40 C, 3.6 V | extracted | 1.140 | -61.89 | -82.4 | 219.8 | 0.10 | 2.81 |
| fs, -40 C, 3.0 V | schematic | 1.094 | -54.09 | -87.7 | 176.8 | 0.27 | 3.53 |
| fs, -40 C, 3.0 V | extracted | 1.143 | -59.86 | -82.1 | 222.8 | 0.14 | 2.48 |
| fs_lo, -40 C, 3.6 V | schematic | 1.078 | -52.01 | -83.9 | 174.8 | 0.15 | 3.54 |
| fs_lo, -40 C, 3.6 V | extracted | 1.126 | -59.27 | -80.8 | 221.2 | 0.28 | 2.68 |
| ss, -40 C, 3.6 V | schematic | 1.090 | -57.46 | -92.9 | 193.8 | 0.68 | 3.54 |
| ss, -40 C, 3.6 V | extracted | 1.133 | -64.84 | -84.6 | 195.8 | 0.11 | 2.97 |
| ss_lo, -40 C, 3.6 V | schematic | 1.061 | -51.10 | -89.7 | 159.2 | 0.50 | 3.42 |
| ss_lo, -40 C, 3.6 V | extracted | 1.104 | -58.26 | -81.6 | 196.2 | 0.17 | 2.54 |
| ff, -40 C, 3.0 V | schematic | 1.021 | -46.80 | -102.2 | 121.2 | 0.64 | 1.78 |
| ff, -40 C, 3.0 V | extracted | 1.057 | -57.11 | -81.2 | 151.2 | 0.31 | 1.96 |
| sf_lo, -40 C, 3.6 V | schematic | no setting | | | | | |
| sf_lo, -40 C, 3.6 V | extracted | 1.032 | -55.22 | -82.3 | 135.2 | 0.16 | 2.30 |
| sf_lo, -40 C, 3.0 V | schematic | 1.002 | -42.98 | -109.9 | 110.2 | 0.86 | 1.90 |
| sf_lo, -40 C, 3.0 V | extracted | 1.035 | -55.78 | -82.1 | 138.2 | 0.22 | 1.70 |
| sf_lo, 27 C, 3.6 V | schematic | no setting | | | | | |
| sf_lo, 27 C, 3.6 V | extracted | 1.045 | -68.08 | -87.8 | 127.2 | 0.02 | 2.06 |
| sf_lo, 27 C, 3.0 V | schematic | no setting | | | | | |
| sf_lo, 27 C, 3.0 V | extracted | 1.049 | -65.65 | -87.5 | 130.2 | 0.01 | 1.76 |

The schematic filter finds no 10 MHz setting at sf_lo, -40 C, 3.6 V and at sf_lo, 27 C, 3.0 V and 3.6 V. Its cutoff at VC = 1.0 V, the bottom of the window, is already 10.07 MHz, 10.24 MHz and 10.39 MHz there (fcut_at of the same runs), and the bench printed its figures at the fallback VC = 1.2 V (cutoff 21.72 MHz, 17.72 MHz and 17.95 MHz), so the tran rows of a sign-off run get no value at these points. At sf_lo, -40 C, 3.0 V the schematic finds the setting at VC = 1.002 V (9.89 MHz at VC = 1.0 V), where THD reads -42.98 dB against the -40 dB of the thd row.

The extracted cells add capacitance to the outputs, and the filter with both finds the setting at all ten points, 0.03 V to 0.05 V higher in VC than the schematic wherever both find it. On the extracted cells every tran row holds at the ten points: THD at most -55.22 dB, cm_settle at most 222.8 ns (fs, -40 C, 3.0 V), fc_xcheck at most 0.31 % and start-up at most 2.97 us. HD2 reads -80.8 dB at worst (fs_lo, -40 C, 3.6 V), against -96.57 dB at worst with only nq_gm extracted on bdebdd3 (section What the layout moved of the design note of nq_gm). The output units, nq_gm's trims and nq_cmfb's schematic all changed in between, and the schematic HD2 rose as well at five of those six points, so this run does not tell how much of the rise the drawn nq_cmfb causes.

## Open points

- The cell is 5,638 um^2 against the goal of a few thousand. The L = 12 um rows set its width, and the nfet slots of MCMT, MDMP and MREP leave most of their length empty.
- The outputs' wiring raised the supply current at ss, 125 C, 3.0 V above 250 uA with 7.4 um output units. The units are now 7.05 um, and the signoff run on 4a10c54 reads 238.3 uA there.
- The extracted nq_cmfb raises HD2. At fs_lo, -40 C, 3.6 V we reran the tran deck of the xtran run on 5454f0e with one cell extracted at a time (decks by hand, not kept): HD2 reads -83.9 dB on the schematic cells, -94.5 dB with only nq_gm extracted, -74.3 dB with only nq_cmfb extracted and -80.8 dB with both. Giving OUTP the same wiring capacitance to TRACK as OUTN (0.10 fF against 2.15 fF) moved HD2 with only nq_cmfb extracted to -75.5 dB, and the same for VC (1.23 fF against 2.63 fF) left it at -74.0 dB, so neither coupling is the main cause. THD is set by HD3 and stays below -51 dB in all four runs.
- OUTP and OUTN are 2.45 % apart to VSS against the plan's 2 % (section Balance of the outputs).
- The met4 stubs of the MIM units reach 1.34 um past their bottom plate, beyond the array itself.
- `nqgen check` does not find MIM units, so the centroid of `PN/NP` is checked only when `mim_array` draws it.
