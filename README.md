# Ormira

Ormira is a low-IF image-reject polyphase filter for the receive chain of a 2.4 GHz
radio on IHP SG13G2. Four source followers take I and Q from the mixers, a
three-stage rppd and cap_cmim polyphase filter rejects the image, and a two-stage
Miller summer with common-mode feedback hands one differential IF to the channel
filter. Range A centres the filter on 2 MHz (band 1.6 to 2.4 MHz) and range B on
4 MHz (3.2 to 4.8 MHz). A constant-gm bias with a power-down pin feeds every block.

The design's own technique is a worst-case mismatch bound. One bench applies the
specification's pattern: opposite 3-sigma deviations, from the kit's mismatch formulas
at the drawn sizes, on the I and Q branches of stage 1 (resistor, capacitor units and
switch) and on the I and Q followers, and reports the lowest of the four sign patterns.
It runs beside a fixed-seed Monte Carlo run and must read no better than that run. The
same bench simulates the statistical bound: the direction in which a numpy model of the
filter (model/) finds the image growing fastest, at the length that 0.135 % of 20,000
model draws fall beyond. The model takes its parameters from block simulations at each
corner, agrees with the extracted core, and also searches the basis vectors of the
deviation space for the worst corner, which the bench prints with its length in sigma.

```
 ip,in,qp,qn     4 x ormira_follower     ormira_ppf (3 stages)         ormira_summer          outp,outn
 ---1k--->[SF]--->---------------------->[S1]-->[S2]-->[S3]-->4 x Cin-->[OTA + CMFB]--Cf||Rdc--> 20k, 2p/side
                       ^                   ^  range switches                ^  reset: summing nodes to the CM sense
 en ------------------>[ormira_bias: constant-gm, start-up, power-down, mirrors, Vocm, ready]
 range_b --------------------------------> inverting gate driver (inside ormira_ppf)
```

## Results

Every figure below comes from the release runs on the design of commit abec3b2,
recorded by `make release` in doc/runs with their tables and their figures at every
corner and sample:

- R1: `signoff run signoff/ormira.toml --release`, SIGNOFF PASS (doc/runs/release_ormira.md).
- R2: `signoff run signoff/ormira_ppf.toml --release`, SIGNOFF PASS (doc/runs/release_ormira_ppf.md).
- R3: `signoff run signoff/ormira_crossings.toml --release` (three crossings), SIGNOFF PASS
  (doc/runs/release_ormira_crossings.md).

Each figure is the worst over the corners that its row names (tt, slow and fast unless
the row says otherwise). signoff/pending is empty.

The filter core is drawn (layout/ormira_ppf.py) and every bench simulates its
extracted netlist, with wiring capacitance, inside the whole circuit. The followers,
the summer and the bias are not drawn yet and are simulated from their schematics with
junction areas and estimated wire loads. signoff's own table marks every such row
"met on the schematic", because the circuit is not extracted as a whole; the column
From below says what each figure was simulated on. The rows from range_centre_a to
release_step_samples_b are the project's own, and core_irr (R2) is the locked row of
the drawn core alone. doc/datasheet.rst has the same table with the curves.

