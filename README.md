# Ormira

![The Ormira macro: the filter core across the top, the four followers and the side cell in the row under it, the summer above the bias on the right](doc/img/ormira_layout.png)

Ormira is a low-IF image-reject polyphase filter for the receive chain of a 2.4 GHz radio
on IHP SG13G2, delivered as one hard macro of 933.6 x 358.7 um (0.335 mm2) with its LEF
abstract and an xschem symbol. Its extracted layout rejects the image by 54.25 dB
over range A and 54.18 dB over range B at worst over the corners (macro_irr_a and
macro_irr_b, R8 below). The design is described after the results.

## Results

Every figure below comes from the release runs recorded by `make release` in doc/runs,
with their tables and their figures at every corner and sample; each record names the
commit of the design that it ran on:

- R1: `signoff run signoff/ormira.toml --release`, SIGNOFF PASS (doc/runs/release_ormira.md).
- R2: `signoff run signoff/ormira_ppf.toml --release`, SIGNOFF PASS (doc/runs/release_ormira_ppf.md).
- R3: `signoff run signoff/ormira_crossings.toml --release` (three crossings), SIGNOFF PASS
  (doc/runs/release_ormira_crossings.md).
- R4, R5, R6, R7: `signoff run signoff/ormira_follower.toml --release`,
  `signoff run signoff/ormira_summer.toml --release`,
  `signoff run signoff/ormira_bias.toml --release` and
  `signoff run signoff/ormira_side.toml --release`, each SIGNOFF PASS
  (doc/runs/release_ormira_follower.md, _summer.md, _bias.md, _side.md).
- R8: `signoff run signoff/ormira_macro.toml --release`, the whole macro drawn: DRC, LVS,
  extraction and LEF of the whole, and the irr bench's deck on its flat extraction,
  SIGNOFF PASS (doc/runs/release_ormira_macro.md).

The records of R1 to R8 ran on the design of commit a09dbe1 and say "with uncommitted
changes outside doc/": the only such change then was the text of this README.

Each figure is the worst over the corners that its row names (tt, slow and fast unless
the row says otherwise). signoff/pending holds one row, a 'tool:' row: the blocks carry no
Activ no-fill, because the Magic extraction that signoff runs loses devices under it
(doc/design_notes.rst). The column From says what each figure was simulated on:
"extracted circuit" is the top's schematic with every block extracted on its own (leaf by
leaf) and the wiring between the blocks taken from the macro's extraction
(benches/ormira_wires.spice); "extracted macro" is the whole macro's layout extracted flat.
The rows from range_centre_a to flow_netlist are the project's own, core_irr is the locked
row of the drawn core alone, the rows after it up to side_area are the project's own rows
of each block alone, and macro_irr_a and macro_irr_b are the project's own rows of the
macro. The controller's rows come from command benches that no corner bears on.
doc/datasheet.rst has the same table with the curves.

