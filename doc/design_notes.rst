Design notes
============

Each design failure met while building Ormira, with its cause and its fix.

Summer latched with its outputs at vdd
--------------------------------------

The first summer split each output pull-up into a fixed half (50 uA from the bias
mirror) and a half set by the CMFB. In range B the operating point, found by the
transient fallback after gmin and source stepping failed, had both outputs at
1.2 V, both summing nodes at 1.18 V and the PMOS input pair cut off (run:
``signoff sim build/probe.toml probe --corner tt``, a scratch deck that is not
kept). The state is stable because the summing nodes follow the outputs through
Rdc. With the pair off the second-stage NMOS devices are off, and the fixed
pull-up holds the outputs high while the CMFB can only remove its own half.

Fix: the CMFB now sets the whole pull-up (nine copies of its PMOS diode, 112.5 uA
a side), and a small NMOS copy of the CMFB's reference-side diode pulls each
output down (12.5 uA, 25 uA with the outputs high). With the outputs high the
pull-up goes to zero and the pull-down brings them back until the pair conducts.
After the change the range B operating point is the working one (outputs at
0.463 V), and the function bench gives 65.0 dB image rejection at typical.

The range check looked for a gain peak that does not exist
----------------------------------------------------------

The check that range_b = 1 centres the filter on 4 MHz first looked for the
peak of the wanted-sequence gain. In this filter that gain falls slowly with
frequency (6.6 dB at 0.3 MHz, 4.6 dB at 1.9 MHz, 2.8 dB at 12 MHz in range A at
typical), so the peak sat at the low end of the sweep. The maximum of the image
rejection does not serve either, since the three stage zeros give three nulls
of nearly equal depth. The function bench now takes the geometric centre of the
region with more than 30 dB of image rejection, which lands at 1.95 MHz in range
A and 3.88 MHz in range B at typical. It prints no image-rejection figure when a
centre lies more than half an octave from its range's centre, and the rows
range_centre_a and range_centre_b hold the same window. A first window equal to
the bands themselves was too narrow, because the RC spread moves the centre to
1.62 MHz at slow and 2.39 MHz at fast (whole sign-off run at the three corners).

Summer unity loop gain below its budget
---------------------------------------

With 3 pF of Miller capacitance the differential loop crossed unity gain at 15
to 16.6 MHz at typical and slow (loop bench), below the 20 MHz of the budget,
although every margin was above 80 degrees. The first-stage gm is lower than the
sizing assumed, so gm1 / (2 pi Cc) fell short. Cc is now 2.1 pF. The loop bench
then gives a crossing at 22.6 MHz with 79.1 degrees (differential, reset state)
and 83.7 degrees (common mode) at typical (``signoff sim signoff/ormira.toml loop
--corner tt``).

Summer reset released too early at slow
---------------------------------------

The first ready detector rose 0.59 us after en at the slow corner. The summing
nodes, pulled towards the output common mode through the closed reset, were then
at 0.382 V against 0.4275 V (3/8 vdd), and the OTA input common mode at release
missed its 30 mV window by 15 mV in both ranges (wake bench at slow). The
summing nodes settle with about 0.45 us at slow and the filter common mode about
0.8 us after en, so the release came too soon. The detector's mirror is now 1/16
of the reference branch and its leak string 2 Mohm, so ready rises 1.8 us after en
at slow and only once the reference current passes about half its working value.
The wake bench then gives 3.2 mV at release and 2.0 us (range A) at slow
(``signoff sim signoff/ormira.toml wake --corner slow``).

Power-down current over its limit at fast
-----------------------------------------

The supply bench read 1.45 uA in power-down at the fast corner, against 1 uA. With
en low the bias parked pgate at vdd and ngate at ground, which left the full supply
across the four xm2 units (80 um in all) and about 1 uA of subthreshold current
flowing into the reference resistor. The summer's isum clamp added 0.22 uA through
the bias's isum sink. NMOS footers switched by the buffered enable now open the
reference branch and the isum sink in power-down. The supply bench then reads
0.20 uA at fast (``signoff sim signoff/ormira.toml supply --corner fast``).

Operating point in range B found only by the transient fallback
---------------------------------------------------------------

In range B the twelve switches are off and their drains, each joined only to its
switched capacitor half, had no DC path. Gmin and source stepping failed in every
range B operating point at typical and slow, and ngspice settled each one with its
transient fallback, which signoff reported as a node that may float. The drains sat
near 0.345 V on leakage alone. A 2 Mohm rhigh across each switch now gives the node
the branch's DC level. It leaves the idle half as a weak path that is the same in
every branch, so matching is untouched, and noise moved from 30.0 to 30.4 nV/rtHz
in range A and from 27.6 to 28.2 nV/rtHz in range B at typical (noise bench). No
operating point of the whole sign-off run needs the fallback since.

Unshielded core wiring cost 5 dB of image rejection in range B
--------------------------------------------------------------

The first drawn core ran plain tracks at a 4.4 um pitch in the channels between the
capacitor columns and an unshielded Metal3 spine under the arrays. Extracted, it gave
49.1 dB in range B against 54.2 dB on the schematic (``signoff sim signoff/ormira_ppf.toml core --corner tt`` on that first layout, which was not kept). The
neighbouring tracks coupled nets of different branches by up to 45 fF, and the
common-centroid order of the array makes that coupling uneven between branches. In
range B the switched node floats and follows its bottom-plate input, so a coupling
from a switched node to another branch's node acts as a capacitor from a stage input
into that node (35 fF beside 5.8 pF). Shields on vss now run between every track
pair (TopMetal1 over Metal4), through the spine and between the spine lines. The
worst uneven coupling fell to 3.4 fF and the core read 53.8 dB.

Two more couplings of the same kind were closed after that. Units in one column
faced each other across the row gap (about 1.7 fF each, pairing ip_m with qp and
in_m with qn), so Metal5 and TopMetal1 shields now fill the row gaps. And the
switched-node lines of a stage ran over different lengths, because each line spanned
only its own taps, which left up to 27 fF of uneven ground capacitance. All four
lines of a group now share one extent (about 3 fF of spread). The core bench then
reads 54.1 to 54.4 dB over the three corners, within 0.2 dB of the schematic
(core_irr 54.10 to 54.43 dB in the whole sign-off run on the design of commit 02cc8e9).

Row-gap shield too close to the stage 2 top plates
--------------------------------------------------

