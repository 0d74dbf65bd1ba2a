# gomsizer

gomsizer sizes a two-stage six-path harmonic-rejection upconverter (6P-HRM) and its 8-phase LO generator on IHP SG13G2 1.2 V CMOS, after the white-space transmitter paper listed below. It proves itself on one block, `hrm6p`, which is laid out, checked in DRC and LVS, extracted and simulated again.

The cells built so far are `pregain`, the baseband RC pre-gain array (doc/pregain.md), and `gmunit`, the transconductor unit with its switch quad, biased from IREF through a replica that also gives the baseband common mode VCM (doc/gmunit.md). `gomsizer postgain` turns the 4 : 5.6 : 4 post-gain into whole units, lists every path of the block with its LO pair, and sets IREF and the full-scale swing V_FS from ngspice runs of the unit's bench. The equation layer (doc/study/equations.md) reproduces Table I, eq. (1) and (2) and Fig. 7 of the paper, and runs a Monte Carlo of the block's own paths that sets the LO phase target. The LO generator's cells are `div2` (doc/div2.md), the corrector stage `pc8` and its larger form `pc8last` for the end of the cascade, each with a band bank of switched capacitors on its ring nodes (doc/logen.md), and the line drivers `lodrv` (doc/lodrv.md). `gomsizer logen` prints the band table that sets BAND0 and BAND1 from f_LO, fits a corrector model to stage runs in every band, chooses the stage count, L/S and the unit of each stage against the HRR measure and the LO power, and prints the phase-correction tables from transistor-level runs of the chosen cascade. `gomsizer lohrr` turns sampled LO line errors into HRR3 and HRR5 (doc/lohrr.md), which is the measure every LO design is judged by, and `gomsizer lodrv` runs and reports the mismatch study of the last two stages and the line drivers. The LO generator misses its power, residual and random-error budgets, and with them the specification's rows for HRR3 and HRR5 at mean - 3σ (32.06 and 31.94 dB at worst from its line errors, `gomsizer logen`, against 36 dB) and for the block's power (27.74 mW for the LO alone on the extracted cells at ff_cold and 864 MHz, corrector bench in the CI run of ec34858, against 20 mW), and its extracted cascade does not lock at ss_hot and 864 MHz in band 0 (corrector bench, the same CI run). doc/logen.md and doc/lodrv.md record these figures. Every other cell, bench, view and study of the statement of work is still open, and each has a row in signoff/pending.

## Commands

    make          # venv, every netlist and layout from source, then the pre-gain sizing and the post-gain budget
    make test     # pytest, then signoff run signoff/hrm6p.toml

`make test` fails when pytest or signoff fails. `.ci/run` makes a fresh venv and calls `make test`.

Other targets: `make netlists` (cells/*.spice and the generated benches from sizing/hrm6p.json), `make layout` (build/gds/*.gds and the common-centroid check), `make equations` (every equation printout and the Fig. 7 plot in build/study), `make signoff`.

`gomsizer postgain` prints the segment units, the resultant and the path table; `--write` sizes IREF and V_FS and updates sizing/hrm6p.json, `--switch-widths` sizes and judges each switch width against the `gmunit` rows and chooses the least that holds, and `--budget` prints the path current, the path power at ff_cold, the transconductor noise term and the LO line load.

`gomsizer logen` reads sizing/logen_runs.json and prints the band table, every candidate, the choice and the tables. Its run options rerun the transistor-level runs behind that file: `--characterise` (every stage run, about five core-hours), `--compare-bands`, `--cascade` and `--startup`. `gomsizer bands` reads sizing/bands_runs.json: `--states` runs the extracted cascade from power-up at every point of the corrector and bands benches and writes the stored states in sizing/lo_states, `--sample` times one settled mismatch sample on the extracted cells at both band edges, `--decay` runs the same sample for 20 periods and prints each line's decay, and `--solvers` times the sample and a corrector bench run on the sparse solver and on KLU (all four need signoff's extracted netlists in build/signoff/hrm6p/netlists, or `--netlists`). `gomsizer lodrv` reads sizing/lodrv_runs.json, and `--study` reruns it (126 transients, about four core-hours). The equation commands are `gomsizer table1`, `composite`, `eq1`, `eq2`, `fig7`, `montecarlo`, `lohrr` and `faults`; each takes `--help`.

## Tools

| tool | use |
|---|---|
| Python 3.11 | the `gomsizer` package, with numpy, scipy, optuna, pymoo, spicelib, jinja2 and the klayout module |
| matplotlib | optional, the `plot` extra (`pip install -e '.[plot]'`), for `gomsizer fig7 --plot`; the test extra installs it |
| ngspice 45 | batch simulation with the kit's .spiceinit and PDK=ihp-sg13g2, every transient on the KLU solver |
| KLayout | layout scripts (`klayout -zz -r`) with the SG13_dev PCells |
| `signoff` | the project's sign-off: the kit's DRC and LVS, extraction, the benches on the extracted netlists over corners and mismatch, and the planted faults |
| IHP SG13G2 | the process kit under $PDK_ROOT |

signoff is a tool that the project needs, installed on the machine and not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. While signoff/pending holds a row, the run ends SIGNOFF OPEN at best, which is not a sign-off.

## Layout of the repository

| path | contents |
|---|---|
| src/gomsizer | the tool (`gomsizer pregain`, `gomsizer postgain`, `gomsizer logen`, `gomsizer bands`, `gomsizer lodrv`, `gomsizer netlist` and the equation commands); the LO generator is the package `gomsizer.lo`, and `python -m gomsizer.lo.bench` is the command of the corrector and bands benches; beneath the parts lie `paths` (the path plan), `equations`, `montecarlo` and `equation_report` (the equation layer), `measure`, `spice`, `netlist` (the template environment), `corners`, `kit` and `sizing` |
| src/gomsizer/lo | the LO generator: `structure` (stages, cascade and the sizing section), `bands` (the band table), `cells` (its netlists), `decks` (the one deck builder), `bench` (the corrector and bands benches), `runs` and `runfiles` (the transistor-level runs and their files), `model`, `choice`, `hrr`, `drivers` and `report` |
| sizing/hrm6p.json | sizes written by the tool; every netlist and layout is built from it |
| sizing/logen_runs.json | the LO generator's stage, comparison, cascade and start-up runs, written by `gomsizer logen` |
| sizing/bands_runs.json, sizing/lo_states | the start-ups, the settled and timed sample, the 20-period runs and the solver runs of the extracted cascade, and the stored states that the corrector and bands benches start from, written by `gomsizer bands` |
| sizing/lodrv_runs.json | the mismatch study of the last two stages and the line drivers, written by `gomsizer lodrv --study` |
| templates, cells | Jinja2 netlist templates and the netlists rendered from them |
| layout | KLayout scripts and the layout checks |
| benches | ngspice benches that signoff runs; all but benches/pregain.sp are generated from templates by `gomsizer netlist` |
| signoff | the configuration, the locked limits and the pending list |
| tests | pytest cases; tests/faults holds the planted faults |
| doc | cell notes, the design review table and the studies (doc/study) |

## Reference

K.-F. Un, P.-I. Mak and R. P. Martins, "A 53-to-75-mW, 59.3-dB HRR, TV-Band White-Space Transmitter Using a Low-Frequency Reference LO in 65-nm CMOS", IEEE Journal of Solid-State Circuits, DOI 10.1109/JSSC.2013.2264139.
