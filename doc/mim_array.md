# MIM array

The filter's load capacitors and the CMFB's averaging pair are drawn as grids of equal `sky130_fd_pr__cap_mim_m3_1` units. `nqgen` draws such a grid with one primitive, `mim::mim_array`, which places every unit on one met3 bottom plate, gives each unit its own capm tile, via3 array and met4 top plate, and surrounds the capacitors with a ring of dummy units when asked. The cell generator wires each letter's met4 plates and connects the bottom plate. Every capacitor has its top plate (capm and met4) on its signal node and its bottom plate (met3) on the common bottom net, and its SPICE line lists the top plate first.

## Unit geometry

A unit of side W is a W by W capm tile. Its met4 plate covers the tile exactly, and the via3 array between them fills the tile less the capm.4 enclosure, with 0.2 um cuts 0.2 um apart (324 cuts in a 7.4 um unit, 484 in a 9 um unit). Tiles are placed at a pitch of W plus the gap, which the caller chooses (at least 0.84 um). The bottom plate extends 0.5 um past the outer tiles.

A dummy has both plates on the bottom net. Its met4 plate reaches out over the margin through a tab on the middle half of its outer edge (top or bottom in the outer rows, left or right otherwise), and a row of via3 in the tab ties it down to the bottom plate. The tabs stay off the channels between tiles, so a letter's met4 can leave the array between two dummies.

We keep the larger of the two values where the kit's KLayout deck and the drc section of its Magic tech file differ. Magic's values for via3 are for its contact type, which is 0.06 um larger on each side than the drawn cut.

| Rule | Value | Where it binds | How it is held |
| --- | --- | --- | --- |
| capm.1 | 1 um least side | the unit | refused by the description and by `mim_array` |
| capm.2a | 0.84 um between tiles | the gap | a smaller gap is refused |
| capm.3 | 0.14 um of met3 around capm | bottom plate margin (0.5 um) | construction assertion |
| capm.4 | 0.14 um of capm around via3 | top-plate via array | by construction |
| capm.5 | 0.14 um from capm to a via3 off it | dummy tie vias (0.16 um) | construction assertion |
| capm.11 | 1.34 um from capm to other met3 (Magic; 1.2 um from the plate grown by 0.14 um in KLayout's capm.2b_a) | the cell around the array | the caller keeps other met3 away |
| via3.1 | 0.2 um square | every cut | by construction |
| via3.2 | 0.2 um between cuts | every via array | by construction |
| via3.5 | 0.09 um of met3 around via3, kept on every side | dummy tie vias (0.14 um) | construction assertion |
| m4.1 | 0.3 um width | plates and tabs | construction assertion |
| m4.3 | 0.065 um of met4 around via3 | plates (0.14 um), tabs (0.07 um) | construction assertion |
| m4.5b | 0.4 um beside met4 wider than 3 um | plates, through the gap | the gap is at least 0.84 um |
| x.1b | 5 nm grid | every size | refused by the description and by `mim_array` |

`mim_array` runs its own check of these rules (`mim::rules`) on the shapes it has drawn and returns the broken rules instead of a layout. Its tests build each case at the rule and one grid step past it (a tile 5 nm narrower or 5 nm closer to its neighbour, a via moved 5 nm toward the capm edge, the bottom plate or a tab 5 nm shorter, a via 5 nm wider or narrower, a foreign met3 strip or met4 shape 5 nm closer), and each must pass at the rule and fail past it.

On commit 7214c25 the kit's DRC (`signoff run ... --only drc`, KLayout deck and Magic's full rules) found no violation in six arrays drawn by the primitive: a 3 by 3 ring of 7.4 um units around one capacitor, the same with 9 um units, `PNNP/NPPN` in a ring with 7.4 um units, `PN/NP` in a ring with 9 um units, `PN/NP` in a ring of 1 um units at the 0.84 um gap, and one bare 12 um unit. These were scratch cells under `build/`, made with a small program that links the primitive's sources, and are not committed.

## Interface

| Function | Use |
| --- | --- |
| `mim_array(side: &str, pattern: &str, ring: bool, gap: Nm) -> Result<MimArray, MimError>` | draws the array; `side` is the group's W in um, `pattern` has rows top first split by `/` and one letter per unit (no D), `gap` is in nm |
| `MimArray::letters(&self) -> Vec<(char, Vec<Rect>)>` | every capacitor's tiles, in the order of first appearance, dummies left out |
| `MimArray::tiles(&self, letter: char) -> Vec<Rect>` | the tiles of one letter, or of the dummies with `'D'` |
| `centroid(letters: &[(char, Vec<Rect>)]) -> Result<Vec<(char, f64, f64)>, MimError>` | the letters' centroids in nm, refused unless all are exactly equal |
| `rules(layout: &Layout) -> Vec<Violation>` | the own rule check above |
| `plan(pattern: &str) -> Result<(String, bool), MimError>` | a description's pattern with its ring written out in D, split into the capacitors' rows and the ring flag, with the centroid checked on the grid of units |

