Design review
=============

The plan was reviewed before any circuit was drawn, by readers who had only the
specification and the plan and who worked concrete cases through it by hand and
with small nodal calculations. Nothing was simulated in that review. A second
reading of the plan against the specification added two cases (S1 and S2). The
table keeps each finding that held, its severity, the fix and the test or run
that covers it. The last column says what has been run so far, with the command.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R1
     - A range driver that does not invert runs the range A filter in range B
       (about 24 dB over 3.2 to 4.8 MHz).
     - serious
     - One inverter in ormira_ppf drives the twelve switch gates with the
       inverse of range_b.
     - irr_a and irr_b at every corner. The function bench also takes the centre
       of the region above 30 dB image rejection in each range and prints no
       figure when it falls outside that range's band (rows range_centre_a and
       range_centre_b). Run: irr_a 54.2 dB and irr_b 54.2 dB at worst, centres 1.62 to 2.39 MHz (range A) and 3.23 to 4.78 MHz (range B) over the corners, in the whole sign-off run on the design of commit 5120a88.
   * - R2
     - With the bias dead or the OTA off the output is still fed passively and
       the ratio of wanted to image survives, so wake-up reads 0 us and image
       rejection can pass.
     - serious
     - Wake and start-up against an en-high reference run in the same deck,
       "stays within 0.5 dB", the run length printed when never reached, no
       figure with the output common mode off by more than 0.1 V, and the gain
       row function_gain.
     - The planted fault tests/faults/no_startup.patch leaves the start-up
       branch out of the bias and must fail the wake-up row wake_a.
       Run: with the start-up branch left out, the wake bench prints no figure at slow, because
       ready never rises within the run, and reads 4.5 us at typical. The start-up bench still
       passes (2.5, 4.0 and 1.5 us at typical, slow and fast), because the reference starts on
       leakage during the supply ramp, and the function bench passes at every corner, because
       its operating point lands on the working state (runs of the three benches on a patched
       copy). The fault is therefore aimed at wake_a, and it was caught in the whole sign-off
       run on the design of commit 5120a88.
   * - R3
     - The noise budget left out Rf and the sources, and did not say which input
       the noise is referred to.
     - serious
     - Capacitive summing (R12). Noise referred to the differential I input,
       1 kohm sources counted.
     - noise_a and noise_b at typical. The noise bench prints its referral and
       each main contributor once. Run: 30.4 nV/rtHz (range A) and 28.2 nV/rtHz (range B) at typical in the whole sign-off run on the design of commit 5120a88. The largest contributors are PPF stage 3, the OTA input pair, Rdc and the OTA loads.
   * - R4
     - A resistive summing node adds a pole near the crossover.
     - moderate
     - Capacitive summing keeps the feedback factor flat.
     - pm_dm and pm_cm at every corner with the real network in the loop.
       Run: worst 75.4 degrees (differential) and 80.7 degrees (common mode), both at fast, in the whole sign-off run on the design of commit 5120a88.
   * - R5
     - Follower Rout and gm mismatch is an I/Q gain error ahead of the filter
       that the worst-case bench left out.
     - moderate
     - Followers sized for 1 % gm 3-sigma and the worst-case pattern includes
       them.
     - Rows irr_bound_a and irr_bound_b and the goals
       bound_below_mismatch_a_db and _b. A pytest case checks that the
       follower change of the bound bench moves the drain current by the
       intended amount. The kit's length mismatch, which the first follower
       deviation left out, is finding M2 below. Run: bound 47.51 dB and 47.33 dB, 5.0 dB and 5.3 dB below the worst of 30 samples, in ``signoff run signoff/ormira.toml --release`` on the design of commit bda7a0c, after the fixes of M1 and M2.
   * - R6
     - In power-down the inputs stay at 0.75 V and the followers leak the
       network up, so the summer wakes with its pair cut off.
     - moderate
     - Follower drains open in power-down, reset switches closed, outputs held
       low, input common mode at Vocm.
     - wake_a and wake_b at slow, and the crossing slow_vcm080 (slow and cold with
       0.80 V input common mode) in ``make crossings`` (doc/runs/crossings.txt,
       design of commit a81ef8e), where no row was missed.
       Run: wake_a 2.0 us and wake_b 1.5 us at worst, OTA input common mode at release within 15.1 mV of 3/8 vdd, in the whole sign-off run on the design of commit 5120a88.
   * - R7
     - A hard pull-down on the idle switch node in range B costs 4 to 8 dB of
       gain and noise.
     - moderate
     - The node is left floating.
     - noise_b and function_gain in range B. Run: noise_b 28.2 nV/rtHz and function_gain 3.65 dB at worst in the whole sign-off run on the design of commit 5120a88.
   * - R8
     - A start-up figure taken from the end of a long ramp can be negative.
     - minor
     - Measured from the start of the 1 us ramp.
     - startup at every corner. Run: 2.5 us at worst (slow) in the whole sign-off run on the design of commit 5120a88.
   * - R9
     - The RC spread widens the band at the corners and crossings, and one
       cap_cmim may not exceed 5625 um2.
     - minor
     - Zeros at 1.37, 1.93 and 2.75 MHz, capacitors as unit arrays, the bound
       bench scales each unit by its branch's 3-sigma.
     - irr_a and irr_b at every corner, the crossing runs and the extracted
       bound. Run: irr 51.4 dB at worst over the 17 crossings (``make crossings``,
       doc/runs/crossings.txt, design of commit a81ef8e), and the bound on the
       extracted core in the release run (irr_bound 47.51 and 47.33 dB at typical with the extracted core).
   * - R10
     - Power-down leakage at the fast corner could not be bounded by hand.
     - minor
     - The supply bench holds the inputs at 0.75 V through 1 kohm and takes
       the current from a transient.
     - ipd at the fast corner. Run: 0.20 uA at fast in the whole sign-off run on the design of commit 5120a88, after the fix in the design notes.
   * - R11
     - The single-stage model test moves by 0.6 dB with the follower
       resistance left in.
     - minor
     - The test drives one stage from ideal sources into an open circuit.
     - The model's unit tests (tests/test_model.py): one stage from ideal sources
       into an open circuit peaks at b_max = 1/sqrt(1 - x^2) and within 0.2 dB of
       4/x^2 at x = 1 %, and follows the reference's closed forms within 1e-6 dB at
       eight values of b. Four planted model bugs (a swapped sign, doubled
       capacitors, swapped I and Q outputs, the wanted sequence driven as the
       image) each fail them (tests/test_model_mutants.py). Run: every pytest
       case in the CI run.
   * - R12
     - Resistive summing cannot meet 40 nV/rtHz referred to the differential I
       input.
     - serious
     - Capacitive summing (Cin 1 pF, Cf 0.5 pF, Rdc 2 Mohm of rhigh).
     - noise_a and noise_b at typical. Run: 30.4 nV/rtHz (range A) and 28.2 nV/rtHz (range B) at typical in the whole sign-off run on the design of commit 5120a88. The largest contributors are PPF stage 3, the OTA input pair, Rdc and the OTA loads.
   * - R13
     - A reset released after a fixed 1 us stores a wrong summing-node common
       mode at slow, and wake-up then takes about 7 us.
     - serious
     - Release on bias ready, after the filter common mode has settled.
     - wake_a, wake_b and startup at slow, and the rows release_cm_a and
       release_cm_b on the OTA input common mode at release. Run: wake_a 2.0 us and wake_b 1.5 us at worst, OTA input common mode at release within 15.1 mV of 3/8 vdd, in the whole sign-off run on the design of commit 5120a88.
   * - R14
     - Shorting Cf for reset makes a unity-feedback loop that oscillates.
     - serious
     - Each reset switch closes through 100 kohm.
     - pm_dm and pm_cm include the reset state. Run: worst 75.4 degrees (differential) and 80.7 degrees (common mode), both at fast, in the whole sign-off run on the design of commit 5120a88.
   * - R15
     - The reset release steps the output, and a peak envelope misses 5 us.
     - moderate
     - Per-cycle Fourier envelope with an offset and a slope fitted beside the
       tone, Rdc Cf about 1 us.
     - wake_a and wake_b, and the pytest case
       test_decaying_dc_step_under_a_tone_is_not_counted of the envelope
       measurement. Run: wake_a 2.0 us (slow) and wake_b 1.25 us (tt) at worst, and the per-cycle phasor settles within 2.5 us (range A) and 2.25 us (range B), in the whole sign-off run (CI) on the design of commit 02cc8e9, with the core extracted.
   * - R16
     - The feedback factor varies with frequency and reaches 1 below 14 kHz.
     - minor
     - Loop bench in both ranges from 1 kHz.
     - pm_dm and pm_cm. Run: worst 75.4 degrees (differential) and 80.7 degrees (common mode), both at fast, in the whole sign-off run on the design of commit 5120a88.
   * - S1
     - A summer reset that never releases at slow passes every row, because
       the reference runs are stuck in reset too.
     - serious
     - The function, wake and start-up benches print no figure unless the
       bias is ready, power-down is low and the output common mode is within
       0.1 V of 3/8 vdd, in the run and in its reference. The function bench
       also checks the reset line of the summer itself.
     - pytest case test_operating_refuses_a_reset_that_never_releases, and the
       planted fault tests/faults/ready_stuck.patch, which must fail
       function_tt. Shortest simulation: the function bench at typical with the reset held closed (the planted fault) gives 66.4 dB image rejection and +0.17 dB gain, both inside their limits, so the case held for a bench without the guard. With the guard the bench prints no figure and function_tt fails. Both were run, the fault in the whole sign-off run on the design of commit 5120a88.
   * - S2
     - Follower deviations of the natural sign cancel part of the stage 1
       deviation, so the bound reads up to 11 dB optimistic.
     - serious
     - The bound bench runs all the sign patterns of the stage 1 and follower
       deviations in each range and reports the lowest (four at first, nine now).
     - pytest case test_eight_patterns_cover_every_relative_sign. The bench now
       runs eight patterns (stage 2 added, finding M1) and the model's searched
       pattern, and the agreement bench compares model and circuit with the
       lowest of those nine. Run: in ``signoff run signoff/ormira.toml --release`` on the design of commit bda7a0c the model's searched pattern is the lowest of the nine at every corner, and the agreement bench uses it.

