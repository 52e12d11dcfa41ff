# nq_gm, nq_cmfb and nq_lpf

The filter `nq_lpf` contains two transconductors `nq_gm`, one CMFB `nq_cmfb` and four MIM units from each output to VSS. gm1 takes INP and INN, and gm2 has its inputs crossed onto the outputs (its INP on OUTN, its INN on OUTP), so it loads each output with 1/gm and the filter is T(s) = gm/(gm + sC). The CMFB senses OUTP and OUTN against VC and sets the current of both transconductors' mirrors through the one net CMT. Every device is an `nfet_g5v0d10v5`, a `pfet_g5v0d10v5` or a `cap_mim_m3_1`. The netlists are written by `nqgen` from the descriptions in `src/cell.rs` and committed in `cells/`. `nq_quad`, `nq_gm` and `nq_cmfb` are drawn (section Layout of nq_gm, and the layout note of nq_cmfb), and `nq_lpf` is still a schematic.

The cells below are the redesign for mismatch. The first schematic put the CMFB's trims and a set of balance sources on the outputs, and they carried most of the input offset. Now nothing but the quad and the mirror's output branches carries current into an output, and the CMFB acts on the mirror's diode node, where its mismatch moves both outputs together. Section Redesign for mismatch gives the steps and the figure that each one moved.

## Pins

| Cell | Pin | Direction | Function |
| --- | --- | --- | --- |
| all | VDD, VSS | supply | 3.0 V to 3.6 V, ground |
| nq_lpf, nq_gm | INP, INN | input | differential input, common mode at VC |
| nq_lpf, nq_gm, nq_cmfb | OUTP, OUTN | output (input of nq_cmfb) | differential output, common mode held at VC |
| nq_lpf, nq_cmfb | VC | input | tuning voltage, reference of the CMFB |
| nq_gm | VC | input | not connected inside the cell; the quad's gate bias is the common mode of INP and INN, which must be held at VC |
| nq_lpf, nq_cmfb | IBIAS | input | 5 uA drawn out of the pin through the reference diode of nq_cmfb |
| nq_gm | IBIAS | input | gate line of the fixed balance sources, driven by the reference diode of the nq_cmfb on the same outputs |
| nq_gm, nq_cmfb | CMT | input of nq_gm, output of nq_cmfb | gate line of the trims |
| nq_gm, nq_cmfb | TRACK | input of nq_gm, output of nq_cmfb | gate line of the balance and tail sources that follow VC, driven by the VC replica of nq_cmfb |
| nq_quad | PG, PCAS | output | drains of the replica MRA, MRB and of the cascode-bias replica MCA, MCB, which nq_gm ties to the mirror's diode node and to the cascode gate line |

nq_gm has no bias diode of its own, so one nq_cmfb sets the bias of every transconductor on its outputs. An nq_gm must always be used with an nq_cmfb, because the complete feedforward leaves its outputs with no other common-mode anchor.

## nq_gm

The quad is the subcell `nq_quad` (phase set 2, W = 8 um in two fingers of 4 um, L = 6 um). The rest of the cell returns the quad's common-mode current and holds the outputs at a high impedance.

- A replica pair, one quad device on INP and one on INN, draws the common-mode current of one side of the quad, including its v^2 term. It feeds the diode side of a 1:1 pfet mirror, so each output receives exactly what its side of the quad draws, and only the differential current is left on the outputs.
- The mirror is a wide-swing cascode. Its diode side holds one pfet threshold (the gate of PM0 is taken at the drain of its cascode PC0), and the cascode gate PCAS comes from the diode PCD on a smaller replica pair (MCA, MCB). Both replica currents follow the quad over the VC window.
- The trims MT (gate CMT) take current out of the diode node PG, and the balance sources PBD (gate IBIAS) and PBT (gate TRACK) put the same current back. The CMFB moves the mirror current of both outputs by steering MT around that point. Because MT, PBD and PBT sit on PG, their mismatch changes both output currents by the same amount, which the CMFB then absorbs, and none of it reaches the differential output.

| Device | Kind | Finger W (um) | L (um) | Fingers | Instances | Role |
| --- | --- | --- | --- | --- | --- | --- |
| Q/M1 to M4 | nfet | 4 | 6 | 2 | 1 each | input quad, plus four one-finger dummies on VSS |
| MRA, MRB | nfet | 4 | 6 | 2 | 1 each | replica pair on INP and INN into PG |
| MCA, MCB | nfet | 2 | 6 | 1 | 1 each | cascode-bias replica into PCAS |
| PCD | pfet | 3.1 | 3.5 | 1 | 1 | cascode-bias diode |
| PM0 | pfet | 4.7 | 5.35 | 4 | 2 | mirror, diode side |
| PM1, PM2 | pfet | 4.7 | 5.35 | 4 | 2 each | mirror, OUTP and OUTN sides |
| PC0 | pfet | 10 | 0.5 | 4 | 2 | cascode of the diode side, drain on PG |
| PC1, PC2 | pfet | 10 | 0.5 | 4 | 2 each | output cascodes |
| MT | nfet | 2 | 2 | 2 | 4 | trims, current out of PG |
| PBD | pfet | 4 | 4 | 1 | 2 | balance into PG, fixed part (IBIAS) |
| PBT | pfet | 2 | 4 | 1 | 12 | balance into PG, part that follows VC (TRACK) |

Each output branch of the mirror has 201 um^2 of gate in two units, and the whole diode node carries six units. The mirror's W/L of 3.5 per unit is the lowest that keeps PM1 and PM2 saturated at VC = 1.6 V, VDD = 3.0 V and -40 C, because a lower W/L lowers g_m/I_D at the setting and with it the mirror's share of the offset. The output cascodes (W/L = 80 per unit) and PCD at 3.1 um share out the headroom between the two window ends (section Operating point). The cascodes were 80 um by 1 um per unit until the layout was extracted, and are now 40 um by 0.5 um at the same W/L, for the smaller capacitance on PX (section Layout).

## nq_cmfb

Two pairs of nfets in deep triode form the detector. The sense pair MS1 and MS2 has its gates on OUTP and OUTN and its drains on node A, and the reference pair MR1 and MR2 has its gates on VC and its drains on node B. In the square law the current of a triode pair depends on the sum of its gate voltages only, so it detects the common mode without a v^2 term. The triode currents come from PTA and PTB on TRACK, the diode line of the VC replica MREP, so they follow the overdrive over the corners and the VC window. The pfet pair PA and PB compares A with B. PB's drain current into the diode MCMT sets CMT, and PA's goes to the dump diode MDMP. A rising output common mode turns PA on, PB off and CMT down, so MT takes less current out of PG and the mirror supplies less.

CSP and CSN couple the outputs' average into node B, and CA slows node A, so that towards 2 MHz the loop sees the exactly linear capacitive average rather than the triode pair. There is no shunt capacitor on B. Without a shunt capacitor the capacitive path's gain is about 0.8, close to the triode path's own gain at tt (0.84 at 10 kHz in a loop-gain run by hand, not kept), so the two paths hand over with little step in the loop gain. A step there leaves a slow tail in the common-mode settling with the time constant of node A.

The tail of the pair has a fixed part PTF on IBIAS and a part PTT on TRACK. The balance sources PBD and PBT of every nq_gm copy the two parts at twice their size, because MT is four units of MCMT and MCMT carries half the tail. The mirror's diode node is slowest at the bottom of the VC window, where the quad draws least, and the part on TRACK lowers the common-mode loop gain there in step with it. With a fixed tail and a mirror of three times the first area, the loop had 18 degrees of phase margin at VC = 1.0 V (ss, -40 C, 3.6 V, low passives) and the step there took 550 ns. No kept loop-gain run of the final cells gives the phase margin of the common-mode loop. TRACK carries small units (2 um by 4 um) driven by a replica of 2.1 um by 4 um. With units of 4 um by 16 um its capacitance took 13 us to charge at start-up, against under 3 us now.

| Device | Kind | Finger W (um) | L (um) | Fingers | Instances | Role |
| --- | --- | --- | --- | --- | --- | --- |
| PR | pfet | 4 | 4 | 1 | 2 | reference diode on IBIAS |
| PTF | pfet | 4 | 4 | 1 | 1 | tail, fixed part |
| PTT | pfet | 2 | 4 | 1 | 6 | tail, part on TRACK |
| PA, PB | pfet | 20 | 1 | 2 | 1 each | error pair on A and B, body on VDD |
| MCMT | nfet | 2 | 2 | 1 | 2 | diode on CMT, one trim unit, load of PB |
| MDMP | nfet | 2 | 2 | 1 | 2 | load of PA, equal to MCMT |
| MREP | nfet | 2.1 | 4 | 1 | 1 | VC replica |
| PRD | pfet | 2 | 4 | 1 | 4 | TRACK diode |
| PTA, PTB | pfet | 3.9 | 12 | 1 | 2 each | triode currents into A and B |
| MS1, MS2 | nfet | 1.26 | 12 | 1 | 1 each | sense pair on OUTP and OUTN |
| MR1, MR2 | nfet | 1.26 | 12 | 1 | 1 each | reference pair on VC |
| CA | MIM | 12 by 12 | | | 1 | filter of node A |
| CSP, CSN | MIM | 6.3 by 6.3 | | | 2 each | outputs to node B |

## nq_lpf

| Device | Kind | Size | Instances | Role |
| --- | --- | --- | --- | --- |
| G1, G2 | nq_gm | | 1 each | input and feedback transconductors |
| CM | nq_cmfb | | 1 | the one CMFB of the output pair |
| CP, CN | MIM | 7.05 by 7.05 um | 4 each | output capacitors |

The output MIM units shrank from 10 um to 9 um when CSP and CSN grew from 6.4 um to 9 um, so the total capacitance on each output, and with it the cutoff and the noise, stayed near where the plan put it. They shrank again to 7.4 um when nq_gm was extracted, because its wiring and junctions added about as much capacitance to each output as the smaller units took away (section Layout). They are 7.05 um since nq_cmfb was drawn, whose wiring adds about 40 fF to each output (section Layout of nq_cmfb). The ac bench's integrator load uses the same units as the filter.

## Layout of nq_gm

![nq_gm](layout/nq_gm.png)

