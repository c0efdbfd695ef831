# Ormira

Ormira is a low-IF image-reject polyphase filter for the receive chain of a 2.4 GHz
radio on IHP SG13G2. Four source followers take I and Q from the mixers, a
three-stage rppd and cap_cmim polyphase filter rejects the image, and a two-stage
Miller summer with common-mode feedback hands one differential IF to the channel
filter. Range A centres the filter on 2 MHz (band 1.6 to 2.4 MHz) and range B on
4 MHz (3.2 to 4.8 MHz). A constant-gm bias with a power-down pin feeds every block.

The design's own technique is a worst-case mismatch bound: 3-sigma deviations, from
the kit's mismatch formulas at the drawn sizes, on every branch part of the filter
and on each follower, with signs that make them add, in one bench that reports the
lowest of nine sign patterns. It runs beside a fixed-seed Monte Carlo run and must
read no better than that run. A numpy model of the filter (model/) takes its
parameters from block simulations at each corner, agrees with the extracted core,
runs 1000 mismatch draws and searches the basis vectors of the deviation space for
the worst pattern, which the bound bench then simulates.

```
 ip,in,qp,qn     4 x ormira_follower     ormira_ppf (3 stages)         ormira_summer          outp,outn
 ---1k--->[SF]--->---------------------->[S1]-->[S2]-->[S3]-->4 x Cin-->[OTA + CMFB]--Cf||Rdc--> 20k, 2p/side
                       ^                   ^  range switches                ^
 en ------------------>[ormira_bias: constant-gm, start-up, power-down, mirrors, Vocm, ready]
 range_b --------------------------------> inverting gate driver (inside ormira_ppf)
```

## Results

Every figure below comes from the release runs on the design of commit bda7a0c:
`signoff run signoff/ormira.toml --release` and `signoff run signoff/ormira_ppf.toml
--release`, both SIGNOFF PASS, and `signoff run signoff/ormira_crossings.toml`
(three crossings), SIGNOFF PASS. The table is copied from those runs'
spec/table.md files. Each figure is the worst over the corners that its row names
(tt, slow and fast unless the row says otherwise). signoff/pending is empty.

The filter core is drawn (layout/ormira_ppf.py) and every bench simulates its
extracted netlist, with wiring capacitance, inside the whole circuit. The followers,
the summer and the bias are not drawn and are simulated from their schematics with
junction areas and estimated wire loads. signoff's own table marks every such row
"met on the schematic", because the circuit is not extracted as a whole; the column
From below says what each figure was simulated on. The rows from range_centre_a to
model_noise_b are the project's own, and core_irr is the locked row of the drawn
core alone. doc/datasheet.rst has the same table with the curves.

| Row | Measures | Limit | Worst | Unit | At | From | Status |
|---|---|---|---|---|---|---|---|
| function_tt | image rejection in a transient, worst of both range centres, typical | at least 40 | 64.195 | dB | tt | circuit with the extracted core | met |
| function | image rejection in a transient, worst of both range centres | at least 40 | 54.59 | dB | fast | circuit with the extracted core | met |
| function_gain | wanted-tone gain from the differential I input to the output, worse of both range centres | at least -3 | 2.7472 | dB | slow | circuit with the extracted core | met |
| irr_a | image rejection over 1.6 to 2.4 MHz, range A | at least 40 | 54.307 | dB | fast | circuit with the extracted core | met |
| irr_b | image rejection over 3.2 to 4.8 MHz, range B | at least 40 | 54.101 | dB | fast | circuit with the extracted core | met |
| irr_mismatch_a | image rejection over range A, worst fixed-seed mismatch sample at typical | at least 34 | 52.499 | dB | tt sample 4 | circuit with the extracted core | met |
| irr_mismatch_b | image rejection over range B, worst fixed-seed mismatch sample at typical | at least 34 | 52.622 | dB | tt sample 4 | circuit with the extracted core | met |
| irr_bound_a | image rejection over range A with the 3-sigma worst-case pattern | at least 34 | 47.507 | dB | tt | circuit with the extracted core, pattern from the model's search | met |
| irr_bound_b | image rejection over range B with the 3-sigma worst-case pattern | at least 34 | 47.334 | dB | tt | circuit with the extracted core, pattern from the model's search | met |
| wake_a | from en rising until the output stays within 0.5 dB of an en-high reference run, range A | at most 5 | 2 | us | slow | circuit with the extracted core | met |
| wake_b | from en rising until the output stays within 0.5 dB of an en-high reference run, range B | at most 5 | 1.25 | us | tt | circuit with the extracted core | met |
| pm_dm | phase margin of the summer's differential loop, worst of both ranges and the reset state | at least 55 | 74.374 | deg | fast | circuit with the extracted core | met |
| pm_cm | phase margin of the summer's common-mode loop, worst of both ranges and the reset state | at least 55 | 80.636 | deg | fast | circuit with the extracted core | met |
| startup | from the start of a 1 us supply ramp from zero, en high, until the output stays within 0.5 dB of a reference run | at most 5 | 3 | us | slow | circuit with the extracted core | met |
| noise_a | noise at 2 MHz referred to the differential I input, range A, sources counted | at most 40 | 31.897 | nV/rtHz | tt | circuit with the extracted core | met |
| noise_b | noise at 4 MHz referred to the differential I input, range B, sources counted | at most 40 | 30.491 | nV/rtHz | tt | circuit with the extracted core | met |
| idd | active supply current | at most 1.7 | 0.91258 | mA | tt | circuit with the extracted core | met |
| ipd | power-down supply current | at most 1 | 0.19892 | uA | fast | circuit with the extracted core | met |
| agree_a | model against extracted core, IRR at 2 MHz with the worst-case pattern | at most 2 | 0.107 | dB | fast | model against the circuit with the extracted core | met |
| agree_b | model against extracted core, IRR at 4 MHz with the worst-case pattern | at most 2 | 0.065 | dB | slow | model against the circuit with the extracted core | met |
| yield | model draws (1000) reaching 40 dB in both ranges | at least 99 | 100 | % | tt | model | met (stretch) |
| rule_lu_b | largest distance from N+ outside a well to a substrate tie in the drawn core | at most 20 | 5.408 | um | tt | drawn core (GDS) | met |
| rule_wide_space | smallest spacing beside a wide Metal1, Metal2 to Metal5 or TopMetal2 line, less its rule | at least 0 | 0.26 | um | tt | drawn core (GDS) | met |
| range_centre_a | centre of the region above 30 dB image rejection with range_b = 0, within half an octave of 2 MHz | at least 1.414, at most 2.828 | 1.6183 | MHz | slow | circuit with the extracted core | met |
| range_centre_b | centre of the region above 30 dB image rejection with range_b = 1, within half an octave of 4 MHz | at least 2.828, at most 5.657 | 3.2292 | MHz | slow | circuit with the extracted core | met |
| release_cm_a | OTA input common mode at reset release, distance from its settled level in the same run, range A | at most 30 | 4.6511 | mV | fast | circuit with the extracted core | met |
| release_cm_b | OTA input common mode at reset release, distance from its settled level in the same run, range B | at most 30 | 4.6223 | mV | fast | circuit with the extracted core | met |
| wake_phasor_a | from en rising until the per-cycle output phasor stays within 5.6 % (0.5 dB) of an en-high reference run, range A | at most 5 | 2.5 | us | slow | circuit with the extracted core | met |
| wake_phasor_b | from en rising until the per-cycle output phasor stays within 5.6 % (0.5 dB) of an en-high reference run, range B | at most 5 | 2.25 | us | slow | circuit with the extracted core | met |
| startup_off | current of the bias start-up branch into the reference at the operating point, share of the reference current | at most 0.1 | 5.2174e-05 | % | fast | circuit with the extracted core | met |
| model_noise_a | model's noise against the noise bench at 2 MHz | at most 10 | 4.05 | % | tt | model against the circuit with the extracted core | met |
| model_noise_b | model's noise against the noise bench at 4 MHz | at most 10 | 5.46 | % | tt | model against the circuit with the extracted core | met |
| core_irr | image rejection of the extracted filter core alone, driven as by the followers and loaded by the summer inputs, worst over 1.6 to 2.4 MHz (range A) and 3.2 to 4.8 MHz (range B) | at least 40 | 54.104 | dB | fast | extracted core alone | met |