| Row | Measures | Limit | Worst | Unit | At | From | Status |
|---|---|---|---|---|---|---|---|
| function_tt | image rejection in a transient, worst of both range centres, typical | at least 40 | 65.03 | dB | tt | extracted circuit | met |
| function | image rejection in a transient, worst of both range centres | at least 40 | 54.604 | dB | fast | extracted circuit | met |
| function_gain | wanted-tone gain from the differential I input to the output, worse of both range centres | at least -3 | 3.0594 | dB | slow | extracted circuit | met |
| irr_a | image rejection over 1.6 to 2.4 MHz, range A | at least 40 | 54.24 | dB | fast | extracted circuit | met |
| irr_b | image rejection over 3.2 to 4.8 MHz, range B | at least 40 | 54.166 | dB | fast | extracted circuit | met |
| irr_mismatch_a | image rejection over range A, worst fixed-seed mismatch sample at typical | at least 34 | 53.725 | dB | tt sample 29 | extracted circuit | met |
| irr_mismatch_b | image rejection over range B, worst fixed-seed mismatch sample at typical | at least 34 | 53.527 | dB | tt sample 29 | extracted circuit | met |
| irr_bound_a | image rejection over range A with opposite 3-sigma deviations on the I and Q branches of stage 1 and on the I and Q followers, lowest of the four sign patterns | at least 34 | 50.179 | dB | tt | extracted circuit | met |
| irr_bound_b | image rejection over range B with opposite 3-sigma deviations on the I and Q branches of stage 1 and on the I and Q followers, lowest of the four sign patterns | at least 34 | 50.008 | dB | tt | extracted circuit | met |
| wake_a | from en rising until the output stays within 0.5 dB of an en-high reference run, range A | at most 5 | 0.5 | us | tt | extracted circuit | met |
| wake_b | from en rising until the output stays within 0.5 dB of an en-high reference run, range B | at most 5 | 0.5 | us | tt | extracted circuit | met |
| pm_dm | phase margin of the summer's differential loop, worst of both ranges and the reset state | at least 55 | 81.34 | deg | fast | extracted circuit | met |
| pm_cm | phase margin of the summer's common-mode loop, worst of both ranges and the reset state | at least 55 | 86.933 | deg | fast | extracted circuit | met |
| startup | from the start of a 1 us supply ramp from zero, en high, until the output stays within 0.5 dB of a reference run | at most 5 | 1.5 | us | tt | extracted circuit | met |
| noise_a | noise at 2 MHz referred to the differential I input, range A, sources counted | at most 40 | 30.007 | nV/rtHz | tt | extracted circuit | met |
| noise_b | noise at 4 MHz referred to the differential I input, range B, sources counted | at most 40 | 28.88 | nV/rtHz | tt | extracted circuit | met |
| idd | active supply current | at most 1.7 | 0.9908 | mA | tt | extracted circuit | met |
| ipd | power-down supply current | at most 1 | 0.21706 | uA | fast | extracted circuit | met |
| agree_a | model against extracted core, IRR at 2 MHz with the worst-case pattern | at most 2 | 0.095 | dB | tt | model against the extracted circuit | met |
| agree_b | model against extracted core, IRR at 4 MHz with the worst-case pattern | at most 2 | 0.201 | dB | tt | model against the extracted circuit | met |
| yield | model draws (1000) reaching 40 dB in both ranges | at least 99 | 100 | % | tt | model | met (stretch) |
| rule_lu_b | largest distance from N+ outside a well to a substrate tie in the drawn core | at most 20 | 10.8 | um | tt | every drawn block (GDS) | met |
| rule_wide_space | smallest spacing beside a wide Metal1, Metal2 to Metal5 or TopMetal2 line, less its rule | at least 0 | 0.08 | um | tt | every drawn block (GDS) | met |
| range_centre_a | centre of the region above 30 dB image rejection with range_b = 0, within half an octave of 2 MHz | at least 1.414, at most 2.828 | 1.6183 | MHz | slow | extracted circuit | met |
| range_centre_b | centre of the region above 30 dB image rejection with range_b = 1, within half an octave of 4 MHz | at least 2.828, at most 5.657 | 3.2292 | MHz | slow | extracted circuit | met |
| release_cm_a | OTA input common mode at reset release, distance from its settled level in the same run, range A | at most 30 | 12.761 | mV | fast | extracted circuit | met |
| release_cm_b | OTA input common mode at reset release, distance from its settled level in the same run, range B | at most 30 | 12.994 | mV | fast | extracted circuit | met |
| release_step_a | largest per-cycle mean of the differential output after the reset release, off its settled mean, share of the settled amplitude, range A, at the testbench's tone phase | at most 10 | 3.8676 | % | slow | extracted circuit | met |
| release_step_b | largest per-cycle mean of the differential output after the reset release, off its settled mean, share of the settled amplitude, range B, at the testbench's tone phase | at most 10 | 6.4275 | % | fast | extracted circuit | met |
| wake_phasor_a | from en rising until the per-cycle output phasor stays within 5.6 % (0.5 dB) of an en-high reference run, range A | at most 5 | 0.5 | us | tt | extracted circuit | met |
| wake_phasor_b | from en rising until the per-cycle output phasor stays within 5.6 % (0.5 dB) of an en-high reference run, range B | at most 5 | 0.5 | us | tt | extracted circuit | met |
| startup_off | current of the bias start-up branch into the reference at the operating point, share of the reference current | at most 0.1 | 5.2173e-05 | % | fast | extracted circuit | met |
| range_switch_ab | from range_b rising until the per-cycle output phasor at 4 MHz stays within 5.6 % (0.5 dB) of a run held in range B | at most 5 | 0.25 | us | slow | extracted circuit | met |
| range_switch_ba | from range_b falling until the per-cycle output phasor at 2 MHz stays within 5.6 % (0.5 dB) of a run held in range A | at most 5 | 0.5 | us | tt | extracted circuit | met |
| idd_corners | active supply current | at most 1.7 | 1.453 | mA | fast | extracted circuit | met |
| model_noise_a | model's noise against the noise bench at 2 MHz | at most 10 | 0.82 | % | tt | model against the extracted circuit | met |
| model_noise_b | model's noise against the noise bench at 4 MHz | at most 10 | 2.56 | % | tt | model against the extracted circuit | met |
| irr_3sigma_a | image rejection over range A along the model's worst direction, at the length that 0.135 % of 20,000 model draws fall beyond | at least 34 | 53.099 | dB | tt | extracted circuit, direction from the model | met |
| irr_3sigma_b | image rejection over range B along the model's worst direction, at the length that 0.135 % of 20,000 model draws fall beyond | at least 34 | 53.011 | dB | tt | extracted circuit, direction from the model | met |
| release_step_samples_a | largest per-cycle mean of the differential output after the reset release, off its settled mean, share of the settled amplitude, range A, at the testbench's tone phase, worst fixed-seed mismatch sample at typical | at most 20 | 9.5581 | % | tt sample 17 | extracted circuit | met |
| release_step_samples_b | largest per-cycle mean of the differential output after the reset release, off its settled mean, share of the settled amplitude, range B, at the testbench's tone phase, worst fixed-seed mismatch sample at typical | at most 20 | 11.28 | % | tt sample 3 | extracted circuit | met |
| agree_samples_a | model's shift of the image rejection from its own figure without mismatch against the transistors' shift, largest of the band edges and the band minimum over range A, every fixed-seed sample at typical | at most 0.1 | 0.0673 | dB | tt sample 20 | model against the extracted circuit, each sample read back | met |
| agree_samples_b | the same over range B | at most 0.1 | 0.0798 | dB | tt sample 26 | model against the extracted circuit, each sample read back | met |
| irr_side_a | image rejection over 1.6 to 2.4 MHz, range A, with side = 1 and the inputs in the other sequence | at least 40 | 54.24 | dB | fast side=1 | extracted circuit | met |
| irr_side_b | image rejection over 3.2 to 4.8 MHz, range B, with side = 1 and the inputs in the other sequence | at least 40 | 54.18 | dB | fast side=1 | extracted circuit | met |
| function_side | image rejection in a transient, worst of both range centres, with side = 1 and the inputs in the other sequence | at least 40 | 54.606 | dB | fast side=1 | extracted circuit | met |
| side_switch_a | from side rising, the inputs turning sequence at the same instant, until the per-cycle phasor at 2 MHz stays within 5.6 % of a run held at side = 1, range A | at most 5 | 0 | us | tt | extracted circuit | met |
| side_switch_b | the same from side falling, at 4 MHz, range B | at most 5 | 0 | us | tt | extracted circuit | met |
| side_step_a | largest per-cycle mean after side rises, share of the settled amplitude, 2 mV differential offset on Q, range A | at most 10 | 2.3267 | % | slow | extracted circuit | met |
| side_step_b | the same after side falls, range B | at most 10 | 3.0367 | % | slow | extracted circuit | met |
| ctrl_settle_margin_us | from the output settling to settled rising, least over power-up, a range change and a side change, ormira_ctrl through d_cosim | at least 0 | 0.6556 | us | fast | RTL with the extracted circuit | met |
| ctrl_failures | checks at which ormira_ctrl differs from its testbench's reference model | at most 0 | 0 | | no corner | RTL | met |
| flow_setup_slack | worst setup slack of the routed ormira_ctrl at 40 MHz, slow and fast Liberty | at least 0 | 4.6479 | ns | no corner | routed controller | met |
| flow_hold_slack | worst hold slack of the routed ormira_ctrl, slow and fast Liberty | at least 0 | 0.10864 | ns | no corner | routed controller | met |
| flow_drc | violations left by the detailed router | at most 0 | 0 | | no corner | routed controller | met |
| flow_lvs | mismatches between the routed GDS and netlist, kit's KLayout LVS | at most 0 | 0 | | no corner | routed controller | met |
| flow_netlist | checks at which the routed netlist differs from the testbench's reference model | at most 0 | 0 | | no corner | routed controller | met |
| core_irr | image rejection of the extracted filter core alone, driven as by the followers and loaded by the summer inputs, worst over 1.6 to 2.4 MHz (range A) and 3.2 to 4.8 MHz (range B) | at least 40 | 54.17 | dB | fast | extracted core alone | met |
| core_layout_image | the extracted core's own image against the wanted output, worst over 1.6 to 2.4 MHz (range A) and 3.2 to 4.8 MHz (range B) | at least 70 | 81.179 | dB | slow | extracted core alone | met |
| core_area | area of the drawn filter core | at most 250000 | 2.132e+05 | um2 | the bounding box of ormira_ppf | drawn core (GDS) | met |
| follower_rout | output resistance of the extracted follower at 2 MHz, driven from 1 kohm at 0.75 V with nothing else on its output | at most 400 | 388.95 | ohm | slow | extracted follower alone | met |
| follower_area | area of the drawn follower, which the circuit places four times | at most 2000 | 1577.2 | um2 | the bounding box of ormira_follower | drawn follower (GDS) | met |
| summer_pm_dm | phase margin of the extracted summer's differential loop in operation, its inputs driven through the filter's last stage in range A | at least 55 | 79.861 | deg | fast | extracted summer alone | met |
| summer_area | bounding box of the drawn summer | at most 40000 | 30495 | um2 | the bounding box of ormira_summer | drawn summer (GDS) | met |
| bias_iref_supply | change of the reference current from vdd = 1.14 to 1.26 V, share of its value at 1.14 V, read as the isum sink current into a copy of the summer's diode, en high | at most 10 | 8.2606 | % | slow | extracted bias alone | met |
| bias_area | area of the drawn bias cell | at most 20000 | 9204.8 | um2 | the bounding box of ormira_bias | drawn bias (GDS) | met |
| side_ron | on-resistance of the extracted side cell, worst of its eight on paths, at the lowest instantaneous input (0.65 V) | at most 500 | 397.78 | ohm | slow | extracted side cell alone | met |
| side_area | area of the drawn side cell | at most 3000 | 1670.3 | um2 | the bounding box of ormira_side | drawn side cell (GDS) | met |
| macro_irr_a | image rejection of the extracted macro over 1.6 to 2.4 MHz, range A | at least 40 | 54.25 | dB | fast | extracted macro | met |
| macro_irr_b | image rejection of the extracted macro over 3.2 to 4.8 MHz, range B | at least 40 | 54.183 | dB | fast | extracted macro | met |