The plot is written from the merged GDS by `make plot CELL=nq_gm` (`doc/layout/plot.py`, KLayout's Python module). `nqgen` draws the cell from the same description that writes `cells/nq_gm.spice`, so every drawn dummy is a device of the netlist. The cell is 91.945 um by 81.315 um, 7,476.5 um^2 (nq_gm.area_um2 of the signoff run on 1e6ef24, with the compact floorplan and the replicas in `nq_quad`), inside the 7,500 um^2 of the plan (Floorplan). The compact floorplan alone gave 7,320.6 um^2 (c355c1d and 8d07478), and the replicas in `nq_quad` with the earlier floorplan 11,714 um^2 (47ad23c). Before both it was 110.34 um by 109.13 um, 12,041 um^2 (the same run on e338b69, where the trims MT became units of two 2 um fingers), and before that 111.13 um tall, 12,262 um^2 (signoff run on fca55c7). The figures of the sections Extraction and What the layout moved come from those earlier layouts.

From the top, the pfet rows share one n-well inside an n-tap ladder on VDD, with a rung between every two slots. Rows in one slot stand side by side on one set of met2 tracks, and every row ends at the same right edge.

| Slot | Rows, left to right | Pattern | Finger W (um) | Diffusion length (um) | End dummies share |
| --- | --- | --- | --- | --- | --- |
| pfet 1 | PC1 (A), PC2 (C), PC0 (B), PC0, PC2, PC1, then PBD | `DAAAAD`, `DCCCCD`, `DBBBBD`, `DBBBBD`, `DCCCCD`, `DAAAAD`, each on its own diffusion; PBD `DAAD` | 10 and 4 | 51.5 and 19.1 | the drain (OUTP, OUTN, PG) |
| pfet 2, 3 | PM0 (B), PM1 (A), PM2 (C) | `DACCBBAABBCCAD` over `DCAABBCCBBAACD` | 4.7 | 84.2 | the drain (PX1, PX2) |
| pfet 4 | PCD, then PBT | one device; `D`, twelve `A`, `D` | 3.1 and 2 | 4.7 and 65.3 | none; the drain (PG) |
| nfet 1 | MT | `DAAAAAAAAD`, two fingers to a unit | 2 | 26.8 | the drain (PG) |

The cascode units sit on six diffusions of their own, so every dummy of the group is at a row end, and the three letters share one centroid over the six rows together (`nqgen check` pools each letter over all rows, as it does for the crosses of nq_cmfb). A row narrower than the widest of its slot (PBD beside the cascodes, PBT beside PCD) takes the lower gate strap, and the generator refuses a slot where it would need the upper one or where one of its tracks would miss its columns. The track order starts with VDD and PG, so that both fall on the 4 um PBD and the 2 um PBT, and goes on with PX1, OUTP, OUTN and PX2, all four from the slot's first column. Each output then runs between its own PX and the other output, and both sides get tracks of one length.

Below the n-well the trims MT sit in a rung of the outer p-tap ladder on VSS, and `nq_quad`, which holds the quad and both replicas (section Inputs and replica), is placed as a reference below them, with its own guard rings, so that its OUTN and OUTP columns run on as the buses. Every net leaves its row on a met2 track to a met3 bus. The fourteen buses now run over the right ends of the rows instead of in a channel beside them, so the cell is as wide as the mirror rows and their rings. The pins sit at the upper ends of the buses, over the rows. The VDD bus drops onto the bottom rung of the n-tap ladder. `nqgen check` finds every matched group's centroids equal on the merged GDS and every ring tied.

Each row's source and body track (VDD in the n-well, VSS below it) is widened as far as its neighbouring tracks allow, up to 1 um, and runs from one side of its ladder to the other, with a column of four via1 cuts at each end. The quad's own returns are drawn by the quad generator and were left as they are (single-cut via1 and via2 stacks on 0.4 um met2).

The outer p-tap ring on VSS closes around the whole cell. Tap rings and rungs are contacted in 1 um runs about 5 um apart. Dense contacts gave Magic's rc netlist of nq_gm 23,467 resistors, and one ac run on it took about 15 minutes against 15 s on the schematic. With the runs it had 3,387 on the layout before the compact floorplan, and a run took 530 s on one core.

### Compact floorplan

Four commits took the cell from the old floorplan to the one above. Each was checked with `signoff run --only drc,lvs,pex,lef,rebuilt` (all items passed for nq_quad, nq_gm and nq_cmfb; for 3eb2777 and 8d07478 in a copy of the tree at that commit). On c355c1d the GDS of nq_quad and nq_cmfb is byte for byte that of f59ebaf.

- 3eb2777 put each cascode unit on its own diffusion, the six units and PBD in one slot, PCD and PBT in one slot, and MCA and MCB side by side. This removed 12 of the 24 cascode dummies, three pfet slots and one nfet slot.
- 7763d94 moved the buses over the rows.
- c355c1d widened the source and body tracks and tied them to both ladder sides.
- 8d07478 put each output's track between its own PX and the other output. Before it, OUTP ran beside PG and OUTN beside PX1, which coupled OUTP to PG by 4.56 fF against 1.95 fF for OUTN, and OUTN to PX1 by 3.97 fF against 1.20 fF for OUTP to PX2 (c355c1d).

The wiring capacitance comes from `sim/pex/wiring.py` on the C-only netlist of each run, in fF, and the ac figures from `signoff sim signoff/nq_lpf.toml ac --samples 0` with the extracted nq_gm and nq_cmfb, at ss, 125 C, 3.0 V (idd_ua, fc_max_mhz, fc_min_mhz, vc_10mhz_v) and at sf_lo, 27 C, 3.6 V (fc_min_mhz, the tune_low point). The row of f59ebaf is the layout of 4a10c54 rerun here.

| Commit | Area (um^2) | OUTP all / VSS | OUTN all / VSS | INP all / VSS | INN all / VSS | idd (uA) | fc_max (MHz) | fc_min (MHz) | VC at 10 MHz (V) | tune_low (MHz) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| f59ebaf | 12,041 | 59.97 / 11.44 | 60.18 / 11.20 | 47.04 / 28.78 | 43.74 / 24.52 | 238.30 | 14.69 | 5.748 | 1.2704 | 8.597 |
| 3eb2777 | 8,795.4 | 51.19 / 9.05 | 50.91 / 9.18 | 47.39 / 29.23 | 42.97 / 23.29 | 221.87 | 15.240 | 5.958 | 1.2467 | 8.952 |
| 7763d94 | 7,320.6 | 52.10 / 7.89 | 52.35 / 7.88 | 44.43 / 27.24 | 41.88 / 22.73 | 221.39 | 15.256 | 5.965 | 1.2460 | 8.964 |
| c355c1d | 7,320.6 | 52.77 / 8.04 | 52.98 / 8.07 | 44.92 / 27.96 | 42.37 / 23.46 | 221.99 | 15.235 | 5.957 | 1.2469 | 8.949 |
| 8d07478 | 7,320.6 | 52.44 / 8.08 | 53.06 / 8.09 | 44.92 / 27.96 | 42.37 / 23.46 | 219.14 | 15.337 | 5.997 | 1.2427 | 9.019 |

The drain diffusion on each output (the sum of ad and as on the net in the extracted netlist, quad included) fell from 57.04 um^2 to 44.64 um^2. To VSS the outputs of nq_gm are now 0.09 % apart (8d07478), against 2.14 % before, and in all wiring 1.2 %. Each output couples 10.1 fF to its own PX, 1.6 fF (OUTP) and 1.9 fF (OUTN) to PG and 1.2 fF to the other side's PX. The excess phase at ss, 125 C, 3.0 V went from 2.61 to 2.75 degrees, and at sf_lo, 27 C, 3.6 V from 3.11 to 3.28 degrees.

The supply current at ss, 125 C, 3.0 V fell by 19.2 uA, and the bottom of the window at sf_lo, 27 C, 3.6 V rose by 0.42 MHz, to 9.02 MHz against the 10 MHz row. Most of both came with 3eb2777, from the smaller load on the integrating nodes, about 7 fF of wiring and 12.4 um^2 of drain junction per output of each nq_gm. Another 2.9 uA came with 8d07478, where the wiring to VSS hardly moved. We take it to come from the coupling to the other side's PX, whose current the cascode carries into the other output, but we did not run a case that separates it. The output MIM units were sized for the old load, and they were not changed here.

`make pexrc` on 245e4d9 (the layout of 8d07478) passed. Wire resistance moved fc_max_mhz by -0.6 %, fc_min_mhz by -0.2 %, idd_ua by -0.06 uA, the excess phase by +0.04 degree and the common-mode error by +0.42 mV at ss, 125 C, 3.0 V. The run extracts the quad's source returns as they were, and we did not run `make xtran` or measure the source rise of the rows. On the merged layout (6ef4c31, with the replicas in `nq_quad`) we took the rc netlist of nq_gm that `make pexrc` extracts in `.ci/run` and solved one operating point of the ac bench's integrator by hand (one rc nq_gm, one rc nq_cmfb, one 7.05 um unit per output, ss, 125 C, 3.0 V, VC = 1.6 V and both inputs at 1.6 V; the deck was not kept). The sources of the eight quad fingers sit 7.27 mV to 7.55 mV above VSS at 15.36 uA to 15.37 uA each, and those of the four replica fingers 7.39 mV to 7.51 mV at 15.29 uA to 15.30 uA. That is 0.482 mV per uA of finger current on average for the quad and 0.487 mV per uA for the replica, against a difference of 0.17 mV to 0.18 mV per uA before the repair (design review, fourth review, L4). A replica finger draws 0.46 % less than a quad finger. The rise itself, about 7.4 mV at the top of the window, is mostly the return along the quad's ring to its single riser, which the quad and the replica share. `make xtran` was not run at VC = 1.6 V.

The mirror rows set the width. They are 84.2 um of diffusion each, and every other slot is shorter, so the cascode slot leaves about 12 um free at its left, and the longest nfet row (the replica) takes 40.3 um. Standing the nfet rows beside the quad would save their three slots, about 18 um of height. We did not do it, for two reasons. The quad's OUTN and OUTP columns are the buses at its right, so rows at its left would have to route across it. Also the replica rows MRA, MRB, MCA and MCB are to move into the quad's deep n-well (the design review, fourth review, L3), after which only MT stays outside the quad. They are drawn here as they were.

The signoff run on 3913a09 (`.ci/run` on a clean clone, eight cores, 717 s for the spec check), with the compact floorplan, the replicas in `nq_quad` and the balanced output columns, set the ac rows beside the run on 4a10c54, before the repair. Both place the extracted nq_gm and nq_cmfb in the ac bench at the 48 points.

| Row | Limit | 4a10c54 | 3913a09 | At (3913a09) |
| --- | --- | --- | --- | --- |
| supply_current | at most 250 uA | 238.3 uA | 221.1 uA | ss, 125 C, 3.0 V |
| tune_low | at most 10 MHz | 8.60 MHz | 8.97 MHz | sf_lo, 27 C, 3.6 V |
| tune_low_mc | at most 10 MHz in each of 40 samples | 9.19 MHz | 9.76 MHz | sf_lo, -40 C, 3.6 V, sample 13 |
| tune_high | at least 10 MHz | 14.69 MHz | 15.27 MHz | ss, 125 C, 3.0 V |
| tune_ratio | at least 2 | 2.254 | 2.255 | sf_lo, 125 C, 3.0 V |
| window_cm | at most 50 mV | 9.30 mV | 9.30 mV | fs, 125 C, 3.6 V |
| dc_gain | at least 30 dB | 48.8 dB | 49.0 dB | sf, 125 C, 3.0 V |
| excess_phase | at most 5 deg | 3.38 deg | 3.57 deg | fs_lo, 27 C, 3.6 V |

Every ac row holds. The smaller output wiring (about 52 fF in all per pin against 60 fF before, 8.4 fF to VSS against 11.4 fF) and the 12 cascode dummies taken off the outputs lowered each integrating node's capacitance, so the supply current fell by 17 uA and the cutoff at the bottom of the window rose. tune_low_mc kept only 0.24 MHz to its limit (0.25 MHz on 1e6ef24, next paragraph), and the wiring of the filter's own layout (budgeted at 15 fF per output in the plan, Hierarchy and extraction) will lower it again. The output units stay at 7.05 um until that wiring is known. The schematic cells lost the same capacitance, so the schematic tran bench now finds no 10 MHz setting at seven points (ff, 27 C, 3.6 V and all six points of sf_lo, cutoff at VC = 1.0 V 10.05 MHz to 10.79 MHz), and the offset bench none in 6 of its 200 samples. Elsewhere the tran rows hold (THD -45.14 dB at worst, sf, -40 C, 3.6 V; cm_settle 214.8 ns at fs, -40 C, 3.6 V), and the offset row at 7.23 mV at most. All of these stay in `signoff/pending`.

The signoff run on 1e6ef24 (`.ci/run` on a clean clone) gives every figure of the table as on 3913a09 but tune_low_mc, 9.75 MHz (sample 13). The netlists that `signoff extract` writes for nq_gm and nq_cmfb on 7336a16 and on 1e6ef24 hold the same devices and capacitors in a different order, and that order decides which device each sample's mismatch reaches. The ac bench at sf_lo, -40 C, 3.6 V with 40 samples, run on both trees side by side (`signoff sim ... ac --samples 40`), gave at most 9.757 MHz on 7336a16 and 9.746 MHz on 1e6ef24, both at sample 13, with means of 8.868 MHz and 8.859 MHz. Any layout change that reorders Magic's devices draws the samples anew.

`sim/pex/xtran.py` on cc4dfd6 (the six points of `make xtran` and four more, five runs of two points each on their own cores) reran the tran deck with the extracted nq_gm and nq_cmfb of the repaired layout. It found the setting at all ten points, including the four where the schematic finds none.

| Point | nq_gm and nq_cmfb | THD (dB) | HD2 (dB) | cm_settle (ns) | fc_xcheck (%) | startup (us) |
| --- | --- | --- | --- | --- | --- | --- |
| fs, -40 C, 3.6 V | extracted | -61.71 | -81.4 | 215.8 | 0.09 | 2.92 |
| fs, -40 C, 3.0 V | extracted | -59.57 | -81.7 | 218.8 | 0.13 | 2.58 |
| fs_lo, -40 C, 3.6 V | extracted | -59.18 | -81.4 | 217.2 | 0.26 | 2.80 |
| ss, -40 C, 3.6 V | extracted | -65.04 | -81.4 | 192.2 | 0.13 | 3.07 |
| ss_lo, -40 C, 3.6 V | extracted | -58.26 | -80.8 | 192.8 | 0.14 | 2.64 |
| ff, -40 C, 3.0 V | extracted | -57.01 | -81.3 | 148.8 | 0.30 | 2.01 |
| ff, 27 C, 3.6 V | extracted | -61.78 | -82.3 | 131.2 | 0.01 | 2.12 |
| sf_lo, -40 C, 3.6 V | extracted | -54.75 | -80.4 | 132.8 | 0.13 | 2.38 |
| sf_lo, -40 C, 3.0 V | extracted | -55.46 | -80.8 | 135.8 | 0.20 | 1.68 |
| sf_lo, 27 C, 3.6 V | extracted | -66.86 | -82.0 | 124.8 | 0.03 | 2.16 |

### Inputs and replica

`nq_quad` holds the replicas as well as the quad. MRA and MRB form a `DABBAD` row of the quad's 4 um by 6 um fingers between the quad's two rows, and MCA and MCB (2 um by 6 um, one finger each) stand alone above and below them, centred on the rows. All five rows sit in the quad's p-tap ring and deep n-well, 1.5 um apart, take the same gate straps, and return their sources on met2 tracks onto the right side of the ring, each track through a column of four via1 cuts. In `nq_gm` the met3 riser that takes VSS from the ring of `nq_quad` to the ladder has four cuts at every via level at both ends. We chose a larger `nq_quad` over a new subcell because the quad generator already draws the well, the rings, the straps and the returns, so the replica shares them by construction, and because `nqgen check` then judges the quad and the replica on one geometry. The cost is two more ports, PG and PCAS, on met3 columns left of the input columns. `nq_gm` takes them up to met2 jogs above the quad and on to their buses, and its nfet ladder keeps only the trims.

Every row has the first letter's gate heads above it and the second's below it. INP therefore takes the outer strap at the top (shared with MCA) and the lower strap in each gap, and INN takes the upper strap in each gap and the outer strap at the bottom (shared with MCB), so that the inputs are mirror images about the replica row. Every strap runs from the outer input column to the last gate head, and both input columns span all straps. A met1 shield on VSS runs between the two straps of each gap and reaches the left side of the ring. In `nq_gm` both input jogs run from the outer column to the farther input bus, with the jog of PG above them and that of PCAS below, so that neither input jog lies next to the VSS rung.

`nqgen check` holds each group on one centroid, and in the group `quad_replica` it holds the quad's A and B and the replica's a and b on one point (rows `DABBAD DabbaD DBAABD`, all four at 28.72 um, 15.05 um in `nq_quad` on 47ad23c). The check's tests refuse the replica row moved one finger pitch to either side, and a replica whose drains carry no net.

The wiring figures come from `sim/pex/wiring.py` on the netlist of `signoff run --only drc,lvs,pex,lef,rebuilt` at each commit, which passed all five checks every time. f59ebaf is the layout before this work, 804dae3 has the mirrored straps with the replica still in the nfet rows of `nq_gm`, 9bc6e64 has the replica in `nq_quad`, and 47ad23c adds the shields. The filter's output nodes add gm1's output, gm2's output and gm2's crossed input of one netlist by hand (OUTN with INP, OUTP with INN).

| Wiring of nq_gm (fF) | f59ebaf | 804dae3 | 9bc6e64 | 47ad23c |
| --- | --- | --- | --- | --- |
| INP to VSS | 28.78 | 26.69 | 19.38 | 26.59 |
| INN to VSS | 24.52 | 25.92 | 19.86 | 27.05 |
| OUTP to VSS | 11.44 | 11.52 | 11.99 | 12.03 |
| OUTN to VSS | 11.20 | 11.26 | 11.34 | 11.37 |
| INP to INN | 8.27 | 12.59 | 16.32 | 11.47 |
| filter OUTN to VSS, by hand | 51.18 | 49.20 | 42.07 | 49.34 |
| filter OUTP to VSS, by hand | 47.40 | 48.95 | 43.84 | 51.11 |
| nq_quad.area_um2 | 992.44 | 974.07 | 1,646.1 | 1,668.3 |
| nq_gm.area_um2 | 12,041 | 12,041 | 11,670 | 11,714 |

Within `nq_quad` alone (47ad23c) INP and INN carry 24.29 fF and 24.33 fF to VSS, and OUTP and OUTN 5.97 fF and 6.06 fF, so most of both differences in `nq_gm` lies outside `nq_quad`. We have not found where. The filter's output nodes are 3.6 % apart on 47ad23c, against 7.7 % before and 0.5 % on 804dae3, so the 2 % of the plan does not hold yet. OUTN carries 0.50 fF more to VDD than OUTP, and INN 0.59 fF more than INP, so with VDD counted as a ground as well the outputs of `nq_gm` agree within 0.6 % and the filter's output nodes within 1.7 % (47ad23c, by hand). Without the shields the inputs' straps ran side by side in the gaps, which doubled their coupling to each other (9bc6e64). In the filter gm2's inputs sit on the outputs, so that coupling loads the outputs differentially and counts twice, while the shields' capacitance to VSS counts once.

The ac bench at ss, 125 C, 3.0 V (`signoff sim signoff/nq_lpf.toml ac --corner ss --at temp=125 --at vdd=3.0 --samples 0`, extracted nq_gm and nq_cmfb) met every row at each commit.

| ac bench | f59ebaf | 804dae3 | 9bc6e64 | 47ad23c |
| --- | --- | --- | --- | --- |
| idd_ua | 238.30 | 241.37 | 239.31 | 238.57 |
| fc_min_mhz | 5.748 | 5.711 | 5.736 | 5.745 |
| fc_max_mhz | 14.69 | 14.60 | 14.66 | 14.68 |
| vc_10mhz_v | 1.2704 | 1.2748 | 1.2718 | 1.2708 |
| excess_phase_deg | 2.610 | 2.599 | 2.585 | 2.590 |
| dc_gain_db | 49.02 | 48.98 | 49.01 | 49.02 |

We have not run the full `signoff run`, `make pexrc` or `make xtran` on these layouts, so the source rise of quad and replica at VC = 1.6 V is not measured yet.

After the merge with the compact floorplan (f01d923, the same layout on b246700) the extracted `nq_gm` carried 8.53 fF from OUTP to VSS and 8.10 fF from OUTN, 5.27 % apart, while OUTN carried 0.62 fF more than OUTP to VDD, so that VSS and VDD together agreed within 1 %. The quad's OUTN column ran nearer the deep n-well all the way up the quad (0.7 um from the well edge, against 1.9 um for OUTP), and a column beside the well has part of its fringe capacitance to the well, which is on VDD, instead of to the substrate. With the replica rows the quad is taller, so the columns run longer beside the well than on 8d07478. We found this by trial and did not extract the columns on their own. Swapping both columns and both buses (not committed) turned the difference round, to 7.86 fF on OUTP and 8.79 fF on OUTN, and a crossing of the columns in the replica row, where each output ran beside the well for part of the rows, left 3.00 % (filter nodes 1.90 %).

8b2f4a4 gives OUTP the column nearer the well beside the quad's rows, and the two columns cross above the top row into the buses' order, in which OUTN is nearer. OUTP goes over on a met3 bar and OUTN under it on met2 between two via2 stacks. The buses, the devices and the cell (7,457.5 um^2) stay as they were. The figures come from `signoff run signoff/nq_lpf.toml --only drc,lvs,pex,lef,rebuilt`, which passed on both commits, and `sim/pex/wiring.py` on its netlist of `nq_gm`.

| Wiring of nq_gm (fF) | b246700 | 8b2f4a4 |
| --- | --- | --- |
| OUTP all / VSS | 51.14 / 8.53 | 51.52 / 8.43 |
| OUTN all / VSS | 51.78 / 8.10 | 52.21 / 8.40 |
| OUTP / OUTN to VDD | 11.24 / 11.87 | 11.42 / 11.70 |
| INP all / VSS | 50.63 / 26.69 | 50.63 / 26.68 |
| INN all / VSS | 50.17 / 27.01 | 50.17 / 27.01 |
| OUTP and OUTN apart to VSS | 5.27 % | 0.28 % |
| filter OUTP / OUTN to VSS (`--filter`) | 44.07 / 42.90, 2.74 % | 43.87 / 43.49, 0.86 % |

With the extracted `nq_cmfb` added (`--cmfb`) the filter's output nodes carry 53.06 fF and 52.91 fF to VSS on 8b2f4a4, 0.28 % apart. To VDD the outputs are still 2.4 % apart, which the plan does not judge. The ac bench at ss, 125 C, 3.0 V (command as above) met every row on both commits.

| ac bench | b246700 | 8b2f4a4 |
| --- | --- | --- |
| idd_ua | 220.68 | 221.13 |
| fc_min_mhz | 5.975 | 5.969 |
| fc_max_mhz | 15.282 | 15.266 |
| vc_10mhz_v | 1.2449 | 1.2456 |
| excess_phase_deg | 2.726 | 2.722 |
| dc_gain_db | 49.27 | 49.27 |

On 8b2f4a4 `cargo test --release --locked`, `nqgen check` on nq_quad, nq_gm and nq_cmfb, and `make layouttest` passed as well. We did not run `make pexrc` or `make xtran` on it.

### Extraction

The signoff run extracts nq_gm with wiring capacitance only (`parasitics = "c"`). Every bench holds up to four copies of nq_gm, and each rc copy adds about 550 nodes, so a full signoff run on the rc netlist would take hours. `make pexrc` runs the ac bench at ss, 125 C, 3.0 V on both netlists and holds the figures to within 2 % (0.5 dB, 0.5 degree and 1 mV for the DC gain, the excess phase and the common-mode error). On the layout of 35e5f51 (before the last layout changes) wire resistance moved fc_max_mhz by 1.0 %, fc_min_mhz by 0.5 %, idd_ua by 0.2 % and the excess phase by 0.03 degree (`tests/cases/pex/rc`). `make pexrc` on the final layout was started but had not finished when this note was written.

The wiring capacitance of the outputs, from `sim/pex/wiring.py` on the netlist of `signoff run --only drc,lvs,pex,lef` of the final layout (a scratch copy of fca55c7 with the row shift of a43b4bd, which draws what a43b4bd draws):

| Net | All wiring | To ground (VSS) |
| --- | --- | --- |
| OUTP | 60.30 fF | 11.47 fF |
| OUTN | 60.51 fF | 11.23 fF |
| INP | 47.30 fF | 28.90 fF |
| INN | 44.06 fF | 24.59 fF |

In all, the outputs' wiring agrees within 0.4 %, but to VSS alone OUTP exceeds OUTN by 2.14 %, against the 2 % of the plan (Hierarchy and extraction). The difference is 0.24 fF, and it is still open (section Open points). HD2 on the extracted nq_gm stays below -96 dB without mismatch (`make xtran`).

### What the layout moved

The drawn dummies entered the schematic first. On the schematic they moved the ac figures by less than 0.2 % (ss, 125 C, 3.0 V: 236.0 uA and 14.79 MHz against 235.8 uA and 14.81 MHz), but the 24 cascode dummies on PX put cm_settle at 328.75 ns (fs, -40 C, 3.6 V) against 253 ns before, and three points missed the row (signoff run on 4855a35).

The signoff run on 4855a35 then simulated the ac bench on the extracted nq_gm. Wiring and junction capacitance added about 20 % to each integrating node, the tuning moved VC up to 1.40 V at ss, 125 C, 3.0 V, and the supply current rose to 337.4 uA, over the 250 uA row at nine points. The tran bench still simulates the schematic nq_gm inside the schematic nq_lpf. We ran its deck by hand with the extracted nq_gm in place of the schematic one, and cm_settle read 402 ns at fs, -40 C, 3.6 V. The common-mode response peaked by 4.1 dB near 6 MHz at VC = 1.0 V (an .ac from input to output common mode, by hand), where the schematic peaked by 1.7 dB. Taking the wiring and the junctions out of the extracted netlist net by net showed PX as the node that costs the damping.

Five changes mend both rows without touching nq_cmfb.

- The cascodes went from 80 um by 1 um to 40 um by 0.5 um per unit. The W/L and with it the headroom stay, while PX carries half the junction and a quarter of the gate capacitance.
- The cascode rows' dummies now share the drains (PG, OUTP, OUTN), which carry far more capacitance already, instead of PX.
- Every row ends at the bus channel, so that its tracks to the buses are short. This took OUTP's wiring from 70.9 fF to 60.3 fF and INP's from 61.2 fF to 47.3 fF.
- The schematic now carries each finger's junctions (ad, as, pd and ps of half a contact column on each side, Magic's value for a shared column), so the benches that still simulate the schematic nq_gm see part of what extraction adds.
- The output MIM units shrank from 9 um to 7.4 um. The ac bench, which holds the extracted nq_gm, then draws 238.65 uA at ss, 125 C, 3.0 V, and the schematic filter keeps a 10 MHz setting at ff and sf, 27 C, 3.6 V (fc_min 9.42 MHz and 9.40 MHz). With 7 um units the schematic filter lost the setting at eight points (signoff run on fca55c7), and with 7.5 um the ac bench drew 243.4 uA. The window between the two is narrow because extraction adds about 20 % to each integrating node, and most of it is wiring.

