Ormira datasheet
================

Ormira is a low-IF image-reject filter for a 2.4 GHz receiver on IHP SG13G2. It
takes the I and Q outputs of the receive mixers through four NMOS source followers,
rejects the image in a three-stage passive RC polyphase filter, and sums the four
filter outputs in a capacitive two-stage Miller summer into one differential IF. Two
ranges centre the filter on 2 MHz or 4 MHz. A constant-gm bias feeds every block and
powers it down.

Its matching is signed off by a worst-case mismatch bound in the specification's
pattern and by a statistical bound along the worst direction of the image, both of
which run beside a fixed-seed Monte Carlo simulation and must read below it, and by a
numpy model of the filter that takes its parameters from block simulations at each
corner, agrees with the extracted core and runs the long statistics.

Block diagram
-------------

::

   ip,in,qp,qn   ormira_side  4 x ormira_follower   ormira_ppf (3 stages)          ormira_summer            outp,outn
   ---1k--->[Q straight/crossed]-->[SF]-->-------->[S1]-->[S2]-->[S3]-->4 x Cin-->[OTA + CMFB]--Cf||Rdc--> 20k, 2p/side
                  ^                 ^                ^ range switches               ^
   en ------------|---------------->[ormira_bias: constant-gm, start-up, power-down, mirrors, Vocm, ready timer]
   range_b -------|----------------------------------> inverting gate driver (inside ormira_ppf)
   side ----------'

   ormira_ctrl (RTL, 40 MHz): rx_on, chan[6:0], wide, chan_load, high_side_below[6:0] -> registered en, range_b, side, settled

Each stage has four branches, one for each of ip, qp, in and qn. A branch is a
10 kohm rppd resistor to its node and a cap_cmim capacitor from its node to the next
branch's input, split into a fixed half and a half that a range switch connects in
range A. The stage zeros sit at 1.37, 1.93 and 2.75 MHz in range A and at twice
those in range B.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.14 to 1.26 V
     - single supply
   * - ip, in, qp, qn
     - input
     - 0.75 V common mode, 50 mV peak per side from 1 kohm
     - mixer I and Q outputs; the wanted channel has Q lagging I
   * - outp, outn
     - output
     - 3/8 vdd common mode, 8.3 to 20.0 mV above it
     - differential IF, for 20 kohm across the pair and 2 pF per side
   * - en
     - input
     - CMOS
     - 1 runs the block, 0 powers it down
   * - range_b
     - input
     - CMOS
     - 0 selects range A (1.6 to 2.4 MHz), 1 selects range B (3.2 to 4.8 MHz)
   * - side
     - input
     - CMOS
     - 0 passes the wanted channel with Q lagging I (low-side injection), 1 with Q
       leading I (high-side injection)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 1.14 to 1.26 V
   * - Temperature
     - -20 to 85 C
   * - Input common mode
     - 0.70 to 0.80 V (0.75 V nominal)
   * - Source impedance
     - 1 kohm per input
   * - Load
     - 20 kohm differential, 2 pF per side

The sign-off corners are tt (1.2 V, 27 C), slow (ss, 1.14 V, -20 C, resistors and
MIM capacitors high) and fast (ff, 1.26 V, 85 C, resistors and capacitors low). The
crossings beyond them are in the crossing runs named below.

Specification
-------------

Every figure below comes from the release runs recorded by ``make release`` in doc/runs,
with their tables and their figures at every corner and sample; each record names the
commit of the design that it ran on:

- R1: ``signoff run signoff/ormira.toml --release``, SIGNOFF PASS (doc/runs/release_ormira.md).
- R2: ``signoff run signoff/ormira_ppf.toml --release`` (the drawn core alone), SIGNOFF PASS
  (doc/runs/release_ormira_ppf.md).
- R3: ``signoff run signoff/ormira_crossings.toml --release`` (three crossings), SIGNOFF PASS
  (doc/runs/release_ormira_crossings.md).
- R4 to R7: ``signoff run signoff/ormira_follower.toml --release``,
  ``signoff/ormira_summer.toml``, ``signoff/ormira_bias.toml`` and
  ``signoff/ormira_side.toml``, the other drawn blocks alone, each SIGNOFF PASS
  (doc/runs/release_ormira_follower.md, _summer.md, _bias.md, _side.md).
- R8: ``signoff run signoff/ormira_macro.toml --release`` (the whole macro, drawn and
  extracted flat), SIGNOFF PASS (doc/runs/release_ormira_macro.md).

Every block is drawn, and every circuit figure is simulated with the extracted netlists
of all five blocks (wiring capacitance included) inside the top's schematic, which keeps
estimated wire loads between the blocks. Each figure is the worst over the corners that
its row names.