## Design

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
The model is held to each transistor sample: a bench reads back every drawn instance's
mismatch draw from ngspice in each fixed-seed sample, computes the model for exactly that
sample, and compares the two shifts from their own runs without mismatch.

```
 ip,in,qp,qn  ormira_side   4 x ormira_follower  ormira_ppf (3 stages)         ormira_summer          outp,outn
 ---1k--->[Q straight/crossed]-->[SF]--->------->[S1]-->[S2]-->[S3]-->4 x Cin-->[OTA + CMFB]--Cf||Rdc--> 20k, 2p/side
                ^                 ^                ^  range switches              ^  reset: summing nodes to the CM sense
 en ------------|---------------->[ormira_bias: constant-gm, start-up, power-down, mirrors, Vocm, ready]
 range_b -------|--------------------------------> inverting gate driver (inside ormira_ppf)
 side ----------'

 ormira_ctrl (SystemVerilog, 40 MHz): rx_on, chan[6:0], wide, chan_load, high_side_below[6:0]
                                      -> registered en, range_b, side and settled
```


### Drawn blocks

Every block is drawn from the kit's PCells by a short gdstk script of its own (layout/),
signed off alone in a configuration of its own, and simulated from its extracted netlist,
with wiring capacitance, in every bench of the whole circuit. layout/ormira.py assembles
them into the macro with straight metal: the four followers side by side next to the side
cell under the core, the summer above the bias on the right. Each I/Q net between the
side cell and the followers and between the followers and the core runs the full span of
one shielded bus, so that the four paths see the same wiring (92 and 113 fF, macro
extraction less the blocks' own); the summer's four inputs run the same length between
shields. The supplies run on TopMetal1 rails and TopMetal2 straps, and every pin is a pin
shape on the macro's edge. The control pins (en, range_b, side) have no antenna diode
yet: the kit's dantenna model stopped every transient at a control edge (design notes).

| Block | Drawn by | Size | Area | Budget | Picture |
|---|---|---|---|---|---|
| ormira_ppf, the filter core | layout/ormira_ppf.py | 687.4 x 310.2 um | 0.2132 mm2 | 0.25 mm2 | doc/img/ormira_ppf_layout.png |
| ormira_follower, placed four times | layout/ormira_follower.py | 66.7 x 23.7 um | 0.0016 mm2 | 0.002 mm2 | doc/img/ormira_follower_layout.png |
| ormira_summer | layout/ormira_summer.py | 195.0 x 156.4 um | 0.0305 mm2 | 0.04 mm2 | doc/img/ormira_summer_layout.png |
| ormira_bias | layout/ormira_bias.py | 100.0 x 92.0 um | 0.0092 mm2 | 0.02 mm2 | doc/img/ormira_bias_layout.png |
| ormira_side, the side select | layout/ormira_side.py | 61.5 x 27.2 um | 0.0017 mm2 | 0.003 mm2 | doc/img/ormira_side_layout.png |

| ormira, the macro | layout/ormira.py | 933.6 x 358.7 um | 0.3348 mm2 | about 0.35 mm2 | doc/img/ormira_layout.png |

The blocks take 0.261 mm2 together and the macro 0.335 mm2. The areas are the bounding
boxes that signoff measures (R2, R4 to R8).

![The filter core: stages 1 to 3 left to right, each capacitor array in its tie ring above its spine segment, resistor bank and range switches](doc/img/ormira_ppf_layout.png)

![The follower](doc/img/ormira_follower_layout.png)
![The summer](doc/img/ormira_summer_layout.png)
![The bias](doc/img/ormira_bias_layout.png)
![The side select](doc/img/ormira_side_layout.png)

The drawn core loses 0.36 dB of wanted-tone gain at 2 MHz and 0.59 dB at 4 MHz against
its schematic at every corner (`make core-gain`, doc/runs/core_gain.txt, design of commit
d23cebb). Before the no-fill was cut back around the wires, the extraction hid most of
the wiring capacitance and the loss read 0.05 and 0.09 dB (design notes). Its own image, the extracted response against a copy with
every capacitance averaged over the four-branch rotation, lies 81.2 dB under the wanted
output at worst (slow, range B) and 89.3 dB at worst in range A (R2, core_layout_image;
it read 92.3 dB before the no-fill was cut back and the extraction saw the whole wiring).
The kit's own KLayout LVS deck matches the drawn core (`make kit-lvs`,
doc/runs/kit_lvs.txt). Its schematic view takes the tie sizes and the shorted dummies
from the deck's own extraction, so that run checks where they connect, not their size.
The kit's density deck fails the global minimum on most layers of every block, as an
unfilled block does (`make density`, doc/runs/density.txt).