With the first three changes and 7 um units the peak of the common-mode response at fs, -40 C, 3.6 V and VC = 1.0 V fell to 0.8 dB on the extracted nq_gm and 0.7 dB on the schematic. `make xtran` on bdebdd3 (the final cells, each point run apart on its own core) gave the figures below.

| Point | nq_gm | THD (dB) | HD2 (dB) | cm_settle (ns) | fc_xcheck (%) | startup (us) |
| --- | --- | --- | --- | --- | --- | --- |
| fs, -40 C, 3.6 V | schematic | -51.78 | -92.46 | 214.8 | 0.16 | 2.66 |
| fs, -40 C, 3.6 V | extracted | -54.37 | -98.54 | 248.8 | 0.11 | 2.20 |
| fs, -40 C, 3.0 V | schematic | -51.38 | -94.75 | 182.2 | 0.14 | 2.58 |
| fs, -40 C, 3.0 V | extracted | -53.66 | -99.92 | 208.2 | 0.14 | 2.12 |
| fs_lo, -40 C, 3.6 V | schematic | -49.37 | -90.04 | 179.2 | 0.01 | 2.61 |
| fs_lo, -40 C, 3.6 V | extracted | -51.99 | -98.23 | 205.2 | 0.29 | 2.11 |
| ss, -40 C, 3.6 V | schematic | -56.53 | -98.49 | 189.2 | 0.28 | 2.69 |
| ss, -40 C, 3.6 V | extracted | -59.14 | -97.82 | 214.2 | 0.05 | 2.32 |
| ss_lo, -40 C, 3.6 V | schematic | -51.41 | -94.24 | 162.2 | 0.01 | 2.68 |
| ss_lo, -40 C, 3.6 V | extracted | -54.01 | -96.57 | 184.2 | 0.25 | 2.10 |
| ff, -40 C, 3.0 V | schematic | -49.65 | -98.27 | 129.2 | 0.08 | 2.34 |
| ff, -40 C, 3.0 V | extracted | -51.66 | -98.19 | 145.2 | 0.31 | 1.90 |

