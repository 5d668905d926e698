# mikbody

mikbody sizes bulk-driven, subthreshold analog cells on SKY130. Its first block is a 0.5 V differential difference current conveyor (DDCC) with a multiple-input bulk-driven input pair, drawn in Magic and signed off over corners and mismatch. The bias DAC of the full block is a later step, so for now the bias current IB comes from a bench source.

## Set-up on a fresh machine

The project needs the tools of the `chip` machine on PATH: ngspice 45, xschem, Magic 8.3, Netgen, KLayout (the `klayout` Python module in `python3`), Python 3.11, GNU make, the SKY130 kit in `$PDK_ROOT` (default `/opt/pdk`), and the sign-off command `signoff`.

Run the main job, which sweeps the kit's tables, predicts the conveyor's figures, builds the schematic, netlist and layout from source, runs the sign-off and compares the predictions with ngspice:

    python3 -m pip install -q numpy scipy==1.17.1 && make

Run the tests:

    python3 -m pip install -q numpy scipy==1.17.1 && make test

`signoff` judges the design. It is a tool the project needs and does not contain. Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item is on the list in `signoff/pending`, which CI prints.

## Layout of the repository

| path | contents |
|---|---|
| mikbody/ | the Python package: sizes reader, device list, schematic and netlist writer, tables, design equations, predictions and their comparison |
| design/ | the bench conditions, search settings, ranges, choices and targets (ddcc.toml), the sizes file that `mikbody size` writes from them, which schematic and layout both read, and the altered specifications of the study (variants/) |
| xschem/ | the generated schematic and symbol of the conveyor |
| netlist/ | the netlist written by xschem from the schematic |
| layout/ | Magic Tcl scripts and the generated device table that they place |
| rules/ | the guard-ring rule |
| benches/ | ngspice decks that `signoff` runs, written by `mikbody emit` from their bodies in benches/src and the common stimulus of mikbody/stimulus.py |
| signoff/ | configuration, the copied limits and the pending list |
| doc/ | datasheet, design review table, and the gm/ID plots with their generator (doc/figures) |
| reports/ | the predictions against ngspice, written by `mikbody compare` |
| tests/ | unit tests, test inputs (tests/cases) and planted faults (tests/faults) |

After a change to `design/ddcc.toml` or the limits, `python3 -m mikbody size` writes `design/ddcc.sizes.toml` again; a test fails while the file is older than its inputs or edited by hand. After a new sizes file, a change to benches/src or to the package, `python3 -m mikbody emit` and `python3 -m mikbody netlist xschem/ddcc.sch --out netlist` write the committed views again. The sign-off compares them with the ones it builds.

## Sizing tool

The package runs as `python3 -m mikbody COMMAND`:

| command | what it does |
|---|---|
| `tables` | sweeps the lvt PMOS and NMOS and the passives of the kit in ngspice at every corner of the limits into build/tables, cached by kit, corner and grid |
| `size` | chooses every size of the conveyor from the limits, the own rows of signoff/ddcc.toml and the tables, within the conditions, ranges and targets of design/ddcc.toml, by a seeded search (Sobol sample, differential evolution, local steps) within a count of evaluations, and writes design/ddcc.sizes.toml with the predicted figures and the rows that bind each size; it prints the frontiers of bandwidth against supply current and of offset against area. Exit 0: sizes written; 3: no point meets every target, nothing written, and the rows that no point meets together, each row's best alone and the nearest point are printed; 1: a refused input. `--check` sizes again into a scratch file and exits 1 unless it equals the committed file byte for byte |
| `cut` | names the least cut of the x stage that the tables say fails the voltage gain error, and writes the fault patch that plants it |
| `predict` | predicts every binding figure, peaking, bulk shift, saturation margin and noise at each corner from design/ddcc.sizes.toml and the tables |
| `compare` | runs the benches on the schematic with `signoff sim`, reads the extracted figures of the last `signoff run`, and writes reports/predictions.md; with `--pending signoff/pending` it fails unless every miss, and nothing else, stands there as `prediction:NAME` |
| `emit`, `netlist` | write the schematic, the layout device table and the netlist from the sizes file, and the bench decks with the conditions of the design file (`--design`) |

`python3 benches/loops.py` gives the DC gain, unity-gain frequency and phase margin of the X, VG and VGP loops by double injection on the schematic at each corner's supply, and `--crossings` adds the crossings of design/ddcc.toml. With `--netlist build/signoff/ddcc/netlists/ddcc.spice` it runs on the extracted netlist of the last sign-off. CI runs both and fails either below 20 dB or 45 degrees. The scripts in benches/study rebuild the recorded bias attempts and the start-up runs of the datasheet, section 8.

`PYTHONPATH=. python3 benches/study/crossings.py --jobs 3` runs the op, follower, mirror, ac, bias and ports benches on the extracted netlist at every crossing of design/ddcc.toml, and psrr at the two crossings that a schematic psrr run at every crossing finds of least margin, with a scratch sign-off configuration that adds the crossings as corners. It needs `make views` first, takes about half an hour on three cores, and writes doc/crossings_table.rst and reports/crossings.md. `PYTHONPATH=. python3 benches/study/mismatch_gain.py --samples 40 --jobs 2` runs the follower and mirror benches with 40 mismatch samples at each corner on the extracted netlist, compares the gain errors' mean plus 3 sigma with their limits, names the devices that set each spread from a sensitivity run on the schematic, and writes doc/mismatch_gain_table.rst and reports/mismatch_gain.md. Neither runs in CI.

`PYTHONPATH=. python3 benches/study/altered.py` sizes the conveyor on each altered specification of design/variants, simulates the schematic of the sizes at every corner with the variant's conditions, and writes reports/altered.md and doc/altered_table.rst. Each case runs in its own folder under build/study/altered, and `--case NAME --sizes FILE` runs one case on given sizes.

The tool needs numpy and scipy 1.17.1 (`python3 -m pip install numpy scipy==1.17.1`; .ci/run installs them where missing). The search's draws follow scipy's version, so another version may size differently and fail `size --check`. `PYTHONPATH=. python3 benches/bench_size.py` times a sizing from scratch on the cached tables and prints wall time, CPU time, points and peak memory; `--seeds 1,2,3` sizes again with other seeds. The plots in doc/figures come from `PYTHONPATH=. python3 doc/figures/tables_plot.py`, which also needs matplotlib; CI does not run it.