| Row | Measures | Limit | Worst | Unit | At | From | Status |
|---|---|---|---|---|---|---|---|
| function_tt | image rejection in a transient, worst of both range centres, typical | at least 40 | 64.091 | dB | tt | circuit with the extracted core | met |
| function | image rejection in a transient, worst of both range centres | at least 40 | 54.606 | dB | fast | circuit with the extracted core | met |
| function_gain | wanted-tone gain from the differential I input to the output, worse of both range centres | at least -3 | 2.8128 | dB | slow | circuit with the extracted core | met |
| irr_a | image rejection over 1.6 to 2.4 MHz, range A | at least 40 | 54.307 | dB | fast | circuit with the extracted core | met |
| irr_b | image rejection over 3.2 to 4.8 MHz, range B | at least 40 | 54.101 | dB | fast | circuit with the extracted core | met |
| irr_mismatch_a | image rejection over range A, worst fixed-seed mismatch sample at typical | at least 34 | 52.499 | dB | tt sample 4 | circuit with the extracted core | met |
| irr_mismatch_b | image rejection over range B, worst fixed-seed mismatch sample at typical | at least 34 | 52.622 | dB | tt sample 4 | circuit with the extracted core | met |
| irr_bound_a | image rejection over range A with opposite 3-sigma deviations on the I and Q branches of stage 1 and on the I and Q followers, lowest of the four sign patterns | at least 34 | 48.195 | dB | tt | circuit with the extracted core | met |
| irr_bound_b | image rejection over range B with opposite 3-sigma deviations on the I and Q branches of stage 1 and on the I and Q followers, lowest of the four sign patterns | at least 34 | 48.011 | dB | tt | circuit with the extracted core | met |
| wake_a | from en rising until the output stays within 0.5 dB of an en-high reference run, range A | at most 5 | 0.5 | us | tt | circuit with the extracted core | met |
| wake_b | from en rising until the output stays within 0.5 dB of an en-high reference run, range B | at most 5 | 0.5 | us | fast | circuit with the extracted core | met |
| pm_dm | phase margin of the summer's differential loop, worst of both ranges and the reset state | at least 55 | 83.713 | deg | fast | circuit with the extracted core | met |
| pm_cm | phase margin of the summer's common-mode loop, worst of both ranges and the reset state | at least 55 | 84.258 | deg | fast | circuit with the extracted core | met |
| startup | from the start of a 1 us supply ramp from zero, en high, until the output stays within 0.5 dB of a reference run | at most 5 | 1.5 | us | slow | circuit with the extracted core | met |
| noise_a | noise at 2 MHz referred to the differential I input, range A, sources counted | at most 40 | 30.465 | nV/rtHz | tt | circuit with the extracted core | met |
| noise_b | noise at 4 MHz referred to the differential I input, range B, sources counted | at most 40 | 29.552 | nV/rtHz | tt | circuit with the extracted core | met |
| idd | active supply current | at most 1.7 | 0.9121 | mA | tt | circuit with the extracted core | met |
| ipd | power-down supply current | at most 1 | 0.19892 | uA | fast | circuit with the extracted core | met |
| agree_a | model against extracted core, IRR at 2 MHz with the worst-case pattern | at most 2 | 0.101 | dB | tt | model against the circuit with the extracted core | met |
| agree_b | model against extracted core, IRR at 4 MHz with the worst-case pattern | at most 2 | 0.082 | dB | tt | model against the circuit with the extracted core | met |
| yield | model draws (1000) reaching 40 dB in both ranges | at least 99 | 100 | % | tt | model | met (stretch) |
| rule_lu_b | largest distance from N+ outside a well to a substrate tie in the drawn core | at most 20 | 5.408 | um | tt | drawn core (GDS) | met |
| rule_wide_space | smallest spacing beside a wide Metal1, Metal2 to Metal5 or TopMetal2 line, less its rule | at least 0 | 0.26 | um | tt | drawn core (GDS) | met |
| range_centre_a | centre of the region above 30 dB image rejection with range_b = 0, within half an octave of 2 MHz | at least 1.414, at most 2.828 | 1.6183 | MHz | slow | circuit with the extracted core | met |
| range_centre_b | centre of the region above 30 dB image rejection with range_b = 1, within half an octave of 4 MHz | at least 2.828, at most 5.657 | 3.2292 | MHz | slow | circuit with the extracted core | met |
| release_cm_a | OTA input common mode at reset release, distance from its settled level in the same run, range A | at most 30 | 10.713 | mV | fast | circuit with the extracted core | met |
| release_cm_b | OTA input common mode at reset release, distance from its settled level in the same run, range B | at most 30 | 10.907 | mV | fast | circuit with the extracted core | met |
| release_step_a | largest per-cycle mean of the differential output after the reset release, off its settled mean, share of the settled amplitude, range A | at most 10 | 0.7352 | % | slow | circuit with the extracted core | met |
| release_step_b | largest per-cycle mean of the differential output after the reset release, off its settled mean, share of the settled amplitude, range B | at most 10 | 4.7733 | % | tt | circuit with the extracted core | met |
| wake_phasor_a | from en rising until the per-cycle output phasor stays within 5.6 % (0.5 dB) of an en-high reference run, range A | at most 5 | 0.5 | us | tt | circuit with the extracted core | met |
| wake_phasor_b | from en rising until the per-cycle output phasor stays within 5.6 % (0.5 dB) of an en-high reference run, range B | at most 5 | 0.5 | us | tt | circuit with the extracted core | met |
| startup_off | current of the bias start-up branch into the reference at the operating point, share of the reference current | at most 0.1 | 5.2174e-05 | % | fast | circuit with the extracted core | met |
| range_switch_ab | from range_b rising until the per-cycle output phasor at 4 MHz stays within 5.6 % (0.5 dB) of a run held in range B | at most 5 | 0.25 | us | tt | circuit with the extracted core | met |
| range_switch_ba | from range_b falling until the per-cycle output phasor at 2 MHz stays within 5.6 % (0.5 dB) of a run held in range A | at most 5 | 0.5 | us | tt | circuit with the extracted core | met |
| idd_corners | active supply current | at most 1.7 | 1.34 | mA | fast | circuit with the extracted core | met |
| model_noise_a | model's noise against the noise bench at 2 MHz | at most 10 | 4.17 | % | tt | model against the circuit with the extracted core | met |
| model_noise_b | model's noise against the noise bench at 4 MHz | at most 10 | 5.72 | % | tt | model against the circuit with the extracted core | met |
| irr_3sigma_a | image rejection over range A along the model's worst direction, at the length that 0.135 % of 20,000 model draws fall beyond | at least 34 | 52.406 | dB | tt | circuit with the extracted core, direction from the model | met |
| irr_3sigma_b | image rejection over range B along the model's worst direction, at the length that 0.135 % of 20,000 model draws fall beyond | at least 34 | 52.214 | dB | tt | circuit with the extracted core, direction from the model | met |
| release_step_samples_a | largest per-cycle mean of the differential output after the reset release, off its settled mean, share of the settled amplitude, range A, worst fixed-seed mismatch sample at typical | at most 20 | 6.6081 | % | tt sample 3 | circuit with the extracted core | met |
| release_step_samples_b | largest per-cycle mean of the differential output after the reset release, off its settled mean, share of the settled amplitude, range B, worst fixed-seed mismatch sample at typical | at most 20 | 8.485 | % | tt sample 15 | circuit with the extracted core | met |
| core_irr | image rejection of the extracted filter core alone, driven as by the followers and loaded by the summer inputs, worst over 1.6 to 2.4 MHz (range A) and 3.2 to 4.8 MHz (range B) | at least 40 | 54.104 | dB | fast | extracted core alone | met |