`signoff run` on bdebdd3 (six cores, 776 s) judged the rows on the schematic nq_lpf, with the extracted nq_gm in the ac bench and the schematic nq_gm in the tran and offset benches.

| Row | Limit | Worst of 42 | At |
| --- | --- | --- | --- |
| supply_current | at most 250 uA | 238.7 uA | ss, 125 C, 3.0 V |
| tune_low | at most 10 MHz | 8.11 MHz | sf, 27 C, 3.6 V |
| tune_high | at least 10 MHz | 14.69 MHz | ss, 125 C, 3.0 V |
| tune_ratio | at least 2 | 2.260 | sf, 125 C, 3.0 V |
| window_cm | at most 50 mV | 9.19 mV | fs_lo, 125 C, 3.6 V |
| dc_gain | at least 30 dB | 48.8 dB | sf, 125 C, 3.0 V |
| excess_phase | at most 5 deg | 3.48 deg | fs_lo, -40 C, 3.6 V |
| thd | at most -40 dB | -49.1 dB | fs_lo, -40 C, 3.0 V |
| fc_xcheck | at most 5 % | 0.36 % | ss_lo, 125 C, 3.6 V |
| cm_settle | at most 300 ns | 214.8 ns | fs, -40 C, 3.6 V |
| startup | at most 20 us | 2.75 us | ss_lo, -40 C, 3.0 V |

The offset row failed on the schematic: 8 of the 200 mismatch samples (seeds 16, 32, 34 and 38 at ff and at sf) found no 10 MHz setting. With no pending row for that item the run ended in SIGNOFF FAIL. `signoff run` on f7c03d7 (five cores, 1083 s for the spec check) gave the same figures in every row, and `signoff/pending` now lists the item as `nq_lpf:spec:offset/schematic`, so that run ends in SIGNOFF OPEN. The cause is the common-mode error at the low end of the window (section The common-mode error at VC = 1.0 V).

### Halved-finger fault

`tests/faults/halved_finger.patch` leaves M1 of every quad with one of its two 4 um fingers, in the description, the netlist and the layout. The freed place and the end dummy beside it become dummies with every terminal on VSS, so DRC and LVS pass on the patched copy (`signoff run --only drc,lvs` in a scratch copy of bdebdd3). By hand with the tran bench on the schematic, at tt, 27 C, 3.3 V the patched filter gives THD -32.93 dB, HD2 -32.95 dB and HD3 -55.94 dB, against -59.96 dB, -117.9 dB and -59.98 dB clean. At fs_lo, -40 C, 3.6 V, the clean filter's worst THD point in the table above, the patched filter finds no 10 MHz setting (the uneven quad leaves the replica a quarter of one side too strong), and at the fallback VC = 1.2 V it gives THD -32.38 dB and HD2 -32.40 dB. An earlier run of all 42 points on 4855a35 found the setting at 19 points, and 17 of them missed the thd row. The fault has no `[[fault]]` entry yet. With one, the faults check of the signoff run on fca55c7 said "spec:thd fails without the fault too, so it can catch nothing", because the thd row fails on the missing layout of nq_lpf. The entry comes with that layout. The patch does not apply to f59ebaf (its context in `src/cell.rs` and `lef/nq_gm.lef` had moved on), and with the replicas in `nq_quad` it must be written again before that entry.

## Layout of nq_cmfb

![nq_cmfb](layout/nq_cmfb.png)

`nqgen` draws nq_cmfb with the same generator as nq_gm, from the description that writes `cells/nq_cmfb.spice`: the pfet rows in one n-well inside an n-tap ladder on VDD, the nfet rows in the p-tap ladder on VSS, the sense pair and the reference pair as one cross, PTA and PTB and MCMT and MDMP each as a cross of units of half width, PA and PB as `DABBAD`, and CA, CSP and CSN as MIM units beside PA and PB, CSP and CSN in `PN/NP` on one plate on node B. The plot is written by `make plot CELL=nq_cmfb`. The floorplan, the routing, the balance of the outputs and the opened-via fault are in the layout note of nq_cmfb (`doc/nq_cmfb_layout.md`).

The cell is 72.545 um by 77.72 um, 5,638.2 um^2 (nq_cmfb.area_um2 of the signoff run on 1e6ef24). That run passed drc, lvs, pex, lef and rebuilt for nq_quad, nq_gm and nq_cmfb.

Wiring capacitance from `sim/pex/wiring.py` on the C-only netlists of the signoff run on 4a10c54, in fF:

| Cell | Net | All wiring | To VSS |
| --- | --- | --- | --- |
| nq_cmfb | OUTP | 39.21 | 9.20 |
| nq_cmfb | OUTN | 39.59 | 9.42 |
| nq_cmfb | A | 73.07 | 22.85 |
| nq_cmfb | B | 71.91 | 6.43 |
| nq_gm | OUTP | 59.97 | 11.44 |
| nq_gm | OUTN | 60.18 | 11.20 |
| nq_gm | INP | 47.04 | 28.78 |
| nq_gm | INN | 43.74 | 24.52 |

To VSS the outputs of nq_cmfb are 0.22 fF (2.45 %) apart and those of nq_gm 0.24 fF (2.14 %), both against the plan's 2 % (Hierarchy and extraction), and both still open.

The ac bench places nq_gm and nq_cmfb itself, so signoff now simulates both extracted cells there, inside the schematic nq_lpf as well as in the bench's integrator. nq_cmfb's wiring adds about 40 fF to each output, and with the 7.4 um output units the ac bench drew 254.5 uA at ss, 125 C, 3.0 V (layout note of nq_cmfb, section The outputs' load in the ac bench). The output units and the integrator's units in the ac bench are now 7.05 um. In scratch copies of e935cd0 with the units changed, the ac bench at ss, 125 C, 3.0 V and at sf_lo, 27 C, 3.6 V read 238.3 uA and 8.60 MHz with 7.05 um units, and 233.9 uA and 8.67 MHz with 6.95 um units. The smaller units raise the schematic filter's cutoff, which carries none of the wiring, and the schematic tran bench then finds no 10 MHz setting at three points of sf_lo (below).

`signoff run` on 4a10c54 (`.ci/run` on a clean clone with an empty HOME, six cores shared with two other jobs, 2200 s for the spec check) judged the rows at the 48 points on the schematic nq_lpf, with the extracted nq_gm and nq_cmfb in the ac bench and the schematic of every cell in the tran, offset and noise benches.

| Row | Limit | Worst | At |
| --- | --- | --- | --- |
| supply_current | at most 250 uA | 238.3 uA | ss, 125 C, 3.0 V |
| tune_low | at most 10 MHz | 8.60 MHz | sf_lo, 27 C, 3.6 V |
| tune_low_mc | at most 10 MHz in each of 40 samples | 9.19 MHz | sf_lo, -40 C, 3.6 V, sample 38 |
| tune_high | at least 10 MHz | 14.69 MHz | ss, 125 C, 3.0 V |
| tune_ratio | at least 2 | 2.254 | sf_lo, 125 C, 3.0 V |
| window_cm | at most 50 mV | 9.30 mV | fs, 125 C, 3.6 V |
| dc_gain | at least 30 dB | 48.8 dB | sf, 125 C, 3.0 V |
| excess_phase | at most 5 deg | 3.38 deg | fs_lo, 27 C, 3.6 V |
| thd | at most -40 dB | -42.98 dB at 45 points | sf_lo, -40 C, 3.0 V |
| fc_xcheck | at most 5 % | 1.02 % at 45 points | sf, -40 C, 3.6 V |
| cm_settle | at most 300 ns | 216.3 ns at 45 points | fs, -40 C, 3.6 V |
| startup | at most 20 us | 3.71 us at 45 points | fs_lo, -40 C, 3.0 V |
| offset | within 10 mV, mean plus and minus 3 sigma | 7.36 mV over 198 samples | fs |

The tran bench found no 10 MHz setting at sf_lo, -40 C, 3.6 V and at sf_lo, 27 C, 3.0 V and 3.6 V, where the schematic filter's cutoff at VC = 1.0 V is 10.07 MHz, 10.24 MHz and 10.39 MHz, so signoff wrote no value for the four tran rows (the worst figures above are those of the other 45 points, read from the run's logs). THD at sf_lo, -40 C, 3.0 V, -42.98 dB, is the setting nearest the bottom of the window of all points. The offset bench found no setting in sample 37 at ff and at sf (10.12 MHz and 10.03 MHz at VC = 1.0 V). Every one of these rows is in `signoff/pending`. `make xtran` on 5454f0e reran the tran deck with the extracted nq_gm and nq_cmfb at ten points, the three sf_lo points above among them, and found the setting at all ten, with THD at most -55.22 dB and cm_settle at most 222.8 ns (layout note of nq_cmfb, section Transient bench with both cells extracted).

## Redesign for mismatch

The first schematic (commit 4c724e5) met every row without mismatch, but 40 fixed-seed samples at tt put its offset at 25.6 mV (mean plus 3 sigma) against 10 mV, with 8.44 mV of sigma. The budget by hand gave the trims 71 % of the variance, the mirror 17 %, the balance sources 6 % and the quad 9 % (section Offset budget). The output common mode at the setting moved with 20.9 mV of sigma, and THD missed at ss_lo, -40 C, 3.6 V (-39.04 dB).

The redesign took the steps below in this order. Each figure comes from `signoff sim ... --schematic` on a trial netlist by hand, with 40 samples where a sigma is given, in a scratch copy that was not kept. Only the final netlist is committed. A sigma from 40 samples scatters by about 11 % (one sigma), and every change of the device list moves which random draw lands on which device, so differences below about 20 % between two trials are not significant.

