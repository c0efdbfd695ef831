Ormira datasheet
================

Ormira is a low-IF image-reject filter for a 2.4 GHz receiver on IHP SG13G2. It
takes the I and Q outputs of the receive mixers through four NMOS source followers,
rejects the image in a three-stage passive RC polyphase filter, and sums the four
filter outputs in a capacitive two-stage Miller summer into one differential IF. Two
ranges centre the filter on 2 MHz or 4 MHz. A constant-gm bias feeds every block and
powers it down.

Its matching is signed off by a worst-case mismatch bound, which runs beside a
fixed-seed Monte Carlo simulation and must read below it, and by a numpy model of
the filter that takes its parameters from block simulations at each corner, agrees
with the extracted core and runs the long statistics.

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
     - 3/8 vdd common mode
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

Every figure below comes from the release runs on the design of commit bda7a0c:

- R1: ``signoff run signoff/ormira.toml --release``, SIGNOFF PASS.
- R2: ``signoff run signoff/ormira_ppf.toml --release`` (the drawn core alone), SIGNOFF PASS.
- R3: ``signoff run signoff/ormira_crossings.toml`` (three crossings), SIGNOFF PASS.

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
     - 64.2 dB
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
     - 2.75 dB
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
     - range A with the 3-sigma worst-case pattern
     - at least 34 dB
     - 47.51 dB
     - tt
     - circuit, pattern from the model's search, R1
   * - irr_bound_b
     - range B with the 3-sigma worst-case pattern
     - at least 34 dB
     - 47.33 dB
     - tt
     - circuit, pattern from the model's search, R1
   * - wake_a
     - en rising to within 0.5 dB of an en-high run, range A
     - at most 5 us
     - 2 us
     - slow
     - circuit, R1
   * - wake_b
     - the same, range B
     - at most 5 us
     - 1.25 us
     - tt
     - circuit, R1
   * - pm_dm
     - summer differential loop, worst of both ranges and the reset state
     - at least 55 deg
     - 74.4 deg
     - fast
     - circuit, R1
   * - pm_cm
     - summer common-mode loop, the same
     - at least 55 deg
     - 80.6 deg
     - fast
     - circuit, R1
   * - startup
     - start of a 1 us supply ramp to within 0.5 dB of a reference run
     - at most 5 us
     - 3 us
     - slow
     - circuit, R1
   * - noise_a
     - noise at 2 MHz referred to the differential I input, sources counted
     - at most 40 nV/rtHz
     - 31.9 nV/rtHz
     - tt
     - circuit, R1
   * - noise_b
     - the same at 4 MHz, range B
     - at most 40 nV/rtHz
     - 30.5 nV/rtHz
     - tt
     - circuit, R1
   * - idd
     - active supply current
     - at most 1.7 mA
     - 0.913 mA
     - tt
     - circuit, R1
   * - ipd
     - power-down supply current
     - at most 1 uA
     - 0.199 uA
     - fast
     - circuit, R1
   * - agree_a
     - model against the extracted core, IRR at 2 MHz with the worst-case pattern
     - at most 2 dB
     - 0.107 dB
     - fast
     - model and circuit, R1
   * - agree_b
     - the same at 4 MHz
     - at most 2 dB
     - 0.065 dB
     - slow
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

The project holds itself to these rows too:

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
     - 4.65 mV
     - fast
     - circuit, R1
   * - release_cm_b
     - the same, range B
     - at most 30 mV
     - 4.62 mV
     - fast
     - circuit, R1
   * - wake_phasor_a
     - en rising to within 5.6 % of the en-high run's per-cycle phasor, range A
     - at most 5 us
     - 2.5 us
     - slow
     - circuit, R1
   * - wake_phasor_b
     - the same, range B
     - at most 5 us
     - 2.25 us
     - slow
     - circuit, R1
   * - startup_off
     - start-up current into the reference, share of the reference
     - at most 0.1 %
     - 5.2e-5 %
     - fast
     - circuit, R1
   * - model_noise_a
     - model's noise against the noise bench at 2 MHz
     - at most 10 %
     - 4.05 %
     - tt
     - model and circuit, R1
   * - model_noise_b
     - the same at 4 MHz
     - at most 10 %
     - 5.46 %
     - tt
     - model and circuit, R1

At the three crossings of R3 (ss, 1.14 V, 85 C with high passives; ss, 1.14 V,
-20 C and ss, 1.14 V, 85 C with low passives) the worst figures are irr_b 51.4 dB,
pm_dm 70.9 degrees, function_gain 2.59 dB and wake_phasor_a 2.0 us. ``make
crossings`` runs every bench but the bound at 17 crossings (doc/runs/crossings.txt,
design of commit a81ef8e), with no row missed.

Image rejection and gain
------------------------

.. image:: img/irr_gain.png