.. list-table::
   :header-rows: 1
   :widths: 14 34 12 10 9 21

   * - Row
     - Measures
     - Limit
     - Worst
     - At
     - From
   * - function_tt
     - image rejection in a transient, worst of both range centres
     - at least 40 dB
     - 65.03 dB
     - tt
     - circuit, R1
   * - function
     - the same at every corner
     - at least 40 dB
     - 54.60 dB
     - fast
     - circuit, R1
   * - function_gain
     - wanted-tone gain from the differential I input, worse range centre
     - at least -3 dB
     - 3.06 dB
     - slow
     - circuit, R1
   * - irr_a
     - image rejection over 1.6 to 2.4 MHz, range A
     - at least 40 dB
     - 54.24 dB
     - fast
     - circuit, R1
   * - irr_b
     - image rejection over 3.2 to 4.8 MHz, range B
     - at least 40 dB
     - 54.17 dB
     - fast
     - circuit, R1
   * - irr_mismatch_a
     - range A, worst of 30 fixed-seed mismatch samples
     - at least 34 dB
     - 53.72 dB
     - tt, sample 29
     - circuit, R1
   * - irr_mismatch_b
     - range B, worst of 30 fixed-seed mismatch samples
     - at least 34 dB
     - 53.53 dB
     - tt, sample 29
     - circuit, R1
   * - irr_bound_a
     - range A, stage 1 and the followers at opposite 3 sigma on I and Q, lowest of four sign patterns
     - at least 34 dB
     - 50.18 dB
     - tt
     - circuit, R1
   * - irr_bound_b
     - the same, range B
     - at least 34 dB
     - 50.01 dB
     - tt
     - circuit, R1
   * - wake_a
     - en rising to within 0.5 dB of an en-high run, range A
     - at most 5 us
     - 0.5 us
     - every corner
     - circuit, R1
   * - wake_b
     - the same, range B
     - at most 5 us
     - 0.5 us
     - every corner
     - circuit, R1
   * - pm_dm
     - summer differential loop, worst of both ranges and the reset state
     - at least 55 deg
     - 81.3 deg
     - fast
     - circuit, R1
   * - pm_cm
     - summer common-mode loop, the same
     - at least 55 deg
     - 86.9 deg
     - fast
     - circuit, R1
   * - startup
     - start of a 1 us supply ramp to within 0.5 dB of a reference run
     - at most 5 us
     - 1.5 us
     - tt
     - circuit, R1
   * - noise_a
     - noise at 2 MHz referred to the differential I input, sources counted
     - at most 40 nV/rtHz
     - 30.0 nV/rtHz
     - tt
     - circuit, R1
   * - noise_b
     - the same at 4 MHz, range B
     - at most 40 nV/rtHz
     - 28.9 nV/rtHz
     - tt
     - circuit, R1
   * - idd
     - active supply current
     - at most 1.7 mA
     - 0.991 mA
     - tt
     - circuit, R1
   * - ipd
     - power-down supply current
     - at most 1 uA
     - 0.217 uA
     - fast
     - circuit, R1
   * - agree_a
     - model against the extracted core, IRR at 2 MHz with the specification's lowest pattern
     - at most 2 dB
     - 0.095 dB
     - tt
     - model and circuit, R1
   * - agree_b
     - the same at 4 MHz
     - at most 2 dB
     - 0.201 dB
     - tt
     - model and circuit, R1
   * - yield (stretch)
     - model draws (1000) reaching 40 dB in both ranges
     - at least 99 %
     - 100 %
     - tt
     - model, R1
   * - rule_lu_b
     - farthest N+ outside a well from a substrate tie in the drawn core
     - at most 20 um
     - 10.8 um
     - (layout)
     - drawn core, R1
   * - rule_wide_space
     - spacing beside a wide metal line, less its rule
     - at least 0 um
     - 0.08 um
     - (layout)
     - drawn core, R1
   * - core_irr
     - the extracted filter core alone, worst over both bands
     - at least 40 dB
     - 54.17 dB
     - fast
     - extracted core, R2

The project holds itself to these rows too. Two goals of R1 hold irr_3sigma_a and
irr_3sigma_b, like irr_bound_a and irr_bound_b, under the worst fixed-seed sample.