| Step | Reason | Figure it moved |
| --- | --- | --- |
| Trims and balance sources off the outputs; four trim units MT on the diode node PG against balance sources, the CMFB's output taken from PB | their mismatch now moves both outputs together | offset sigma at tt 8.44 mV to 3.52 mV; common-mode error at the setting 20.9 mV to 17.4 mV of sigma |
| Replica and mirror 1:1 instead of a quarter-size replica and a 1:2 mirror, with the sense devices and the triode bias made longer at the same time | PG's pole is g_m of the diode over the gates it carries, 1/3 of a unit's g_m/C instead of 1/5 | THD at ss_lo, -40 C, 3.6 V, -39.4 dB to -44.1 dB |
| Four MCMT units of trim current per nq_gm | the mirror now carries the CMFB's correction 1:1, so the loop gain halved with the ratio; the common-mode conductance at 2 MHz sets the ripple | THD at ss_lo -44.1 dB to -55.6 dB; common-mode error sigma 16.7 mV to 13.2 mV |
| MCMT, MDMP and MT at L = 2 um, PA and PB twice as wide, sense and reference pairs 1.26 um by 12 um | MCMT's threshold reaches PG through the four trim units, and PA/PB refer to the outputs through the detector's gain | common-mode error sigma 13.2 mV to 7.8 mV, mean 9.1 mV to 5.0 mV |
| Mirror three times larger (tried and dropped) | the mirror then carried most of the offset | offset sigma 3.88 mV to 2.88 mV, but the step at VC = 1.0 V at ss_lo took 550 ns with 18 degrees of loop phase margin |
| Tail and balance partly on TRACK | PG's pole falls with the quad current at the bottom of the window, so the loop gain must fall with it | no kept run gives the figure it moved |
| Quad W = 8 um, L = 6 um (W/L 1.33, 1.43 times the first area) | the mirror's share scales with the quad's overdrive at the setting and the quad's with one over the root of its area; a larger W/L also draws more current at VC = 1.0 V, which speeds PG there | its costs: tune_low rose to 8.1 MHz (ff, 27 C, 3.6 V) and excess_phase to 3.5 degrees (fs_lo, -40 C, 3.6 V) |
| Mirror W/L 3.5 per unit instead of 4.6, with 80 um cascodes and PCD 3.1 um to keep the window ends saturated | a lower W/L lowers the mirror's g_m/I_D at the setting | worst offset of five corners (mean plus 3 sigma) 9.31 mV to 8.59 mV; supply current at ss, 125 C, 3.0 V, 219 uA to 239 uA (the 9 um load units later brought it back to 224 uA, and the larger fixed tail below to 236 uA) |
| TRACK units 2 um by 4 um instead of 4 um by 16 um, replica 2.1 um by 4 um | the units' gate capacitance loaded TRACK, which charges from the replica's current at start-up | start-up at fs_lo, -40 C, 3.6 V, 13.2 us to 2.7 us |
| CA 12 um instead of 20 um | with the faster TRACK bias the triode path stays linear at ff, -40 C, and a large CA leaves a slow tail in the steps at VC = 1.0 V | THD at ff, -40 C, 3.6 V, -45.8 dB to -51.6 dB; at fs_lo -45.3 dB to -50.6 dB |
| Fixed tail 4 um instead of 2.5 um (balance PBD likewise) | more loop gain at VC = 1.0 V, where the TRACK part is small | THD at fs_lo -50.6 dB to -54.9 dB; step at VC = 1.0 V at fs_lo 248 ns to 210 ns |

Three attempts did not work and were dropped.

- A common-mode detector of two MOS pseudo-resistors from the outputs to node B, with CSP and CSN across them and an nfet pair comparing B with VC. It removes the triode pairs, but a resistor that is linear enough must be megaohms, and the values that fit load the outputs differentially: THD read -38.3 dB at fs_lo, -40 C, 3.6 V, and the step cross-check 3.4 %.
- A fixed floor current through the mirror, returned to VSS by long-channel sinks on the outputs, to speed PG at VC = 1.0 V. It moved PM0 into moderate inversion, where g_m/I_D falls and the gate capacitance rises, so PG's pole did not move and the loop lost margin.
- Half the triode bias current, to keep the sense pair further from saturation at ff, -40 C. The detector's gain fell to -12.7 dB at tt and the common-mode error sigma rose to 21 mV.

The budget of the redesigned filter leaves two groups on the outputs, the quad and the mirror, and the output cascodes, whose mismatch reaches the outputs divided by their intrinsic gain. Section Offset budget gives them beside `make mc`.

## Operating point

`make oppoint` runs the ac bench's own bisection at tt, 27 C, 3.3 V, then an operating point there and at both window ends, and writes every device's current, V_DS, V_DSAT and margin into `doc/nq_gm_op.md` (run on f7c03d7, whose cells are those of bdebdd3). At the 10 MHz setting (VC = 1.0650 V) the filter draws 100.4 uA, as follows.

| Branch | Current (uA) |
| --- | --- |
| quad, gm1 and gm2 | 20.1 and 20.6 |
| replica, per transconductor | 10.1 and 10.4 |
| cascode-bias replica, per transconductor | 2.4 |
| balance sources into PG, equal to the trims out of it, per transconductor | 10.8 (5.0 fixed, 5.8 on TRACK) |
| nq_cmfb (reference 5.0, tail 5.4, VC replica 1.9, triode currents 0.9) | 13.2 |

The setting and the current are lower than before the layout (VC = 1.1072 V and 125.7 uA on the cells of a961498), because the output units went from 9 um to 7.4 um.

The saturation check of the second review (case 3) runs at VC = 1.6 V and 1.0 V, at -40 C and 125 C, VDD = 3.0 V and all five corners. Every device that must be saturated is, with the margins below. The triode sense and reference pairs and the dummies are left out.

| Window end | Least V_DS - V_DSAT | Where |
| --- | --- | --- |
| VC = 1.6 V, -40 C | 0.070 V | sf, cascode-bias replica MCA |
| VC = 1.6 V, 125 C | 0.019 V | sf, cascode-bias replica MCA |
| VC = 1.0 V, -40 C | 0.094 V | ss, mirror diode PM0 |
| VC = 1.0 V, 125 C | 0.105 V | ss, mirror diode PM0 |

The mirror takes most of the headroom. Its W/L of 3.5 per unit gives the lowest g_m/I_D at the setting, and with it the smallest share of the offset, that still leaves PM1 and PM2 saturated at VC = 1.6 V, -40 C and 3.0 V (least 0.152 V, at ss). The shorter cascodes of the layout (40 um by 0.5 um per unit, at the same W/L) need less V_GS than the 80 um by 1 um units did, so PX sits higher. At VC = 1.0 V and -40 C, PC0 now takes 1.09 V and PM0 keeps 0.094 V of margin (ss), where the old units took 1.27 V and left PM0 0.011 V (sf, the old least point, from the run on a961498). At the top of the window the least margin is still MCA's 19 mV at sf, 125 C, where the cascode-bias replica runs at the highest overdrive of the window. The devices of the CMFB path (MT, PBD, PBT, PTF, PTT, PRD, MCMT, MDMP) keep at least 0.48 V everywhere.

## Hand checks

These checks run in `make oppoint` at tt, 27 C, 3.3 V, at the setting found by the ac bench. Its third check, the offset budget, is given with the offset bench below.

| Figure | Hand | Simulated | Ratio |
| --- | --- | --- | --- |
| cutoff | 9.95 MHz | 10.00 MHz | 0.995 |
| integrator phase lag at 10 MHz | 3.88 deg | 3.48 deg | 1.116 |

The hand cutoff is gm/(2 pi C). gm is half the summed g_m of gm2's four quad devices (69.0 uS). C is the summed capacitance of OUTP: the MIM units and the averaging unit from their drawn sides, and the operating point's gate, overlap and junction capacitances of every device on the node (1103 fF, with the junction parameters that nqgen now writes). The lag is the plan's channel-charge estimate, omega (4/15) C_ox W L / g_m for one quad device (34.5 uS, C_ox from the model's 11.6 nm oxide), less atan(1/A_0) for the lead of the integrator's finite DC gain (55.5 dB). Both agree within the 20 % that the check allows (run on f7c03d7). The larger quad, and its lower g_m at the lower setting of the 7.4 um units, raise the lag.

## Common-mode conductance

`make probe` finds the 10 MHz setting with the ac bench and measures the common-mode conductance per output at 2 MHz by injecting equal currents into both outputs (`sim/lpf/cm_conductance.sp`). A transient with a 1 uA tone at 2 MHz in the same deck gives the admittance's magnitude a second time, and the probe stops if the two differ by more than 10 %. They agreed within 0.1 % at both corners.

| Corner | VC (V) | Common-mode conductance at 2 MHz (uS per output) |
| --- | --- | --- |
| tt, 27 C, 3.3 V | 1.1072 | 168 |
| ff, -40 C, 3.6 V, passives low | 1.0447 | 146 |

The first CMFB gave 74 uS and 96 uS at the same points. The gain of the loop now comes from four trim units per transconductor acting through the 1:1 mirror, and the plan asked for about 100 uS.

## ac bench

`benches/ac.sp` runs once per point. It measures the filter at VC = 1.0 V and 1.6 V, bisects VC for a -3 dB cutoff of 10 MHz in 16 steps, and then measures the filter's supply current, the input transconductance (a copy of gm1 with its outputs held at VC) and the integrator (one nq_gm with its own nq_cmfb into four MIM units and the gates of a second nq_gm). Where the window holds no 10 MHz setting it falls back to VC = 1.2 V, prints dc_gain_db there and leaves out the figures that need the setting. Its control code is tested on stub cells in `benches/tests`.

The integrator runs open loop, so a mismatch sample's offset times its DC gain of about 50 dB would put its outputs hundreds of millivolts apart. Seed 23 at fs_lo, -40 C, 3.6 V read 28.6 dB in the acceptance run on d3c81f3, before the servo, and a rerun by hand of its deck with the node voltages printed put the outputs at 0.25 V and 1.23 V (VC = 1.10 V) and the load's outputs at the rails. That is the gain of a stage with one side in triode. In the filter gm2 holds the same outputs together. The bench therefore closes a DC servo around the integrator: its differential output, through an ideal low-pass of 1 Gohm and 40 uF (40,000 s), is taken from the input in equal halves. At DC it leaves the outputs apart by the input offset times A0/(1 + A0), and at 1 Hz, where dc_gain_db is read, its loop gain is below 0.005 for a DC gain up to 60 dB. It acts on the differential output only, and the common mode is left to the CMFB. integrator_vod_mv prints what is left. On the stub integrator with a 5 mV input offset and A0 = 314 (49.94 dB) the bench gives 4.984 mV, as A0 offset/(1 + A0) gives by hand, and -4.984 mV for -5 mV, with the DC gain of the stub without the offset. Without mismatch the servo has nothing to hold: at tt, 125 C, 3.6 V and at fs_lo, -40 C, 3.6 V the bench gives the same dc_gain_db and excess_phase_deg as before it to every printed digit (49.765 dB and 2.8565 deg, 58.999 dB and 3.478 deg, `signoff sim` of the deck with the servo, before integrator_vod_mv was added to it, against the signoff run on f7c03d7). The signoff run of `.ci/run` on 231568e, with the servo, gave the same worst value of every ac row at the 42 points as the run on f7c03d7 without it.

`signoff run` on commit 7a06362 (the cells of 1c88770) judged the seven rows on the schematic at all 42 points (five corners and the crossings ss_lo and fs_lo, each at -40, 27 and 125 C and 3.0 and 3.6 V), and all of them held.

| Row | Limit | Worst of 42 | At | First schematic (4c724e5) |
| --- | --- | --- | --- | --- |
| supply_current | at most 250 uA | 235.8 uA | ss, 125 C, 3.0 V | 204.7 uA |
| tune_low | at most 10 MHz | 8.29 MHz | ff, 27 C, 3.6 V | 6.87 MHz |
| tune_high | at least 10 MHz | 14.81 MHz | ss, 125 C, 3.0 V | 11.91 MHz |
| tune_ratio | at least 2 | 2.271 | sf, 125 C, 3.0 V | 2.295 |
| window_cm | at most 50 mV | 9.15 mV | fs, 125 C, 3.6 V | 16.7 mV |
| dc_gain | at least 30 dB | 49.3 dB | sf, 125 C, 3.0 V | 40.2 dB |
| excess_phase | at most 5 deg | 3.69 deg | fs_lo, -40 C, 3.6 V | 2.45 deg |