irr_3sigma_a and irr_3sigma_b lie 3.13 and 3.03 sigma from typical, and 0.140 % of the
model's 20,000 draws fall below each (bound bench log of R1); the same log prints them
beside the transistors' own 0.135 % point of the recorded 1000 samples, 53.13 and
53.18 dB with a standard error of 0.11 dB. The goals of R1 hold both bounds under the
worst of the 30 fixed-seed samples: the specification's pattern reads 3.39 and 3.55 dB
below it, the statistical bound 0.51 and 0.59 dB. The basis search's corner, which moves
46 and 44 parts at 3 sigma at once (20.3 and 19.9 sigma from typical), reads 48.64 and
48.69 dB and is not a bound.

At typical the recorded runs compare as follows. M1 is `make mc-readback`: 1000
fixed-seed samples of the circuit with every block extracted, each sample's drawn
instances read back, and the model beside them (doc/runs/mc_readback_1000.txt, on the
design of commit 22271da; the 0.135 % points carry a standard error of 0.11 dB there and
are not judged). The 200-sample runs (`make mc`) are on the design of commit f42c271, the
same cells and layout. Both came before the side cell and before the no-fill was cut back around
the wiring, and neither was run again: the side cell's on paths add about 30 urad of phase
scatter between the follower gates (design notes), and the 30 samples of R1 read
53.72 and 53.53 dB at worst. The model's draws and bounds (`make model`) are on the
design of commit aff949c, with the side cell but before the no-fill fix; R1 is on the
design as it stands here.