.. list-table::
   :header-rows: 1
   :widths: 14 34 12 10 9 21

   * - Row
     - Measures
     - Limit
     - Worst
     - At
     - From
   * - range_centre_a
     - centre of the region above 30 dB image rejection, range A
     - 1.414 to 2.828 MHz
     - 1.618 MHz
     - slow
     - circuit, R1
   * - range_centre_b
     - the same, range B
     - 2.828 to 5.657 MHz
     - 3.229 MHz
     - slow
     - circuit, R1
   * - release_cm_a
     - OTA input common mode at reset release, from its settled level, range A
     - at most 30 mV
     - 12.8 mV
     - fast
     - circuit, R1
   * - release_cm_b
     - the same, range B
     - at most 30 mV
     - 13.0 mV
     - fast
     - circuit, R1
   * - release_step_a
     - largest per-cycle mean of the output after the reset release, off its settled mean, share of the settled amplitude, range A, at the testbench's tone phase
     - at most 10 %
     - 3.9 %
     - slow
     - circuit, R1
   * - release_step_b
     - the same, range B
     - at most 10 %
     - 6.43 %
     - fast
     - circuit, R1
   * - release_step_samples_a
     - the same over 30 fixed-seed mismatch samples, range A
     - at most 20 %
     - 9.56 %
     - tt, sample 17
     - circuit, R1
   * - release_step_samples_b
     - the same, range B
     - at most 20 %
     - 11.28 %
     - tt, sample 3
     - circuit, R1
   * - agree_samples_a
     - model's shift of the image rejection from its own figure without mismatch against the transistors' shift, largest of the band edges and the band minimum, range A, every fixed-seed sample
     - at most 0.1 dB
     - 0.067 dB
     - tt, sample 20
     - model against the circuit, each sample read back, R1
   * - agree_samples_b
     - the same, range B
     - at most 0.1 dB
     - 0.080 dB
     - tt, sample 26
     - model against the circuit, each sample read back, R1
   * - wake_phasor_a
     - en rising to within 5.6 % of the en-high run's per-cycle phasor, range A
     - at most 5 us
     - 0.5 us
     - every corner
     - circuit, R1
   * - wake_phasor_b
     - the same, range B
     - at most 5 us
     - 0.5 us
     - every corner
     - circuit, R1
   * - startup_off
     - start-up current into the reference, share of the reference
     - at most 0.1 %
     - 5.2e-5 %
     - fast
     - circuit, R1
   * - range_switch_ab
     - range_b rising to within 5.6 % of a run held in range B, per-cycle phasor at 4 MHz
     - at most 5 us
     - 0.25 us
     - slow
     - circuit, R1
   * - range_switch_ba
     - range_b falling to within 5.6 % of a run held in range A, at 2 MHz
     - at most 5 us
     - 0.5 us
     - tt
     - circuit, R1
   * - idd_corners
     - active supply current at every corner
     - at most 1.7 mA
     - 1.45 mA
     - fast
     - circuit, R1
   * - irr_3sigma_a
     - range A along the model's worst direction at the length that 0.135 % of 20,000 model draws fall beyond
     - at least 34 dB
     - 53.10 dB
     - tt
     - circuit, direction from the model, R1
   * - irr_3sigma_b
     - the same, range B
     - at least 34 dB
     - 53.01 dB
     - tt
     - circuit, direction from the model, R1
   * - model_noise_a
     - model's noise against the noise bench at 2 MHz
     - at most 10 %
     - 0.82 %
     - tt
     - model and circuit, R1
   * - model_noise_b
     - the same at 4 MHz
     - at most 10 %
     - 2.56 %
     - tt
     - model and circuit, R1
   * - irr_side_a
     - image rejection over 1.6 to 2.4 MHz with side = 1 and the inputs in the other sequence
     - at least 40 dB
     - 54.24 dB
     - fast
     - circuit, R1
   * - irr_side_b
     - the same over 3.2 to 4.8 MHz
     - at least 40 dB
     - 54.18 dB
     - fast
     - circuit, R1
   * - function_side
     - image rejection in the function bench's transient at side = 1, worst of both range centres
     - at least 40 dB
     - 54.61 dB
     - fast
     - circuit, R1
   * - side_switch_a
     - side rising, the inputs turning sequence at the same instant, to within 5.6 % of a run held at side = 1, per-cycle phasor at 2 MHz
     - at most 5 us
     - 0 us
     - every corner
     - circuit, R1
   * - side_switch_b
     - side falling, the same at 4 MHz in range B
     - at most 5 us
     - 0 us
     - every corner
     - circuit, R1
   * - side_step_a
     - largest per-cycle mean after side rises, 2 mV differential offset on Q, share of the settled amplitude, range A
     - at most 10 %
     - 2.33 %
     - slow
     - circuit, R1
   * - side_step_b
     - the same after side falls, range B
     - at most 10 %
     - 3.04 %
     - slow
     - circuit, R1
   * - ctrl_settle_margin_us
     - settled rising after the output has settled, least over power-up, a range change and a side change, ormira_ctrl through d_cosim
     - at least 0 us
     - 0.66 us
     - every corner
     - RTL and circuit, R1
   * - ctrl_failures
     - checks at which ormira_ctrl differs from its testbench's reference model
     - at most 0
     - 0
     - no corner
     - RTL, R1
   * - flow_setup_slack
     - worst setup slack of the routed ormira_ctrl at 40 MHz, slow and fast Liberty
     - at least 0 ns
     - 4.65 ns
     - no corner
     - routed controller, R1
   * - flow_hold_slack
     - worst hold slack of the routed ormira_ctrl, slow and fast Liberty
     - at least 0 ns
     - 0.11 ns
     - no corner
     - routed controller, R1
   * - flow_drc
     - violations left by the detailed router
     - at most 0
     - 0
     - no corner
     - routed controller, R1
   * - flow_lvs
     - mismatches between the routed GDS and netlist, kit's KLayout LVS
     - at most 0
     - 0
     - no corner
     - routed controller, R1
   * - flow_netlist
     - checks at which the routed netlist differs from the testbench's reference model
     - at most 0
     - 0
     - no corner
     - routed controller, R1
   * - core_layout_image
     - the extracted core's own image against the wanted output, worst over both bands
     - at least 70 dB
     - 81.2 dB
     - slow
     - extracted core, R2
   * - core_area
     - area of the drawn core
     - at most 250,000 um2
     - 213,201 um2
     - (layout)
     - drawn core, R2
   * - follower_rout
     - output resistance of the extracted follower at 2 MHz
     - at most 400 ohm
     - 389 ohm
     - slow
     - extracted follower, R4
   * - follower_area
     - area of the drawn follower
     - at most 2,000 um2
     - 1,577 um2
     - (layout)
     - drawn follower, R4
   * - summer_pm_dm
     - differential phase margin of the extracted summer, driven through the filter's last stage
     - at least 55 deg
     - 79.9 deg
     - fast
     - extracted summer, R5
   * - summer_area
     - area of the drawn summer
     - at most 40,000 um2
     - 30,495 um2
     - (layout)
     - drawn summer, R5
   * - bias_iref_supply
     - change of the isum sink current (0.8 of the reference) from 1.14 to 1.26 V
     - at most 10 %
     - 8.26 %
     - slow
     - extracted bias, R6
   * - bias_area
     - area of the drawn bias
     - at most 20,000 um2
     - 9,205 um2
     - (layout)
     - drawn bias, R6
   * - side_ron
     - on-resistance of the extracted side cell, worst of its eight on paths, at 0.65 V
     - at most 500 ohm
     - 398 ohm
     - slow
     - extracted side cell, R7
   * - side_area
     - area of the drawn side cell
     - at most 3,000 um2
     - 1,670 um2
     - (layout)
     - drawn side cell, R7