The supply current rose with the 1:1 replica, which draws half of the quad's current instead of a quarter, and with the four trim units' balance current. The quad's larger W/L lowers its overdrive at the setting, which moves tune_low up and tune_high away from its limit, and its larger area raises the channel-charge lag. The DC gain rose by 9 dB because no trim or balance source loads the outputs any more.

gac_pdiss, a stretch row with no limit, ran from 0.101 S/W to 0.308 S/W. The thesis's g_ac/P_diss (section 3.1, and 0.373 S/W in Table 6.1) counts the dc power of the input devices only, while ours also pays for the replicas, the balance current, the CMFB and the higher supply.

## tran bench

`benches/tran.sp` runs once per point. It finds the 10 MHz setting with the ac bench's window ends and bisection, which both decks include from `benches/setting.inc`, and prints the VC that it used. It then runs four experiments on the one filter and writes their waveforms into its run folder, where `benches/tran_post.py` computes the figures.

- Step. Each input steps by 25 mV in opposite directions (50 mV differential). The post script fits the slope of ln|error| from 50 % down to 5 % of the step, against the differential output of an operating point with the stepped inputs, and takes f_step = 1/(2 pi tau). The window opens after the undershoot of the channel-charge zero. fc_xcheck_pct compares f_step with the -3 dB point of an .ac at the same VC, and fc_xcheck_signed_pct keeps the sign.
- THD. 400 mVpp differential at 1 MHz, input common mode at VC, with reltol = 1e-5. After 1 us the deck samples the next two periods every 0.5 ns (`linearize`). The post script takes an FFT of that record and counts harmonics 2 to 9 in thd_db, and prints hd2_db, hd3_db and the 2 MHz ripple of the output common mode (cm_ripple_2mhz_mv, peak). A record that does not hold a whole number of periods is refused. The deck also runs ngspice's `fourier` on the last period, and the post script stops the run if the two THD values differ by more than 3 dB.
- Common-mode steps. Both inputs step 50 mV up, and in a second run 50 mV down, from VC at the setting, at 1.0 V and at 1.6 V, and each run records 1 us after the edge. Each target is an operating point solved with the stepped inputs, and a step has settled once the output common mode stays within 2 mV of it. cm_settle_ns is the longest of the six, and each step prints its own time and settled flag (cm_settle_low_down_ns and cm_settled_low_down for the step down at VC = 1.0 V).
- Start-up. VDD ramps from 0 V in 1 us with VC, the inputs and the 5 uA bias present, and the run lasts 40 us. startup_us is the time from the start of the ramp after which both outputs stay within 5 mV of the operating point at the full supply.

Every transient runs at reltol = 1e-4, and the THD run at 1e-5. A run by hand of the same deck at ss, -40 C, 3.6 V with 1e-5 throughout (not kept) moved the settling times by less than 0.5 ns and f_step by 0.001 %. A trace that ends outside its band prints 1e6 (ns or us) and a settled flag of 0. Where the window holds no 10 MHz setting, every figure is printed with the prefix `fallback_`, so that no row takes a value from another bias. The post script is tested on synthetic waveforms, and the deck on a first-order stub with a cubic input stage whose THD, step cutoff, common-mode settling and start-up time are known by hand (`benches/tests`).

`signoff run` on commit 7a06362 (the cells of 1c88770) judged the four rows on the schematic at all 42 points, and all of them held.

| Row | Limit | Worst of 42 | At |
| --- | --- | --- | --- |
| thd | at most -40 dB | -54.0 dB | ff, -40 C, 3.0 V |
| fc_xcheck | at most 5 % | 0.32 % | ss_lo, 125 C, 3.6 V |
| cm_settle | at most 300 ns | 253 ns | fs, -40 C, 3.0 V, step down at VC = 1.0 V |
| startup | at most 20 us | 2.82 us | fs_lo, -40 C, 3.6 V |

The distortion is HD3 at every point, since HD2 stays below -103 dB without mismatch. At the five corners THD runs from -64.2 dB to -54.0 dB at -40 C with 0.48 mV to 1.0 mV of 2 MHz ripple, from -72.5 dB to -61.4 dB at 27 C, and from -72.6 dB to -66.8 dB at 125 C. The crossings with low passives, which the first schematic missed at -39.04 dB with 5.48 mV of ripple, now read -57.6 dB and -56.3 dB at ss_lo (-40 C, 3.6 V and 3.0 V) and -54.9 dB and -54.1 dB at fs_lo, with 0.75 mV to 1.04 mV of ripple. The ripple fell by a factor of five because the common-mode conductance at 2 MHz doubled (section Common-mode conductance) and the 1:1 mirror returns the replica's current faster.

The common-mode steps are slowest at VC = 1.0 V and -40 C, where the quad draws least and the mirror's diode node is slowest. The worst of each of the six over the 42 points is below.

| Step | Worst of 42 | At |
| --- | --- | --- |
| at the setting, up | 122.75 ns | ss_lo, -40 C, 3.6 V |
| at the setting, down | 120.75 ns | ss_lo, 125 C, 3.6 V |
| VC = 1.0 V, up | 213.75 ns | fs_lo, -40 C, 3.0 V |
| VC = 1.0 V, down | 253.25 ns | fs, -40 C, 3.0 V |
| VC = 1.6 V, up | 91.25 ns | ss, 125 C, 3.6 V |
| VC = 1.6 V, down | 93.75 ns | ss_lo, 125 C, 3.6 V |

At VC = 1.0 V the output common mode first moves by 14 mV to 25 mV against the step (fs, -40 C, 3.0 V), because the replica's current reaches the outputs through the diode node's pole, then rings once, and settles on the time constant of the detector's node A. With mismatch that last part can be slow (`doc/mismatch.md`). No step oscillates.

### Second values at tt, 27 C, 3.3 V

`signoff sim signoff/nq_lpf.toml tran --corner tt --schematic --at temp=27 --at vdd=3.3` on commit 847803a, the first schematic, gave the values below. They check the bench's own arithmetic, which the redesign did not change, and were not run again.

| Figure | Bench | Second value |
| --- | --- | --- |
| THD | -56.14 dB, FFT of two periods | -56.14 dB from ngspice's `fourier` on the last period (0.155955 %). Its table gives HD3 at 0.00156 and HD5 at 1.5e-5 of the fundamental. |
| Fundamental, differential | 195.6 mV peak | 195.3 mV by hand: 200 mV times the DC gain of 0.981 (49.07 mV out of the 50 mV step) times 0.995 at 1 MHz |
| Step cutoff | 10.004 MHz from the fit | 10.015 MHz by hand from two samples. The error against the 49.07 mV final value is 14.70 mV at 30.02 ns and 2.226 mV at 60.02 ns, so tau = 30 ns / ln 6.604 = 15.89 ns. The .ac gives 10.000 MHz. |

The second values above are those of the first schematic. The FFT and `fourier` agreed within 0.01 dB at all 42 points of the signoff run on 4c724e5, and within 0.006 dB in the run on 7a06362. The step undershoots by 2.17 mV (4.4 % of the step) right after the edge, which puts the channel-charge zero near 10 MHz / 0.044 = 225 MHz.

## Crossings outside the lock

`make crossings` runs the ac and tran benches on the schematic at the six process and passive combinations that the limits file does not hold (tt, sf with both passive extremes, ff and fs with high passives), at -40 C and 125 C and at 3.0 V and 3.6 V, 48 runs. It ran on commit 231568e (the cells of bdebdd3, with the integrator servo), and every row held, tune_low by only 0.02 MHz.

| Row | Limit | Worst of 24 | At | On 7a06362, before the layout |
| --- | --- | --- | --- | --- |
| supply_current | at most 250 uA | 178.8 uA | sf, high passives, 125 C, 3.0 V | 233.9 uA |
| tune_low | at most 10 MHz | 9.98 MHz | sf, low passives, -40 C, 3.6 V | 8.83 MHz |
| tune_high | at least 10 MHz | 16.89 MHz | fs, high passives, 125 C, 3.0 V | 14.64 MHz |
| tune_ratio | at least 2 | 2.260 | sf, low passives, 125 C, 3.0 V | 2.267 |
| window_cm | at most 50 mV | 9.22 mV | fs, high passives, 125 C, 3.6 V | 9.15 mV |
| dc_gain | at least 30 dB | 49.3 dB | sf, high passives, 125 C, 3.0 V | 48.8 dB |
| excess_phase | at most 5 deg | 3.89 deg | tt, low passives, -40 C, 3.6 V | 3.44 deg |
| thd | at most -40 dB | -50.3 dB | tt, low passives, -40 C, 3.0 V | -55.1 dB |
| fc_xcheck | at most 5 % | 0.36 % | tt, low passives, 125 C, 3.6 V | 0.31 % |
| cm_settle | at most 300 ns | 225.3 ns | fs, high passives, -40 C, 3.0 V | 259.8 ns |
| startup | at most 20 us | 2.72 us | fs, high passives, -40 C, 3.6 V | 2.68 us |

The output units are now 7.4 um instead of 9 um, sized for the extracted nq_gm, and the schematic carries none of its wiring, so these rows see less capacitance than before and than the extracted filter will. That is why the supply current fell and tune_low rose against 7a06362. With the extracted nq_gm the ac bench of the signoff run gives tune_low 8.11 MHz at most at the locked points, but no crossing was run with it.

## offset bench

`benches/offset.sp` runs once per mismatch sample. It finds the 10 MHz setting with the shared bisection, solves an operating point with both inputs at VC and then runs three single-frequency .ac analyses of the filter.

- Offset. The differential output at the operating point is referred to the input through the sample's own gain at 1 Hz, which is the DC gain gm1/gm2 of that sample: vos_mv = vod/A0, the source in series with INP that the sample behaves as if it had. The deck then applies -vos across the inputs and solves the operating point again, and prints the output that is left (vod_nulled_mv). A referral through the wrong gain, or with the wrong sign, would leave a large part of vod there.
- Supply rejection. psrr_db is the differential signal gain at 1 MHz over the gain from VDD to the differential output at 1 MHz, in the same sample. Without mismatch the two halves cancel and the figure has no meaning (second review, case 4), so it is judged on the samples only.
- Common mode. cm_setting_err_mv is the output common mode less VC at the setting, with its sign. No row judges it yet.

The same fallback as in the other benches applies, so a run without a setting prints its figures with the prefix `fallback_`. `benches/tests/test_offset.py` runs the deck on a behavioural stub with a 3 mV input offset, a DC gain of 0.8, a 20 mV common-mode error and a capacitive supply path into one output, whose rejection is gm1/(omega C) = 44.08 dB by hand. The deck gives 3.000 mV, 0.800, 20.0 mV and 44.08 dB, and -3.000 mV for the stub with the offset reversed.

`signoff run` on f7c03d7 (the cells of bdebdd3) ran 40 samples (seeds 1 to 40) at each corner's own temperature and supply, 200 runs in all, on the schematic nq_lpf. Eight runs found no 10 MHz setting: seeds 16, 32, 34 and 38 at both ff and sf. Their cutoff at VC = 1.0 V is 10.09 MHz to 11.02 MHz at ff and 10.02 MHz to 10.60 MHz at sf, above the 10 MHz that the bisection needs, so the offset row fails on the schematic (section The common-mode error at VC = 1.0 V). The table gives the other 192 samples. The psrr stretch row is not measured on the same eight runs, which print their figures with the prefix `fallback_`.

| Corner | Point | Samples with a setting | Mean (mV) | Sigma (mV) | Mean - 3 sigma (mV) | Mean + 3 sigma (mV) | Least psrr_db | cm_setting_err_mv, mean and sigma (mV) | Largest cm_setting_err_mv | DC gain, range |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 27 C, 3.3 V | 40 | 0.15 | 2.25 | -6.6 | 6.9 | 69.3 (seed 22) | 6.4, 9.4 | 28.6 (seed 38) | 0.896 to 1.040 |
| ss | 125 C, 3.0 V | 40 | 0.16 | 2.34 | -6.9 | 7.2 | 75.5 (seed 22) | 4.2, 7.1 | 18.8 (seed 32) | 0.959 to 1.014 |
| ff | -40 C, 3.6 V | 36 | 0.11 | 2.29 | -6.8 | 7.0 | 64.4 (seed 22) | 5.9, 9.3 | 26.4 (seed 28) | 0.843 to 1.079 |
| sf | -40 C, 3.0 V | 36 | 0.11 | 2.23 | -6.6 | 6.8 | 65.6 (seed 22) | 2.1, 7.8 | 17.7 (seed 28) | 0.906 to 1.076 |
| fs | 125 C, 3.0 V | 40 | 0.16 | 2.39 | -7.0 | 7.3 | 73.6 (seed 22) | 6.2, 8.3 | 24.1 (seed 32) | 0.945 to 1.018 |

