# Layout of nq_cmfb

![nq_cmfb](layout/nq_cmfb.png)

`nqgen` draws nq_cmfb with the same `Stack` generator as nq_gm, from the description in `src/cell.rs` that also writes `cells/nq_cmfb.spice`. The pfet groups stand in one n-well inside an n-tap ladder on VDD, the nfet groups in the rungs of the outer p-tap ladder on VSS, and every signal leaves its row on met2 to a met3 bus at the right. The MIM units sit in the n-well beside the pair PA, PB, whose 20 um fingers make its slot tall and short. The cell is 72.44 um by 77.61 um, 5,621.7 um^2 (nq_cmfb.area_um2 of `signoff run --only drc,lvs,pex,lef,rebuilt` on 88e340a).

## Floorplan

A slot of the stack is the room between two rungs. The rows of one slot stand side by side and share one set of tracks, so each net of the slot takes a single met2 track across all of them. From the top:

| Slot | Rows | Pattern | Dummies share |
| --- | --- | --- | --- |
| pfet 1 | PR, beside it PTF | `DAAD`, one device | the drain (IBIAS) |
| pfet 2 | PA (A), PB (B), beside them CA and the PN/NP array | `DABBAD` | the drain (DUMP) |
| pfet 3, 4 | PTA (A), PTB (B) | `DABD` over `DBAD` | the drains (A and B) |
| pfet 5 | PTT | `DAAAAAAD` | the drain (T) |
| pfet 6 | PRD | `DAAAAD` | the drain (TRACK) |
| nfet 1 | MCMT (A), MDMP (B), both rows side by side | `DABD`, `DBAD` | the drains (CMT and DUMP) |
| nfet 2 | MREP | one device | none |
| nfet 3, 4 | MS1 (P), MS2 (N), MR1 and MR2 (R) | `DPRD` over `DRND` | the drains (A and B) |

The sense cross puts MS1 and MS2 on the diagonal of the reference pair. Each row alone is off centre, so `nqgen check` holds the sense pair PN and the reference pair R to one centroid over both rows, and likewise A and B of the two other crosses. The ABBA pair and the single-letter rows are checked row by row, as in nq_gm. On 88e340a every group's centroids agree on the merged GDS, and both ladders are closed and tied.

A pair of one-finger devices has no common centroid, so the two crosses of such pairs draw each device as two units of half its width. The netlist changes accordingly.

| Device | Before | Drawn |
| --- | --- | --- |
| PTA, PTB | 7.8 um by 12 um | two units of 3.9 um by 12 um each |
| MCMT, MDMP | 4 um by 2 um | two units of 2 um by 2 um each |
| CSP, CSN | one 9 um unit | two 6.3 um units each, 0.6 % less capacitance in the kit's combined model |
| all groups with a pattern | | 20 row dummies (MD1 to MD20), gate, source and body on the body net |

PTF and MREP are single one-finger devices, so they are drawn without dummies, as PCD and MCA are in nq_gm. CA is one 12 um unit. CSP and CSN form `PN/NP` on one met3 plate on B, without a dummy ring.

## Routing

- Met1 strips on the columns and met1 gate straps inside a row. Body columns are tied by li straight down into the rung below the row, so no row carries a body track. This keeps the 1.26 um sense rows at two tracks (A and B), the most their width takes.
- Met2 tracks from each row, and from each MIM unit, to the buses. The two sense rows' A tracks are joined on met2 at the rows' left end, and only the upper one runs on to the bus.
- Met3 buses T, DUMP, A, B, CMT, VC, OUTP, IBIAS, OUTN and TRACK from left to right, with the pins at their top ends and the inner nets A, B, T and DUMP labelled on their buses. The supplies are pinned on the met1 rings.
- Met4 is used only for the MIM top plates and the short stubs that carry each top plate past capm.11 to its via3.

Every MIM unit of the top row leaves upward, every unit of the bottom row downward, and CA both ways. The units farther left take tracks farther out, so no track crosses another unit's met3 riser. B leaves on a tab at the right of its plate, and the VSS plate of CA on a tab to the left, over the n-tap ladder to the p-tap ring.

## Balance of the outputs

OUTP and OUTN take the same geometry on every layer. The layout was then arranged so that their surroundings match as well.

- Both sense rows strap their output gate above the row, from the row's left end, so that the two straps are equally long and lie under a VSS rung alike.
- In both sense rows A takes the lower track and B the upper one, each from the first column with a track, and the A bus runs past both rows.
- The pair's slot with the arrays lies between two n-tap rungs, and CA's top plate leaves above and below, beside an OUTP track on one side and an OUTN track on the other.
- Each output bus has a bias bus beside it. In scratch layouts (not committed) the upper sense row gave its output about 0.4 fF more to VSS and the farther bus 0.6 fF to 1 fF more, so OUTP takes the upper row and the nearer bus.

Wiring capacitance from `sim/pex/wiring.py` on the C-only netlist of the signoff run on 88e340a, in fF:

| Net | All wiring | To VSS | To B | To A | To the other output |
| --- | --- | --- | --- | --- | --- |
| OUTP | 45.18 | 12.57 | 11.16 | 3.60 | 9.31 |
| OUTN | 46.00 | 12.90 | 11.16 | 3.63 | 9.31 |

To VSS the outputs are 0.33 fF (2.65 %) apart, and in all 0.82 fF, mostly from CMT (1.74 fF against 0.72 fF) and TRACK (0.88 fF against 3.19 fF). A carries 76.1 fF of wiring and B 73.4 fF.

## Opened-via fault

`tests/faults/cmfb_via_open.patch` leaves out the via2 by which the joined drain track of MS1 and MS2 reaches the A bus. On a clean copy of 88e340a the patch applied with `patch -p1` and `make views` built every view. `signoff run --only drc,lvs` then passed drc and failed lvs on nq_cmfb with one net more in the layout than in the schematic (the sense drains with their two dummies). The patch has no `[[fault]]` entry, and no bench has been run on it.

## Sign-off

On 88e340a `signoff run signoff/nq_lpf.toml --only drc,lvs,pex,lef,rebuilt` passed every item for nq_quad, nq_gm and nq_cmfb. `make lefcheck` read all three LEF views, and `cargo test --release --locked` passed. The views of nq_quad and nq_gm that `make views` writes are byte for byte those of 08d5c05, GDS included.

## Open points

- MCMT is now two units of 2 um, while the trims MT of nq_gm are units of 4 um. The ratio holds in width at one L, but the two widths fall in different bins of the kit's nfet_g5v0d10v5 model (1.5 um to 3 um and 3 um to 5 um), which may shift the trim current against MCMT's. PTA and PTB moved from the 7 um to 10 um bin to the 3 um to 5 um bin.
- The cell is 5,622 um^2 against the goal of a few thousand. The L = 12 um rows set its width, and the nfet slots of MCMT, MDMP and MREP leave most of their length empty.
- The met4 stubs of the MIM units reach 1.34 um past their bottom plate, beyond the array itself.
- `nqgen check` does not find MIM units, so the centroid of `PN/NP` is checked only when `mim_array` draws it.
- With nq_cmfb drawn, signoff simulates its extracted netlist wherever a bench places it, so the spec figures move with this layout.