At the three crossings of R3 (ss, 1.14 V, 85 C with high passives; ss, 1.14 V,
-20 C and ss, 1.14 V, 85 C with low passives) the worst figures are irr_b 51.61 dB,
function_gain 2.88 dB, pm_dm 79.4 degrees, release_step_a 7.0 %, irr_side_b 51.58 dB and
side_step_b 2.8 %. ``make
crossings`` runs every circuit bench at 17 crossings (doc/runs/crossings.txt, design
of commit f42c271), with no row missed; its worst figures are irr_b 51.97 dB, pm_dm
81.3 degrees, noise_a 34.0 nV/rtHz (ss, 1.14 V, 85 C, low passives, where the
specification sets no noise limit) and release_step_a 3.9 %.

Supply current and output common mode
-------------------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Active current
     - Output common mode above 3/8 vdd
   * - tt (1.2 V, 27 C)
     - 0.991 mA
     - 14.2 mV
   * - slow (ss, 1.14 V, -20 C)
     - 0.669 mA
     - 8.4 mV
   * - fast (ff, 1.26 V, 85 C)
     - 1.453 mA
     - 20.0 mV

The figures are the supply bench and the wake bench's settled output common mode in
R1 (rows idd_corners, and the wake logs' ocm figures, which are equal in both ranges
within 0.2 mV). Each follower draws 120 uA at typical. Every current comes from the constant-gm reference, which reads 9.95,
7.18 and 14.1 uA at the three corners, so every block's current scales by about 0.72
at slow and 1.42 at fast. The crossings of R3 draw 0.84 to 1.29 mA.

Image rejection and gain
------------------------

.. image:: img/irr_gain.png

The curves are the AC sweeps of the function bench in both ranges at the three
corners, with every block extracted (``make plots``, design of commit aff949c, before the
no-fill was cut back around the wiring; the extraction then missed most of the blocks'
wiring capacitance, and the wanted gain now reads up to 0.4 dB lower, R1). The
shaded bands are the two IF ranges. The three zeros of each range give three nulls,
and the RC spread of the corners moves them by about 20 %, which the zero placement
keeps inside the rejection region. The wanted-sequence gain from the differential I
input (v(ip) - v(in)) to the output falls slowly with frequency, from 6 to 7 dB at
0.5 MHz to 1 to 2.7 dB at 12 MHz.

Mismatch
--------

.. image:: img/irr_readback.png

At typical, 1000 fixed-seed Monte Carlo samples of the circuit with every block extracted
beside the model's 10^4 draws, and for each sample the model's shift of the band minimum
against the transistors' (``make mc-readback``, doc/runs/mc_readback_1000.txt, design of
commit 22271da, before the side cell; M1 in the README). In each sample a bench reads back every drawn
instance's mismatch draw from ngspice (threshold, factuo, length and width of each MOS
finger, the r3_cmc draws of each resistor, each MIM unit's capacitance) and the model
computes exactly that sample; each side's shift is taken from its own run without
mismatch.

.. list-table::
   :header-rows: 1

   * - Range
     - Slope, model against transistors
     - Spread, transistors (95 % interval)
     - Spread, model
     - 2.3 % point, transistors / model
     - 0.135 % point, transistors (standard error) / model
   * - A
     - 0.998
     - 0.200 dB (0.188 to 0.212)
     - 0.203 dB
     - 53.53 / 53.51 dB
     - 53.13 (0.11) / 53.05 dB
   * - B
     - 0.993
     - 0.201 dB (0.188 to 0.213)
     - 0.209 dB
     - 53.53 / 53.49 dB
     - 53.18 (0.11) / 53.00 dB

The transistors' worst sample reads 52.93 and 52.95 dB, the model's worst of 10^4 draws
52.69 and 52.59 dB. The rows agree_samples_a and agree_samples_b hold the model to each of
the 30 fixed-seed samples of the sign-off run, at most 0.1 dB apart in shift at either
band edge and at the band minimum.

.. image:: img/irr_histogram.png

The second histogram compares the 200 fixed-seed samples of ``make mc`` (design of commit
f42c271, before the side cell; doc/runs/monte_carlo_200_extracted_samples.csv), the
1000 draws of the yield row (``make model``, doc/runs/model_draws_tt.txt) and both
bounds (same model record). The 200 samples spread by 0.23 and 0.24 dB, inside the
sampling error of M1's 0.200 and 0.201 dB; with every block from its schematic the
spread is 0.32 dB (doc/runs/monte_carlo_200_schematic.txt), which we take to come mostly
from the extracted follower drawing each finger's length apart (no run here separates
it). The 1000 draws spread by 0.205 and 0.207 dB, 52.80 and 52.71 dB at worst, and all
keep 40 dB in both ranges, which is the stretch row.

The specification's pattern moves stage 1's I branches (resistor, capacitor units and
switch) and the I followers by 3 sigma of the kit's mismatch at the drawn sizes, and
the Q branches and followers the opposite way, in the four combinations of signs. A
follower's 3 sigma moves its transistor's, its current source's and its drain switch's
threshold, beta and length along the gradient of its output resistance, so that Rout
moves by 3 sigma of its own spread; every finger of a part moves by the part's sigma
(threshold and beta over the part's area, beta with the width draw, length over the
square root of its finger count). At typical the lowest pattern reads 50.23 and 50.11 dB,
3.4 and 3.5 dB below the worst of the 30 samples in R1.