The worst-case bench reads 5.0 dB (range A) and 5.3 dB (range B) below the worst of
the 30 fixed-seed Monte Carlo samples of the same run. At typical the 200-sample runs
(`make mc`, recorded in doc/runs) and the model's draws (`make model`) compare as
follows:

| Source | Worst, A / B | Spread a sigma, A / B |
|---|---|---|
| 200 samples, extracted core (doc/runs/monte_carlo_200_extracted.txt) | 52.50 / 52.45 dB | 0.35 / 0.36 dB |
| 200 samples, schematic core (doc/runs/monte_carlo_200_schematic.txt) | 52.40 / 52.41 dB | |
| 1000 model draws (doc/runs/model_draws_tt.txt) | 51.99 / 51.91 dB | 0.34 / 0.35 dB |
| worst-case bound (doc/runs/model_tt.txt) | 47.51 / 47.33 dB | |

The model and the extracted core agree within 0.11 dB at the range centres under the
bench's lowest pattern at all three corners, and the model's basis search lands on
the followers and stage 1 first (doc/runs/model_tt.txt, model_slow.txt,
model_fast.txt). `make spread` (doc/runs/kit_spread.txt) checks the bench's sigma
formulas against the kit's own mismatch models.

Every bench but the bound was also run at 17 crossings beyond the sign-off corners
(`make crossings`, recorded in doc/runs/crossings.txt on the design of commit a81ef8e).
No row was missed there. The kit's own KLayout LVS deck matches the drawn core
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

Other targets: `make bench BENCH=noise CORNER=slow` runs one bench at one corner,
`make gmid` writes the gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at the three
corners into tables/gmid, `make mc` runs the 200-sample Monte Carlo of the
image-rejection bench on the extracted core and on the schematic and records both in
doc/runs, `make model` records the bound, the model's agreement and its draws at the
three corners, `make spread` records the kit's own mismatch spread of the filter's
parts and the follower, `make crossings` runs every bench but the bound at the
crossings and records them, `make kit-lvs` runs the kit's KLayout LVS deck on the drawn core and records it,
`make plots` draws the datasheet's curves (doc/datasheet.rst) and `make layout-plot`
draws the picture of the core.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the top `ormira` that the benches include |
| benches/ | ngspice decks, one a bench |
| layout/ | the gdstk script that draws ormira_ppf from the kit's PCells, and its picture's generator |
| model/ | the numpy model of the filter: nodal equations, parameters, the reference's one-stage closed forms, the basis search and the draws (`python3 -m model`) |
| tools/ | the worst-case mismatch bench, the model's parameter measurement, agreement and yield benches, the wake-up envelope measurement, the noise contributor table, the layout rule measurement, the kit spread check, the kit LVS runner, the gm/ID table generator and the datasheet plots |
| tables/gmid/ | gm/ID tables, generated by tools/gmid.py |
| tests/ | pytest tests of the tools, their cases, and planted faults |
| signoff/ | the sign-off configurations (whole circuit, drawn core, crossings), their shared parts in common/, the crossing sweep in sweeps/, the copied specification limits and the pending list |
| doc/ | datasheet with its plots, design review, design notes and recorded long runs |