| Source | Worst, A / B | Spread a sigma, A / B | 0.135 % point, A / B |
|---|---|---|---|
| 1000 samples, every block extracted (M1) | 52.93 / 52.95 dB | 0.200 / 0.201 dB | 53.13 / 53.18 dB |
| model beside them, 10^4 draws (M1) | 52.69 / 52.59 dB | 0.203 / 0.209 dB | 53.05 / 53.00 dB |
| 200 samples, every block extracted (doc/runs/monte_carlo_200_extracted.txt) | 52.93 / 52.95 dB | 0.23 / 0.24 dB | |
| 200 samples, every block from its schematic (doc/runs/monte_carlo_200_schematic.txt) | 52.41 / 52.41 dB | 0.32 / 0.32 dB | |
| 1000 model draws, yield row (doc/runs/model_draws_tt.txt) | 52.80 / 52.71 dB | 0.205 / 0.207 dB | |
| statistical bound, 3.13 / 3.03 sigma (R1) | 53.10 / 53.07 dB | | |
| specification's pattern (R1) | 50.23 / 50.11 dB | | |

Over M1 the model's shift of the band minimum from its own figure without mismatch
follows the transistors' shift from theirs with a slope of 0.998 and 0.993 (aim 0.95 to
1.05), 0.008 and 0.015 dB of scatter about that line, and 0.053 and 0.072 dB at worst in
any sample at the band edges or minimum. The model's spread lies inside the transistors'
95 % bootstrap intervals (0.188 to 0.212 and 0.188 to 0.213 dB), its 2.3 % points read
53.51 and 53.49 dB against 53.53 and 53.53 dB, and each of the 72 parts' read-back
deviations spreads by 0.95 to 1.07 of its sigma over the samples. The rows
agree_samples_a and agree_samples_b hold the same comparison in each of the 30 fixed-seed
samples of CI, at most 0.1 dB. The statistical bound reads 0.03 and 0.11 dB under the
transistors' own 0.135 % point. What the model had missed, and how the per-sample
residuals found it, is in doc/design_notes.rst ("The model held to each transistor
sample"). The extracted circuit spreads about a third narrower than the schematic, which
we take to come mostly from the extracted follower drawing each finger's length apart (no
run here separates it).

