# Wiring capacitance of the outputs

The architecture asks that the extracted capacitances of OUTP and OUTN to VSS agree within 2 %, because an unequal load turns the common-mode ripple into a differential error. `wiring.py` reads the netlist that Magic writes for `signoff` (`build/signoff/nq_lpf/netlists/CELL.spice` after a run with the pex check) and prints, for each net asked, its total wiring capacitance and the part to every other net. It then judges the first two nets against each other. With `--filter` it judges the filter's two output nodes instead (section The filter's output nodes).

```
.venv/bin/python sim/pex/wiring.py build/signoff/nq_lpf/netlists/nq_quad.spice [NET ...] [--supply VSS]
```

The nets default to OUTP and OUTN. Ground is the supply net together with every node that the netlist ties to node 0, which is Magic's substrate node (`untied_substrate`) in a cell without a substrate tap of its own. The benches put VSS on node 0, so both parts load the output in the same way. The two nets agree when the larger capacitance to ground exceeds the smaller by at most 2 %, whichever of the two is larger. The ratio to VSS alone is printed beside it and is not judged.

Both forms of the netlist are read. With `parasitics = "c"` every net is one node. With `"rc"` Magic splits a net into nodes such as `OUTP__label1xn3` joined by `Rw` resistors, and the script joins them back into the net before it adds up the `Cw` capacitors.

| Exit | Meaning |
| --- | --- |
| 0 | the table is printed and the pair agrees |
| 1 | a missing file, a net or supply not in the netlist, a line that is not a device, `Cw`, `Rw` or tie to node 0, a value that is negative or not a finite number, or a pair with no capacitance to ground; nothing is printed |
| 3 | the table is printed and the pair is more than 2 % apart |

The tests (`make benchtest`) use the hand-written netlists in `tests/cases/pex`, among them pairs 2.01 % and 1.99 % apart with either output the larger.

## The filter's output nodes

In `nq_lpf` the outputs of gm1 are the filter's outputs, and gm2 drives the same two nodes with its inputs crossed onto them (gm2's INP on OUTN, its INN on OUTP). The CMFB senses both nodes. The 2 % rule of the architecture (section Floorplan) is therefore judged on the nodes, not on the pins of one cell. With `--filter` the script places the netlist of `nq_gm` twice, as G1 and G2 with the connections of `cells/nq_lpf.spice`, and `--cmfb` adds the netlist of `nq_cmfb` as CM.

```
.venv/bin/python sim/pex/wiring.py --filter build/signoff/nq_lpf/netlists/nq_gm.spice \
    [--cmfb build/signoff/nq_lpf/netlists/nq_cmfb.spice] [--supply VSS]
```

| Node | Pins on it |
| --- | --- |
| OUTP | G1 OUTP, G2 OUTP, G2 INN, and CM OUTP with `--cmfb` |
| OUTN | G1 OUTN, G2 OUTN, G2 INP, and CM OUTN with `--cmfb` |

For each node the script prints its wiring capacitance in all and to ground, each pin's part to ground, and the coupling to every other net of the filter. Inner nets of a copy carry the instance name (`G2/px1`). A capacitor between two pins on the same node (gm2's INN and its OUTP) carries no charge, so it is left out of the node's total, which is then smaller than the sum of the pins' totals. The part to ground is exactly the sum of the pins' parts. Ground, the limit and the exit codes are those of the table above, so a miss prints MISS and exits 3. The script also exits 1 when a netlist is not the subcircuit it is placed as (`nq_cmfb` given as `nq_gm`), holds a second subcircuit, or lacks one of the ports VSS, INP, INN, OUTP and OUTN that it needs, and when nets are named with `--filter` or `--cmfb` is given without it. A test holds the script's connections against `cells/nq_lpf.spice`.

We made the CMFB an option because the architecture counts its sense among the loads of the nodes, while the issue's figure is of `nq_gm` alone. The MIM units and the top-level routing of `nq_lpf` are in no netlist until `nq_lpf` is drawn, so neither form judges the whole node yet. The coupling between the copies, which only an extraction of the drawn `nq_lpf` will show, is missing too.