With the row-gap shields in place, DRC failed rule TM1.b at stage 2 only. The
cap_cmim generator insets the top plate by an amount that depends on the unit size
(0.53 um inside the MIM at 43.9 um, 0.18 um at 36.9 um and 0.405 um at 31.05 um), so
the stage 2 plates came closest to the shield. The row gap is now 4 um, and DRC is
clean.

The drawn core is four times its area budget
--------------------------------------------

The core measures 1131.6 by 410.9 um (0.465 mm2) against the 0.12 mm2 of the plan.
The 108 MIM units (48 active and 60 dummies in three rings) take 0.153 mm2, and the
shielded wiring channels beside every capacitor column take most of the rest. The
dummy rings and shields are what keep the extracted image rejection within 0.2 dB of
the schematic, so we keep them. The shields also add about 4 % to the stage 1
capacitance, 5 % to stage 2 and 3 % to stage 3 (about twice that share in range B),
which moves both range centres down by a few percent. A denser array with narrower
channels is the next step for area. It is not a limit of the specification.

Wide-line spacing measured no pair between two wide lines
---------------------------------------------------------

The first version of the project's wide-line spacing measurement found no pair when
both lines of a pair were wide, and printed its 10 um search cap on the drawn core.
KLayout's spacing check shields by default, so each wide line's own edges hid it from
the other. The measurement now runs with shielding off (farther pairs that this lets
through never set the minimum), and pytest cases with two wide lines and with a plate
inside a hole in a plane cover it. The measurement reads a 0.26 um margin on the core
(``python3 benches/layout_rules.py build/gds/ormira_ppf.gds``), set by a Metal2 pair at 0.5 um
against the 0.24 um rule.

Bias start-up never turned off at cold
--------------------------------------

At the slow corner the start-up's pull-down (2u/1u, its gate on ngate at 0.315 V, in
weak inversion) could sink only about the 0.49 uA of its pull-up, so the sense node
sat at 0.49 V and the kick device kept 1.34 uA flowing into pgate beside a 9.4 uA
reference (finding C1 of the design review). The pull-down is now an exact copy of
the reference diode xm1, so it can sink the whole reference, and the pull-up is two
0.15u/10u PMOS in series (about 0.25 uA). The pull-down wins by at least 16.9 times
over tt, ss, ff, sf and fs with every mix of rppd and MIM corners, 1.14 to 1.26 V and
-20 to 85 C (80 points, bias bench on a scratch configuration), and the sense node
sits at 1.4 to 2.4 mV.

With the sense node that low, the kick device still passed 5.4 nA (0.037 % of the
reference) at ff and 85 C through subthreshold current and DIBL while its source sat
on vss. Its source now sits on ngate, so its Vgs is about -0.2 to -0.3 V in
operation. The row startup_off (bias bench, kick current over reference current)
reads 1.2e-4 % at worst over the same 80 points, against its 0.1 % limit.

The reference rose with the supply once the kick was gone
---------------------------------------------------------

Without the kick the reference at slow is 7.18 uA rather than 9.39 uA, which is what
a constant-gm bias gives at -20 C with high resistors. It still rose 6 % from 1.14 to
1.26 V at ss and -20 C (supply current +10.9 %), through DIBL in xm2a-d, whose drain
is pgate and so follows vdd. A longer PMOS mirror did not help, and a longer xm2 cut
the rise to 3.4 %. Cascodes xc1 and xc2 (a stacked diode on the xm1 side) now hold
the drain of xm2a-d near that of xm1, which cuts the rise to 2.0 % (supply current
+6.9 %, against the 10 % asked). DIBL had been adding current, so the reference fell
by 19 % and xrs went from 49 um to 42 um to bring typical back to 9.95 uA. The
cascodes leave xp1 about 0.45 V of headroom at slow.

The lower reference at slow moved ready to 2.5 us after en and the supply-ramp
start-up to 3.5 us. A smaller ready capacitor (1.6 pF instead of 1.9 pF) gives ready
at 1.43, 2.16 and 1.03 us after en at tt, slow and fast. The OTA input common mode
at release stays within 1.5 to 4.7 mV of its settled level.

The ready detector is a timer
-----------------------------

The ready inverter switches at about 0.50 V. The detector's leak is 2.33, 3.25 and
1.53 Mohm at tt, slow and fast, and its mirror in saturation carries about 1/13 of
the reference, so ready is held low only while the reference is under about 30 % of
its working value. It does not check that the reference has settled (which happens
within 0.4 us, long before ready rises). Its comment in the bias cell now calls it a
timer.

The noise table named devices that extraction renumbers
-------------------------------------------------------

The noise bench added up its contributors by the schematic's instance names, so the
extracted core (devices X0 to X151) stopped it with an ngspice error and no figure.
The deck now writes the whole noise plot of each range to a file, and a post script
(benches/noise_contributions.py) sorts the filter devices by their nets from the netlist of the
run, so the schematic and the extracted core go through the same code. ngspice writes
each device's total beside its parts (thermal, flicker and so on), so only names
that extend no other vector are counted, and the device totals must add up to
ngspice's own total within 1e-6. The keep resistors, which carry about 1.6 nV/rtHz
in range B, now have their own row in the table.

The worst-case bench's patterns left out stage 2
------------------------------------------------

The model's basis search (every resistor, capacitor and switch of every branch and
each follower, one at a time at 3 sigma, then the signs that line their image
contributions up) found at typical that moving stage 2 opposite to stage 1 costs
about 0.4 dB more than the bench's four patterns of stage 1 and the followers (model
50.05 dB against 50.45 dB in range A; the circuit with the extracted core gave
50.08 dB with that pattern). At slow it also moved stage 3's I resistors, 0.38 dB
worse again in the model and 0.55 dB on the circuit (48.71 against 49.26 dB). Runs:
``signoff sim signoff/ormira.toml bound --corner tt`` and ``--corner slow`` on the
working copy before the follower fix below; not kept.

Fix: the bench now runs eight patterns (stage 1, stage 2 relative to it and the
followers relative to it, both signs each) and, at each corner, the pattern that the
model's search finds with parameters measured in the bench's own folder. Its figure
is the lowest of the nine. A first search that kept only the vectors moving the image
by 10 % of the largest move dropped the capacitor and switch vectors of stages 1 and
2, and read 0.24 dB milder than the eight patterns in the model at typical. The
threshold is now 2 %.

The worst-case bench left out the follower's length mismatch
-------------------------------------------------------------