That pattern lies far from typical and says nothing of yield. The statistical bound is
the direction in which the model's complex image grows fastest, at the worst band point
(1.6 and 3.2 MHz at typical), scaled to the length that 0.135 % of 20,000 model draws
fall beyond: 3.13 and 3.03 sigma. Simulated on the transistors it reads 53.10 and
53.07 dB, 0.03 and 0.11 dB under the transistors' own 0.135 % point of M1 (53.13 and
53.18 dB, standard error 0.11 dB), under the worst of the 30 samples, and 0.140 % of the
draws fall below each (R1). The direction is led by the stage-1 resistors (1.3 to 1.5
sigma each). The model's basis search also gives a corner of every part that matters at
3 sigma (46 and 44 parts, 20 sigma from typical), which reads 48.64 and 48.69 dB and is
not a bound.

Noise
-----

.. image:: img/noise_contributors.png

The noise bench refers the output noise density to the differential I input by
dividing by the wanted-sequence gain, with Q driven in the wanted sequence and the
1 kohm sources counted. Referred per side, each figure would halve. The contributors,
from the noise bench at typical with every block extracted (``make plots``, design of
commit aff949c, before the no-fill was cut back; R1 reads 30.0 and 28.9 nV/rtHz), add in quadrature
to 29.0 nV/rtHz in range A and 27.3 nV/rtHz in range B. The largest are the stage-3 resistors (17.4 and 17.7), the
OTA input pair (14.9 and 14.4), Rdc across Cf (11.2 and 6.1) and the OTA first-stage
loads (7.6 and 7.5). The filter's and the summer's devices are sorted by their nets in
the extracted netlists.

Power-down and wake-up
----------------------

.. image:: img/wake_slow.png

With en low the follower drains are open, the bias reference, its mirrors and the
Vocm divider are off, the summer's reset switches are closed and its outputs are held
low, so the sense node of the common-mode loop and the summing nodes rest near ground.
The inputs may stay at 0.75 V. The block then draws 0.217 uA at fast (R1).

When en rises, the bias starts, the followers bring the filter to its common mode, and
the summer runs at once: its reset pulls each summing node through 160 kohm to the
common-mode loop's sense node, which sits at the output common mode and so at the
summing nodes' own operating level, and it never shorts Cf. The reset state therefore
has the operating gain and phase. The reset opens when the bias's ready timer runs out
(about 1.4 us after en at typical, 2.2 us at slow and 1.0 us at fast). The plot is the
wake bench at slow in range A (``make plots``), with en at 2 us (dotted) and the reset
release (dashed).

- Wake-up: the output's per-cycle phasor is within 5.6 % (0.5 dB) of the en-high run
  0.5 us after en at every corner in both ranges (wake_phasor_a and wake_phasor_b,
  R1). This is the datasheet's wake-up figure, because it sees phase as well as
  amplitude. The amplitude rows wake_a and wake_b read the same 0.5 us at worst. With
  the first reset, which shorted Cf through 100 kohm, the amplitude row of range B read
  early (1.25 us against 2.25 us), because the reset state cost only 0.24 dB there but
  24 degrees.
- Reset release: the step depends on the tone's phase at the release, and the figures
  are at the testbench's phase (I as a cosine from the start of the run), which is not
  swept. There the largest per-cycle mean of the differential output after the
  release, off its settled mean, is 3.87 % of the settled amplitude in range A and
  6.43 % in range B at worst over the corners, and 9.56 and 11.28 % at worst over 30
  fixed-seed mismatch samples at typical (R1). The step is
  the OTA's offset (0.38 mV a sigma) times about 13 while the reset is closed, decaying
  with Rdc Cf.
- Start-up from a 1 us supply ramp, en high: 1.5 us at worst (tt, R1).

Range change
------------

A change of range_b with the tone running settles within one cycle of the new range's
centre: the per-cycle phasor is within 5.6 % of a run held in the new range 0.25 us
after range_b rises (4 MHz) and 0.5 us after it falls (2 MHz) at worst over the
corners (range_switch_ab and range_switch_ba, R1), and likewise at the crossings (R3).
The phasor figure leaves out a DC step, and a change leaves one. The step depends on the
tone's phase at the change. The figures are at the testbench's phase (I as a cosine from
the start of the run), which is not swept: there the largest per-cycle mean of the
differential output is 2.3 to 2.7 % of the amplitude from A to B and 8.0 to 9.6 % from
B to A over the first cycle, decaying within a few microseconds (range switch logs of
R1).

Side select
-----------

The receiver picks the LO injection side per channel. With high-side injection the
wanted channel arrives with Q leading I, and side = 1 lets the filter pass it: the side
cell in front of the followers crosses qp and qn, so the filter sees exactly the
sequence of side = 0 behind the swap, and image rejection, gain and the mismatch
patterns are those of side = 0. The cell is eight CMOS transmission gates (PMOS 64/0.13 um
in eight fingers, NMOS 8/0.13 um). I passes straight through, and every follower gate
sees one gate on and one off, so the swap adds no I/Q asymmetry. Its on-resistance at the
lowest instantaneous input (0.65 V), where the NMOS is off, is 398 ohm at slow
(side_ron, R7), and it adds about 2 nV/rtHz beside the sources' 4.1.

