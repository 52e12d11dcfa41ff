# nutmeg-quad

nutmeg-quad is a set of transconductor-C circuits on the open sky130 PDK with its 5 V devices. The first block is a fully differential four-input-MOS transconductor (`nq_gm`, a gate-biased quad tuned by VC, with CMFB, on 3.3 V) and the first-order gm-C low-pass filter `nq_lpf` that it drives on a MIM array. Every layout is generated from typed Rust descriptions by the program `nqgen`, and `signoff` judges what was built against the locked specification in `signoff/nq_lpf.limits.toml`.

The project now contains the generator, the input quad `nq_quad` and the bias study of the quad (`doc/bias_study.md`). The transconductor, the CMFB, the filter and the benches are not built yet. Everything that is still open is listed in `signoff/pending`, which CI prints.

## Set-up

```
make         # builds nqgen, writes every view into build/ and runs signoff run
make test    # Rust and Python unit tests, nqgen check, then signoff run once
make bias    # the bias study: ngspice sweeps, fits, optimum, doc/bias_study.md
```

CI runs `.ci/run`, which fetches the crates, calls `make test` and prints `signoff/pending`. make sets up `.venv` with the Python packages of `bias/requirements.txt` from PyPI.

The project needs these tools on the machine:

| Tool | Use |
| --- | --- |
| `signoff` | the project's sign-off: the kit's DRC (KLayout deck and Magic full rules), LVS with Magic and Netgen, extraction, LEF, rebuilt views, the lock and the faults |
| Rust (cargo, rustup in `/root/.rustup`) | builds `nqgen` with the crates gds21 and lef21 |
| Python 3 with venv | the bias study, with NumPy, SciPy, matplotlib and pytest in `.venv` |
| ngspice, Magic, Netgen, KLayout | called by `signoff`; ngspice also runs the studies in `sim/review` and the bias study's sweeps |
| sky130A under `$PDK_ROOT` | models, DRC decks and the Magic tech file |

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, and is not a sign-off.

## nqgen

`nqgen build [--out DIR] [CELL ...]` writes `DIR/spice/CELL.spice`, `DIR/gds/CELL.gds` and `DIR/lef/CELL.lef` for every cell (default `build/`). A description that breaks a size rule (an L below 0.5 um on a 5 V device, a W off the 5 nm grid) stops the build with the rule and the value, and nothing is written. `nqgen check [--gds DIR] [CELL ...]` reads the built GDS and checks that a closed tap guard ring encloses every device and that every matched group is common-centroid with a dummy at each row end.

The SPICE and LEF views in `cells/` and `lef/` are committed copies of the built ones. `signoff` holds them equal through its `[[rebuilt]]` entries. GDS is never committed.

| Folder | Contents |
| --- | --- |
| `src/` | `nqgen`: modules `tech`, `device`, `primitive`, `route`, `cell`, `write`, `check` |
| `cells/`, `lef/` | committed SPICE and LEF views, written by `nqgen` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `bias/` | bias study: closed forms of the thesis, device fit, SLSQP optimum, design checks, report, tests |
| `sim/bias/` | the device-sweep deck of the bias study |
| `tests/faults/` | planted faults, each a patch that `signoff` applies to a copy |
| `tests/cases/`, `tests/fixtures/` | hand-written test inputs, and a committed ngspice sweep of the quad device |
| `sim/review/` | short ngspice studies of the design-review cases (`make -C sim/review review`) |
| `doc/` | design-review table, bias study and its plots |

## Cells

`nq_quad` holds the four input devices of `nq_gm` in phase set 2. M1 and M4 have their gates on INP and drains on OUTN, M2 and M3 have their gates on INN and drains on OUTP, and all sources are on VSS. Each device is an `nfet_g5v0d10v5` with W = L = 5.8 um, drawn as two fingers of 2.9 um. The fingers are placed in two rows, `DABBAD` over `DBAABD`, where D is a dummy with its gate on VSS, inside a closed p-tap ring on VSS. The whole quad sits in a deep n-well whose n-well ring carries an n-tap ring on VDD.

| Pin | Layer | Direction |
| --- | --- | --- |
| VDD | met1 (n-tap ring) | supply |
| VSS | met1 (p-tap ring) | ground |
| INP | met3 | input |
| INN | met2 | input |
| OUTP, OUTN | met3 | output |

## Bias study

`make bias` redoes the thesis's g_ac/P_diss optimisation on our own quad device and writes `doc/bias_study.md` with its plots in `doc/bias/`. It sweeps three `nfet_g5v0d10v5` sizes at the five process corners and -40, 27 and 125 C, fits K0, V_th and theta, solves the constrained optimum with the common-mode ripple of the filter in its HD3 constraint, and checks the 10 MHz setting, the VC window, the offset and the channel-charge lag at every point. It keeps the quad at W = L = 5.8 um and W/L = 1, with no lead capacitors. Every deck must bin the quad per finger (`.option wnflag=1`, or the kit's `set ngbehavior=hsa`), because binned on total width its 2.9 um fingers trip the kit's Pclm check and read gds four times low.

## Measured times

| Run | Wall time |
| --- | --- |
| `.ci/run` on a clean clone of 6289e1e with `shared/` beside it, empty HOME, 8 cores, crates and Python packages fetched fresh | 81 s |
| its Python tests (`bias/tests`, one ngspice run per kit test) | 32 s |
| `make bias` on 8 cores: 15 sweeps, 17 scan runs, one total-width sweep, fits, optimum and report | 49 s, of which the sweeps 9 s to 13 s |
| `.ci/run` on a clean clone of 80611cd, before the bias study | 27 s |

A two-core machine will take longer, mostly in the first `cargo build` and the package download. No bench of the filter runs yet, so these times hold no filter simulation.