Review of the first circuit
---------------------------

The first whole circuit was reviewed in the same way, by readers who had the cell
netlists, the benches and the two measurement scripts, and who ran the whole CI, the
benches at ten crossings and at both input common modes, and an ideal RC cascade
against the sweeps. No row was missed at any crossing. The findings and what covers
each are below.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - C1
     - The bias start-up never turned off at cold. At slow it injected 1.34 uA
       beside a 9.4 uA reference, and the active current rose 25 % from 1.14 to
       1.26 V at ss and -20 C. The ready detector was only a timer.
     - serious
     - The start-up pull-down is a copy of the reference diode, the pull-up two
       long PMOS in series, and the kick device's source sits on ngate. Cascodes
       hold the reference against the supply. The ready comment calls it a timer.
     - Own row startup_off (start-up current under 0.1 % of the reference, bias
       bench, from an operating point) at every corner and in the crossing
       configuration. The planted fault tests/faults/no_startup.patch must still
       fail wake_a. Run: startup_off 5.2e-5 % at worst (fast) in the whole sign-off run (CI) on the design of commit 02cc8e9, with the core extracted, and 2.8e-7 % at worst at the three crossings of signoff/ormira_crossings.toml in the same CI. Over 80 points (tt, ss, ff, sf and fs with every mix of rppd and MIM corners, 1.14 and 1.26 V, -20 and 85 C, a scratch configuration of the bias bench) the worst is 1.2e-4 %, and the pull-down wins by at least 16.9 times. The supply current rises 6.9 % from 1.14 to 1.26 V at ss and -20 C (supply bench with --at vdd=1.14,1.26 at slow). The no_startup fault was caught (wake_a) in the same CI.
   * - C2
     - release_cm compared the summing-node common mode at release with 3/8
       vdd, though Rdc restores it to the settled level of the run, 9 to 18.5 mV
       above.
     - moderate
     - The wake measurement compares the level at release with the mean of the
       same run's last microsecond, and prints the output common-mode offset from
       vocm as wake.ocm_a_mv and wake.ocm_b_mv.
     - release_cm_a and release_cm_b, and the pytest cases
       test_release_cm_is_taken_against_the_settled_level and
       test_release_cm_sign_does_not_matter (a known 11 mV offset that sits
       only 2 mV from 3/8 vdd). Run: 4.7 mV (range A) and 4.6 mV (range B) at worst, at fast, in the whole sign-off run (CI) on the design of commit 02cc8e9, with the core extracted, and 4.8 mV at worst at the crossings.
   * - C3
     - wake_b never saw the reset release in range B, because the reset state
       costs only 0.3 dB there.
     - moderate
     - Own rows on the per-cycle phasor: the complex error within 5.6 % (0.5 dB)
       of the reference run, from en, in both ranges.
     - wake_phasor_a and wake_phasor_b at every corner and crossing, and the
       pytest case test_phase_step_is_seen_by_the_phasor_and_not_by_the_amplitude.
       Run: wake_phasor_a 2.5 us and wake_phasor_b 2.25 us at worst (slow), in the whole sign-off run (CI) on the design of commit 02cc8e9, with the core extracted. At slow the reset opens about 2.2 us after en, and wake_b alone reads 0.5 us there, so the phasor rows are the ones that see the release.
   * - C4
     - The longest RC (hot with high passives) and the lowest phase margin
       (slow with low passives) lay outside the sign-off corners.
     - moderate
     - A configuration of the project's own, signoff/ormira_crossings.toml, with
       the rows irr, function, wake and loop at its three corners, and every
       bench at 17 crossings as the make target crossings.
     - The crossing configuration in CI, and the recorded sweep
       doc/runs/crossings.txt. Run: no row missed at any of the 17 crossings (``make crossings`` on the design of commit a81ef8e, extracted core). Worst figures there: irr_b 51.4 dB (hot with high passives), pm_dm 70.9 degrees (ss, 1.14 V, 85 C, low passives), pm_cm 80.6 degrees (ss, 1.14 V, -20 C, low passives), wake 2.5 us (ss, 1.26 V, -20 C), and noise_a 37.3 nV/rtHz (ss, 1.14 V, 85 C, low passives, where the specification sets no noise limit)
   * - C5
     - The Run column of R15 cited the image-rejection figures.
     - minor
     - It now cites the wake run.
     - None.