- Image rejection at side = 1 with the inputs in the other sequence: 54.24 dB in range A and 54.18 dB in range B at worst (fast), within
  0.018 dB of side = 0 at every corner, and 54.61 dB in the transient (fast)
  (irr_side_a, irr_side_b and function_side, R1).
- A side change with the tone running, the inputs turning sequence at the same instant:
  the per-cycle phasor is within 5.6 % of a run held in the new setting within
  its first tone cycle at every corner (0 us: the phasor never leaves the band) (side_switch_a and side_switch_b, R1).
- Crossing Q also flips the mixer's differential DC offset on Q, which the filter and Cin
  pass to the output as a step decaying with Rdc Cf. With 2 mV on Q the largest per-cycle
  mean after the change is at most 2.3 % in range A and 3.0 % in range B (slow) of the amplitude (side_step_a and side_step_b,
  R1). The interface therefore asks for a differential offset on Q of 2 mV or less. The
  controller's change count does not wait for that decay, which the 10 % limit covers.

The controller
--------------

ormira_ctrl (rtl/ormira_ctrl.sv) is synthesisable SystemVerilog clocked by the receiver's
40 MHz reference. It drives ormira's en, range_b and side from the channel word that the
PLL takes, and tells the receiver when the filter has settled. It is not inside the
analog cell: the integrator's digital flow places it from its RTL.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - 40 MHz reference clock
   * - rst_n
     - input
     - asynchronous active-low reset, released through two flip-flops
   * - rx_on
     - input
     - receiver on request; en follows it one clock later
   * - chan[6:0], wide, chan_load
     - input
     - channel word and its one-cycle strobe, taken at any time, in power-down too
   * - high_side_below[6:0]
     - input
     - static threshold: channels below it use high-side injection
   * - en, range_b, side
     - output
     - registered controls to ormira: en = rx_on, range_b = wide, side = 1 when chan is
       below high_side_below
   * - settled
     - output
     - 1 once the filter has settled in its present setting

Every output is a register, so the analog controls never glitch. A strobe takes the
channel word on the next rising edge, and range_b and side change on that edge; the PLL
reads side as well, so the LO and the filter always agree. settled is 0 in reset, while en
is 0, and for the wake count after en rises. It falls on the edge at which range_b or side
changes and rises again after the change count. A change during a count restarts the
count, and a change during the wake count keeps the longer remainder. A strobe in
power-down changes range_b and side at once and leaves settled at 0.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Cycles
     - Time
     - Sized on
   * - WAKE_CYCLES
     - 160
     - 4 us
     - the summer's reset release at slow, 2.16 us after en (margin 1.85); the output's
       phasor settles 0.54 us after en
   * - CHANGE_CYCLES
     - 40
     - 1 us
     - the slowest change at slow, range A to B, 0.34 us (margin 2.9)

The controller runs in Icarus through d_cosim with the transistors at every corner
(ctrl_settle, R1): power-up with a strobe in power-down, a range change, a side change
with a range strobe during its count, and a reset mid-run, with 2 mV of offset on Q.
settled never rises before the output has settled (phasor within 5.6 % of a run held in
the setting, per-cycle mean within 10 % of the amplitude); it rises no sooner than
0.66 us after the output has settled. Routed on ihp-sg13g2 by the kit's ORFS platform at 40 MHz
(``make flow``) it takes 138 cells and closes with 4.65 ns of setup and 0.11 ns
of hold slack over the slow and fast corners, no routing violation, and the kit's KLayout
LVS matching the routed GDS (flow rows, R1).

.. image:: img/side_change_slow.png

The plot is the d_cosim bench at slow (``make plots``, doc/runs/ctrl_settle_slow.txt):
side falls at 10 us and a strobe during the count moves range_b at 10.5 us, which restarts
the count; settled rises 1 us later.

The model
---------

The model (model/, ``python3 -m model``) solves the nodal equations of the filter at
each frequency, Y(w) V = I, for the three stages' branch and switch nodes. Each
follower is a Thevenin source, its gain times the input behind its output resistance.
Each branch is its rppd resistance R, with half its substrate capacitance at each
end, from the stage input to the branch node, a fixed capacitor half from the branch
node to the next branch's input, and a switched half through the switch (Ron in
range A; its off admittance in range B) with the 2 Mohm keep resistor across it. The
summer's inputs load the stage-3 nodes as a four-port, I = Y_s V, and its output is
the weighted sum w . V of those nodes. Image rejection is the ratio of the outputs
for the wanted and the image input sequence. Noise is summed through the adjoint of
the same equations: 4kT/R for each resistor and switch, the followers' own noise and
the 1 kohm sources through each follower's gain, and the summer's input-referred
noise, all referred to the differential I input as the noise bench refers them.