The model and the extracted circuit agree within 0.095 and 0.201 dB at the range centres under
the specification's lowest pattern at typical (R1; the model leaves out the wiring between
the blocks, which the macro's extraction made three to four times the earlier estimates) and within 0.025 dB at all three
corners in `make model` (design of commit aff949c), and the model's noise reads 0.3 to 3.4 % over the noise bench's. `make spread`
(doc/runs/kit_spread.txt) checks the bench's sigma formulas and the switch's measured
sensitivity against the kit's own mismatch models.

A range change settles within 0.5 us. The DC step that a range change or the reset
release leaves depends on the tone's phase at that moment. The figures are at the
testbench's phase (I as a cosine from the start of the run), which is not swept: 9.6 % of
the amplitude over the first cycle after a change from B to A, and 6.4 % after the
release at the corners and 11.3 % over the 30 samples, at worst (R1). The output common
mode sits 8.3 to 20.0 mV above 3/8 vdd (wake bench logs of R1). Each follower draws 120 uA at
typical, twelve current-source fingers, because ten left its output resistance at
446 ohm at slow (design notes); the active current is 0.99 mA at typical.

### The channel-word mode

side is a pin of ormira. The side cell in front of the followers crosses Q at side = 1, so
the filter sees the side-0 sequence behind the swap: image rejection at side = 1 with the
inputs in the other sequence equals that at side = 0 within 0.018 dB at every
corner (irr_side rows of R1). A side change settles within its first tone cycle, and with
2 mV of offset on Q it leaves a per-cycle mean of at most 3.0 % of the amplitude.
The controller ormira_ctrl (rtl/) drives en, range_b and side from the channel word and
raises settled after a wake count of 160 cycles (4 us) or a change count of 40 cycles
(1 us) at 40 MHz. Run through d_cosim with the transistors at every corner, settled rises
no sooner than 0.66 us after the output has settled. The kit's ORFS platform routes it
into 138 cells (without fill) with 4.65 ns of setup and 0.11 ns of hold slack
over the slow and fast corners, no routing violation and the kit's KLayout LVS matching;
the flow takes 73 s on this machine (flow bench log of R1), and the whole flow bench,
with its LVS (8 s) and the routed netlist's simulation (1 s), about 80 s.

