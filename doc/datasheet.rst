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

   ip,in,qp,qn    4 x ormira_follower    ormira_ppf (3 stages)           ormira_summer            outp,outn
   ---1k--->[SF]--->--------------------->[S1]-->[S2]-->[S3]-->4 x Cin-->[OTA + CMFB]--Cf||Rdc--> 20k, 2p/side
                      ^                     ^ range switches                ^
   en --------------->[ormira_bias: constant-gm, start-up, power-down, mirrors, Vocm, ready timer]
   range_b -------------------------------> inverting gate driver (inside ormira_ppf)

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
     - 3/8 vdd common mode, 8.4 to 20.0 mV above it
     - differential IF, for 20 kohm across the pair and 2 pF per side
   * - en
     - input
     - CMOS
     - 1 runs the block, 0 powers it down
   * - range_b
     - input
     - CMOS
     - 0 selects range A (1.6 to 2.4 MHz), 1 selects range B (3.2 to 4.8 MHz)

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

Every figure below comes from the release runs on the design of commit abec3b2,
recorded by ``make release`` with their tables and their figures at every corner and
sample:

- R1: ``signoff run signoff/ormira.toml --release``, SIGNOFF PASS (doc/runs/release_ormira.md).
- R2: ``signoff run signoff/ormira_ppf.toml --release`` (the drawn core alone), SIGNOFF PASS
  (doc/runs/release_ormira_ppf.md).
- R3: ``signoff run signoff/ormira_crossings.toml --release`` (three crossings), SIGNOFF PASS
  (doc/runs/release_ormira_crossings.md).