Its parameters come from block simulations that the benches make at the same corner
through the same netlist, with the header's library sections without _mismatch
(tools/model_params.py): each size of resistor, capacitor and switch simulated alone at
the filter's DC level (R at DC, C and the off switch at the range centres, Ron from a
1 mV step and again with its threshold, its beta or its length one sigma high, and with
its DC level 10 mV higher), the follower's level, complex gain, output resistance and
noise with the bias cell running, the same with each of its transistor's, its current
source's and its drain switch's threshold, beta and length alone at +3 and -3 sigma,
the second-order response to the spread between a part's fingers (copies whose fingers
go in turn up and down by 2 of their own sigmas), the summer's input admittances, output
weights and noise with each input driven alone, and every plain capacitance of the
extracted core summed by pair of model nets. Every value is printed with twelve digits.
The mismatch sigma of each part comes from the kit's formulas that the worst-case bench
uses (tools/mismatch.py); a switch's Ron sigma comes from its measured sensitivities. In
range A each branch's switches also move with the output level of that branch's
follower. The draws give every resistor, capacitor unit and switch its own normal, and
every finger of each follower part its own threshold, beta and length, as the kit draws
an extracted follower. The side cell's on path in front of each follower (its NMOS and
PMOS fingers) counts as two more follower parts, measured on a follower driven through a
copy of that path: its PMOS's gate-channel capacitance sits on the gate node behind the
1 kohm source, so its length draw turns the branch's phase. A one-stage test against the reference's closed forms, built from
the filter's own branch elements, planted model bugs and the parameter checks are in
tests/.

Agreement in ``make model`` (the same benches that R1 runs, on the design of commit aff949c,
before the no-fill was cut back), image rejection at the range
centres with the specification's lowest pattern at each corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - 2 MHz, model
     - 2 MHz, circuit
     - 4 MHz, model
     - 4 MHz, circuit
     - Noise at 2 and 4 MHz, model / bench
   * - tt
     - 54.27 dB
     - 54.29 dB
     - 53.82 dB
     - 53.85 dB
     - 29.2 / 29.0, 28.0 / 27.3 nV/rtHz
   * - slow
     - 50.38 dB
     - 50.36 dB
     - 50.40 dB
     - 50.41 dB
     - 26.4 / 26.0, 26.0 / 25.1 nV/rtHz
   * - fast
     - 50.59 dB
     - 50.59 dB
     - 50.41 dB
     - 50.42 dB
     - 33.4 / 33.3, 30.6 / 30.1 nV/rtHz

The model's noise reads 0.3 % to 3.4 % over the noise bench's (agreement bench logs of
``make model``, doc/runs/model_tt.txt, model_slow.txt and model_fast.txt). With the summer extracted, its measured input-referred noise is taken from
the extracted netlist as well; the model still leaves out the output load and the bias.

Drawn blocks
------------

Every block is drawn by a short gdstk script of its own in layout/ that places the kit's
KLayout PCells and wires them with straight metal (layout/kit.py holds what the scripts
share), and each is signed off alone: DRC in the kit's KLayout decks, LVS against its
schematic, extraction, and one row on the extracted block at every corner (R2, R4 to
R7). The whole circuit simulates the top's schematic with every block extracted. The
pictures are made by layout/plot_layout.py (``make layout-plot``).

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Area, budget
     - Its own row, worst over the corners
   * - ormira_ppf
     - 687.4 x 310.2 um
     - 0.2132 mm2, 0.25 mm2
     - core_irr 54.17 dB (fast), core_layout_image 81.2 dB (slow)
   * - ormira_follower (four)
     - 66.7 x 23.7 um
     - 0.0016 mm2, 0.002 mm2
     - follower_rout 389 ohm (slow), at most 400 ohm
   * - ormira_summer
     - 195.0 x 156.4 um
     - 0.0305 mm2, 0.04 mm2
     - summer_pm_dm 79.9 degrees (fast), at least 55
   * - ormira_bias
     - 100.0 x 92.0 um
     - 0.0092 mm2, 0.02 mm2
     - bias_iref_supply 8.3 % (slow), at most 10 %
   * - ormira_side
     - 61.5 x 27.2 um
     - 0.0017 mm2, 0.003 mm2
     - side_ron 398 ohm (slow), at most 500 ohm

.. image:: img/ormira_ppf_layout.png

The filter core stands stages 1 to 3 left to right. Each stage's sixteen capacitor units
form a common-centroid array in which every branch has one unit in each row and each
column and its fixed and switched pairs share the centroid. Dummy MIM strips 5 um wide
line the array's outer edges at the units' own gap. Each column's channel carries four
track pairs, the top plate's on Metal4 and the bottom plate's on Metal2, between vss
shields, and every track ends at its own strap, so each branch has one track of each
length. Below each array a Metal3 spine segment holds that stage's inputs, nodes and
switch nodes between vss shields, and under it lie the stage's resistor bank (four
rppd with a dummy at each end, in one orientation and current direction) and its four
range switches with their keep resistors. Tie rings surround every array and resistor
bank, a tie strip runs along the spine, and no-fill blocks cover the arrays, banks and
spine on every fill layer but Activ (see the pending list). Against its schematic the
extracted core loses 0.36 dB of wanted-tone gain at 2 MHz and 0.59 dB at 4 MHz at every
corner (``make core-gain``, doc/runs/core_gain.txt, design of commit d23cebb). Its own image, the extracted
response against a copy with every capacitance averaged over the four-branch rotation,
lies 81.2 dB under the wanted output at worst (slow, range B) and 89.3 dB in range A
(R2). The kit's own KLayout LVS deck matches the core (``make kit-lvs``,
doc/runs/kit_lvs.txt).

.. image:: img/ormira_follower_layout.png

The follower draws its transistor as one row of eight 10 um fingers and its current
source as one row of twelve 7.2 um fingers, each row with a dummy finger at each end,
so that each finger draws its own threshold and length in the extraction. The PMOS
drain switch sits beside them in its own well. The worst-case bench moves every finger
of a part by the part's sigma (threshold and beta over the part's area, length over the
square root of the finger count).

.. image:: img/ormira_summer_layout.png