Every circuit bench was also run at 17 crossings beyond the sign-off corners
(`make crossings`, doc/runs/crossings.txt, on the design of commit f42c271). No row
was missed there; the worst figures are irr_b 51.97 dB (hot with high passives), pm_dm
81.3 degrees (ss, 1.14 V, 85 C, low passives), noise_a 34.0 nV/rtHz at that crossing
and release_step_a 3.9 %. R3 keeps three of those crossings in CI; its worst figures are
irr_b 51.61 dB, pm_dm 79.4 degrees and release_step_a 7.0 %, and with the side cell
irr_side_b 51.58 dB and side_step_b 2.8 %.

### Planted faults

| Fault | Slip | Caught by |
|---|---|---|
| tests/faults/no_startup.patch | the bias start-up branch left out, in the schematic and the layout | wake_a |
| tests/faults/ready_stuck.patch | a second ring tap on the ready detector's leak string ties it to ground after two of its eight units, in both views | function_tt |
| tests/faults/summer_rdc_slip.patch | one Rdc takes the 200 kohm sense resistor's size in both views; moves the model's noise | noise_a |
| tests/faults/layout_unit_branch.patch | one capacitor unit of each array drawn in branch in instead of ip | LVS of the drawn core |
| tests/faults/layout_summer_pair.patch | one half of the summer's input pair quad with its gate on the other summing node | LVS of the drawn summer |
| tests/faults/summer_cin_slip.patch | one unit of a summer input capacitor shorted to its summing node, in both views | listed miss: no row catches it (doc/design_notes.rst), not run by CI |
| tests/faults/ctrl_no_restart.patch | the controller's count is not restarted by a change during a count | ctrl_failures |
| tests/faults/model_*.patch | four bugs in the model | the model's unit tests (tests/test_model_mutants.py) |