`MimArray` holds the layout (bottom plate's lower left corner at 0, 0), the unit as a `Device`, the bottom plate, the pitch, the rows with the ring's dummies and every `Unit` with its letter, row, column and tile. Since a unit's met4 plate is its tile, the tiles serve for both centroids and routing. `mim_array` refuses a pattern whose letters' centroids differ by any amount.

In a cell description, a `cap_mim_m3_1` group may now carry a pattern, written with its ring, for example `DDDD/DPND/DNPD/DDDD` for CSP and CSN. Every member needs a letter, a letter's units in the pattern must equal its devices times the multiplier, the units must be square, and all members share one bottom net. The netlist then holds every member's units and one line for each dummy (`XCD1`, `XCD2` and so on) with both plates on the bottom net. No committed cell uses a MIM pattern yet, so the committed views are unchanged.

## Dummies in LVS

We drew a 3 by 3 array of 7.4 um units with a dummy ring at a gap of 1.2 um. The centre unit's met4 is labelled CA, the bottom plate VSS, and the eight dummies are tied to the bottom plate as above. Two schematics were compared with it, one listing the eight dummies (`XD1 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=7.4 L=7.4` and so on) and one without them. A scratch configuration under `build/lvs/` names the cell with `parasitics = "c"`, and the commands were run on commit 7214c25.

| Command | Schematic | Result |
| --- | --- | --- |
| `signoff run build/lvs/with.toml --only lvs -v` | with dummies | pass, "9 devices and 2 ports match", Netgen: "Circuits match uniquely." |
| `signoff run build/lvs/without.toml --only lvs -v` | without dummies | pass, "1 devices and 2 ports match", Netgen: "Circuits match uniquely." |
| `signoff run build/lvs/wrong.toml --only lvs -v` | one dummy moved onto CA | fail, "XC1 is cap_mim_m3_1 area=109.52 in the schematic and area=54.76 in the layout" |
| the first two again on a 9 um array whose bottom net is B | with and without | both pass |

Magic extracts all nine units, the eight dummies as `sky130_fd_pr__cap_mim_m3_1` with both terminals on the bottom net. Signoff drops these shorted devices from both netlists before Netgen runs, and Netgen compares one capacitor of area 54.76 um^2 on each side. Signoff's LVS therefore passes either way.

To see what Netgen does without signoff's reduction, we ran it on Magic's netlist (nets renamed to CA and VSS) with the kit's own setup file:

    netgen -batch lvs "layout.spice mim3x3" "../with/mim3x3.spice mim3x3" $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl with.out
    netgen -batch lvs "layout.spice mim3x3" "../without/mim3x3.spice mim3x3" $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl without.out

With the dummies in the schematic, Netgen merged the parallel units on both sides (9 to 2 devices) and said "Circuits match uniquely." Without them it kept the merged dummy in the layout (2 devices against 1) and said "Netlists do not match."

So we write every dummy into the netlist. That passes signoff's LVS, passes Netgen with the kit's setup alone, and keeps the rule that every drawn dummy is a device of the description. A shorted capacitor changes no simulation.

Magic also reported 7.65 fF of wiring capacitance from CA to VSS in this array beside the 114 fF unit, from the met4 plate's edges over the bottom plate and toward the dummies' plates. We have not broken this down further.

## Capacitance of a unit

The project's decks load the combined library, whose `sky130_fd_pr__cap_mim_m3_1` has C = Ca (W + dw)(L + dw) with Ca = 2.0 fF/um^2 and dw = 0.15 um at the nominal capacitor corner. Expanded for a square unit this is an area term of 2.0 fF/um^2 and a perimeter term of 0.15 fF/um, plus 0.045 fF. The libs.ref model `sky130_fd_pr__cap_mim_m3_1` instead adds an area term camimc = 2.00 fF/um^2 and a perimeter term cpmimc = 0.19 fF/um on a side shortened by 0.025 um (m3_dw).

We checked both by hand against one ngspice run each (`ngspice -b sim/mim/unit_cap.sp` with the combined library and `ngspice -b sim/mim/unit_cap_ref.sp` with the library that uses the libs.ref model, tt, on commit 7214c25). Each deck drives one unit with a 1 V ac source at 1 MHz and takes C from the imaginary part of the current.

| Unit | Combined, by hand | Combined, ngspice | libs.ref, by hand | libs.ref, ngspice |
| --- | --- | --- | --- | --- |
| 7.4 um | 2.0 x 7.55^2 = 114.005 fF | 114.005 fF | 108.781 + 5.605 = 114.386 fF | 114.386 fF |
| 9 um | 2.0 x 9.15^2 = 167.445 fF | 167.445 fF | 161.101 + 6.821 = 167.922 fF | 167.922 fF |

The two models agree within 0.3 %, and each ngspice figure agrees with the hand figure to all six digits that ngspice printed.

## Limits

- `nqgen check` does not find MIM units in the merged GDS, so the centroid of a drawn array is checked only when `mim_array` builds it, on its own tiles.
- The primitive labels nothing and does not connect the bottom plate. The cell generator must keep other met3 1.34 um from every tile (0.84 um from the plate's edge) and route each letter's met4 through the gaps. At the least gap of 0.84 um no met4 track fits between two plates (a 0.3 um track needs 0.4 um on either side, m4.5b), and a gap of 1.2 um fits one 0.4 um track.
- Only the 3 by 3 arrays were run through LVS. No array with two letters has been wired or compared.