Where a setting was found, the offset stays within 7.3 mV (fs, mean plus 3 sigma) of the 10 mV row, and every sample holds the psrr row, the least being 64.4 dB (ff, seed 22). With -vos across the inputs at most 0.010 mV of output is left in any sample. The output common mode at the setting stays within 28.6 mV of VC (tt, seed 38), and the filter's DC gain lies between 0.84 and 1.08. The common-mode error's mean is positive at every corner (2.1 mV to 6.4 mV). The run on 7a06362, before the layout, found a setting in all 200 samples and gave 7.0 mV at most (fs).

### The common-mode error at VC = 1.0 V

The cutoff at the low end of the window follows gm2's input common mode, which is the output common mode: at VC = 1.0 V and -40 C the quad runs close to its threshold, so a few millivolts of error move gm2 by percent. `make cmshare` (`sim/lpf/cm_share.py`, `doc/cm_error_share.md`, run on 7c05941) holds ff, -40 C, 3.6 V, VC = 1.0 V. It shifts the gate of one device at a time by 1 mV without mismatch, weighs the change of the common-mode error with that device's own sigma of V_GS, and runs 40 mismatch samples at the same point beside it.

- Without mismatch the error is +5.86 mV and the cutoff at VC = 1.0 V is 8.75 MHz. Over the samples the cutoff follows the error on a straight line, 0.061 MHz per mV (correlation 0.999), and the four samples above 10 MHz are the four with the largest error, 27.9 mV to 43.7 mV: seeds 16, 32, 34 and 38, the same that found no setting in the signoff run.
- The shares add up to 10.60 mV of sigma, against 13.32 mV over the samples, whose tail is long on the positive side (mean +9.19 mV, largest +43.67 mV).
- nq_cmfb carries nearly all of it. MCMT gives 6.82 mV, PA 4.09 mV and PB 3.90 mV, PTB 2.77 mV and PTA 2.45 mV, PTF 1.83 mV. The trims MT give 1.77 mV in each nq_gm, and the sense and reference devices 1.1 mV to 1.3 mV each. The quad, the mirror, the replicas and the cascodes give less than 0.5 mV each.
- 1 mV at PA's gate moves the error by 1.98 mV, so the detector's gain from the output common mode to node A is about 0.5 there, and every error behind it is doubled. MCMT sets the ratio of the trim mirror (MCMT against the eight MT units), which runs in moderate inversion. Its 1 mV moves the trim current by a few percent, and the loop must take that back through PA and PB.
- As a check of the method, the sense devices MS1 and MS2 move the error by -0.501 mV each for 1 mV at their gates, -1.00 mV together, as a common-mode sense must.

A trim mirror in strong inversion (MCMT and MT longer and narrower at the same area) and larger PA, PB, PTA and PTB would take most of the spread. MT is drawn in nq_gm, and PA and PB load node B, the fast path of the loop, so cm_settle and THD must be run again with any such change. That belongs with the layout of nq_cmfb, and none of it was tried here. The extracted filter will also carry wiring on its outputs that the schematic lacks, which lowers the cutoff at VC = 1.0 V, but no run has shown by how much at these samples.

### Offset cut of nq_cmfb

The plan budgets the CMFB's share of the output common-mode error at 5 mV of sigma at ff, -40 C, 3.6 V, VC = 1.0 V. The committed CMFB gives 10.60 mV by the rss of `make cmshare` and 13.32 mV over its 40 samples (7c05941, whose cells are those of 08d5c05). We made three attempts on trial netlists in scratch copies of 08d5c05, which were not kept. Each ran `sim/lpf/cm_share.py` (shares and 40 samples) and `signoff sim ... tran --schematic` at fs_lo and ff, -40 C, 3.0 V, where the committed cells give THD of -49.1 dB and -49.6 dB and cm_settle of 183 ns and 129 ns (signoff run on 08d5c05). None met the budget without failing another row, so the committed sizes stay.

| Attempt | Change | Share, rss (mV) | Sigma of 40 samples (mV) | THD at fs_lo, ff (dB) | cm_settle at fs_lo, ff (ns) |
| --- | --- | --- | --- | --- | --- |
| 1, area | MCMT, MDMP and MT 6 um by 6 um, PA and PB 80 um by 2 um, PTA and PTB 13 um by 20 um | 6.41 | 6.88 | -38.6, -39.4 | 608, 436 |
| 1b | only PA, PB and PTA, PTB of attempt 1 | not run | not run | -41.0, -41.6 | 217, 153 |
| 1c | only MCMT, MDMP and MT of attempt 1 | not run | not run | -49.7, -51.7 | 988, 525 |
| 2, detector gain | a fixed 62 nA into A and into B from IBIAS (PFA, PFB, 0.5 um by 20 um) beside PTA and PTB | not run | not run | the loop was lost, see below | |
| 3, pair with a larger averaging path | PA and PB 80 um by 2 um, CSP and CSN two 9 um units each, output units 5.85 um to keep each output's capacitance | 10.99 | 12.98 | -44.7, -45.4 | 193, 130 |
| 3b | as 3 with PA and PB 40 um by 2 um | 12.28 | 15.25 | -45.5, -46.1 | 183, 122 |
| 3c | as 3 with PTA and PTB 13 um by 20 um | 11.11 | 13.20 | -44.3, -44.9 | 193, 129 |

- Attempt 1 shows where the error comes from. Four times the area of MCMT and the trim units took MCMT's share from 6.82 mV to 2.98 mV, but CMT carries the gates of MCMT and eight trim units, and its pole fell with the larger gates and the lower g_m of a unit of W/L = 1. The common-mode step at VC = 1.0 V then took up to 988 ns. Four times the area of PA and PB put their gate capacitance on B, which divides the averaging path of CSP and CSN, and the 2 MHz ripple rose from 1.45 mV to 3.4 mV at fs_lo.
- Attempt 2 tried to raise the detector's gain, about V_A / (V_DSAT - V_A) of the sense pair, which is 0.59 at the cut point in a run with the outputs forced (nq_cmfb alone, 2 mV common-mode step). The sense drain sits at 0.29 to 0.43 of V_DSAT at VC = 1.0 V, -40 C, and at 0.57 to 0.65 at VC = 1.6 V (operating points at the five corners, -40, 27 and 125 C, 3.0 and 3.6 V), where it must keep its margin to saturation. A fixed part of the triode current raises the low end more than the top, but at ss and fs, -40 C, VC = 1.0 V the TRACK part is a few tens of nanoamperes, so the fixed part drove the sense pair out of triode (V_A at 9 to 15 times V_DSAT at ss), and at fs the loop lost the output common mode. A VC replica of the sense devices' length (MREP 6.3 um by 12 um) raised the low-end ratio at ss, sf and fs but left it at 0.37 at ff, -40 C, and took the top to 0.80 at ss, -40 C.
- Attempt 3 restored part of the averaging path by doubling CSP and CSN, with smaller output units so that the filter's capacitance stayed. The larger pair did not lower the shares, because MCMT's change per mV rose from 2.18 mV to 2.68 mV the error without mismatch from +5.86 mV to +7.12 mV and the mean of the samples from +9.19 mV to +10.62 mV. We did not find the cause in the time.

MCMT alone gives 6.82 mV, more than the budget. Its share is its threshold sigma times 2 g_m,MCMT / g_m,PB divided by the detector's gain. More area on MCMT and the trim units slows CMT, a lower g_m/I_D of MCMT needs headroom that PB lacks at fs, 125 C, 3.0 V (0.29 V above V_DSAT at VC = 1.6 V), and the detector's gain is bounded by the sense pair's margin at the top of the window. The budget needs gain between the detector and PA, PB that does not pass through node B's averaging path, for example a detector whose triode drains are held by cascodes so that the sense current is converted at a high-impedance node. That changes the common-mode loop and is left for its own issue.

The drawn cell (section Layout of nq_cmfb) is the best of the four. Its crosses split PTA, PTB, MCMT and MDMP into units of half the width, and MT became units of two 2 um fingers so that both sides of the trim mirror fall in the same model bin. The sizes per device are otherwise those of 08d5c05. `make cmshare` on b344d99 (`doc/cm_error_share.md`) gives 6.65 mV of sigma by the rss of all shares, of which nq_cmfb's own rows give 6.45 mV, and 7.14 mV over the 40 samples (mean +1.43 mV, largest +23.00 mV; error without mismatch +2.24 mV). MCMT gives 3.87 mV, PA 2.26 mV, PTB 2.24 mV and PB 2.18 mV. 1 mV at PA's gate now moves the error by 1.09 mV against 1.98 mV before, so the detector's gain from the output common mode to node A rose from about 0.5 to about 0.9. The units of half width sit in other model bins than the single devices did (PTA and PTB moved from the 7 um to 10 um bin to the 3 um to 5 um bin), and in operating points of the filter at the five corners, -40, 27 and 125 C, 3.0 and 3.6 V, on the drawn netlist of 6aec8a5, before MT changed (a script by hand, not kept), the sense drain at VC = 1.0 V sat at about 0.5 of V_DSAT (0.33 to 0.35 at fs, -40 C) and at 0.57 to 0.63 at VC = 1.6 V. The same run found the common-mode error without mismatch at VC = 1.0 V at +13 mV to +16 mV at the fs corners. Of the 40 samples at ff, -40 C, 3.6 V, 1 is above 10 MHz at VC = 1.0 V (highest 10.12 MHz). The share still misses the budget of 5 mV, and `signoff/pending` keeps it in the row of nq_cmfb with these figures.

### Offset budget