irr_3sigma_a and irr_3sigma_b lie 3.23 and 3.21 sigma from typical, and 0.17 and 0.11 %
of the model's 20,000 draws fall below them (bound bench log of R1). The goals of R1 hold
both bounds under the worst of the 30 fixed-seed samples: the specification's pattern
reads 4.30 and 4.61 dB below it, the statistical bound 0.09 and 0.41 dB. The basis
search's corner, which moves 46 and 44 parts at 3 sigma at once (20.3 and 19.9 sigma
from typical), reads 47.41 and 47.23 dB and is not a bound.

At typical the 200-sample runs (`make mc`), the model's draws (`make model`) and the
bounds compare as follows:

| Source | Worst, A / B | Spread a sigma, A / B |
|---|---|---|
| 200 samples, extracted core (doc/runs/monte_carlo_200_extracted.txt) | 52.50 / 52.45 dB | 0.35 / 0.36 dB |
| 200 samples, schematic core (doc/runs/monte_carlo_200_schematic.txt) | 52.40 / 52.41 dB | 0.33 / 0.33 dB |
| 1000 model draws (doc/runs/model_draws_tt.txt) | 52.28 / 52.11 dB | 0.30 / 0.32 dB |
| statistical bound, 3.23 / 3.21 sigma (R1) | 52.41 / 52.21 dB | |
| specification's pattern (R1) | 48.20 / 48.01 dB | |

The model and the extracted core agree within 0.11 dB at the range centres under the
specification's lowest pattern at all three corners (R1, agreement bench logs), and the
model's basis search lands on the followers' transistor lengths and stage 1 first
(doc/runs/model_tt.txt). `make spread` (doc/runs/kit_spread.txt) checks the bench's
sigma formulas and the switch's measured sensitivity against the kit's own mismatch
models.