The kit draws every MOS's length with 2 nm and its width with 4 nm of one sigma,
whatever its size, beside the area-scaled threshold and beta terms that the bench's
formula held. At the follower's 0.13 um that is 1.5 % of the length, drawn once for
all eight fingers. The kit's own mismatch models give a follower output resistance
spread of 1.39 ohm a sigma, 1.36 ohm from the follower transistor alone and 0.68 ohm
from its current source alone (``make spread``, doc/runs/kit_spread.txt, 60 followers
a case). The bench's threshold and beta moves gave about 0.9 ohm a sigma, nearly all
from the current source, and the model's 1000 draws spread by 0.21 dB against 0.35 dB
for the 200 Monte Carlo samples of the transistors.

Fix: the follower deviation also moves each NMOS's length by 3 sigma (6 nm). The
follower transistor gets longer for more gm, because at a fixed current that lowers
its output resistance (6 nm longer gave 3.2 ohm less at typical, scratch deck not
kept), and the current source gets shorter, for more current. The model takes the
follower transistor and its current source as two parts of each follower. The bench's
3 sigma now moves the output resistance from 388.09 ohm to 384.50 and 392.89 ohm
(transistor) and 385.41 and 390.80 ohm (current source), about 1.4 and 0.9 ohm a
sigma (``make model``, doc/runs/model_tt.txt). With this and the searched pattern the
bound fell from 50.45 and 50.16 dB to 47.51 and 47.33 dB at typical (same record), and
the model's 1000 draws now spread by 0.34 and 0.35 dB a sigma against 0.35 and 0.36 dB
for the transistors' 200 samples (doc/runs/model_draws_tt.txt and
doc/runs/monte_carlo_200_extracted_samples.csv). The range switches are left as they were,
because their Ron formula (1.22 % a sigma) already covers the kit's 1.08 %, length
draw included.

The summing nodes are no virtual ground for the model
-----------------------------------------------------

The first model loaded each filter output with the admittance that one summer input
shows with the other three held still. Driving the inputs one at a time shows that
each input's current depends on the others by about 24 % of its own term at 2 MHz,
because the OTA's loop gain is only about 10 there. The model now takes the summer's
inputs as a four-port (four by four admittances and four output weights at each range
centre, tools/model_params.py), and the model and the extracted core then agree within
0.1 dB at the range centres under the worst-case pattern.

The off switch read a negative capacitance at fast
--------------------------------------------------

At the fast corner the through admittance of an off range switch (gate low, both ends
at the filter's level, bulk at ground) came out as -1e-26 F, a numerical zero, and
the parameter reader refused the file, so the agreement bench stopped. The through
capacitance is now floored at zero. The switch's capacitance to its gate and bulk,
a few fF at each end beside pF capacitors, is left out of the model.

A summer input capacitor slip is not caught
-------------------------------------------

The first planted fault for the model, tests/faults/summer_cin_slip.patch, gives the
negative-side Q input capacitor the feedback capacitor's size (0.5 pF). No row caught
it: the irr bench read 54.41 and 54.34 dB at typical with the fault in (``signoff run
signoff/ormira.toml --only faults``, fault copy, not kept), because the filter has
already rejected the image at its four outputs and the summer only adds them. By the
sequence sums the wanted gain falls by about 1.1 dB (hand calculation), well inside
function_gain's -3 dB. The patch stays in tests/faults as a listed miss and no
[[fault]] entry runs it. The second circuit fault is now a slip in the summer's Rdc
(tests/faults/summer_rdc_slip.patch, 200 kohm in place of 2 Mohm on one side), which
raises noise_a to 44.7 nV/rtHz at typical and the model's noise at 2 MHz from 30.6 to
42.6 nV/rtHz (noise and agreement benches at typical with the patch applied to the
working copy, not kept), and fails noise_a.

The model's noise reads 4 to 6 % low
------------------------------------

The model counts the filter's resistors and switches, the keep resistors, the 1 kohm
sources, the followers and the summer's input-referred noise. It leaves out the output
load and the bias and common-mode circuits, which the noise bench puts at about
3.7 nV/rtHz in all, so the model reads 4.1 % (range A) and 5.5 % (range B) under the
noise bench at typical (``make model``, doc/runs/model_tt.txt), inside the 10 % of the
project's rows model_noise_a and model_noise_b.

The range-switch bench read its own start-up as a DC tail
---------------------------------------------------------

The range-switch bench (benches/range_switch.sp) holds en high, runs the wanted tone
from the 1 kohm sources and changes range_b with a 1 ns edge once the circuit has
settled. Each change is compared with a run held in the new range from the start, and
the figure is the time after which the per-cycle output phasor stays within 5.6 % of
that run's, by the wake bench's fit and settling rule. The tone sits at the new
range's centre (4 MHz from A to B, 2 MHz from B to A), because that is where the
receiver puts the wanted channel after the change. There the old range's phasor lies
51 to 52 % from the new one's, so the change is plainly visible. The figure resolves
whole cycles of the tone (0.25 us from A to B, 0.5 us from B to A), and 0 means that
the first whole cycle after the edge was already within 5.6 %.

The first version changed the range 10 us into the run. From B to A at slow it read
0 us, but the differential output then carried a per-cycle mean of -8.5 mV (5.4 % of
the 157 mV amplitude) 2 us after the change, still -1.3 mV after 6 us (``signoff sim
signoff/ormira.toml range_switch --corner slow`` with the change at 10 us, the per-cycle
mean taken from its traces by a scratch script). The cause was the bench. The tone
starts with a step on I, which leaves a differential charge on the idle switched
halves of range B, and their mid nodes drain only through the 2 Mohm keep resistors,
about 14 us at slow (fitted from the same run and from a copy of its deck with the
change at 40 us, run by hand with ngspice and not kept). Closing the switches dumped
what was left into the filter.

Fix: the change now comes 40 us into the run. At slow the largest per-cycle mean after
the first cycle fell to 2.6 mV from B to A, and the pre-change means of run and
reference agree within 0.1 mV. The rows range_switch_ab and range_switch_ba (at most
5 us) read as follows (``signoff sim signoff/ormira.toml range_switch --corner
tt,slow,fast`` and ``signoff sim signoff/ormira_crossings.toml range_switch``):

=============  ========  ========  ==================================================
Corner         A to B    B to A    Phasor error in the second cycle, A to B / B to A
=============  ========  ========  ==================================================
tt             0.25 us   0.5 us    0.02 / 0.09 %
slow           0.25 us   0 us      0.04 / 0.13 %
fast           0 us      0.5 us    0.05 / 0.08 %
hot_long_rc    0.25 us   0 us      0.03 / 0.11 %
cold_low_pm    0 us      0.5 us    0.08 / 0.08 %
hot_low_pm     0 us      0.5 us    0.05 / 0.09 %
=============  ========  ========  ==================================================

Every change settles within the first cycle of the new centre, well inside the 2 us
of the plan. The phasor rows exclude a DC step by construction, and a change leaves
one. The per-cycle mean of the differential output is 12.8 to 15.2 mV (8.1 to 9.7 % of
the amplitude) over the first 2 MHz cycle from B to A, and at most 3.9 mV (2.8 %) in any
later cycle of either change, gone within a few microseconds (same runs, scratch
script). No row judges it yet.

The worst-case rows called a 20-sigma corner 3-sigma
----------------------------------------------------

irr_bound_a and irr_bound_b read the lowest of eight sign patterns and the model's
searched pattern, and the searched pattern won at every corner. It moved 28 to 46
parts at 3 sigma at once (every resistor, capacitor and switch that matters, and each
follower's transistor and current source with threshold, beta and length at 3 sigma
together), so it lay 3 sqrt(N) sigma, about 16 to 20 sigma, from typical. A yield
figure cannot be read from such a corner, and the rows still called it 3-sigma.

Fix: the rows hold the specification's pattern again. Stage 1's I branches move by
3 sigma (resistor, capacitor units and switch) and its Q branches the opposite way, the
I followers by 3 sigma and the Q followers the opposite way, and the rows report the
lowest of the four sign patterns. The statistical bound is a row pair of its own
(irr_3sigma_a and irr_3sigma_b). The model linearises the complex image over every
part's sigmas, and at each band point takes the unit direction that lines the image
move up with the nominal image. It keeps the candidate that the full model finds
worst, and sets the length where the model's figure along it equals the IRR that
0.135 % of 20,000 model draws fall below. The bench simulates that direction on the
transistors with fractional deviations, and prints its length and the share of the
draws below the circuit's figure. The nominal image (about 1.9e-3 of the wanted
output) outweighs the mismatch part, so the length lies near the one-sided 3 sigma
and not at the 3.63 sigma of a zero-mean image. At typical it came to 3.23 and
3.21 sigma, the circuit read 52.41 and 52.21 dB and 0.17 and 0.11 % of the draws
fell below those figures. The specification's pattern read 48.20 and 48.01 dB, and
the basis search's corner, still simulated and printed as corner_a_db and
corner_b_db with its length (20.3 and 19.9 sigma), 47.41 and 47.23 dB (``signoff sim
signoff/ormira.toml bound --corner tt`` on the design of commit b80203d).

