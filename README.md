# Ormira

Ormira is a low-IF image-reject polyphase filter for the receive chain of a 2.4 GHz
radio on IHP SG13G2. Four source followers take I and Q from the mixers, a
three-stage rppd and cap_cmim polyphase filter rejects the image, and a two-stage
Miller summer with common-mode feedback hands one differential IF to the channel
filter. Range A centres the filter on 2 MHz (band 1.6 to 2.4 MHz) and range B on
4 MHz (3.2 to 4.8 MHz). A constant-gm bias with a power-down pin feeds every block.

The design's own technique is a one-simulation worst-case mismatch bound: opposite
3-sigma deviations, from the kit's mismatch formulas at the drawn sizes, on the I
and Q branches of the first filter stage and on the I and Q followers. It runs
beside a fixed-seed Monte Carlo run, and it must read no better than that run.

```
 ip,in,qp,qn     4 x ormira_follower     ormira_ppf (3 stages)         ormira_summer          outp,outn
 ---1k--->[SF]--->---------------------->[S1]-->[S2]-->[S3]-->4 x Cin-->[OTA + CMFB]--Cf||Rdc--> 20k, 2p/side
                       ^                   ^  range switches                ^
 en ------------------>[ormira_bias: constant-gm, start-up, power-down, mirrors, Vocm, ready]
 range_b --------------------------------> inverting gate driver (inside ormira_ppf)
```

## Results

Every figure below comes from one whole sign-off run, `signoff run` on each
configuration in signoff/, made by CI (`bash .ci/run` on a clean clone) on the design
of commit 02cc8e9. The ormira rows ended SIGNOFF OPEN with only the model's rows
open; signoff/ormira_ppf.toml (the drawn core alone) and signoff/ormira_crossings.toml
(three crossings) ended SIGNOFF PASS. The table is copied from those runs'
spec/table.md files. Each figure is the worst over the corners that its row names (tt,
slow and fast unless the row says otherwise).

The filter core is drawn (layout/ormira_ppf.py) and every bench simulates its
extracted netlist, with wiring capacitance, inside the whole circuit. The followers,
the summer and the bias are not drawn and are simulated from their schematics with
junction areas and estimated wire loads. signoff's own table marks every such row
"met on the schematic", because the circuit is not extracted as a whole; the column
From below says what each figure was simulated on. No figure comes from the model yet.
Rows with no figure are listed, with their reasons, in signoff/pending. The rows from
range_centre_a to startup_off are the project's own, and core_irr is the locked row of
the drawn core alone.

