Ormira datasheet
================

Ormira is a low-IF image-reject filter for a 2.4 GHz receiver on IHP SG13G2. It
takes the I and Q outputs of the receive mixers through four NMOS source
followers, rejects the image in a three-stage passive RC polyphase filter, and
sums the four filter outputs in a capacitive two-stage Miller summer into one
differential IF. A constant-gm bias feeds every block and powers it down.

The filter core is drawn, and every figure on this page is simulated with its
extracted netlist (wiring capacitance included) inside the whole circuit. The
followers, the summer and the bias are simulated from their schematics with junction
areas and estimated wire loads. The rows of the specification and their worst
figures over the corners are in the results table of the README.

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

Operating conditions are 1.14 to 1.26 V and -20 to 85 C. The benches run the
corners tt (1.2 V, 27 C), slow (ss, 1.14 V, -20 C, resistors and MIM capacitors
high) and fast (ff, 1.26 V, 85 C, resistors and capacitors low).

Image rejection and gain
------------------------

.. image:: img/irr_gain.png

The curves are the AC sweeps of the function bench in both ranges at the three
corners (``make plots``). The shaded bands are the two IF ranges. The three
zeros of each range give three nulls, and the RC spread of the corners moves
them by about 20 %, which the zero placement keeps inside the rejection region.
The wanted-sequence gain from the differential I input (v(ip) - v(in)) to the
output falls slowly with frequency, from about 6 dB at 0.5 MHz to 3 to 4 dB at
12 MHz.

Noise
-----

The noise bench refers the output noise density to the differential I input by
dividing by the wanted-sequence gain, with Q driven in the wanted sequence and
the 1 kohm sources counted. Referred per side, each figure would halve. The
contributors below, from the noise bench at typical in the whole sign-off run (CI)
on the design of commit 02cc8e9, add in quadrature to the totals. The filter
devices are sorted into stages by their nets in the extracted netlist.

.. list-table::
   :header-rows: 1

   * - Contributor (nV/rtHz)
     - Range A, 2 MHz
     - Range B, 4 MHz
   * - PPF stage 3 resistors
     - 18.2
     - 19.1
   * - OTA input pair
     - 16.0
     - 15.9
   * - OTA first-stage loads
     - 12.4
     - 11.1
   * - Rdc across Cf
     - 11.8
     - 6.6
   * - PPF stage 2 resistors
     - 8.0
     - 8.3
   * - PPF stage 1 resistors
     - 5.6
     - 5.6
   * - 1 kohm sources
     - 4.1
     - 4.1
   * - followers
     - 3.0
     - 2.8
   * - PPF switches
     - 1.1
     - 0.0
   * - keep resistors
     - 0.0
     - 1.6
   * - output load
     - 0.5
     - 0.6
   * - everything else
     - 3.7
     - 3.8
   * - total
     - 31.9
     - 30.5

Power-down and wake-up
----------------------

With en low the follower drains are open, the bias reference, its mirrors and
the Vocm divider are off, the summer's reset switches close across Cf and its
outputs are held low. The inputs may stay at 0.75 V. When en rises, the bias
starts, the followers bring the filter to its common mode, and the summer's
reset opens once the bias's ready timer runs out (about 1.4 us after en at typical,
2.2 us at slow and 1.0 us at fast). The output amplitude is within 0.5 dB of its
settled value 2 us after en at worst, and its per-cycle phasor within 5.6 % after
2.5 us at worst (slow), in the whole sign-off run on the design of commit 02cc8e9.

Drawn filter core
-----------------

.. image:: img/ormira_ppf_layout.png

The filter core (1131.6 by 410.9 um) is drawn by layout/ormira_ppf.py from the kit's
PCells and pictured by layout/plot_core.py (``make layout-plot``). Stages 1 to 3
stand left to right. Each stage's sixteen capacitor units form a common-centroid
array in which every branch has one unit in each quadrant, inside a ring of dummy
units, and shielded tracks run in the channels between the columns. The resistors,
with a dummy at each end, and the range switches lie under the Metal3 spine. The
core is clean in the kit's KLayout DRC deck and matches its schematic in LVS, and
alone it rejects the image by 54.1 dB at worst over both bands and the three corners
(core_irr).