A follower's 3 sigma moved all of its parameters at 3 sigma
------------------------------------------------------------

The bench moved each follower NMOS's threshold, beta and length by 3 sigma together,
and the model drew one normal for all three, so the follower's output resistance moved
by more than 3 sigma of its own spread and the model's draws could not tell the
parameters apart.

Fix: the model measures each parameter of each part (the follower transistor and its
current source) alone at +3 and -3 sigma at every corner, twelve copies of the
follower, and draws all six parameters of every follower separately. In the
specification's pattern a follower moves along the direction that lowers its output
resistance fastest, at a length of 3, so its Rout moves by 3 sigma of its own spread.
At typical the slopes give 1.44 ohm a sigma, against 1.39 ohm from the kit's own
mismatch models (``make spread``), nearly all from the transistor's length. The bench
simulates the follower copies at that pattern and refuses to run when their Rout moves
more than 25 % away from the model's figure. It read -3.86 and +4.78 ohm against
4.33 ohm at typical, 4.95 and 5.82 against 5.40 at slow and 2.03 and 2.68 against
2.37 at fast (the bound bench at the three corners on the design of commit b80203d).

With every parameter drawn alone the model's 1000 draws at typical spread by 0.30 and
0.32 dB a sigma, against 0.35 and 0.36 dB for the transistors' 200 samples (``make
model`` and ``make mc`` on the design of commit abec3b2). With one normal a part they
had spread by 0.34 and 0.35 dB (``make model`` on the design of commit bda7a0c). The one normal made the old model match by overstating each part's
spread. What the model now leaves out (the kit's width mismatch, the summer's and
the bias's own mismatch, or a nonlinear term) is not found yet.

The range switch's sigma came from a typed-in overdrive
-------------------------------------------------------

The switch's Ron sigma took 0.3 V of overdrive at every corner. The model now measures
each switch size through a copy of the kit's NMOS with its threshold and its beta
one sigma high, at the filter's DC level, and takes the Ron sigma from those
sensitivities. At the stage-1 switch the relative Ron change is 3.16 per volt of
threshold at typical (an effective overdrive of 0.32 V), 3.89 at slow and 2.43 at
fast, and the Ron sigma is 1.14, 1.39 and 0.90 % against the 1.22 % of the typed
figure. The kit's own mismatch models give 1.08 % at typical (``make spread``).

The one-stage test built its own circuit
----------------------------------------

The model's one-stage test against the reference's closed forms made its own four
resistors and capacitors, so it did not exercise the filter's element list. It now
builds the stage from the same branch elements as the filter (model/ppf.py), with all
of each capacitor in the fixed half and an empty switched half, whose switch and keep
resistor then carry no current. The peak still lands at b_max and within 1e-6 dB of
the closed forms.

The reset release left a DC step of a third of the tone
-------------------------------------------------------

The first reset shorted each Cf through 100 kohm while ready was low. The reset state
then had its own gain and phase (2.2 dB low and 42 degrees off at slow in range A), and
opening the switches stored the difference between that output and the settled one on
Cf, as a differential DC step that decays with Rdc Cf (finding W1 of the design review).
The per-cycle fit of the wake envelope removes such a step by construction, so no row
saw it. The wake bench now also prints the largest per-cycle mean of the differential
output after ready rises, off the run's own settled mean, as a share of the settled tone
(rows release_step_a and _b, at most 10 %). On the first reset it read 38.6 % in range A
and 26.1 % in range B at slow (``signoff sim signoff/ormira.toml wake --corner slow`` on
commit 0906e79, figures taken from its traces with the new measurement).

Fix: Cf is never shorted. Each summing node is pulled through its switch and a resistor
to cms, the CMFB's sense node, which sits at the output common mode and carries no
differential signal. The summing nodes settle at exactly that level in operation,
because Rdc carries no DC current, so the reset no longer stores the 9 to 20 mV between
Vocm and the operating level. The reset state now has the operating gain and phase, so
the output is right as soon as the bias and the followers are up: wake_a and
wake_phasor_a fell from 2.0 and 2.5 us to 0.5 us at slow.

Pulling the summing nodes to a level multiplied the OTA offset
--------------------------------------------------------------

While the reset is closed the resistor to cms is a differential load on the summing
node, so the OTA's offset reaches the output multiplied by 1 + Rdc/Rreset, and the
release stores it on Cf (finding P1). The corners carry no offset, so the project's
rows release_step_samples_a and _b judge the 30 fixed-seed mismatch samples at typical
(at most 20 %). They run on a short bench of their own (benches/release.sp: en rises at
0.2 us, released runs only, 10 us each, about 3 s a run), because the wake deck's four
12 us runs take about 15 s a sample. All figures below are from
``signoff sim signoff/ormira.toml release --corner tt --samples 30`` and
``signoff sim signoff/ormira.toml wake --corner slow`` on the working copy, not kept.

- With 100 kohm to cms and the first OTA (loads 15/0.5 um) the worst samples read
  14.4 % (range A) and 17.1 % (range B). The settled output offset, which is the OTA's
  input offset, spread by 1.0 mV a sigma.
- 300 kohm cut the worst samples to 7.0 and 8.3 %, but at slow the summing nodes' common
  mode was still 12.4 mV from its settled level when ready rose, and falling. A variant
  with each summing node pulled to both outputs through 600 kohm each, which leaves the
  CMFB's sense alone, was slower (15.1 mV), because while the reset is closed the CMFB
  regulates a mix of the output and summing-node common modes and drives the summing
  nodes there faster.
- 160 kohm (l=50u) gave 10.6 and 12.6 % with 4.2 mV at release, so we kept it and cut
  the offset where it arises.

The first-stage loads set most of the offset (3.9 mVum over the square root of 7.5 um2,
at half the pair's gm). Loads of 15/2 um (gm/ID 6.3) brought the offset to 0.35 mV a
sigma, but the output devices, which mirror the loads, then sat at 0.45 V of overdrive
at fast against an output common mode of 0.49 V. With gm2 at 0.51 mS the 1.8 kohm zero
resistor lay below 1/gm2, so the Miller zero moved to the right half-plane and the
differential margin at slow fell to 69.4 degrees (``signoff sim signoff/ormira.toml loop
--corner slow``). With a larger zero resistor the margin came back, but the differential
loop's unity gain stayed at 16.5 MHz at typical, against 21 MHz before.

Fix: loads of 30/1.5 um (gm/ID 9.5) and output devices of 20/1.5 um at the same 2/3
ratio, Rz of 3.4 kohm (above 1/gm2 = 1.26 kohm) and Cc of 1.6 pF. The OTA offset is
0.38 mV a sigma (1.15 mV at 3 sigma), the output devices sit at 0.27 V of overdrive at
fast, and the worst samples read 6.6 % (range A, sample 3) and 8.5 % (range B, sample
15). The differential loop crosses unity at 25 MHz at typical and 20.7 MHz at slow with
83.7 to 86.4 degrees of margin over the corners, and noise_a moved from 31.9 to
30.5 nV/rtHz.

At the corners the step is 0.7 % in range A and 4.1 to 4.8 % in range B. Most of the
range B figure is the filter's own start-up transient, since the followers turn on with
the tone running: with the reset switches held open the release bench at slow still
reads 1.5 % (A) and 2.5 % (B), against 2.8 % and 2.2 % with the reset (working copy with
both switch gates on vss, not kept). That run also shows what the reset is for: without
it the summing nodes' common mode is 47 mV from its level when ready rises.

Drawing every block
-------------------

The notes below come from drawing the compact core and the follower, summer and bias.
The block figures name the configuration runs that made them (``signoff run
signoff/ormira_BLOCK.toml`` on the working copy of the day, whose scripts are committed).

Activ no-fill loses devices in the extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first core with no-fill blocks on every fill layer failed LVS: Magic extracted no
rppd and no cap_cmim. With one no-fill layer at a time (``signoff run
signoff/ormira_ppf.toml --only lvs``) only Activ (1/23) did it. On the follower the same
layer floated every gate, because Magic reads it as an obstruction on the plane that also
holds poly. An Activ block with the poly, the resistors' EXTBlock and the active areas
cut out, grown by 1 um, still lost every rppd. Fix: the blocks carry no-fill on GatPoly,
Metal1 to Metal5, TopMetal1 and TopMetal2 (layout/kit.py) but not on Activ. The missing
Activ block stands in signoff/pending with a 'tool:' reason.

No-fill hid the wiring capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic's GDS input turns each no-fill layer into an obstruction type on that metal's own
plane (``layer obsm1 FILLOBSM1`` with ``calma FILLOBSM1 8 23`` in ihp-sg13g2-cifin.tech).
Its default fringe and sidewall rules count only edges that face space, so a wire edge that
faces an obstruction gets neither. The core extracted 1,846 fF of wiring against 6,345 fF
with the no-fill stripped, and the side cell's gates 0.3 fF against 19.8 fF.

Fix: Block.write cuts each no-fill back by 1.2 um around the drawn shapes of its own layer
(layout/kit.py, FILL_HALO). The kit filler keeps its tiles 0.42 um off drawn metal and its
smallest tile is 1 um wide, so no fill lands in the ring, and thin slivers of no-fill
between two rings are kept for the same reason. The blocks now extract within 1.5 % of the
stripped figures (core 6,252 fF) and the core inputs within 3.5 %. Most of the rest is
obstruction counted as a shield between the layers above and below it, for example Metal5
no-fill under the core's TopMetal1 wiring. The image rejection hardly moved (core bench at
typical 54.22 dB before, 54.18 dB after), but the extracted core's loss of wanted-tone gain
against its schematic grew from 0.05 and 0.09 dB to 0.36 and 0.59 dB at 2 and 4 MHz
(``make core-gain``), so the earlier figures were optimistic.

Minus tracks met the tier's risers in the core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first compact core the spine shared rows between the stage-1 inputs and the
stage-2 nodes, and between the stage-1 nodes and the outputs. A minus track (Metal2) from
an array then came down past lines that risers (Metal2) from the tier went up to, and
the script's own check found two to four pairs of runs of different nets on one x. No
shift of a stage's tier within 20 um cleared stage 2. Fix: each stage's inputs lie above
the nodes that the tier's risers reach, so a riser never passes a track's line of its own
stage; the mid nodes of the three stages still share four rows. The spine grew from 16 to
24 rows, and its pitch went from 2.8 to 1.8 um (0.6 um lines, 0.4 um shields). The
script moves each tier right in 0.5 um steps, at most 40 times, until no run meets
another.

Rules met while drawing the core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- GFil.i: a GatPoly no-fill may span at most 400 um, and the spine's block spanned the
  whole core (687 um). The spine's no-fill is now cut at the stages, with a gap between
  the pieces, because abutting pieces merge into one.
- M2.d to M5.d: one-cut via stacks at the array frames and the vss bar left pads under
  0.144 um2; they are 2 by 2 now.
- M5.b: a 0.7 um via pad at the end of a 1.0 um Metal5 joint made 0.15 um notches; the
  joint now has the pad's width and ends at its centre.

The core's resistor rings floated on the substrate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

sign-off's LVS passed, because Magic takes every substrate tie as the vss net. The kit's
own KLayout LVS deck (``make kit-lvs``) extracts each tie as a device between its metal
and the substrate, and found the three resistor-bank rings and their dummy resistors on
nets of their own: no metal joined them to vss. Fix: a riser from each ring to the vss
line of the spine. The kit's deck then matches the core (doc/runs/kit_lvs.txt).

Follower output resistance over 400 ohm at slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The follower's own row (follower_rout, at most 400 ohm) read 446 ohm at slow on the
extracted follower, and 442 ohm on the schematic with the bias cell feeding it. With
the constant-gm bias at 0.72 of its typical current at slow, the ten-finger current
source gave 72 uA, and at -20 C the follower near weak inversion cannot reach 2.5 mS at
that current. The comment in benches/core.sp (367 ohm at slow) dated from before the
bias was cascoded. Fix: twelve current-source fingers (120 uA at typical). The row reads
340, 389 and 288 ohm at tt, slow and fast, the supply current rises by about 80 uA at
typical, and the noise at 2 MHz falls slightly.

The extracted summer's noise fell into "the rest"
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The noise table named the summer's parts by their schematic names (xrdcp, xinp, xldp),
and extraction renumbers devices, so with the summer drawn the table showed 0.00 for Rdc,
the pair and the loads and 20.3 nV/rtHz for "the rest" (noise bench at tt). The total
was right. Fix: the table finds Rdc (rhigh from an output to a summing node), the pair
(PMOS with its gate on a summing node) and the loads (NMOS from d1p or d1n with its gate
on mid) by their nets, and a test covers a renumbered summer.

Summer layout
~~~~~~~~~~~~~

- Metal2 risers from the PMOS and the NMOS rows met where their spine lines interleaved;
  the NMOS now rise on Metal4.
- NMOS risers crossed the capacitor array's TopMetal2 stacks and Metal4 exits. The lines
  reached from above now lie above those reached from below, and the NMOS on sump, sumn,
  outp and outn sit left of the array's exits.
- The small capacitors' Metal5 drops crossed the Miller capacitors' Metal5 rises; mid and
  cms now lie above aop and aon in the spine.
- M1.d to M4.d: one-cut via stacks left small pads, now grown to 0.29 by 0.52 um.
- Rhi.a, Rhi.d, Rhi.f, Sal.b, Sal.e, pSD.b, EXTB.b and EXTB.c: resistor PCells at a
  0.68 um stripe pitch overlapped each other's salicide block and implant layers; the
  stripes of neighbours are now 0.85 um apart.

Bias layout
~~~~~~~~~~~

- The first track assignment of the channel between the NMOS and PMOS rows placed nets
  in a fixed order, so a later net could be required above and below nets already placed.
  Nets are now sorted so that each comes after every net it must sit above.
- M1.d: the thin strips of the 0.15 and 0.3 um devices with a via pad were under
  0.09 um2; a Metal1 patch covers short strips. M2.d and M3.d: the Metal1 to Metal4 stacks
  left pads of 0.058 um2, now 0.29 by 0.52 um.
- V2.a: two risers of pd landed 0.14 um apart, and their Via2 cuts overlapped; close
  risers of one net now share one via.

Side-select switch layout
~~~~~~~~~~~~~~~~~~~~~~~~~

- The four follower-gate nets are four copies of one slice, but the first draw, with the
  gip slice 1.5 um right of the vdd line, extracted 306.9 aF of wiring on gip and 313.4 aF
  on gin, gqp and gqn (``signoff extract signoff/ormira_side.toml``): the vdd line and its
  well tie lie inside Magic's 8 um side halo. At 3.5 um gip read 0.3 aF more; at 5.5 um all
  four read 313.4 aF. (These extractions had the no-fill over the wires, which hid most of
  their capacitance; with it cut back the four read 19.64 to 19.66 fF.)
- With the slices 1.5 um further right, LVS left one inverter PMOS's source unconnected:
  the well tie's Metal1, which the kit's ntap1 stops 0.23 um inside its active, ended
  0.01 um short of the source strip. The tie now runs 0.4 um further right.
- The on-resistance bench took the worst path as the largest of the eight readings, and a
  path wired to the wrong input (qp in place of qn on xcqn, in a scratch copy) read
  -3.7e16 ohm, so the row passed. Each reading is now a magnitude.
- M1.d: the side input's gate contact with its via pad was under 0.09 um2; a Metal1
  patch covers it.

The model held to each transistor sample
----------------------------------------

How the misses were found
~~~~~~~~~~~~~~~~~~~~~~~~~

The per-sample bench (benches/sample_agreement.py, rows agree_samples_a and _b) reads back
every drawn instance of the filter and the followers in each fixed-seed sample, gives those
deviations to the model and compares each side's shift from its own run without mismatch.
Its first run (``signoff sim signoff/ormira.toml agree_samples --corner tt --samples 30``,
before the fixes below) missed both rows: 0.160 dB in range A (10 of 30 samples over
0.1 dB) and 0.157 dB in range B (7 of 30); the model's shift of the band minimum against
the transistors' had a slope of 0.86 and 0.90, with 0.065 and 0.051 dB of scatter about it.

Throwaway studies, not kept, then re-ran the same 30 samples with the same seeds in parts:

- With only one of the kit's library sections drawn (the others without _mismatch), the
  resistors alone and the MIM capacitors alone agreed to 0.000 to 0.014 dB of scatter and
  a slope of 1.00; all of the miss came with the MOS section.
- With the kit's ``mm_ok=0`` on chosen MOS instances (their draw switched off, the rest
  still read back), silencing the summer changed nothing, silencing the bias little, and
  silencing the followers' drain switches took the scatter from 0.065 to 0.045 dB.