Findings while building the model
---------------------------------

The model's basis search, a check of the kit's own mismatch models against the
bench's sigma formulas and the planted faults of the model brought the findings
below. Their causes and fixes are also in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - M1
     - The worst-case bench's four patterns left out stage 2. Moving it opposite
       to stage 1 costs 0.4 dB more at typical, and at slow the search also moves
       stage 3 (0.55 dB on the circuit).
     - moderate
     - Eight patterns with stage 2, and the model's searched pattern at each
       corner, measured in the bench's own folder. The bench reported the lowest.
       Superseded by B1 below: the searched pattern is a corner far outside the
       draws, so the rows hold the specification's pattern again and the corner is
       printed as such.
     - Then: at typical the eight patterns gave 47.66 to 52.87 dB (range A) and the searched pattern 47.51 dB, the lowest (``signoff run signoff/ormira.toml --release`` on the design of commit bda7a0c). Now: the corner is printed as bound.corner_a_db and corner_b_db with its length in sigma (B1).
   * - M2
     - The bench's follower deviation left out the kit's length mismatch (2 nm a
       sigma, 1.5 % of 0.13 um), the largest part of the follower's output
       resistance spread (1.36 of 1.39 ohm a sigma in the kit's models). The model's
       draws spread by 0.21 dB against 0.35 dB for the transistors.
     - serious
     - The follower deviation moves each NMOS's length as well, and the model
       takes the follower transistor and its current source as two parts, each
       with its threshold, beta and length measured and drawn on its own (B1).
     - pytest cases test_device_settings_move_each_parameter_alone,
       test_follower_copy_moves_each_part_by_its_own and
       test_follower_gm_direction_follows_the_rout_slopes. Runs: ``make spread``
       (doc/runs/kit_spread.txt) and ``make model`` (doc/runs/model_tt.txt): the
       model's slopes give 1.44 ohm a sigma of output resistance against the
       kit's 1.39 ohm. With one normal for all three parameters of a part the
       1000 draws spread by 0.34 and 0.35 dB a sigma, close to the 0.35 and
       0.36 dB of the 200 Monte Carlo samples, but that moved each part's Rout by
       more than its own spread. With every parameter drawn alone they spread by
       0.30 and 0.32 dB (doc/runs/model_draws_tt.txt, design of commit abec3b2):
       the model now reads about 15 % narrower than the transistors, for a cause
       not yet found. Open.
   * - M3
     - A planted slip of one summer input capacitor (0.5 pF in place of 1 pF)
       passes every row: the filter has rejected the image before the summer,
       and the gain falls by only about 1.1 dB.
     - minor
     - None in the design. The case stays in tests/faults/summer_cin_slip.patch
       as a listed miss, and the second circuit fault is the Rdc slip.
     - Listed miss, not run by CI. Run: irr 54.41 and 54.34 dB at typical with the
       patch (the faults check of the working copy, not kept).
   * - M4
     - The summer's summing nodes are no virtual ground at 2 MHz: each input's
       current depends on the others by about 24 % of its own term.
     - moderate
     - The model takes the summer's inputs as a measured four-port.
     - Rows agree_a and agree_b at every corner. Run: the model and the circuit agree within 0.107 dB at worst (fast, 2 MHz) in ``signoff run signoff/ormira.toml --release`` on the design of commit bda7a0c.

Review of the release
---------------------

The signed-off release was reviewed by readers who had every cell netlist, the layout
script and its extracted netlist, the model, the worst-case bench, the datasheet and the
recorded runs, and who ran the whole CI, the bias and the wake bench at slow and fast,
50,000 model draws and the model's worst direction on the transistors. The changed plan
for the drawn IP and the channel-word mode was read against the design afterwards, which
gave P1. The layout findings L1 to L5 are in the next section, with the work that draws
every block.

R1, R2 and R3 below are the release runs on the design of commit abec3b2, recorded by
``make release``: ``signoff run signoff/ormira.toml --release`` (doc/runs/release_ormira.md),
``signoff run signoff/ormira_crossings.toml --release``
(doc/runs/release_ormira_crossings.md) and ``signoff run signoff/ormira_ppf.toml
--release`` (doc/runs/release_ormira_ppf.md), each SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - B1
     - The rows irr_bound_a and irr_bound_b called 3-sigma a pattern that moved
       28 to 46 parts at 3 sigma at once, each follower part with three parameters
       at 3 sigma together: about 16 to 20 sigma from typical. The worst direction
       at a length of about 3.6 sigma reads about 52 dB on the transistors.
     - serious
     - irr_bound_a and irr_bound_b take the specification's pattern: stage 1's I
       and Q branches (resistor, capacitor units and switch) and the I and Q
       followers at opposite 3 sigma, lowest of the four sign patterns. A
       follower's 3 sigma moves its six parameters along its output resistance's
       gradient, so its Rout moves by 3 sigma of its own spread. Own rows
       irr_3sigma_a and irr_3sigma_b simulate the model's worst direction of the
       complex image at the length that 0.135 % of 20,000 model draws fall
       beyond, with goals that they read no better than the worst fixed-seed
       sample. The basis search's corner is printed as corner_a_db and
       corner_b_db with its length in sigma.
     - Rows irr_bound_a, irr_bound_b, irr_3sigma_a, irr_3sigma_b and their goals;
       pytest cases test_scaled_direction_has_the_stated_length,
       test_fractional_sigmas_reach_the_netlist_unrounded,
       test_spec_pattern_moves_only_stage_one_and_the_followers and
       test_follower_gm_direction_follows_the_rout_slopes. Run R1 at typical:
       irr_bound 48.20 and 48.01 dB, irr_3sigma 52.41 and 52.21 dB at 3.23 and
       3.21 sigma (0.17 and 0.11 % of the draws below them), worst fixed-seed
       sample 52.50 and 52.62 dB, corner 47.41 and 47.23 dB at 20.3 and 19.9
       sigma (bound bench log). Met.
   * - W1
     - Releasing the reset stored on Cf the difference between the reset-state
       output (Cf shorted through 100 kohm, 2.2 dB low and 42 degrees off at slow
       in range A) and the settled output: a differential DC step of 38.6 % of
       the tone in range A and 26.1 % in range B at slow. The per-cycle envelope
       removes it by construction, so no row saw it.
     - serious
     - Cf is never shorted. Each summing node is pulled through its switch and
       160 kohm to cms, the CMFB's output common-mode sense node, which sits at
       the summing nodes' own operating level and carries no differential signal.
       The reset state has the operating gain and phase.
     - Own rows release_step_a and release_step_b (largest per-cycle mean after
       release, off the settled mean, over the settled amplitude, at most 10 %)
       at every corner and crossing; pm_dm and pm_cm, whose loop bench runs the
       reset state; pytest cases in tests/test_envelope.py with a known decaying
       step under a tone. Run R1: 0.74 % (range A, slow) and 4.77 % (range B, tt)
       at worst; R3: 1.72 % and 5.00 % (ss, 1.14 V, 85 C, low passives); pm_dm
       83.7 degrees at worst in R1. Met.
   * - P1
     - A resistive pull from the summing nodes to a level multiplies the OTA's
       offset by 1 + Rdc/Rreset while the reset is closed. With 100 kohm and the
       first OTA (1.0 mV a sigma) the worst of 30 samples read 14.4 % and 17.1 %.
     - serious
     - Rreset of 160 kohm (a factor of about 13), first-stage loads of 30/1.5 um
       and output devices of 20/1.5 um for 0.38 mV of OTA offset a sigma, Rz of
       3.4 kohm and Cc of 1.6 pF to keep the loop.
     - Own rows release_step_samples_a and release_step_samples_b (30 fixed-seed
       samples at typical on the release bench, at most 20 %), and release_cm_a
       and release_cm_b. Run R1: 6.61 % (sample 3) and 8.49 % (sample 15);
       release_cm 10.9 mV at worst (fast). Met.
   * - W2
     - The datasheet gave wake_b as its wake-up in range B, which settled before
       the reset release because the reset state cost only 0.24 dB there.
     - moderate
     - The datasheet's wake-up is the phasor figure in both ranges, with the
       amplitude rows kept and a note. Since the reset fix the reset state has
       the operating transfer, and both figures read alike.
     - Datasheet, section Power-down and wake-up. Run R1: wake_phasor_a and
       wake_phasor_b 0.5 us at worst, wake_a and wake_b 0.5 us.
   * - W3
     - The datasheet gave only the typical supply current, no bench changed the
       range with a tone running, and the output common-mode error, the release
       step and the release runs themselves were not stated or recorded.
     - moderate
     - Own rows idd_corners (every corner, at most 1.7 mA), range_switch_ab and
       range_switch_ba (per-cycle phasor within 5.6 % of a run held in the new
       range, at most 5 us), the range change's DC step printed beside them, the
       output common mode and the release step in the datasheet, and the release
       runs recorded by ``make release``.
     - Rows idd_corners, range_switch_ab and range_switch_ba at every corner and
       crossing; pytest cases in tests/test_range_switch.py. Run R1: idd_corners
       0.61 to 1.34 mA, range changes settled within 0.5 us, the change's DC step
       2.4 to 2.7 % (A to B) and 8.1 to 9.7 % (B to A) over the first cycle,
       output common mode 8.4 to 20.0 mV above 3/8 vdd; R3 likewise. Met.
   * - W4
     - Size comments stated currents 20 to 60 % away from the operating point.
     - minor
     - Every such comment restated at tt in the summer, bias and follower, and
       the bias says once that the constant-gm reference scales by 0.72 at slow
       and 1.42 at fast (9.95, 7.18 and 14.1 uA).
     - Bias bench at the three corners in R1. None else.
   * - W5
     - Found after the release: the documents gave the range-change and release
       steps as if for any tone phase, but the benches run one.
     - minor
     - Each statement tied to the testbench's phase.
     - README and datasheet text.

Layout findings of the release review
-------------------------------------

The same review measured the first drawn core (0.465 mm2): its area by layer, the
capacitance of its nodes in the extraction, the distance from its resistors and arrays
to a substrate tie, the kit's density deck on it and its own image against a
rotation-averaged copy. The core was then redrawn, and the follower, the summer and the
bias were drawn too. R1 and R2 here are the release runs with every block drawn, on the
design of commit f42c271, recorded by ``make release``: ``signoff run signoff/ormira.toml
--release`` (doc/runs/release_ormira.md) and ``signoff run signoff/ormira_ppf.toml
--release`` (doc/runs/release_ormira_ppf.md), each SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - L1
     - The core took 0.465 mm2, 3.9 times its budget: full dummy units around each
       array, 32 um shielded channels, a Metal3 spine of 22 lines across the whole width.
     - serious
     - Dummy MIM strips 5 um wide at the units' own gap, no dummy beside the last
       channel, channels of 12.5 um with the plus track on Metal4 and the minus track on
       Metal2 between vss shields, the three arrays bottom-aligned, and a spine whose
       rows each span one or two stages (layout/ormira_ppf.py).
     - Own row core_area (at most 250,000 um2) in signoff/ormira_ppf.toml. Run R2:
       213,200 um2 (687.4 by 310.2 um). Met.
   * - L2
     - Every channel track ran the whole array height, so each stage-1 node carried
       about 415 fF to ground and the extracted core lost 0.54 dB (range A) and
       0.85 dB (range B) of gain against its schematic.
     - serious
     - Every track ends at its own strap, and every branch has one unit in each row,
       so every branch still sees the same wiring.
     - The core bench prints gain_a_db and gain_b_db; ``make core-gain`` records them on
       the extracted core and on the schematic (doc/runs/core_gain.txt, design of commit f42c271): 0.046 to 0.047 dB at 2 MHz and
       0.089 to 0.090 dB at 4 MHz at the three corners, under the 0.25 dB the work set.
       Met.
   * - L3
     - All substrate ties sat in the switch tier; the resistors were 32 to 108 um and
       the array centres 182 to 214 um from a tie.
     - serious
     - A tie ring around each array (joined to its Metal5 frame) and each resistor bank
       (joined to the vss line), and a tie strip along the whole spine.
     - rule_lu_b over every block's GDS; the kit's LVS deck on the core, which found the
       first rings of the banks on the substrate alone (design notes) and now matches
       (``make kit-lvs``, doc/runs/kit_lvs.txt). Run R1: rule_lu_b 10.8 um at worst (the
       follower and the bias), 5.4 um in the core. Met.
   * - L4
     - No fill plan: chip-level fill could land over the arrays and channels unmatched.
     - moderate
     - No-fill blocks of the kit's no-fill datatype on GatPoly, Metal1 to Metal5,
       TopMetal1 and TopMetal2 over every array, resistor bank and the spine, and over
       the matched parts of the other blocks. Activ no-fill makes the Magic extraction
       in sign-off lose devices, so it is left out and stands in signoff/pending with a
       'tool:' reason.
     - The kit's density deck on each block, recorded by ``make density``
       (doc/runs/density.txt): it fails the global minimum on most layers, as an unfilled
       block does; density is judged again at chip level. Open for Activ.
   * - L5
     - core_irr cannot see a layout asymmetry until it nears 1 % I/Q: a layout image of
       -60 dB beside the schematic's -54.2 dB still reads 49.9 dB.
     - moderate
     - A command bench (benches/layout_image.py) simulates the extracted core beside a
       copy with every capacitance spread over the four-branch rotation ip, qp, in, qn
       and prints the image of their difference against the wanted output.
     - Own row core_layout_image (at least 70 dB) in signoff/ormira_ppf.toml; pytest
       cases in tests/test_layout_image.py, among them one stage-1 node with 10 fF more
       than the others and then 20 fF, whose figures differ by 6.02 dB. Run R2: 92.3 dB
       at worst (slow, range B at 4.8 MHz), 99.0 to 103.0 dB in range A. Met.

Review of the repairs and of the plan for the model per sample
--------------------------------------------------------------

The repairs were reviewed with 1000-sample fixed-seed Monte Carlo runs of the irr bench on
the design of commit e3dad0d, when only the core was drawn (V1); the plan of the work that
holds the model to each sample was reviewed before it was built (Q1 to Q5). The answers
below were built with every block drawn. The recorded run M1 is ``make mc-readback``:
``signoff sim signoff/sweeps/ormira_readback.toml readback --corner tt --samples 1000`` on
the design of commit 22271da, with the model beside it (doc/runs/mc_readback_1000.txt).
The bench run A1 is ``signoff sim signoff/ormira.toml agree_samples --corner tt
--samples 30`` with the model as committed here.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - V1
     - The statistical bound was no bound for the drawn circuit: the model spread about
       14 % narrower than the circuit with the extracted core, and irr_3sigma_a read
       0.37 dB above that circuit's own 0.135 % point.
     - serious
     - The model is held to each transistor sample: every drawn instance of the filter
       and the followers is read back from ngspice, the model computes that sample, and
       what it missed went into it (design notes, "The model held to each transistor
       sample"): the extracted core's own capacitances, the followers' drain switch as a
       third part, the second-order effect of the spread between an extracted follower's
       fingers, the followers' level on the switches' Ron, twelve-digit block benches and
       the width draw in beta. The model's draws now draw every finger, and irr_3sigma is
       taken from them.
     - M1: slope of the model's shifts against the transistors' 0.998 / 0.993; spreads
       0.203 / 0.209 dB (model, 10^4 draws) inside the transistors' 95 % intervals
       0.188 to 0.212 / 0.188 to 0.213 dB (0.200 / 0.201 dB); 2.3 % points 53.51 / 53.49
       against 53.53 / 53.53 dB. Met. The bound bench prints irr_3sigma beside the
       transistors' 0.135 % point of M1 (53.13 / 53.18 dB, standard error 0.11 dB).
   * - Q1
     - The model's block benches ran in the sample's header, whose _mismatch sections
       drew the nominal follower but not its wrapped copies.
     - serious
     - The model's parameters are measured through the header with its _mismatch
       sections replaced by the plain ones; a header naming a _mismatch library is
       refused; a mapped instance that reads back without a draw (exactly zero or one)
       fails the per-sample bench. The follower's moves are also taken from a wrapped
       copy without a move, so the wrapper itself moves nothing.
     - tests/test_model_params.py (a _mismatch header is refused, the plain header);
       tests/test_readback.py; agree_samples_a and _b (A1). Met.
   * - Q2
     - An extracted follower is one instance a finger, each with its own draw.
     - serious
     - A part's deviation is the mean of its fingers' draws over the part's sigma
       (threshold and beta over the total area, beta with the width draw, length over
       the square root of the count); the worst-case bench's copies move every finger by
       the part's sigma; the spread between the fingers enters the model at second
       order.
     - The bench prints each part's read-back deviation, and signoff its spread over the
       samples; M1 prints it over 1000 samples: 0.95 to 1.07, mean 1.000, over 72 parts.
       tests/test_sample_agreement.py (one finger moves its part by x / sqrt(8) and its
       scatter by 7 x^2 / 8), tests/test_mismatch.py (copies). Met.
   * - Q3
     - Absolute per-sample agreement within 0.25 dB would pass with V1 unrepaired.
     - serious
     - Each side's shift from its own run without mismatch, at both band edges and the
       band minimum, at most 0.1 dB a sample; the slope judged on M1.
     - agree_samples_a and _b at worst over 30 samples: 0.027 and 0.025 dB (A1, before
       the side cell); 0.029 and 0.036 dB with the side cell in (release run of commit aff949c), and 0.067
       and 0.080 dB with the wiring of the macro's extraction (release run of a09dbe1). M1:
       slopes 0.998 / 0.993 (aim 0.95 to 1.05), largest difference 0.053 / 0.072 dB over
       1000 samples. Met.
   * - Q4
     - 1000 samples cannot decide the tail.
     - serious
     - M1 prints the spreads with the transistors' 95 % bootstrap interval, compares the
       2.3 % points and prints the 0.135 % points with their standard error, not judged.
     - M1 as in V1: 0.135 % points 53.05 / 53.00 dB (model) against 53.13 / 53.18 dB
       (transistors, standard error 0.11 dB). Printed.
   * - Q5
     - A round trip through one conversion cannot catch a wrong kit formula.
     - serious
     - In one seeded sample one rppd, one rhigh, one MIM unit and one MOS finger are read
       back and also measured (resistance at DC, capacitance in AC, drain current).
     - tests/test_readback.py: the deviations match within 5 % of a sigma, and a sign
       slip on the width term or a missing exponential fails. Met.

The channel-word mode
---------------------

The plan's review for the drawn IP and the channel-word mode found P2 to P4 before the
side cell and the controller were built. The answers below were built in this work. R1 is
the release run of the whole circuit on the design of commit a09dbe1 (``signoff run
signoff/ormira.toml --release``, doc/runs/release_ormira.md), with the side cell drawn and extracted like every block.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - P2
     - The controller saw neither en nor ready: after a strobe in power-down, or more than
       2 us before en rises, settled stayed high through power-down and the whole
       wake-up, and an asynchronous reset could change the controls with settled high.
     - serious
     - ormira_ctrl drives en from rx_on. settled is 0 in reset, while en is 0 and for the
       wake count after en rises; a change of range_b or side takes it low on the same
       edge and restarts the count. Every output is a register, and the reset is
       asynchronous with a two-flop release.
     - ctrl_failures (tb/ormira_ctrl_tb.sv against its own reference model, strobes in
       power-down and during a count, rx_on toggled, reset mid-run, thresholds at 0, 127
       and between, three parameter sets): 0 failures in 108,550 cycles. ctrl_settle_margin_us at every
       corner (the RTL through d_cosim with the transistors): 0.656 us at tt, slow and fast. The planted
       slip ctrl_no_restart is caught by ctrl_failures. Met.
   * - P3
     - The worst-case bench refused a top whose followers are not driven from the pins.
     - serious
     - benches/mismatch_bound.py finds each follower by the filter input that its output
       drives, and each pin that feeds a filter input through the side cell at the bench's
       side setting (tools/netlist.py, branch_pins); the per-sample bench takes the same
       map. The model's image rejection at side = 1 with the other sequence at the pins
       equals that at side = 0 (tests/test_model.py).
     - irr_bound_a and _b, irr_3sigma_a and _b and agree_a and _b (R1) with the side
       cell in; irr_side_a, irr_side_b and function_side at every corner (R1):
       54.24 and 54.18 dB at worst (fast), equal to irr_a and irr_b within
       0.018 dB; function_side 54.61 dB (fast). tests/test_mismatch_bound.py maps the pins through a side cell at
       both settings. Met.
   * - P4
     - Crossing Q flips the mixer's differential offset on Q, which the phasor rows and
       the settled count leave out.
     - moderate
     - The interface asks for a Q offset of 2 mV or less, the side-switch bench and the
       d_cosim bench run with 2 mV on Q, and the side change is judged on its per-cycle
       mean too. The change count does not wait for the decay, because the step stays
       under 10 % from the first cycle.
     - side_step_a and _b at every corner (R1): 2.33 % (range A) and 3.04 % (range B) at worst, slow; side_switch_a and _b:
       0 us at every corner. Met.
