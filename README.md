# nutmeg-quad

nutmeg-quad is a set of transconductor-C circuits on the open sky130 PDK with its 5 V devices. The first block is a fully differential four-input-MOS transconductor (`nq_gm`, a gate-biased quad tuned by VC, with CMFB, on 3.3 V) and the first-order gm-C low-pass filter `nq_lpf` that it drives on a MIM array. Every layout is generated from typed Rust descriptions by the program `nqgen`, and `signoff` judges what was built against the locked specification in `signoff/nq_lpf.limits.toml`.

The project now contains the generator, the input quad `nq_quad`, the transconductor `nq_gm` and the CMFB `nq_cmfb` with their layouts, the unit MIM array primitive (`doc/mim_array.md`), the bias study of the quad (`doc/bias_study.md`), and the filter `nq_lpf` on the schematic (`doc/nq_gm.md`, `doc/nq_cmfb_layout.md`). The ac, tran, offset and noise benches run at all 48 points of the specification (five corners and the crossings ss_lo, fs_lo and sf_lo, at -40, 27 and 125 C and 3.0 and 3.6 V), the ac bench also on 40 mismatch samples at sf_lo for tune_low_mc, and the offset bench on 200 mismatch samples. The transconductor and the CMFB were redesigned for mismatch: the CMFB acts on the load mirror's diode side, so only the quad and the mirror set the input offset. `nq_lpf` has no layout yet. The ac bench places `nq_gm` and `nq_cmfb` itself, so signoff simulates their extracted netlists there, inside the schematic `nq_lpf` too, while the tran, offset and noise benches place only `nq_lpf` and simulate the schematic of every cell. `doc/mismatch.md` judges seven figures on 40 mismatch samples at the plan's points, with the extracted nq_gm and nq_cmfb in the ac samples. Everything that is still open is listed in `signoff/pending`, which CI prints.

## Set-up

```
make         # builds nqgen, writes every view into build/ and runs signoff run
make test    # Rust and Python unit tests, nqgen check, then signoff run once
make bias    # the bias study: ngspice sweeps, fits, optimum, doc/bias_study.md
make probe   # common-mode conductance of the filter at 2 MHz, by .ac and by transient
make oppoint # operating points, window-end saturation, hand checks and the offset budget into doc/nq_gm_op.md
make cmshare # each device's share of the output common-mode error at ff, -40 C, 3.6 V, VC = 1.0 V, beside 40 mismatch samples, into doc/cm_error_share.md
make mc      # fixed-seed Monte Carlo of one bench at one point, report and histogram in build/mc/
make acceptance # 40 mismatch samples of the ac, tran and offset benches at three fixed points and each figure's worst sign-off point, judged in doc/mismatch.md
make crossings # ac and tran benches at the process and passive crossings the specification lacks, table in build/crossings/
make triode  # channel noise of the CMFB's triode devices, alone and inside the filter, into doc/triode_noise.md
make views   # nqgen build and nqgen merge: SPICE, per-cell and merged GDS, LEF into build/
make check   # nqgen check on the merged GDS: guard rings and common centroids
make plot CELL=nq_gm # PNG of a cell's merged GDS into doc/layout/
make pexrc   # ac bench at ss, 125 C, 3.0 V on the C-only and the rc netlist of nq_gm, compared
make xtran   # tran bench at the slow common-mode points with the extracted nq_gm and nq_cmfb, table to stdout
```

`make mc BENCH=offset CORNER=tt TEMP= VDD= RUNS=40 FIGURE=` shows the defaults. It runs `signoff sim` with RUNS mismatch samples (seeds 1 to RUNS) of the bench at the corner, without `--schematic`, so that the ac bench simulates the extracted nq_gm and nq_cmfb as the sign-off run does, at its base temperature and supply or at TEMP and VDD given together, and writes the count, mean, sample sigma, mean minus and plus 3 sigma, least and greatest of every figure, and for every figure that a row bounds the samples outside it and the worst sample with its seed. The histogram is of FIGURE, by default the figure of the bench's first row. A missing or voided run fails the target, and so does a missed row, after the report is written. Beside the report, mc.py writes a JSON file with every figure of every sample by seed, the commit, the command and signoff's exit and missed rows. `MC_OUT` (default `build/mc`) moves the report, the JSON file and signoff's output.