- With only the followers' transistors and current sources drawn, each follower rebuilt
  finger by finger from its read-back draws and its measured Thevenin source put into the
  model's network, range B agreed to 0.001 to 0.003 dB, and range A still scattered by
  0.016 to 0.023 dB.

Those gave the misses below. After them the same bench met both rows (0.027 and
0.025 dB at worst over the 30 samples), and the recorded 1000 samples (``make
mc-readback``, doc/runs/mc_readback_1000.txt) give the figures of the README's mismatch
section. What the model still leaves out is left on purpose: the summer's draws do not
reach the image (silencing them changed nothing), and the bias cell's, which move all four
followers together, correlate with the remaining miss at -0.21 in range A and -0.06 in
range B over the 1000 samples, whose scatter about the fitted line is 0.008 and 0.015 dB.

The model left out the followers' drain switch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The power-down switch in each follower's drain (10/0.3 um PMOS) sets the follower's drain
voltage through its drop, and the follower, at minimum length, changes its gain with it:
3 sigma of the switch's length moves the gain by 7.8e-5, as much as 3 sigma of the
follower's own threshold. The model drew only the follower transistor and its current
source. Fix: the switch is a third follower part ("switch", found by its gate on pd), with
its own threshold, beta and length moves measured through a PMOS wrapper like the NMOS one.