The summer draws its PMOS input pair as a common-centroid quad of four 150 um halves and
the CMFB pair likewise, Cin and Cf as 0.5 pF units of one size in one array of two rows
(each summing node's row holds its two Cin pairs mirrored about its Cf) with dummy strips
around it, and the two Rdc side by side between end dummies. Its own row drives the four
inputs through a copy of the filter's last stage (its rppd, its range A capacitor units
and switch), with the stage-2 nodes held at 0.35 V.

.. image:: img/ormira_bias_layout.png

The bias draws the beta multiplier's 1:4 pair in one row, xm1 between two units of xm2 on
each side with a dummy at each end, the Vocm divider as one string of eight equal rhigh
segments with end dummies, and the ready timer's leak string beside the reference
resistor. Its own row reads the isum sink current, which is 0.8 of the reference, from
1.14 to 1.26 V: 8.3 % at slow. Most of it is the sink's own output conductance, since its
drain follows vdd with no cascode; the reference itself moved by 2.0 % at slow in a
scratch deck with device probes on the schematic (not kept).

.. image:: img/ormira_side_layout.png

The side cell draws one slice for each follower gate, gip, gin, gqp and gqn left to right,
each with its two transmission gates (the on path and the off copy) as one PMOS row above
one NMOS row. The four slices are one drawing moved along x, so extraction gives the four
gate nets the same wiring (19.64 to 19.66 fF, sum of the extracted capacitances on each
net); the side inverters stand at the right end.

The kit's density deck fails the global minimum density on most layers of every block,
as an unfilled block does; each block is judged again at chip level after fill
(``make density``, doc/runs/density.txt).

The macro
---------

.. image:: img/ormira_layout.png

Ormira is placed as one hard macro of 933.58 x 358.665 um (0.335 mm2, R8), drawn by
layout/ormira.py from the blocks' own GDS. The filter core spans the top. Under its left
half the four followers (qn, in, qp, ip from the left) sit side by side next to the side
cell, and the summer stands above the bias on the right. Each I/Q net from the side cell
to the followers and from the followers to the core runs the full span of one shielded
bus, so that the four paths see the same wiring, and the core's four outputs reach the
summer along routes of one length between shields. The supplies run on TopMetal1 rails
along the row and TopMetal2 straps beside the core. The control pins carry no antenna
diode yet, because the kit's dantenna model stopped every transient at a control edge
(design notes); the integrator's antenna check must cover them. The estimated wire loads that the top's schematic carried before
the macro was drawn are now taken from its extraction, less the blocks' own: 92 fF on each
follower gate, 113 fF on each core input, 24 fF on each core output, 83 fF on nbias, 77 fF
on pd and 12 fF on ready (benches/ormira_wires.spice). Every bench of the whole circuit
includes them.

Every pin is a pin shape with its label on metal at the macro's edge. Coordinates are
from the macro's lower left corner, as the LEF gives them (``make lef``).

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Edge
     - Position
   * - qn, qp, in, ip
     - Metal4, 0.3 um wide
     - bottom
     - x = 298.59, 299.79, 300.99, 302.19 um
   * - side
     - Metal4, 0.3 um wide
     - bottom
     - x = 366.36 um
   * - outp, outn
     - Metal4, 0.3 um wide
     - bottom
     - x = 726.40, 727.60 um
   * - en
     - Metal4, 0.3 um wide
     - bottom
     - x = 732.00 um
   * - range_b
     - Metal3, 0.6 um wide
     - left
     - y = 91.135 um
   * - vss
     - TopMetal2, 3 um wide
     - bottom
     - x = 7.7 to 10.7 um
   * - vdd
     - TopMetal2, 3 um wide
     - bottom
     - x = 12.7 to 15.7 um

The whole macro is signed off as its own block (R8): the kit's KLayout DRC, LVS of the
flat layout against the top's schematic with every block's own (238 devices),
extraction (9,603 fF of wiring), signoff's check of the LEF abstract (11 pins, no
uncovered metal), and the irr bench's sources, load and sweeps on the flat extraction:
54.25 dB over range A and
54.18 dB over range B at worst (fast; macro_irr_a and macro_irr_b), against 54.24 and
54.17 dB for the top's schematic with the blocks extracted leaf by leaf (irr_a and irr_b,
R1) The worst-case mismatch bench has not been run on the flat extraction yet.

Views
-----

.. list-table::
   :header-rows: 1

   * - View
     - Files
     - Built by
   * - SPICE, one subcircuit a block and the top
     - cells/ormira_*.spice, cells/ormira.spice
     - written by hand
   * - Wiring between the blocks, for benches of the top's schematic
     - benches/ormira_wires.spice
     - from the macro's extraction (``signoff extract signoff/ormira_macro.toml ormira``)
   * - GDS of every block and of the macro
     - build/gds/\*.gds (never committed)
     - ``make gds`` (layout/\*.py)
   * - LEF abstract of the macro
     - build/lef/ormira.lef (never committed)
     - ``make lef`` (Magic, layout/ormira_lef.tcl)
   * - Extracted netlists
     - build/signoff/\*/netlists/ (never committed)
     - ``make signoff``
   * - xschem symbol and testbench
     - xschem/ormira.sym, xschem/ormira_tb.sch
     - written by hand; tests/test_xschem.py netlists and simulates the testbench
   * - Controller RTL
     - rtl/ormira_ctrl.sv
     - written by hand; ``make flow`` places and routes it
   * - Numpy model
     - model/
     - ``python3 -m model``; its parameters by ``make model``