`make oppoint` writes the offset budget by hand beside the sigma of 40 samples of the bench at tt, 27 C, 3.3 V (`doc/nq_gm_op.md`). A group whose two sides have the gate area A_side and the summed transconductance g_side adds (g_side/gm1) sigma_pair(A_side) to the input offset, with gm1 the input transconductance (half the summed g_m of gm1's four quad devices) and sigma_pair the plan's pair sigma of V_GS (12.5 mV um/sqrt(WL) for the nfets, 18.5 mV um/sqrt(WL) for the pfets). The groups of gm2 reach the input through the same gm1, so the two transconductors add in power. Only two groups carry current into an output: the quad and the mirror's output branches. The replicas, PM0, the trims and the balance sources act on PG and move both outputs together. The output cascodes are left out, since their mismatch reaches the outputs divided by their intrinsic gain.

| Group | One side | sigma_pair (mV) | g_side / gm1 | Input sigma, gm1 (mV) | Input sigma, gm2 (mV) |
| --- | --- | --- | --- | --- | --- |
| quad | M1 and M4, 2 x 8 x 6 um | 1.276 | 1.000 | 1.276 | 1.295 |
| mirror | PM1_1 and PM1_2, 2 x 18.8 x 5.35 um | 1.304 | 0.991 | 1.292 | 1.310 |

The filter's hand sigma is 2.59 mV against 2.25 mV from the 40 samples (ratio 1.15, `make oppoint` on f7c03d7), and `make oppoint` fails if the two differ by more than a factor of 1.5. The quad and the mirror carry about half of the variance each, and the hand 3 sigma of 7.8 mV keeps 2.2 mV of the 10 mV row for gradients and extraction, near the plan's design value of 8 mV. At the lower setting of the 7.4 um units the mirror's g_m came nearer to gm1 (0.991 of it, 0.932 before the layout). The first schematic's budget was 8.02 mV of sigma, with the trims at 4.78 mV and the balance sources at 1.21 mV per transconductor.

### Second values

| Figure | Bench | Second value |
| --- | --- | --- |
| vos_mv referral | vos = vod/A0 in every sample | With -vos applied across the inputs, at most 0.010 mV of output is left at any of the 200 samples of the signoff run on 7a06362, and 0.004 mV in the sample with the largest vod (fs, seed 2, 4.53 mV). The first schematic's run on 4c724e5 left at most 0.032 mV (ff, seed 31, where vod was 18.0 mV). |
| psrr_db | .ac at 1 MHz | On the first schematic (not run again after the redesign): `signoff sim signoff/nq_lpf.toml offset --corner ff --schematic --samples 21 --at xcheck=1` adds a transient with 100 mV at 1 MHz on VDD and takes the 1 MHz part of the differential output over four whole periods (psrr_tran_db). The two agreed within 0.001 dB in all 21 samples, 62.620 dB against 62.621 dB at seed 21. |
| sigma of vos_mv | signoff's 3 sigma statistic | `make mc` in `make acceptance` on a961498 computes mean and sample sigma from its own 40 runs at tt and gives -6.43 mV and 6.52 mV at the mean minus and plus 3 sigma, as signoff's row does on 7a06362 (-6.4 mV and 6.5 mV). |

## Mismatch beyond the offset row

`make acceptance` runs 40 fixed-seed samples of the ac, tran and offset benches at tt, 27 C, 3.3 V and at ss_lo and fs_lo, -40 C, 3.0 V, and the ac bench also at the worst point of each of its rows in the signoff run on 4a10c54. `doc/mismatch.md` judges seven figures on them. Since 2e128e1 `make mc` runs without `--schematic`, so the ac samples take the extracted nq_gm and nq_cmfb as the sign-off run does. The tran and offset benches place nq_lpf, which has no layout, and still simulate the schematic of every cell. The table gives the run on 2e128e1 (the cells of b344d99, 1596 s on eight cores) beside the run on 04ed9db, whose points were at 3.6 V and whose ac samples ran on the schematic.

| Figure | Statistic | tt | ss_lo | fs_lo | Own worst point | fs_lo, 3.6 V, on 04ed9db | Limit |
| --- | --- | --- | --- | --- | --- | --- | --- |
| thd_db | mean + 3 sigma | -49.8 dB | -32.9 dB, missed | -35.9 dB, missed | none | -35.8 dB, missed | at most -40 dB |
| window_cm_err_mv | mean + 3 sigma | 21.1 mV | 20.4 mV | 28.4 mV | 29.3 mV (fs, 125 C, 3.6 V) | 79.0 mV, missed | at most 50 mV |
| cm_setting_err_mv | magnitude of the mean + 3 sigma | 24.7 mV | 26.3 mV | 41.0 mV | none | 60.7 mV, missed | at most 50 mV |
| cm_settle_ns | mean + 3 sigma | 163 ns | 255 ns | 305 ns, missed | none | seed 34 never settles | at most 300 ns |
| excess_phase_deg | mean + 3 sigma | 3.91 deg | 4.79 deg | 4.89 deg | 3.64 deg (fs_lo, 27 C, 3.6 V) | 5 of 40 above 5 deg | at most 5 deg |
| idd_ua | mean + 3 sigma | 137.7 uA | 91.6 uA | 90.1 uA | 244.9 uA (ss, 125 C, 3.0 V) | not judged | at most 250 uA |
| dc_gain_db | mean - 3 sigma | 54.1 dB | 57.2 dB | 58.0 dB | 48.5 dB (sf, 125 C, 3.0 V) | 58.4 dB | at least 30 dB |

The signoff run wrote no value for the thd and cm_settle rows, because the schematic tran bench found no setting at three sf_lo points, so those figures have no worst point of their own.

The common-mode figures improved most. The drawn nq_cmfb's detector has about twice the gain of the earlier one (section Offset cut of nq_cmfb), and the rss of all shares of the output common-mode error in `make cmshare` fell from 10.60 mV to 6.65 mV of sigma. window_cm now holds at every point with 20.7 mV to spare, and the error at the setting with 9.0 mV. The excess phase and the supply current hold as well, on the extracted cells. At ss, 125 C, 3.0 V the supply current's mean plus 3 sigma leaves 5.1 uA of the 250 uA row, and the excess phase at fs_lo, -40 C, 3.0 V leaves 0.11 deg of its 5 deg.

THD and cm_settle still miss at the cold crossings, on the schematic tran bench. The schematic filter puts the 10 MHz setting lower in the window than the extracted one, where the quad runs closer to its threshold. Without mismatch the tran deck with both cells extracted reads THD 6.8 dB to 12.8 dB lower than the schematic at the seven points where both find a setting (`make xtran` on 5454f0e, layout note of nq_cmfb), so THD on the extracted filter will likely hold with more margin. cm_settle goes the other way. At fs_lo, -40 C, 3.6 V the extracted cells settle in 221.2 ns against 174.8 ns on the schematic, so the miss on the extracted cells is likely larger. Neither has been run with mismatch on the extracted cells, because the tran bench places only nq_lpf. The worst THD sample at ss_lo (seed 6, -36.6 dB) has HD2 at -43.5 dB, so its offset shows as even-order distortion as well.

The misses stay open on `signoff/pending` under `nutmeg:mismatch:thd` and `nutmeg:mismatch:common_mode`, and `nutmeg:mismatch:excess_phase` and `nutmeg:mismatch:supply_current` are dropped.

## noise bench

`benches/noise.sp` runs at tt, 27 C, 3.3 V only, because the noise row is a stretch row. After the bisection it runs .noise of the differential output against one source vid, which two controlled sources split evenly about the DC level of each input, so that the input noise is referred to the differential input. The densities are taken at 50 points a decade from 10 kHz to 10 MHz and integrated in the deck by the trapezoid rule in ln f. ngspice's own inoise_total is not used, because it read 0.5 % high against the hand value on a resistor stub behind a 10 MHz pole. The deck prints vn_uvrms (input), vn_out_uvrms (output), the input density at 10 kHz, 100 kHz, 1 MHz and 10 MHz, and a white floor and flicker exponent fitted to the densities at the first three.

The second value is a transient. A `trnoise` source on vid with the fitted white floor and 1/f term drives the same static case for 200 us on a 10 ns grid, and `benches/noise_post.py` takes the output power between 10 kHz and 10 MHz from one FFT of the record. Both band edges fall on bins and count half, and the sinc^4 shape of trnoise's linear interpolation is divided out. The post script compares the transient's output rms with vn_out_uvrms and stops the run if they differ by more than 10 %. On the first schematic the record had about 2,400 degrees of freedom, so its rms scattered by 1.4 % (1 sigma), and a factor of 2 in power (29 % or 41 % in rms) cannot pass. A white source alone would have read 9.5 % low there, because the input density fell from 304 nV/rtHz at 10 kHz to 64 nV/rtHz at 10 MHz. ngspice draws a new trnoise record in every run, with or without a seed, so the gap differs from run to run. Twelve repeats of the deck on the first schematic gave a mean gap of -0.08 % and a standard deviation of 1.41 %. On the redesigned filter the record has about 3,700 degrees of freedom (1.2 % of scatter). The deck is tested on a 100 kOhm resistor stub (128.68 uV input and 114.03 uV output by hand), on the same resistor with 1/f noise and on a noiseless stub, which must fail, and the post script on synthetic records (`benches/tests`).

`signoff run` on commit 7a06362 gave the figures below at VC = 1.1072 V.

| Figure | Value |
| --- | --- |
| vn_uvrms, input, 10 kHz to 10 MHz | 133.6 uV (stretch limit 150 uV, met) |
| vn_out_uvrms, output, same band | 117.0 uV |
| output by the trnoise transient | 116.0 uV (-0.9 %, within the 1.2 % sigma of the record) |
| input density at 10 kHz, 100 kHz, 1 MHz, 10 MHz | 86.6, 49.7, 42.7, 41.7 nV/rtHz |
| white floor, flicker exponent | 41.6 nV/rtHz, 0.89 |

The first schematic gave 220.2 uV, and its trims and balance sources carried half of the output noise power. With both gone from the outputs the noise meets the stretch row. The quads now carry 74 % of the output noise power and the mirror 26 % (`make triode`, `doc/triode_noise.md`), so the plan's estimate of about 135 uV for the quads and the capacitance alone is close to what the filter gives.

### Deep-triode devices

The kit gives a fully-on `nfet_g5v0d10v5` negative thermal noise, so `make triode` checks the CMFB's sense and reference devices (1.26 um by 12 um, in deep triode) before the bench trusts .noise. It runs one such device at its own operating point in the filter and compares ngspice's channel noise with 4kT g_ds0 times the long-channel factor (2/3)(1 + e + e^2)/(1 + e), e = 1 - V_DS/V_DSsat, where g_ds0 is the model's own g_ds at V_DS = 0. It then splits the filter's output noise by device (`doc/triode_noise.md`).

- At the operating point of MS1 (V_DS = 0.121 V, about half of V_DSsat) ngspice gives 1.06 times the long-channel value in power, so it does not read low there.
- Near V_DS = 0 it reads low (0.78 of 4kT g_ds0 at 1 mV), and a fully-on device of the trim size (4 um by 2 um) gives 0.53 of it. The trims are saturated in the filter, so this does not reach vn_uvrms.
- Without mismatch the CMFB drives only the common mode, and its devices add 29 nV to the 117 uV of differential output noise. The noise of the four triode devices would have to be 563 times its model value in rms to move the differential output by 1 %, and 5.5 to 24 times in three fixed-seed mismatch samples.
- The quads carry 73.9 % of the differential output noise power and the mirror 26.1 %. Flicker is 4.0 %. The trims and balance sources now sit on PG and add nothing to the differential noise, where the trims alone carried 45.7 % before.
- In the output common mode the CMFB dominates (93 % of 387 uV). No row judges the common-mode noise.

## Open points

- The offset row fails on the schematic: 2 of 200 samples (sample 37 at ff and at sf, signoff run on 4a10c54) find no 10 MHz setting, because the CMFB's offset raises the output common mode and with it the cutoff at VC = 1.0 V (section The common-mode error at VC = 1.0 V). On f7c03d7, before nq_cmfb was drawn, 8 of 200 did. The output units sit between the supply current of the extracted filter and the cutoff at VC = 1.0 V of the schematic one, so the units have little room either way. The trim mirror and PA, PB, PTA and PTB of nq_cmfb are the place to mend it.
- The layout of `nq_lpf`, and with it every row on extracted netlists. Its wiring will add capacitance to the outputs again, so the output units will be sized once more from the extracted filter, and the supply current (238.3 uA of 250 uA at ss, 125 C, 3.0 V in the ac bench on the extracted nq_gm and nq_cmfb, signoff run on 4a10c54) has little room for it.
- nq_cmfb's own share of the output common-mode error at ff, -40 C, 3.6 V, VC = 1.0 V is 6.45 mV of sigma against the plan's 5 mV (section Offset cut of nq_cmfb).
- The tran, offset and noise benches simulate the schematic of every cell until `nq_lpf` is drawn. `make xtran` runs the tran deck with the extracted `nq_gm` and `nq_cmfb` at six points. On 5454f0e cm_settle read at most 222.8 ns there (layout note of nq_cmfb, section Transient bench with both cells extracted).
- OUTP and OUTN of the extracted `nq_cmfb` are 2.45 % apart to VSS, against the plan's 2 %. Those of the extracted `nq_gm` are 0.28 % apart on 8b2f4a4, against 5.27 % on f01d923, and the filter's output nodes, from `wiring.py --filter`, 0.86 % from `nq_gm` alone and 0.28 % with `nq_cmfb` added, against 2.74 % and 1.82 % on f01d923 (section Inputs and replica). The balance of 8b2f4a4 depends on where the output columns cross, so a change of the quad's rows or rings must be checked with the wiring script again.
- MCA and MCB stand alone at the top and the bottom of `nq_quad`, without dummies and outside the centroid check, and the replica row in the middle lies farther from the top and bottom well edges than the quad's rows.
- The schematic cells in the tran bench carry none of the wiring capacitance that the 7.05 um output units were sized to absorb. The signoff run on 4a10c54 and the xtran run on 5454f0e found no 10 MHz setting on the schematic filter at sf_lo, -40 C, 3.6 V and sf_lo, 27 C, 3.0 V and 3.6 V (seven points on 3913a09, after the repair of nq_gm), and THD -42.98 dB at sf_lo, -40 C, 3.0 V, while the filter with both cells extracted found the setting at all ten points of the xtran run and read THD -55.22 dB at worst.
- With mismatch THD misses at ss_lo and fs_lo and cm_settle at fs_lo (-40 C, 3.0 V), on the schematic tran bench, in the acceptance run on 2e128e1 (section Mismatch beyond the offset row, `doc/mismatch.md`).
- The bias study still describes the quad of W = L = 5.8 um and has not been run at W = 8 um, L = 6 um.
- Start-up runs with an ideal 5 uA bias. The later inverse-Widlar bias will need its own start-up run.
- In a fallback run the ac bench prints dc_gain_db at VC = 1.2 V, not at the 10 MHz setting. This keeps the dc_gain row failing when the setting is lost (first review, case 5), but the figure then belongs to another bias.