The tests use the netlists in `tests/cases/pex/filter`: a hand sum of both nodes, nodes 2.01 % and 1.99 % apart with either node the larger while the cell's own outputs are equal, the CMFB added, and each bad input above.

### The nodes on f59ebaf

We ran `--filter` on the C-only netlists of the signoff run on f59ebaf, once without and once with `--cmfb`. The layout of `nq_gm` and `nq_cmfb` (src and cells) is the same on 4a10c54. That netlist ties no node to node 0, so ground is VSS alone. Figures to ground in fF:

| Node | G1 output | G2 output | G2 crossed input | From `nq_gm` | CM output | With `nq_cmfb` |
| --- | --- | --- | --- | --- | --- | --- |
| OUTP | 11.438 | 11.438 | 24.523 (INN) | 47.399 | 9.195 | 56.593 |
| OUTN | 11.198 | 11.198 | 28.783 (INP) | 51.179 | 9.419 | 60.599 |
| Apart | | | | 7.98 %, MISS | | 7.08 %, MISS |

In all the nodes carry 159.064 fF and 163.023 fF from `nq_gm`, and 198.279 fF and 202.608 fF with `nq_cmfb`. By hand, OUTP is 11.438 + 11.438 + 24.523 = 47.399 fF, as printed. The issue gives OUTN 51.4 fF and OUTP 47.5 fF (8.0 % apart) on 2d54b8e, which we did not rerun. Nearly all of the difference comes from the crossed inputs, whose wiring differs by 4.26 fF, while the outputs of each copy differ by 0.24 fF in the other sense (OUTP the larger). The CMFB's outputs add 0.22 fF more to OUTN, so they do not mend the imbalance.

## The quad on 88a5682

We ran `signoff run signoff/nq_lpf.toml --only drc,lvs,pex` (6 s on one core) and read its netlist of `nq_quad`. The configuration sets no `parasitics` key for the quad, so that netlist is the C-only form. A scratch configuration under `build/` with `parasitics = "rc"` gave the same sums for every net to 0.001 fF.

| Net | All wiring | VSS | Substrate | To ground | INN | INP | Other output | VDD |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| OUTP | 11.876 fF | 5.523 fF | 1.030 fF | 6.553 fF | 2.305 fF | 0.824 fF | 1.663 fF | 0.530 fF |
| OUTN | 11.655 fF | 5.578 fF | 0.772 fF | 6.349 fF | 1.188 fF | 1.876 fF | 1.663 fF | 0.579 fF |

The quad alone misses the 2 % rule. To ground the outputs are 3.21 % apart (ratio 1.0321), while to VSS alone they are 0.98 % apart (ratio 0.9903). The difference is in the substrate part. The met2 and met3 output straps leave the quad's n-well (which ends at x = 51.5 um) and run over bare substrate to the pins, and OUTP's reaches 1.2 um further than OUTN's (x = 53.7 um against 52.5 um). In `nq_lpf` the outer p-tap ring ties the substrate to VSS and the straps will end elsewhere, so the rule has to be judged again on the extracted `nq_gm` and `nq_lpf`.

## Hand check of one net

Magic's per-net figure was compared once with a hand estimate from the layout. `hand_check.py` runs under `$PYTHON_EXE`, which has the klayout module. It traces one labelled net of the GDS through the metal, li and their cuts down to source and drain diffusion (diffusion less poly, so that no channel joins two nets) and takes the merged area and perimeter of the net on li, met1, met2 and met3. Each layer's area is multiplied by the kit's nominal `defaultareacap` to substrate and its perimeter by `defaultperimeter`, both read from the extract section of the kit's Magic tech file. The estimate ignores shielding by lower conductors and all coupling to neighbours.