The model took an extracted follower's fingers by their mean
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An extracted follower has one instance a finger, each with its own draw. The model moved
each part by the mean of its fingers, which is right to first order, but the follower
sits near weak inversion, where fingers with different thresholds and lengths share the
current unevenly: the spread between fingers moves the gain by about 1e-5 a follower,
a tenth of the mean's effect, and the sign differs from follower to follower. Fix: the
model's parameters take the second-order response of gain, Rout and level to the scatter
of each part's fingers (copies whose fingers go in turn 2 of their own sigmas up and down,
in one parameter or a pair, which leaves the part's mean where it is); the model draws
every finger, and the per-sample bench reads back each finger's draw.

A follower's level moved its branch's switches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The filter has no DC path between branches, so every node of a branch sits at its own
follower's output level, and the range switches of that branch (gate at vdd, about 0.2 V
of overdrive) change their Ron with it: 3.55 % a volt at typical, so 3 sigma of the
follower's threshold (3.2 mV) moves the three switches of its branch by 1.1 %, a whole
sigma of their own mismatch. The model knew the level but not its effect. Fix: the follower
copies print their output level, the device deck measures each switch's Ron at a level
10 mV higher, and in range A each branch's Ron moves with its follower's level. Range B,
whose switches are off, does not see it.

The model read its block benches to six digits
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice's ``echo "x = $&v"`` prints six significant digits whatever numdgt says. A follower
gain of 0.876211 then moves by steps of 1.1e-6, and a 3-sigma move of the current source's
threshold is only 2.7e-5, so its slope was 4 % off, and the gain's small phase was dropped
as well. Fix: every block bench of the model prints through ``print`` with numdgt set to
twelve (a complex value as its real and imaginary parts), and the follower's gain is
complex in the model.