The filter core is drawn, and every circuit figure is simulated with its extracted
netlist (wiring capacitance included) inside the whole circuit. The followers, the
summer and the bias are simulated from their schematics with junction areas and
estimated wire loads, which is why signoff's own table marks those rows "met on the
schematic". Each figure is the worst over the corners that its row names.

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
     - 64.1 dB
     - tt
     - circuit, R1
   * - function
     - the same at every corner
     - at least 40 dB
     - 54.6 dB
     - fast
     - circuit, R1
   * - function_gain
     - wanted-tone gain from the differential I input, worse range centre
     - at least -3 dB
     - 2.81 dB
     - slow
     - circuit, R1
   * - irr_a
     - image rejection over 1.6 to 2.4 MHz, range A
     - at least 40 dB
     - 54.31 dB
     - fast
     - circuit, R1
   * - irr_b
     - image rejection over 3.2 to 4.8 MHz, range B
     - at least 40 dB
     - 54.10 dB
     - fast
     - circuit, R1
   * - irr_mismatch_a
     - range A, worst of 30 fixed-seed mismatch samples
     - at least 34 dB
     - 52.50 dB
     - tt, sample 4
     - circuit, R1
   * - irr_mismatch_b
     - range B, worst of 30 fixed-seed mismatch samples
     - at least 34 dB
     - 52.62 dB
     - tt, sample 4
     - circuit, R1
   * - irr_bound_a
     - range A, stage 1 and the followers at opposite 3 sigma on I and Q, lowest of four sign patterns
     - at least 34 dB
     - 48.20 dB
     - tt
     - circuit, R1
   * - irr_bound_b
     - the same, range B
     - at least 34 dB
     - 48.01 dB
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
     - fast
     - circuit, R1
   * - pm_dm
     - summer differential loop, worst of both ranges and the reset state
     - at least 55 deg
     - 83.7 deg
     - fast
     - circuit, R1
   * - pm_cm
     - summer common-mode loop, the same
     - at least 55 deg
     - 84.3 deg
     - fast
     - circuit, R1
   * - startup
     - start of a 1 us supply ramp to within 0.5 dB of a reference run
     - at most 5 us
     - 1.5 us
     - slow
     - circuit, R1
   * - noise_a
     - noise at 2 MHz referred to the differential I input, sources counted
     - at most 40 nV/rtHz
     - 30.5 nV/rtHz
     - tt
     - circuit, R1
   * - noise_b
     - the same at 4 MHz, range B
     - at most 40 nV/rtHz
     - 29.6 nV/rtHz
     - tt
     - circuit, R1
   * - idd
     - active supply current
     - at most 1.7 mA
     - 0.912 mA
     - tt
     - circuit, R1
   * - ipd
     - power-down supply current
     - at most 1 uA
     - 0.199 uA
     - fast
     - circuit, R1
   * - agree_a
     - model against the extracted core, IRR at 2 MHz with the specification's lowest pattern
     - at most 2 dB
     - 0.101 dB
     - tt
     - model and circuit, R1
   * - agree_b
     - the same at 4 MHz
     - at most 2 dB
     - 0.082 dB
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
     - 5.408 um
     - (layout)
     - drawn core, R1
   * - rule_wide_space
     - spacing beside a wide metal line, less its rule
     - at least 0 um
     - 0.26 um
     - (layout)
     - drawn core, R1
   * - core_irr
     - the extracted filter core alone, worst over both bands
     - at least 40 dB
     - 54.10 dB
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
     - 10.7 mV
     - fast
     - circuit, R1
   * - release_cm_b
     - the same, range B
     - at most 30 mV
     - 10.9 mV
     - fast
     - circuit, R1
   * - release_step_a
     - largest per-cycle mean of the output after the reset release, off its settled mean, share of the settled amplitude, range A
     - at most 10 %
     - 0.74 %
     - slow
     - circuit, R1
   * - release_step_b
     - the same, range B
     - at most 10 %
     - 4.77 %
     - tt
     - circuit, R1
   * - release_step_samples_a
     - the same over 30 fixed-seed mismatch samples, range A
     - at most 20 %
     - 6.61 %
     - tt, sample 3
     - circuit, R1
   * - release_step_samples_b
     - the same, range B
     - at most 20 %
     - 8.49 %
     - tt, sample 15
     - circuit, R1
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
     - tt, slow
     - circuit, R1
   * - range_switch_ba
     - range_b falling to within 5.6 % of a run held in range A, at 2 MHz
     - at most 5 us
     - 0.5 us
     - tt, fast
     - circuit, R1
   * - idd_corners
     - active supply current at every corner
     - at most 1.7 mA
     - 1.34 mA
     - fast
     - circuit, R1
   * - irr_3sigma_a
     - range A along the model's worst direction at the length that 0.135 % of 20,000 model draws fall beyond
     - at least 34 dB
     - 52.41 dB
     - tt
     - circuit, direction from the model, R1
   * - irr_3sigma_b
     - the same, range B
     - at least 34 dB
     - 52.21 dB
     - tt
     - circuit, direction from the model, R1
   * - model_noise_a
     - model's noise against the noise bench at 2 MHz
     - at most 10 %
     - 4.17 %
     - tt
     - model and circuit, R1
   * - model_noise_b
     - the same at 4 MHz
     - at most 10 %
     - 5.72 %
     - tt
     - model and circuit, R1

At the three crossings of R3 (ss, 1.14 V, 85 C with high passives; ss, 1.14 V,
-20 C and ss, 1.14 V, 85 C with low passives) the worst figures are irr_b 51.4 dB,
function_gain 2.65 dB, pm_dm 81.4 degrees and release_step_b 5.0 %. ``make
crossings`` runs every circuit bench at 17 crossings (doc/runs/crossings.txt, design
of commit abec3b2), with no row missed; its worst figures are irr_b 51.4 dB, pm_dm
81.4 degrees, noise_a 35.8 nV/rtHz (ss, 1.14 V, 85 C, low passives, where the
specification sets no noise limit) and release_step_b 5.1 %.

Supply current and output common mode
-------------------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Active current
     - Output common mode above 3/8 vdd
   * - tt (1.2 V, 27 C)
     - 0.912 mA
     - 14.2 mV
   * - slow (ss, 1.14 V, -20 C)
     - 0.614 mA
     - 8.5 mV
   * - fast (ff, 1.26 V, 85 C)
     - 1.340 mA
     - 20.0 mV