```
$PYTHON_EXE sim/pex/hand_check.py build/gds/nq_quad.gds nq_quad OUTP \
    build/signoff/nq_lpf/netlists/nq_quad.spice --tech $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech
```

| Layer | Area | Perimeter | Area coefficient | Fringe coefficient | Capacitance |
| --- | --- | --- | --- | --- | --- |
| li | 3.245 um² | 24.12 um | 36.99 aF/um² | 40.70 aF/um | 1.102 fF |
| met1 | 3.389 um² | 23.10 um | 25.78 aF/um² | 40.57 aF/um | 1.025 fF |
| met2 | 26.788 um² | 135.54 um | 17.50 aF/um² | 37.76 aF/um | 5.587 fF |
| met3 | 3.600 um² | 13.20 um | 12.37 aF/um² | 40.99 aF/um | 0.586 fF |

For OUTP of `nq_quad` the hand estimate is 8.30 fF, against Magic's 11.88 fF for all wiring of the net (ratio 0.70) and 6.55 fF to ground (ratio 1.27). OUTN gives 8.10 fF against 11.66 fF (0.70). The estimate lies between Magic's part to ground and its total, as it should, because Magic moves shielded area from the substrate to the conductor below and adds sidewall coupling to the inputs and the other output. The two agree well within the factor of 2 that this check is meant to catch. The script exits 3 when they are further apart than that, and its tests run in `make layouttest`.

# Wire resistance

The sign-off run extracts `nq_gm` with `parasitics = "c"`, because Magic's rc netlist of it is not reduced. It has a node for every device terminal and tile, about 550 a copy, and every bench holds up to four copies. `make pexrc` stands in for the rc extraction. It writes two configurations under `build/pexrc/` from `signoff/nq_lpf.toml`, one as it is and one with `parasitics = "rc"`, both with KLU as the solver, and runs the ac bench at ss, 125 C, 3.0 V on each. `rc_check.py` then compares the two outputs.

| Figure | Allowed change |
| --- | --- |
| fc_min_mhz, fc_max_mhz, tune_ratio, vc_10mhz_v, idd_ua | 2 % of the C-only value |
| dc_gain_db | 0.5 dB |
| excess_phase_deg | 0.5 degree |
| window_cm_err_mv | 1 mV |

The script exits 0 when every figure is within its allowance, 3 when one is not (the table marks it), and 1 for a missing file, a missing or garbled figure, a line that is not one number, no result line or two of them, and two runs at different points. Its tests (`make benchtest`) take the two outputs in `tests/cases/pex/rc`, which were run on the layout of 35e5f51 (before the cascodes were shortened), and move each figure just inside and just past its allowance in both senses and with either run as the base.

# Transient bench with the extracted cells

The tran bench places only `nq_lpf`, which has no layout, so `signoff` simulates it with the schematic `nq_gm` and `nq_cmfb`. `make xtran` runs `signoff extract` for both cells, which writes `build/extracted/nq_gm.spice` and `build/extracted/nq_cmfb.spice`. For each point in `XTRAN_POINTS` (the slow common-mode points at -40 C and the worst THD point) it runs the bench through `signoff sim --schematic`, copies its deck, puts the extracted `nq_gm` and `nq_cmfb` in place of the schematic ones and runs the deck and `benches/tran_post.py` again. It prints both sets of figures as a table. Other points can be given by running the script directly, for example:

```
OMP_NUM_THREADS=1 .venv/bin/python sim/pex/xtran.py build/xtran build/extracted sf_lo,27,3.0
```

A run that finds no 10 MHz setting prints its figures with the prefix `fallback_`, and its row of the table reads "no setting" with the cutoff at the fallback VC. signoff sim exits 1 for such a run, because the rows get no value, and the script accepts exit 1 only then. It stops with exit 1 when signoff sim, ngspice or the post script fails, when a subcircuit is missing from the bench's cells or from an extracted netlist, and when a run prints neither every figure nor every fallback figure. The subcircuit swap and the reading of the figures are tested in `make benchtest`.