The controller's slip is caught by its testbench; with the patch applied it reports 3053
failures (the run while building the bench). A fault in a drawn block is made in its
schematic and its layout script alike, and
signoff rebuilds that block's GDS before it reruns the row, because the whole circuit
simulates the extracted block.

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

Both also build every drawn block's GDS (`make gds`, into build/gds; it is never
committed). gdstk comes from PyPI, and the KLayout Python module must be in the
Python of PYTHON_EXE (the kit's layout generators run there).

Other targets: `make release` runs each configuration with `--release` and records its
table and figures in doc/runs with the commit of the design,
`make bench BENCH=noise CORNER=slow` runs one bench at one corner,
`make gmid` writes the gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at the three
corners into tables/gmid, `make mc` runs the 200-sample Monte Carlo of the
image-rejection bench on the extracted core and on the schematic and records both in
doc/runs, `make mc-readback` records 1000 samples of the circuit with every block
extracted, each sample's read-back draws and the model beside them with its own 10^4
draws (doc/runs/mc_readback_1000*), `make model` records the bounds, the model's agreement and its draws at the
three corners, `make spread` records the kit's own mismatch spread of the filter's
parts and the follower, `make crossings` runs every circuit bench at the
crossings and records them, `make kit-lvs` runs the kit's KLayout LVS deck on the drawn core and records it,
`make core-gain` records the core bench on the extracted core and on its schematic,
`make density` records the kit's density deck on every drawn block,
`make plots` draws the datasheet's curves (doc/datasheet.rst), `make layout-plot`
draws the picture of every drawn block and of the macro, `make lef` writes the macro's
LEF abstract with Magic into build/lef (`make test` and `make signoff` build it too), and
`make flow` places and routes the controller with the kit's ORFS platform into build/flow
(the flow bench runs the same). The xschem testbench xschem/ormira_tb.sch places the
symbol xschem/ormira.sym; tests/test_xschem.py netlists it in batch mode and simulates it
at typical.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the top `ormira` that the benches include (the wiring between the blocks is in benches/ormira_wires.spice, because LVS refuses ideal elements in the top) |
| benches/ | every bench: the ngspice decks, the command benches (worst-case mismatch bound, model agreement, per-sample agreement, model yield, the core's layout image, layout rules, the controller's testbench, its flow, and the controller through d_cosim with the transistors) and the scripts that read the decks' output (settling envelopes, noise contributions), each named after what it measures |
| layout/ | one gdstk script a block that draws it from the kit's PCells, the macro's assembly (ormira.py) and its LEF script for Magic, their shared drawing layer (kit.py), and the pictures' generator |
| model/ | the numpy model of the filter: nodal equations, parameters, the reference's one-stage closed forms, the specification's patterns and the basis search, the statistical direction and the draws (`python3 -m model`) |
| tools/ | what the benches share (the netlist reader, the kit's mismatch formulas and the netlist edits that apply them, the read-back of each instance's mismatch draw, the model's parameter measurement) and the studies (gm/ID tables, kit spread check, kit LVS runner, the recorded Monte Carlo with its read-back, the datasheet plots) |
| xschem/ | the symbol of ormira for schematics, a testbench that places it, and the rc file that finds the kit |
| rtl/ | the controller ormira_ctrl in SystemVerilog |
| tb/ | its testbench with a reference model, and the wrapper that packs its pins into one input and one output vector for d_cosim |
| flow/ | the controller's ORFS configuration for ihp-sg13g2: config.mk, the SDC and the track and routing settings |
| tables/gmid/ | gm/ID tables, generated by tools/gmid.py |
| tests/ | pytest tests of the tools, their cases, and planted faults |
| signoff/ | the sign-off configurations (whole circuit, each drawn block, crossings), their shared parts in common/, the recorded sweeps in sweeps/ (the crossings, and the 1000 samples with their read-back), the copied specification limits and the pending list |
| doc/ | datasheet with its plots, design review, design notes and recorded long runs |