Beta's spread left out the width draw
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The recorded 1000 samples printed each part's read-back deviation spread over the samples:
every part within 0.95 to 1.07 of its sigma except the current sources' beta at 1.15 to
1.17. The kit draws each instance's width (4 nm) as well as its factuo, and a 7.2 um finger
gets 0.056 % of beta from the width against 0.093 % from factuo. Fix: a part's beta sigma
takes both in quadrature; the read-back already counted dw / w into beta.

What the review's cause turned out to be
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The review (design review V1) pointed at the tilt of the band's image rejection by the
drawn core. With every block drawn the circuit's edges read 54.238 and 54.447 dB in range A
and 54.223 and 54.508 dB in range B; the model with the schematic's block values read
54.233 and 54.379, and 54.231 and 54.375 dB. With the extracted core's own capacitances
(every plain capacitor of the extracted core, summed by pair of model nets) the model reads
54.237 and 54.447, and 54.223 and 54.509 dB: the couplings between branch nets set the tilt,
the capacitances to ground alone do not, and the top's 30 fF wire loads change nothing to
0.001 dB (model agreement runs at typical). The spread, however, was missed for the four
reasons above, not for the tilt: 4000 model draws (seed 1, throwaway runs) spread by
0.199 / 0.207 dB with the core's capacitances and 0.200 / 0.209 dB without them.

The kit draws every resistor one sigma high
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's r3_cmc mismatch draws nsmm_rsh, nsmm_w and nsmm_l around one, not zero, so in a
sample every rppd and rhigh sits about one sigma of its sheet above the run without
mismatch: the read-back resistor deviations average 0.55 of the model's r_sigma. The
shift is the same in every branch, so it moves the filter's zeros together and costs
0.002 dB at the band minimum (model at typical with every resistor at its mean draw).
The model's draws keep a zero mean; the per-sample bench reads the offset back with the
rest.

The channel-word mode
---------------------

A PMOS wider than one finger read a higher on-resistance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The side cell's transmission gates were first sized in a plain deck with one finger of
each width (ss, 1.14 V, -20 C, 0.65 V on the channel). The PMOS read 2.5 kohm at 10 um,
4.4 kohm at 20 um and 97 kohm at 40 um: the on-resistance rose as the device widened.
Split into fingers of 10 um or less (ng) it falls as 1/W: 1.27 kohm at 20 um in two
fingers and 398 ohm at 64 um in eight. We did not find why the single wide finger reads wrong; every MOS of
the side cell, like those of the other blocks, has fingers of 10 um or less, and the side
cell's own row (side_ron) measures the drawn, extracted fingers.

The flow's LVS and the kit's LVS both exit 0 on a mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ORFS's ``make lvs`` on ihp-sg13g2 exits 0 but checks nothing: the platform leaves its
LVS deck switched off, and the target only writes "LVS not supported on this platform"
into 6_lvs.lvsdb. The kit's KLayout deck (run_lvs.py) does check the routed controller
against the flow's CDL netlist with the kit's standard-cell CDL appended, but it too
exits 0 when the netlists differ. Fix: benches/flow.py runs the kit's deck and counts the
mismatched circuits, nets, devices, pins and instances in its result file, and fails when
the top is not paired. One rewired instance in the netlist gave 4, one cell deleted from
the GDS gave 7 (throwaway runs while building the bench).