| Row | Measures | Limit | Worst | Unit | At | From | Status |
|---|---|---|---|---|---|---|---|
| function_tt | image rejection in a transient, worst of both range centres, typical | at least 40 | 64.195 | dB | tt | circuit with the extracted core | met |
| function | image rejection in a transient, worst of both range centres | at least 40 | 54.59 | dB | fast | circuit with the extracted core | met |
| function_gain | wanted-tone gain from the differential I input to the output, worse of both range centres | at least -3 | 2.7472 | dB | slow | circuit with the extracted core | met |
| irr_a | image rejection over 1.6 to 2.4 MHz, range A | at least 40 | 54.307 | dB | fast | circuit with the extracted core | met |
| irr_b | image rejection over 3.2 to 4.8 MHz, range B | at least 40 | 54.101 | dB | fast | circuit with the extracted core | met |
| irr_mismatch_a | image rejection over range A, worst fixed-seed mismatch sample at typical | at least 34 | 52.499 | dB | tt sample 4 | circuit with the extracted core | met |
| irr_mismatch_b | image rejection over range B, worst fixed-seed mismatch sample at typical | at least 34 | 52.622 | dB | tt sample 4 | circuit with the extracted core | met |
| irr_bound_a | image rejection over range A with the 3-sigma worst-case pattern | at least 34 | 50.45 | dB | tt | circuit with the extracted core | met |
| irr_bound_b | image rejection over range B with the 3-sigma worst-case pattern | at least 34 | 50.164 | dB | tt | circuit with the extracted core | met |
| wake_a | from en rising until the output stays within 0.5 dB of an en-high reference run, range A | at most 5 | 2 | us | slow | circuit with the extracted core | met |
| wake_b | from en rising until the output stays within 0.5 dB of an en-high reference run, range B | at most 5 | 1.25 | us | tt | circuit with the extracted core | met |
| pm_dm | phase margin of the summer's differential loop, worst of both ranges and the reset state | at least 55 | 74.374 | deg | fast | circuit with the extracted core | met |
| pm_cm | phase margin of the summer's common-mode loop, worst of both ranges and the reset state | at least 55 | 80.636 | deg | fast | circuit with the extracted core | met |
| startup | from the start of a 1 us supply ramp from zero, en high, until the output stays within 0.5 dB of a reference run | at most 5 | 3 | us | slow | circuit with the extracted core | met |
| noise_a | noise at 2 MHz referred to the differential I input, range A, sources counted | at most 40 | 31.897 | nV/rtHz | tt | circuit with the extracted core | met |
| noise_b | noise at 4 MHz referred to the differential I input, range B, sources counted | at most 40 | 30.491 | nV/rtHz | tt | circuit with the extracted core | met |
| idd | active supply current | at most 1.7 | 0.91258 | mA | tt | circuit with the extracted core | met |
| ipd | power-down supply current | at most 1 | 0.19892 | uA | fast | circuit with the extracted core | met |
| agree_a | model against extracted core, IRR at 2 MHz with the worst-case pattern | at most 2 | – | dB | – | – | not measured |
| agree_b | model against extracted core, IRR at 4 MHz with the worst-case pattern | at most 2 | – | dB | – | – | not measured |
| yield | model draws (1000) reaching 40 dB in both ranges | at least 99 | – | % | – | – | not measured (stretch) |
| rule_lu_b | largest distance from N+ outside a well to a substrate tie in the drawn core | at most 20 | 5.408 | um | tt | drawn core (GDS) | met |
| rule_wide_space | smallest spacing beside a wide Metal1, Metal2 to Metal5 or TopMetal2 line, less its rule | at least 0 | 0.26 | um | tt | drawn core (GDS) | met |
| range_centre_a | centre of the region above 30 dB image rejection with range_b = 0, within half an octave of 2 MHz | at least 1.414, at most 2.828 | 1.6183 | MHz | slow | circuit with the extracted core | met |
| range_centre_b | centre of the region above 30 dB image rejection with range_b = 1, within half an octave of 4 MHz | at least 2.828, at most 5.657 | 3.2292 | MHz | slow | circuit with the extracted core | met |
| release_cm_a | OTA input common mode at reset release, distance from its settled level in the same run, range A | at most 30 | 4.6511 | mV | fast | circuit with the extracted core | met |
| release_cm_b | OTA input common mode at reset release, distance from its settled level in the same run, range B | at most 30 | 4.6223 | mV | fast | circuit with the extracted core | met |
| wake_phasor_a | from en rising until the per-cycle output phasor stays within 5.6 % (0.5 dB) of an en-high reference run, range A | at most 5 | 2.5 | us | slow | circuit with the extracted core | met |
| wake_phasor_b | from en rising until the per-cycle output phasor stays within 5.6 % (0.5 dB) of an en-high reference run, range B | at most 5 | 2.25 | us | slow | circuit with the extracted core | met |
| startup_off | current of the bias start-up branch into the reference at the operating point, share of the reference current | at most 0.1 | 5.2174e-05 | % | fast | circuit with the extracted core | met |
| core_irr | image rejection of the extracted filter core alone, driven as by the followers and loaded by the summer inputs, worst over 1.6 to 2.4 MHz (range A) and 3.2 to 4.8 MHz (range B) | at least 40 | 54.104 | dB | fast | extracted core alone | met |

The worst-case mismatch bench reads 2.05 dB (range A) and 2.46 dB (range B) below the
worst of the 30 fixed-seed Monte Carlo samples of the same run. The 200-sample runs
(`make mc`, recorded in doc/runs) compare as follows, all at typical:

| Netlist of the core | Worst of 200 samples, A / B | Bound, A / B | Bound below the worst sample |
|---|---|---|---|
| extracted (doc/runs/monte_carlo_200_extracted.txt) | 52.50 / 52.45 dB | 50.45 / 50.16 dB | 2.05 / 2.29 dB |
| schematic (doc/runs/monte_carlo_200_schematic.txt) | 52.40 / 52.41 dB | 50.43 / 50.25 dB | 1.98 / 2.16 dB |

The bounds come from the bound bench at typical on the same design
(`signoff sim signoff/ormira.toml bound --corner tt`, with `--schematic` for the second
line). Extraction moves the bound by less than 0.1 dB and the worst sample by less than
0.1 dB, so the drawn core keeps the matching of the schematic.

Every bench but the bound was also run at 17 crossings beyond the sign-off corners
(`make crossings`, recorded in doc/runs/crossings.txt on the design of commit a81ef8e).
No row was missed there. The kit's own KLayout LVS deck matches the drawn core
(`make kit-lvs`, doc/runs/kit_lvs.txt). Its schematic view takes the tie sizes and the
shorted dummies from the deck's own extraction, so that run checks where they
connect, not their size.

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
doc/runs, `make crossings` runs every bench but the bound at the crossings and records
them, `make kit-lvs` runs the kit's KLayout LVS deck on the drawn core and records it,
`make plots` draws the datasheet's curves (doc/datasheet.rst) and `make layout-plot`
draws the picture of the core.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the top `ormira` that the benches include |
| benches/ | ngspice decks, one a bench |
| layout/ | the gdstk script that draws ormira_ppf from the kit's PCells, and its picture's generator |
| tools/ | the worst-case mismatch bench, the wake-up envelope measurement, the noise contributor table, the layout rule measurement, the kit LVS runner, the gm/ID table generator |
| tables/gmid/ | gm/ID tables, generated by tools/gmid.py |
| tests/ | pytest tests of the tools, their cases, and planted faults |
| signoff/ | the sign-off configurations (whole circuit, drawn core, crossings), their shared parts in common/, the crossing sweep in sweeps/, the copied specification limits and the pending list |
| doc/ | datasheet with its plot, design review, design notes and recorded long runs |