The figures are the supply bench and the wake bench's settled output common mode in
R1 (rows idd_corners, and the wake logs' ocm figures, which are equal in both ranges
within 0.2 mV). Every current comes from the constant-gm reference, which reads 9.95,
7.18 and 14.1 uA at the three corners, so every block's current scales by about 0.72
at slow and 1.42 at fast. The crossings of R3 draw 0.77 to 1.18 mA.

Image rejection and gain
------------------------

.. image:: img/irr_gain.png

The curves are the AC sweeps of the function bench in both ranges at the three
corners, with the extracted core (``make plots``, design of commit abec3b2). The
shaded bands are the two IF ranges. The three zeros of each range give three nulls,
and the RC spread of the corners moves them by about 20 %, which the zero placement
keeps inside the rejection region. The wanted-sequence gain from the differential I
input (v(ip) - v(in)) to the output falls slowly with frequency, from 6 to 7 dB at
0.5 MHz to 1 to 2.7 dB at 12 MHz.

Mismatch
--------

.. image:: img/irr_histogram.png

The histogram compares, at typical, the 200 fixed-seed Monte Carlo samples of the
transistors with the extracted core (``make mc``,
doc/runs/monte_carlo_200_extracted_samples.csv), the model's 1000 draws
(``make model``, doc/runs/model_draws_tt.txt) and both bounds (same model record,
design of commit abec3b2). The transistors' worst samples are 52.50 and 52.45 dB,
their spread 0.35 and 0.36 dB a sigma. The model's draws spread by 0.30 and 0.32 dB,
about 15 % narrower for a cause not yet found (design notes), with 52.28 and 52.11 dB
at worst. All 1000 draws keep 40 dB in both ranges, which is the stretch row.

The specification's pattern moves stage 1's I branches (resistor, capacitor units and
switch) and the I followers by 3 sigma of the kit's mismatch at the drawn sizes, and
the Q branches and followers the opposite way, in the four combinations of signs. A
follower's 3 sigma moves its transistor's and its current source's threshold, beta and
length along the gradient of its output resistance, so that Rout moves by 3 sigma of
its own spread (4.3 ohm at typical, against 3 times the kit's 1.39 ohm, ``make
spread``). At typical the lowest pattern reads 48.20 and 48.01 dB, 4.3 and 4.6 dB
below the worst of the 30 samples in R1.

That pattern lies about 12 sigma from typical and says nothing of yield. The
statistical bound is the direction in which the model's complex image grows fastest,
at the worst band point (1.6 and 3.2 MHz at typical), scaled to the length that
0.135 % of 20,000 model draws fall beyond: 3.23 and 3.21 sigma. Simulated on the
transistors it reads 52.41 and 52.21 dB, under the worst of the 30 samples, and 0.17
and 0.11 % of the draws fall below those figures (R1). The direction is led by the
four follower transistors' lengths (1.2 sigma each), the largest single contributors.
The model's basis search also gives a corner of every part that matters at 3 sigma
(46 and 44 parts, 20 sigma from typical), which reads 47.41 and 47.23 dB and is not a
bound.

Noise
-----

.. image:: img/noise_contributors.png

The noise bench refers the output noise density to the differential I input by
dividing by the wanted-sequence gain, with Q driven in the wanted sequence and the
1 kohm sources counted. Referred per side, each figure would halve. The contributors,
from the noise bench at typical (``make plots``, design of commit abec3b2, the same
figures as R1), add in quadrature to 30.5 nV/rtHz in range A and 29.6 nV/rtHz in
range B. The largest are the stage-3 resistors (18.2 and 19.1), the OTA input pair
(15.9 and 15.9), Rdc across Cf (11.8 and 6.6) and the OTA first-stage loads (8.2 and
8.3). The filter devices are sorted into stages by their nets in the extracted
netlist.

Power-down and wake-up
----------------------

.. image:: img/wake_slow.png