The first change count was the budget, not a measurement
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ormira_ctrl's change count was first set to the plan's budget of 2 us (80 cycles). The
d_cosim bench then measured the slowest change at slow, a range change from A to B that
settles 0.34 us after range_b moves (``signoff sim signoff/ormira.toml ctrl_settle
--corner slow``), and the side change alone settles within its first cycle (side_switch
rows). The count is now 40 cycles (1 us, 2.9 times the slowest case). The wake count
stays at 160 cycles (4 us): the output's phasor settles 0.54 us after en, but the summer's
reset opens 2.16 us after en at slow, and that release is a step in the per-cycle mean
(up to 8.7 % over the mismatch samples), so the count covers the release with a margin of
1.85.

The d_cosim run stopped on a time reversal at fast
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first whole run of the controller through d_cosim (``signoff run signoff/ormira.toml``)
stopped at the fast corner 13.8 ns after the range strobe's clock edge with "time reversal
(6.013849e-06->6.013840036e-06) in Icarus Shim VPI". The analog solver had rejected a
10 ns step after range_b moved (the bias's leak string reported a singular matrix and
the step was cut back), but Icarus had already run to the end of it and cannot step
back. Slower edges on the controller's outputs (2 ns) did not help. Fix: the controlled
run takes at most 1 ns a step, which ran through at fast in under three minutes; the held
runs keep 10 ns.

The model missed the side cell's draws per sample
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the side cell in front of the followers, the first whole run of the configuration
(``signoff run signoff/ormira.toml``) missed agree_samples_b: 0.16 dB at typical, sample
12, three of the 30 samples over 0.1 dB (agree_samples_a still met). The model drew the
followers' parts only. The side cell's on PMOS (64/0.13 um in eight fingers) holds about
125 fF of gate-channel capacitance on the follower's gate node behind the 1 kohm source,
and the kit's per-finger length draw moves it by about 0.7 fF: a side cell run alone
with mismatch (throwaway deck) showed about 30 urad of phase scatter between the gates.
That image is near -100 dB of the wanted, harmless for image rejection, but it shifts the
band edges' figures by up to 0.1 dB against a model without it. Fix: the side cell's
on path in front of each follower is two more follower parts, side_n and side_p, with
their threshold, beta and length moves (and their fingers' spread) measured on a follower
driven through a copy of that path (tools/model_params.py), read back per sample and drawn
in the model's Monte Carlo; the worst-case search keeps them out of the follower's gm
direction. The same 30 samples then gave 0.029 and 0.036 dB at worst (``signoff sim
signoff/ormira.toml agree_samples --corner tt``), and the agreement without mismatch
0.023 and 0.025 dB (``signoff sim signoff/ormira.toml agree --corner tt``).

The d_cosim bench lost the controller in a clone with capitals in its path
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

CI on a fresh clone under a temporary folder with capitals in its name missed
ctrl_settle_margin_us at every corner: "settled rose 0 times". ngspice lowercases the
deck's model lines, so d_cosim was handed the compiled controller's absolute path in
lower case, and Icarus printed "Unable to open input file" while ngspice went on with the
digital outputs at zero (the work tree's own path has no capitals, so every run there
passed). Fix: the controller is compiled into the controlled run's own folder and d_cosim
gets its bare file name, and the bench fails on Icarus's message. ``signoff sim
signoff/ormira.toml ctrl_settle --corner tt`` in a clone under /tmp/CaseTest then read
0.6556 us again.

The macro
---------

The first no-fill box under the core was too wide
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The macro's first no-fill box under the core's channel was about 730 um wide and broke
the kit's GFil.i rule (a GatPoly no-fill region may be at most 400 um). Fix: the box is cut
in two right of the side cell, where no block lies under the cut (a cut inside a leaf
would be bridged by the leaf's own no-fill).

The range_b antenna diode was too far from a substrate tie
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The dantenna is N+ active, and at the macro's left edge it lay more than 20 um from any
substrate tie (LU.b). Fix: it sits next to the core's edge, close to the core's tie bar.

Equal length did not give equal capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first macro made the four whole I/Q paths (pin, side cell, follower, core input)
equal in length, and the extraction still gave 18 to 92 fF on the follower gate nets,
because each route ran a different share of its length beside shields. An estimate from
that spread put the image rejection near 64 dB at 4.8 MHz from the wiring alone. Fix:
each net between the side cell and the followers, and between the followers and the
core, runs the full span of one shielded bus, so every node sees the same wiring: 91.6 to
92.2 fF on the gates and 112.9 to 113.8 fF on the core inputs (macro extraction less the
blocks' own).

A configuration with no row is not signed off
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The macro's configuration with DRC, LVS and extraction alone ended SIGNOFF OPEN: signoff
refuses a configuration with no [[spec]] row. The macro's own rows macro_irr_a and
macro_irr_b (the irr bench's deck on the flat extraction, benches/macro_irr.py) came with
it.

Magic's LEF had no pins and the wrong size
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic's ``lef write`` on the GDS as read wrote a macro with no pin and the size of the
drawn geometry, because labels read from GDS are not ports and Magic reads no
prBoundary. Fix: layout/ormira_lef.tcl makes every label a port with its direction and
use, and gives the abstract the prBoundary's box (``make lef``); signoff's lef check then
found 11 pins, no uncovered metal and 933.58 by 358.665 um.

The kit's antenna diode stopped every transient at a control edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first macro carried a dantenna (0.78 um square, anode on vss) on en, side and
range_b, in the layout and in the top's schematic. The release run of commit d23cebb then
lost the wake, supply, range-switch and side-switch rows at fast and the d_cosim bench at
every corner: "Timestep too small ... trouble with node d.xdut.xden.d1#internal" (and
xdside, xdrange) within nanoseconds of the control pin's edge. Driving the pins through
100 ohm or 2 kohm and slowing the controller's edges to 5 ns did not help (throwaway runs
of the d_cosim deck at slow). The diodes were taken out of the layout and the schematic
again, so the macro has no antenna protection on its control pins yet; that stays open
with the macro's work (the kit's dpantenna, whose model has a 1 ps transit time against the
dantenna's 0.7 us, is the next thing to try).