The curves are the AC sweeps of the function bench in both ranges at the three
corners, with the extracted core (``make plots``, design of commit bda7a0c). The
shaded bands are the two IF ranges. The three zeros of each range give three nulls,
and the RC spread of the corners moves them by about 20 %, which the zero placement
keeps inside the rejection region. The wanted-sequence gain from the differential I
input (v(ip) - v(in)) to the output falls slowly with frequency, from about 6 dB at
0.5 MHz to 3 to 4 dB at 12 MHz.

Mismatch
--------

.. image:: img/irr_histogram.png

The histogram compares, at typical, the 200 fixed-seed Monte Carlo samples of the
transistors with the extracted core (``make mc``,
doc/runs/monte_carlo_200_extracted_samples.csv), the model's 1000 draws
(``make model``, doc/runs/model_draws_tt.txt) and the worst-case bound (same model
record). The transistors' worst samples are 52.50 and 52.45 dB, their spread 0.35 and
0.36 dB a sigma. The model's draws spread by 0.34 and 0.35 dB, with 51.99 and 51.91 dB
at worst. All 1000 draws keep 40 dB in both ranges, which is the stretch row.

The bound moves every resistor, capacitor and switch of the branches and each
follower's transistor and current source by 3 sigma of the kit's mismatch at the
drawn sizes, with signs that make the deviations add. It simulates eight patterns of
signs (stage 1, stage 2 and the followers, each I side against its Q side) and the
pattern that the model's basis search finds at that corner, and reports the lowest.
At typical it reads 47.51 and 47.33 dB, 5.0 and 5.3 dB below the worst of the 30
samples in R1. The search ranks the single deviations first: at typical the four
follower transistors cost 0.41 to 0.48 dB each and a stage-1 Q resistor 0.32 to
0.37 dB, and the worst pattern moves stages 1 to 3 and the followers (agreement
bench log of R1).

Noise
-----

.. image:: img/noise_contributors.png

The noise bench refers the output noise density to the differential I input by
dividing by the wanted-sequence gain, with Q driven in the wanted sequence and the
1 kohm sources counted. Referred per side, each figure would halve. The contributors,
from the noise bench at typical (``make plots``, design of commit bda7a0c, the same
figures as R1), add in quadrature to 31.9 nV/rtHz in range A and 30.5 nV/rtHz in
range B. The largest are the stage-3 resistors (18.2 and 19.1), the OTA input pair
(16.0 and 15.9), the OTA first-stage loads (12.4 and 11.1) and Rdc across Cf (11.8
and 6.6). The filter devices are sorted into stages by their nets in the extracted
netlist.

Power-down and wake-up
----------------------

.. image:: img/wake_slow.png

With en low the follower drains are open, the bias reference, its mirrors and the
Vocm divider are off, the summer's reset switches close across Cf and its outputs are
held low. The inputs may stay at 0.75 V. When en rises, the bias starts, the
followers bring the filter to its common mode, and the summer's reset opens once the
bias's ready timer runs out (about 1.4 us after en at typical, 2.2 us at slow and
1.0 us at fast). The plot is the wake bench at slow in range A (``make plots``), with
en at 2 us (dotted) and the reset release (dashed). The output amplitude is within
0.5 dB of the en-high run 2 us after en at worst, and its per-cycle phasor within
5.6 % after 2.5 us at worst (slow), in R1.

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
the range centres, Ron from a 1 mV step), the follower's level, gain, output
resistance and noise with the bias cell running, the same with its transistor or its
current source moved by the worst-case bench's 3 sigma, and the summer's input
admittances, output weights and noise with each input driven alone. The mismatch
sigma of each part comes from the same functions that the worst-case bench uses
(tools/bound.py). A one-stage test against the reference's closed forms, planted
model bugs and the parameter checks are in tests/.

Agreement in R1, image rejection at the range centres with the bench's lowest
pattern (the model's searched pattern at every corner):

.. list-table::
   :header-rows: 1

   * - Corner
     - 2 MHz, model
     - 2 MHz, circuit
     - 4 MHz, model
     - 4 MHz, circuit
     - Noise at 2 and 4 MHz, model / bench
   * - tt
     - 48.82 dB
     - 48.88 dB
     - 48.52 dB
     - 48.54 dB
     - 30.6 / 31.9, 28.8 / 30.5 nV/rtHz
   * - slow
     - 47.28 dB
     - 47.26 dB
     - 46.96 dB
     - 47.02 dB
     - 27.7 / 28.7, 26.8 / 28.1 nV/rtHz
   * - fast
     - 48.19 dB
     - 48.30 dB
     - 48.11 dB
     - 48.13 dB
     - 34.7 / 36.4, 31.4 / 33.5 nV/rtHz

The model leaves out the output load and the bias and common-mode circuits, about
3.7 nV/rtHz in the noise bench, so it reads 3.5 to 6.3 % low.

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