`make acceptance` judges seven figures on 40 mismatch samples (seeds 1 to 40): THD, window_cm, the output common-mode error at the setting, cm_settle, the excess phase, the supply current and the integrator DC gain. Each is judged by mean + 3 sigma (|mean| + 3 sigma for the signed error at the setting, mean - 3 sigma for the DC gain) against the limit of its row, and the error at the setting against that of window_cm. Every figure is judged at three fixed points, tt (27 C, 3.3 V) and ss_lo and fs_lo (-40 C, 3.0 V), and at its own worst point of a sign-off run. That run is given by its values file, `SIGNOFF_VALUES`, by default `build/signoff/nq_lpf/spec/values.csv` as `make signoff` leaves it, and without it the target fails before anything runs. The worst point is where the schematic value of the figure's row lies farthest towards its limit among the row's points (the greatest under a max, the least above a min, on a tie the first in the order of the limits file). The error at the setting has no row there, so it is judged at the fixed points only. signoff writes no value of a row when one of its runs printed none (the schematic tran bench at sf_lo, 27 C, for example), and the target then fails unless the row is named in `UNMEASURED` (for example `make acceptance UNMEASURED="thd cm_settle"`); such a row must have no value at all, its figure is judged at the fixed points only, and the note says so.

`sim/acceptance/acceptance.py points` reads the values file and prints a line for every bench and point to run, and a worst point that is not a fixed point runs only the benches of the figures judged there. Each line runs `make mc` with 40 samples into `build/acceptance/` with a log of its own, and every line runs even after a failure. `acceptance.py table` then writes `doc/mismatch.md` from the JSON files. The note says why each point was run, names the values file by path and SHA-256 and the sign-off run's commit when `SIGNOFF_COMMIT` gives it, and gives for each figure and point the count, mean, sigma, statistic, limit, verdict and worst sample with its seed, then THD with its harmonics, the offset and PSRR, and every signoff sim command. A garbled values file, or one without a value of a row at one of its points, fails the points step with exit 1 and no line to run, so no bench runs either. A missing or garbled JSON file, one of another bench, point, run count or commit, and a figure without 40 finite samples fail the target with exit 1 and no note. A missed figure fails it with exit 3 after the note is written. The note says which views the samples ran on, from the commands in the JSON files, and fails when some ran with `--schematic` and some without. The committed note is of the run on 2e128e1, whose ac samples ran on the extracted nq_gm and nq_cmfb: THD misses at ss_lo and fs_lo and cm_settle at fs_lo (-40 C, 3.0 V), on the schematic tran bench, and the other 22 judged figures hold.

`make crossings` runs the ac and tran benches at every process corner with both passive extremes (sky130 `res` and `cap` both low or both high) that the locked limits do not hold as a corner, at -40 and 125 C and 3.0 and 3.6 V. Those five corners (tt_lo, tt_hi, ff_hi, sf_hi and fs_hi) are listed in `signoff/crossings.toml`, which includes `signoff/nq_lpf.toml` and adds them as `[[corner]]` entries. The script checks before the run that the list is exactly the set of pairs that the limits file lacks. It then reads signoff's `values.csv`, its output and the run folders, and writes `build/crossings/crossings.md` with every value at every point and the worst value of each binding ac and tran row against that row's limit. The sampled row tune_low_mc is left out, because the crossings run without mismatch, and sf_lo has been a locked corner since the lock of 08d5c05. A missing or voided run, a row that was not measured and a missing, garbled or non-finite value fail the target with exit 1 and no table. A missed row fails it too, after the table is written, with exit 3 and a line naming the row, so that a miss cannot pass for a finished run. On commit 231568e every row holds at all 24 points on the schematic. Since 1c78cff the target runs without `--schematic`, so its ac runs take the extracted nq_gm and nq_cmfb. On 1c78cff (before the repair of nq_gm) every row held at all 24 points in 517 s on two cores, with the supply current at most 234.7 uA (sf_hi, 125 C, 3.0 V) and tune_low at most 7.44 MHz. The least margin is that of tune_low (9.98 MHz at sf_lo, -40 C, 3.6 V, against at most 10 MHz), then tune_ratio (2.26 at sf_lo, 125 C, 3.0 V, against at least 2).