With en low the follower drains are open, the bias reference, its mirrors and the
Vocm divider are off, the summer's reset switches are closed and its outputs are held
low, so the sense node of the common-mode loop and the summing nodes rest near ground.
The inputs may stay at 0.75 V. The block then draws 0.199 uA at fast (R1).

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
- Reset release: the largest per-cycle mean of the differential output after the
  release, off its settled mean, is 0.74 % of the settled amplitude in range A and
  4.77 % in range B at worst over the corners, and 6.61 and 8.49 % at worst over 30
  fixed-seed mismatch samples at typical (R1). Most of the range B figure is the
  filter's own start-up transient with the tone running (design notes). The step is
  the OTA's offset (0.38 mV a sigma) times about 13 while the reset is closed, decaying
  with Rdc Cf.
- Start-up from a 1 us supply ramp, en high: 1.5 us at worst (slow, R1).

Range change
------------

A change of range_b with the tone running settles within one cycle of the new range's
centre: the per-cycle phasor is within 5.6 % of a run held in the new range 0.25 us
after range_b rises (4 MHz) and 0.5 us after it falls (2 MHz) at worst over the
corners (range_switch_ab and range_switch_ba, R1), and likewise at the crossings (R3).
The phasor figure leaves out a DC step, and a change leaves one: the largest per-cycle
mean of the differential output is 2.4 to 2.7 % of the amplitude from A to B and 8.1
to 9.7 % from B to A over the first cycle, decaying within a few microseconds (range
switch logs of R1 and R3).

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
through the same netlist (tools/model_params.py): each size of resistor, capacitor
and switch simulated alone at the filter's DC level (R at DC, C and the off switch at
the range centres, Ron from a 1 mV step and again with its threshold or its beta one
sigma high), the follower's level, gain, output resistance and noise with the bias
cell running, the same with each of its transistor's and its current source's
threshold, beta and length alone at +3 and -3 sigma, and the summer's input
admittances, output weights and noise with each input driven alone. The mismatch
sigma of each part comes from the kit's formulas that the worst-case bench uses
(tools/mismatch.py); a switch's Ron sigma comes from its measured sensitivities. The
draws give every resistor, capacitor unit, switch and follower parameter its own
normal. A one-stage test against the reference's closed forms, built from the
filter's own branch elements, planted model bugs and the parameter checks are in
tests/.

Agreement in R1, image rejection at the range centres with the specification's
lowest pattern at each corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - 2 MHz, model
     - 2 MHz, circuit
     - 4 MHz, model
     - 4 MHz, circuit
     - Noise at 2 and 4 MHz, model / bench
   * - tt
     - 50.93 dB
     - 51.03 dB
     - 50.63 dB
     - 50.71 dB
     - 29.2 / 30.5, 27.9 / 29.6 nV/rtHz
   * - slow
     - 48.33 dB
     - 48.30 dB
     - 48.26 dB
     - 48.33 dB
     - 26.4 / 27.4, 25.9 / 27.2 nV/rtHz
   * - fast
     - 48.27 dB
     - 48.33 dB
     - 49.19 dB
     - 49.24 dB
     - 33.4 / 35.0, 30.5 / 32.6 nV/rtHz

The model leaves out the output load and the bias and common-mode circuits, about
3.4 nV/rtHz in the noise bench, so it reads 3.6 to 6.5 % low.

Drawn filter core
-----------------

.. image:: img/ormira_ppf_layout.png

The filter core (1131.6 by 410.9 um) is drawn by layout/ormira_ppf.py from the kit's
PCells and pictured by layout/plot_core.py (``make layout-plot``). Stages 1 to 3
stand left to right. Each stage's sixteen capacitor units form a common-centroid
array in which every branch has one unit in each quadrant, inside a ring of dummy
units, and shielded tracks run in the channels between the columns. The resistors,
with a dummy at each end, and the range switches lie under the Metal3 spine. The
core is clean in the kit's KLayout DRC deck and matches its schematic in LVS (R2),
and alone it rejects the image by 54.1 dB at worst over both bands and the three
corners (core_irr).