A range change settles within 0.5 us and leaves a DC step of at most 9.7 % of the
amplitude over the first cycle (B to A), and the reset release a step of at most
4.8 % at the corners and 8.5 % over the 30 samples (R1). The output common mode sits
8.4 to 20.0 mV above 3/8 vdd (wake bench logs of R1).

Every circuit bench was also run at 17 crossings beyond the sign-off corners
(`make crossings`, doc/runs/crossings.txt, on the design of commit abec3b2). No row
was missed there; the worst figures are irr_b 51.4 dB (hot with high passives), pm_dm
81.4 degrees (ss, 1.14 V, 85 C, low passives), noise_a 35.8 nV/rtHz at that crossing
and release_step_b 5.1 %. The kit's own KLayout LVS deck matches the drawn core
(`make kit-lvs`, doc/runs/kit_lvs.txt). Its schematic view takes the tie sizes and the
shorted dummies from the deck's own extraction, so that run checks where they
connect, not their size.

### Planted faults

| Fault | Slip | Caught by |
|---|---|---|
| tests/faults/no_startup.patch | the bias start-up branch left out, so the reference starts on leakage | wake_a |
| tests/faults/ready_stuck.patch | the ready detector's leak string tied to ground after two of its eight units | function_tt |
| tests/faults/summer_rdc_slip.patch | one Rdc takes the 200 kohm sense resistor's size; moves the model's noise | noise_a |
| tests/faults/layout_unit_branch.patch | one capacitor unit of each array drawn in branch in instead of ip | LVS of the drawn core |
| tests/faults/summer_cin_slip.patch | one summer input capacitor at 0.5 pF | listed miss: no row catches it (doc/design_notes.rst), not run by CI |
| tests/faults/model_*.patch | four bugs in the model | the model's unit tests (tests/test_model_mutants.py) |

## Running it

Two commands do all the set-up on a fresh machine. The first runs the main job,
the function bench at the typical corner. The second runs the tests: the pytest
tests of the project's own measurements, then `signoff run` on each configuration
in signoff/, then it prints signoff/pending.

    make main
    make test

Both need `signoff`, the project's sign-off command, and ngspice on PATH with the
IHP SG13G2 kit under PDK_ROOT. The last line of `signoff run` is its verdict. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything still failing is
listed in signoff/pending with its reason.

Both also build the drawn core's GDS (`make gds`, into build/gds; it is never
committed). gdstk comes from PyPI, and the KLayout Python module must be in the
Python of PYTHON_EXE (the kit's layout generators run there).

Other targets: `make release` runs each configuration with `--release` and records its
table and figures in doc/runs with the commit of the design,
`make bench BENCH=noise CORNER=slow` runs one bench at one corner,
`make gmid` writes the gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at the three
corners into tables/gmid, `make mc` runs the 200-sample Monte Carlo of the
image-rejection bench on the extracted core and on the schematic and records both in
doc/runs, `make model` records the bounds, the model's agreement and its draws at the
three corners, `make spread` records the kit's own mismatch spread of the filter's
parts and the follower, `make crossings` runs every circuit bench at the
crossings and records them, `make kit-lvs` runs the kit's KLayout LVS deck on the drawn core and records it,
`make plots` draws the datasheet's curves (doc/datasheet.rst) and `make layout-plot`
draws the picture of the core.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the top `ormira` that the benches include |
| benches/ | ngspice decks, one a bench |
| layout/ | the gdstk script that draws ormira_ppf from the kit's PCells, and its picture's generator |
| model/ | the numpy model of the filter: nodal equations, parameters, the reference's one-stage closed forms, the specification's patterns and the basis search, the statistical direction and the draws (`python3 -m model`) |
| tools/ | the worst-case mismatch bench, the kit's mismatch formulas and the netlist edits that apply them, the netlist reader, the model's parameter measurement, agreement and yield benches, the envelope measurements (wake-up, release step, range change), the noise contributor table, the layout rule measurement, the kit spread check, the kit LVS runner, the gm/ID table generator and the datasheet plots |
| tables/gmid/ | gm/ID tables, generated by tools/gmid.py |
| tests/ | pytest tests of the tools, their cases, and planted faults |
| signoff/ | the sign-off configurations (whole circuit, drawn core, crossings), their shared parts in common/, the crossing sweep in sweeps/, the copied specification limits and the pending list |
| doc/ | datasheet with its plots, design review, design notes and recorded long runs |