`make test` also runs `make benchtest` (the control code of the ac, tran, offset and noise benches on stub cells in `tests/cases`, the tran and noise benches' post scripts on synthetic waveforms, the helpers of `make oppoint`, `make cmshare` and `make triode`, the statistics of `make mc`, the table of `make crossings` and the note of `make acceptance`) `make layouttest` (the plot script and the hand check of a net's wiring capacitance, under `$PYTHON_EXE`, which has KLayout's Python module), `make lefcheck` (OpenROAD reads every committed LEF after the kit's sky130_fd_sc_hd technology LEF) and `make pexrc` beside `signoff run`.

CI runs `.ci/run`, which fetches the crates, calls `make test` and prints `signoff/pending`. make sets up `.venv` with the Python packages of `requirements.txt` from PyPI.

The project needs these tools on the machine:

| Tool | Use |
| --- | --- |
| `signoff` | the project's sign-off: the kit's DRC (KLayout deck and Magic full rules), LVS with Magic and Netgen, extraction, LEF, rebuilt views, the lock and the faults |
| Rust (cargo, rustup in `/root/.rustup`) | builds `nqgen` with the crates gds21 and lef21 |
| Python 3 with venv | the bias study, the post scripts of the tran and noise benches, `make mc`, `make crossings`, `make acceptance`, `make pexrc` and `make xtran`, with NumPy, SciPy, matplotlib and pytest in `.venv` |
| KLayout's Python module in `$PYTHON_EXE` | `make plot`, `make layouttest` and the hand check of wiring capacitance |
| ngspice, Magic, Netgen, KLayout | called by `signoff`; ngspice also runs the studies in `sim/review`, `sim/lpf` and `sim/noise`, the bias study's sweeps and the bench tests |
| OpenROAD | `make lefcheck` reads the committed LEF views |
| sky130A under `$PDK_ROOT` | models, DRC decks and the Magic tech file |

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, and is not a sign-off.

## nqgen

Every cell is one typed description in `src/cell.rs`: device groups (kind, finger width W, L, fingers, multiplier, placement pattern, nets) and instances of other cells. `nqgen build [--out DIR] [CELL ...]` writes `DIR/spice/CELL.spice` for every cell, and `DIR/gds/cell/CELL.gds` and `DIR/lef/CELL.lef` for every cell that has a layout (default `build/`). A multiplier repeats the instance line. A description that breaks a size rule stops the build with the rule and the value, and nothing is written. The rules are an L below 0.5 um on a 5 V device, a finger below 0.42 um (the narrowest bin of the kit's 5 V models, above the 0.29 um of diff/tap.14), a MIM side below 1 um (capm.1), and any size off the 5 nm grid.

A placed subcell is drawn as a reference, so the GDS file in `DIR/gds/cell` holds only the cell's own shapes and one reference per subcell. The LEF view is written from the flattened cell, so the metal of every subcell is under a pin or an obstruction. `nqgen merge [--gds DIR] [CELL ...]` then writes `DIR/CELL.gds` (default `build/gds`) with the cell's structure and every structure that it places at any depth, each read from that cell's own file in `DIR/cell`. The merge stops with the names of the parent and the subcell when the subcell's file is missing or holds no structure of that name. It also stops when two copies of one structure name differ, when the units of two files differ and when cells place each other, and no merged file of that cell is left behind. `make views` builds every cell before it merges, because the merge reads whatever per-cell files are in the folder. `signoff` reads the merged file.

`nqgen check [--gds DIR] [CELL ...]` reads the merged GDS. A closed tap guard ring must enclose every device, and on each of its four sides its tap must reach the met1 that carries the ring's supply label through licon, li and mcon. That label must be the cell's ground pin for a p-tap ring and its power pin for an n-tap ring. Every matched group must be common-centroid with a dummy at each row end. A cell with no layout yet is named in a SKIP line.

The hvi marker of each drawn cell reaches 0.18 um past every diffusion and tap (diff/tap.22): in nq_gm and nq_cmfb it grows the outer p-tap ladder, and in nq_quad it is the deep n-well's outer n-well edge. signoff's drc, which runs the kit's sky130A_mr.drc (it has no such rule) and Magic's rules, passed nq_gm and nq_cmfb on 7336a16 with no hvi past the ladder's tap. The test `diffusion_and_taps_lie_in_hvi` of `cargo test` builds the three cells and checks the rule on them.

The SPICE and LEF views in `cells/` and `lef/` are committed copies of the built ones. `signoff` holds them equal through its `[[rebuilt]]` entries. GDS is never committed.

| Folder | Contents |
| --- | --- |
| `src/` | `nqgen`: modules `tech`, `device`, `primitive`, `mim`, `route`, `cell`, `write`, `merge`, `check` |
| `cells/`, `lef/` | committed SPICE and LEF views, written by `nqgen` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `bias/` | bias study: closed forms of the thesis, device fit, SLSQP optimum, design checks, report, tests |
| `sim/bias/` | the device-sweep deck of the bias study |
| `benches/` | the ac, tran, offset and noise bench decks, their shared bisection `setting.inc`, the post scripts of the tran and noise benches, and their tests |
| `sim/lpf/` | the filter's common-mode conductance probe, operating-point study, offset budget and the common-mode error shares of `make cmshare` |
| `sim/mc/` | the statistics and report of `make mc`, and their tests |
| `sim/crossings/` | the corner check and worst-value table of `make crossings`, and their tests |
| `sim/acceptance/` | the mismatch acceptance note of `make acceptance`, and its tests |
| `sim/mim/` | the capacitance of one MIM unit in ngspice (`doc/mim_array.md`) |
| `sim/noise/` | the deep-triode noise study of `make triode` |
| `sim/pex/` | wiring capacitance per net of a Magic netlist, its hand check, the rc comparison of `make pexrc` and the extracted tran runs of `make xtran`, with tests |
| `doc/layout/` | the plot script and the plots of the drawn cells |
| `tests/faults/` | planted faults, each a patch that `signoff` applies to a copy |
| `tests/lef/` | the OpenROAD LEF read test |
| `tests/cases/`, `tests/fixtures/` | hand-written test inputs (bias sweeps, stub cells for the ac, tran, offset and noise benches, configurations for `make mc`, a configuration and signoff output for `make crossings`, a configuration for `make acceptance`, bad LEF files), generated samples files and a sign-off values file for `make acceptance` with the script that writes them, and a committed ngspice sweep of the quad device |
| `sim/review/` | short ngspice studies of the design-review cases (`make -C sim/review review`) |
| `doc/` | design-review table, bias study and its plots, design note of the filter, its operating points, the triode-noise study and the mismatch acceptance |

## Cells

`nq_quad` holds the four input devices of `nq_gm` in phase set 2. M1 and M4 have their gates on INP and drains on OUTN, M2 and M3 have their gates on INN and drains on OUTP, and all sources are on VSS. Each device is an `nfet_g5v0d10v5` with W = 8 um and L = 6 um, drawn as two fingers of 4 um. The fingers are placed in two rows, `DABBAD` over `DBAABD`, where D is a dummy with its gate on VSS, inside a closed p-tap ring on VSS. The replica pair MRA, MRB of `nq_gm` (the quad's fingers, `DABBAD`, drains on PG) stands between the two rows, and the cascode-bias replica MCA, MCB (drains on PCAS) stands above and below them, so that the replicas share the quad's well, straps and source return. The whole cell sits in a deep n-well whose n-well ring carries an n-tap ring on VDD.

| Pin | Layer | Direction |
| --- | --- | --- |
| VDD | met1 (n-tap ring) | supply |
| VSS | met1 (p-tap ring) | ground |
| INP, INN | met3 | input |
| OUTP, OUTN, PG, PCAS | met3 | output |

`nq_gm` is the transconductor: the quad, a replica pair that returns the quad's common-mode current through a 1:1 wide-swing cascode pfet mirror, and trims on the mirror's diode node that the CMFB steers through CMT against balance sources on IBIAS and TRACK. `nq_cmfb` senses the outputs with nfets in deep triode against a reference pair on VC, adds a MIM averaging path, and drives CMT. Its VC replica drives TRACK, so part of the CMFB's tail and of the balance current follows the quad current over the VC window. `nq_lpf` holds gm1, gm2 with its inputs crossed onto the outputs, one `nq_cmfb` and four 7.05 um MIM units from each output to VSS. `nq_gm` is drawn (pfet rows of the mirror, cascodes and balance sources in one n-well in an n-tap ladder on VDD, the nfet row of the trims in the p-tap ladder on VSS, `nq_quad` with the replicas as a reference, every signal on a met3 bus over the right ends of the rows, signal pins on met3 and the supplies on the met1 rings, 7,476.5 um^2 in the signoff run on 1e6ef24). `nq_cmfb` is drawn with the same generator (pfet rows in an n-well in an n-tap ladder on VDD, nfet rows in the p-tap ladder on VSS, the sense and reference devices as a cross, the MIM units of CA and of the `PN/NP` pair CSP, CSN beside the pair PA, PB, signals on met3 buses), and its layout is described in `doc/nq_cmfb_layout.md`. `nq_lpf` is schematic-only for now. The devices, operating points, measured figures and the layout of `nq_gm` with its plot are in `doc/nq_gm.md`.

| Cell | Pins, in port order |
| --- | --- |
| `nq_quad` | VDD VSS INP INN OUTP OUTN PG PCAS |
| `nq_gm` | VDD VSS INP INN OUTP OUTN VC IBIAS CMT TRACK |
| `nq_cmfb` | VDD VSS OUTP OUTN VC IBIAS CMT TRACK |
| `nq_lpf` | VDD VSS INP INN OUTP OUTN VC IBIAS |

| Pin | Function |
| --- | --- |
| VDD, VSS | 3.0 V to 3.6 V supply, ground |
| INP, INN | differential input, common mode at VC |
| OUTP, OUTN | differential output, common mode held at VC (inputs of `nq_cmfb`); the specification's rows hold with no load beyond the filter's own, and each fF of load raises the current at the 10 MHz setting by about 0.4 uA (ss, 125 C, 3.0 V) |
| VC | tuning voltage, 1.0 V to 1.6 V; the specification's rows hold at the 10 MHz setting, and elsewhere in the window they can fail (THD at 400 mVpp at VC = 1.0 V in the cold, the supply current towards VC = 1.6 V) |
| PG, PCAS | drains of the replicas in `nq_quad`, the mirror's diode node and the cascode gate line inside `nq_gm` |
| IBIAS | 5 uA drawn out of `nq_lpf` or `nq_cmfb` through the reference diode of `nq_cmfb`. On `nq_gm` it is the gate line of the fixed balance sources, driven by that diode. |
| CMT | trim gate line, output of `nq_cmfb` and input of every `nq_gm` on the same outputs |
| TRACK | gate line of the balance and tail sources that follow VC, output of `nq_cmfb` and input of every `nq_gm` on the same outputs |

## Bias study

`make bias` redoes the thesis's g_ac/P_diss optimisation on our own quad device and writes `doc/bias_study.md` with its plots in `doc/bias/`. It sweeps three `nfet_g5v0d10v5` sizes at the five process corners and -40, 27 and 125 C, fits K0, V_th and theta, solves the constrained optimum with the common-mode ripple of the filter in its HD3 constraint, and checks the 10 MHz setting, the VC window, the offset and the channel-charge lag at every point. It keeps the quad at W = L = 5.8 um and W/L = 1, with no lead capacitors. The mismatch redesign then moved the quad to W = 8 um and L = 6 um (`doc/nq_gm.md`), and the study has not been run again at that size. Every deck must bin the quad per finger (`.option wnflag=1`, or the kit's `set ngbehavior=hsa`), because binned on total width its 2.9 um fingers trip the kit's Pclm check and read gds four times low.

## Measured times

| Run | Wall time |
| --- | --- |
| `.ci/run` on a clean clone of e090d4a with `shared/` beside it, empty HOME, 8 cores, crates and Python packages fetched fresh | 395 s, of which the spec check 277 s |
| `.ci/run` on a clean clone of bc1b693 with `shared/` beside it, empty HOME, 8 cores and no other job, crates and Python packages fetched fresh, 48 points, tune_low_mc's 40 samples and the extracted nq_cmfb in the ac bench | 812 s, of which the spec check 703 s |
| `.ci/run` on a clean clone of 3913a09 (nq_gm repaired, 7,457.5 um^2), empty HOME, 8 cores | 831 s, of which the spec check 717 s |
| `.ci/run` on a clean clone of 2177120 with `shared/` beside it, empty HOME, six cores (`taskset -c 2-7`) while a second clean clone ran on the other two, crates and Python packages fetched fresh | 542 s, of which the spec check 407 s |
| the same on two cores (`taskset -c 0,1`, so `signoff` runs two jobs at a time), on 2177120, beside the six-core run for its first nine minutes | 1161 s, of which the spec check 988 s |
| `signoff run` alone on two cores shared with three other jobs, on 7a06362 | the spec check 1134 s |
| one run of the noise bench (`signoff sim ... noise --corner tt --schematic`, with its 200 us transient), two cores | 78 s |
| one run of the tran bench (`signoff sim ... tran --corner tt --schematic --at temp=27 --at vdd=3.3`), six common-mode steps, on e56168b, two cores shared | 10.3 s to 15.2 s, median 12.5 s |
| one run of the ac bench at one point during `make acceptance`, four cores shared by four runs | about 14 s |
| `make mc RUNS=40` at one point on four cores (`taskset -c 4-7`), in `make acceptance` on a961498 | 34 s to 36 s (offset), 150 s to 171 s (ac), 211 s to 241 s (tran) |
| `make acceptance` on four cores (`taskset -c 4-7`), 9 x 40 runs and nine runs without mismatch, on a961498 | 1277 s |
| `make acceptance` on eight cores, on 04ed9db | 1005 s |
| `make acceptance` on eight cores, on 2e128e1, 13 x 40 runs with the ac samples on the extracted nq_gm and nq_cmfb | 1596 s |
| `make crossings` on two cores (`taskset -c 2,3`), 24 ac and 24 tran runs, on 7a06362 while six other jobs ran | 482 s |
| `make crossings` on eight cores shared with a `.ci/run`, on 231568e | 321 s |
| the same on two cores of a quieter machine, on the first schematic (b563a39) | 201 s |
| `make benchtest` (ngspice on stub cells and the Python tests of the scripts) | 31 s |
| `make lefcheck` | about 1 s |
| `make views` (nqgen build of four cells and the merge) on 35e5f51, with the release build of nqgen and its crates | 15 s |
| `signoff run` on bdebdd3 on six cores (`taskset -c 0-5`) beside two other jobs | 776 s, of which the spec check 763 s |
| `signoff run` in `.ci/run` on a clean clone of 4a10c54 with an empty HOME, six cores (`taskset -c 0-5`) beside two other jobs, with the extracted nq_cmfb in the ac bench and tune_low_mc's 40 samples; `make pexrc` ran beside it on the same cores and, before it took `--samples 0`, ran 40 samples on the rc netlist | the spec check 2200 s |
| one run of the ac bench with the extracted nq_gm and nq_cmfb at ss, 125 C, 3.0 V, its deck of that run rerun alone on one core | 30 s (26 s with the schematic nq_cmfb) |
| the same runs inside that `signoff run`, on six cores shared with those rc runs | 46 s to 137 s, most near 100 s |
| `.ci/run` on a clean clone of e3b6448 (nq_gm drawn) with `shared/` beside it, empty HOME, 8 cores, crates and Python packages fetched fresh; `make pexrc` runs beside `signoff run` | 903 s, of which the spec check 747 s |
| `make probe` (two corners in parallel), two cores | 23 s |
| `make oppoint` (21 operating points, one ac bench run and 40 offset-bench samples) on two cores | 133 s |
| `make oppoint` on f7c03d7, three cores shared with a `make pexrc` | 113 s |
| `make cmshare` (103 operating points and ac runs, and 40 mismatch samples) on three cores shared with `make pexrc` and `signoff run` | 452 s |
| `make pexrc` on a fresh clone of f7c03d7 (release build of nqgen, views, one ac run on each netlist), three cores shared with `signoff run` | 676 s |
| `make triode`, two cores | 105 s |
| `make bias` on 8 cores: 15 sweeps, 17 scan runs, one total-width sweep, fits, optimum and report (first schematic's quad, not run again) | 49 s, of which the sweeps 9 s to 13 s |

A full `signoff run` now holds 48 ac runs and 40 mismatch samples of the ac bench at sf_lo, each with the extracted nq_gm and nq_cmfb, and 48 tran, 200 offset and one noise run on the schematic.
