Design review
=============

This note keeps the review findings that held against the design, what we did about each and the
run or test that shows it. Figures of the noise bench come from ``signoff run signoff/cdc.toml`` on
the extracted comparator; ``doc/datasheet.md`` gives them at each corner where ngspice completes
the bench.

First review of the plan
------------------------

Three reviewers read the plan by hand before any design work. Their ten findings are below with
the case that fails, what we changed, and what covers it now. A part that is not drawn yet is named
with the issue that brings it; until then its rows stay in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 26 30 30

   * - Finding
     - Severity
     - Failing case
     - Fix or reason
     - Covered by
   * - R1
     - serious
     - A 1.14 um square unit MIM is 1.2996 um2, under the 1.30 um2 of MIM.f, so every unit of
       cdac, adc and cdc fails DRC.
     - The unit is 1.15 um square, which also keeps a centred TopVia1 on the 5 nm grid. The sizing
       never draws a MIM below that side.
     - ``test_smallest_legal_side`` and ``test_unit_capacitor_bounds`` (tests/test_sizing.py); the
       refusal of a 1.14 um MIM in tests/test_devices.py; signoff's DRC of the cdac cell, whose 16
       unit MIMs are 1.15 um square. DRC of adc and cdc comes with those cells.
   * - R2
     - serious
     - The 1.64 um TopMetal1 landing adds 4 to 13 % to a unit and 0.5 % to an octet; an octet
       sized from the model puts DNL at the x0111 codes at -0.24 to -0.8 LSB.
     - The octet is sized from Magic extractions of the drawn DAC until one octet tile equals eight
       unit tiles within 0.1 %, and the first octet of each column is shortened by the column's
       ends (``doc/cdac.md``).
     - The octet step of ``mobile-bridge check`` and ``test_the_built_dac_keeps_the_table``
       (tests/test_octet.py), which extracts the built DAC again; the element capacitances of the
       extracted cell in tests/test_cdac.py. The linearity bench comes with issue 5.
   * - R3
     - serious
     - A PMOS tail held at VDDA during sampling turns the pair on, 0.1 to 1 mA for 1.2 us a
       measurement.
     - The hold device holds the tail node at VSS while HOLD is high. With DP and DN cleared the
       pair has no voltage across it.
     - ``test_held_pair_draws_no_current`` (tests/test_hold.py) at tt and slow_hot, at the lowest
       4x and the highest 1x common mode. The largest pair current is 7.6 nA, junction leakage at
       slow_hot. The energy and sleep benches come with the adc and cdc cells (issues 12 and 13).
   * - R4
     - serious
     - With a switch-like tail the pair is in strong inversion at the lowest common mode and the
       noise is 0.44 LSB.
     - The tail is a 1 um long PMOS in saturation, and the integration capacitance is sized at
       slow_hot and the lowest 4x common mode.
     - The specification's noise row on the noise bench at the lowest 4x common mode, judged by
       signoff at tt, slow_hot and fast_cold: 0.099, 0.132 and 0.072 LSB in the full form of
       2016 decisions, against the row of 0.3 LSB
       (``doc/datasheet.md``).
   * - R5
     - serious
     - The noise equation holds no tail current, so a starved tail does not raise sigma, and a
       flat S-curve crashed the probit fit.
     - The evaluate window is the comparator window a bit of the sizing report, 18 ns. A decision
       not resolved at its end counts as wrong, and a curve with no rising transition gives the
       span of its levels as sigma. The nominal comparator resolves 0.1 LSB in at most half the
       window, held by the resolve rows on the offset bench. The fault draws the tail at a twentieth
       of its width.
     - The ``starved_tail`` fault in ``signoff/cdc.toml``, on the specification's noise row.
       ``test_flat_curve_gives_the_span``,
       ``test_falling_curve_gives_the_span`` and ``test_unresolved_decisions_flatten_the_curve``
       (tests/test_noise.py).
   * - R6
     - serious
     - A header that opens after DONE lets D<9:0> decay and leaves the bottom plates undriven
       while the top plates are sampled.
     - Header control, output register and the drivers' hold state sit on ungated VDDA, the
       header turns on at RST and off after DONE, and RST returns the slices to mid code.
     - Not built. The sar_logic cell brings it (issue 11), the frame and sleep benches the cdc cell.
   * - R7
     - serious
     - A frame check against eq. 4.5 at every corner fails a correct design, since Cr and CDAC
       move with the MIM corner and Cs does not.
     - Replaced by the second review, case 3: the frame bench computes the expected codes from
       eq. 4.5 with the extracted capacitances and DAC weights at each corner.
     - Not built. The frame bench comes with the cdc cell; the rate row in ``signoff/pending``
       carries the rule.
   * - R8
     - serious
     - The carry sweep, three MIM-heavy extractions and the noise and linearity benches with their
       faults take over 70 minutes on two cores.
     - One extracted conversion is timed before the carry and frame benches are written, the CI
       carry form is 27 conversions a corner, and the CI time table holds measured numbers.
     - The CI time table in ``doc/ci.md`` with the measured times of each step, the Magic
       extraction of cdac among them. The timed conversion comes with the adc cell (issue 12).
   * - R9
     - moderate
     - An NMOS Cr switch passes a 0.93 V SENSE with 0.27 V of gate drive, so Vp is about 8 LSB
       high at 1x.
     - Transmission gates sized at ss, 1.08 V and -40 C.
     - Not built. The bridge in the cdc cell and its crossing run.
   * - R10
     - moderate
     - The energy budget did not close at fast_cold, and the code and window of the energy bench
       were open.
     - The tail is released when the latch resolves, and the energy bench takes a mid-scale input
       over one whole measurement.
     - The noise bench prints the energy a decision at every corner (``doc/datasheet.md``). The
       energy bench comes with the adc cell (issue 13); the stretch row stays in
       ``signoff/pending``.

Second review of the plan
-------------------------

The second review read the plan and the specification without simulating. We ran the shortest
simulation that shows each case. All three held.

.. list-table::
   :header-rows: 1
   :widths: 8 22 40 30

   * - Case
     - Part
     - What we found
     - State
   * - 1
     - Cr banks of the bridge
     - An unselected bank keeps its inner node at the last SENSE voltage. When DRIVE_R rises the
       node goes to 1.84 V and the off transmission gate's PMOS conducts into SENSE, 128 mV or
       219 LSB at 4x (``make review``, cr_bank_lift, tt).
     - Not built. The cdc row in ``signoff/pending`` carries the rule.
   * - 2
     - Comparator noise
     - The gain ahead of the latch is only 5.09, and the sized latch adds half as much noise as
       the preamplifier. We put the latch term into the sizing equation and scaled the latch.
     - Fixed in the sizing. The noise bench drives the preamplifier's density only, so the
       latch term rests on ``latch_noise.sp`` (``signoff/pending``).
   * - 3
     - Frame bench reference
     - A reference run with every phase ten times longer cannot be made, since the delays and the
       time-out sit inside the netlist, and it would repeat a slow comparator's errors.
     - Not built. The rate row in ``signoff/pending`` carries the rule.

Case 1, unselected Cr banks
~~~~~~~~~~~~~~~~~~~~~~~~~~~

We modelled the 2.5 and 10 pF banks left at 0.64 V after a CR_SEL = 7 measurement, switched off by
a transmission gate of 10 um PMOS and 5 um NMOS, with SENSE reset to VSS on 35 pF. DRIVE_R lifts the
inner node to 1.84 V and 4.5 pC reaches SENSE, more than the review's estimate of 3 pC because our
trial gate is wider. RST can't clear the inner node, so every measurement after a change of CR_SEL
is wrong until the bank is selected again.

The bridge will give each bank its own driver, held at VSS while the bank is unselected, and clamp
the inner node of an unselected bank to VSS. The frame bench will also run after CR_SEL goes from 7
to 2.

Case 2, latch noise
~~~~~~~~~~~~~~~~~~~

The gain from the comparator input to the latch input at take-over, found by offset referral at
slow_hot and the lowest common mode, is 5.09 (``takeover.sp`` in ``benches/characterise``). The
latch's own channel noise, summed over a linearised decision by ``latch_noise.sp``, is 240 uV rms at
the input of the sized three-unit latch, or 47 uV at the comparator input. Against the 94 uV that
the sizing equation gives for the preamplifier, a bench that drives only the preamplifier's noise
would read 0.18 LSB for a comparator of 0.20 LSB. The review's larger figure of 167 uV assumed a
latch of about 5 fF.

The sizing now has both terms, kT over an effective latch capacitance referred through the take-over
gain and the preamplifier's 4 kT gamma / ((gm / ID) C Vt). It scales the latch until its share is a
quarter of the noise power and sizes C from the rest.

The noise bench drives trnoise sources sized from the preamplifier's ``.noise`` density at its
integration operating point, white and 1/f. It has no sources at the latch inputs. The latch's
noise is spread over a regeneration whose bias changes throughout, so a stationary source sized at
one operating point would not stand for it. The datasheet adds the 47 uV of ``latch_noise.sp`` to
the bench's figure in quadrature, and the weakness stays in ``signoff/pending``.

Case 3, frame reference
~~~~~~~~~~~~~~~~~~~~~~~

CLKADC only starts a conversion, and the settling delays and the time-out are part of the netlist,
so a slower reference run is not possible with the same netlist. A slow comparator at the rate
row's common mode would also give the same wrong codes in both runs. On the schematic a 0.1 LSB
input at the highest 4x common mode, 0.41 V, takes 10.5 ns at slow_hot, inside the 18 ns window but
more than half of it (``make review``, resolve), so the risk is real at that common mode.

The frame bench will compute both expected codes from eq. 4.5 of "Low Power Versatile All-Dynamic
Sensor Interfaces", section 4.2.2, with the extracted capacitances and DAC weights at each corner, and
require the measured codes within 2 LSB of them.

Review of the landed comparator
-------------------------------

Two probes on the extracted comparator of 131ca7b found that its channel, not its devices, set its
offset (P1, P2), and that the noise bench's steps were too long for the latch and its runs too long
for CI (P3, P4). A crossing probe of the same commit found it too slow at the slow-cold crossing,
and a review of the remedies found that one tail with its gate at VSS can't serve both common-mode
ends (P5, P9). Each row gives the failing case, what we changed and the run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 32 32

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - P1
     - The greedy Metal4 channel put QP beside TAILG (10.3 fF against 0.8 fF on QN) and QN
       beside TAIL (5.3 fF against 0.1 fF on QP), which swing opposite ways as CLK rises. The
       extracted comparator balanced at 11.3 LSB at tt and the lowest 4x common mode (noise bench),
       against -0.09 LSB on the schematic.
     - The circuit declares its mirror pairs in nests, and the placer draws each nest between VSS
       shields, the latch's pairs wrapped around QP/QN a free row apart, each pair on one span
       symmetric about the axis. The READY and tail-enable NANDs have a stack for each order of
       QP and QN, and the devices without a partner have a finger either side of the axis
       (``doc/comparator.md``, Layout).
     - ``test_the_extracted_comparator_holds_its_mirror_pairs`` (tests/test_symmetry.py), which
       holds every pair's coupling to every third net within 10 % or 0.3 fF, and its planted case.
       The offset bench's own rows at three corners: -0.04 to -0.12 LSB (``doc/datasheet.md``).
   * - P2
     - CLK coupled 8.6 fF, CLKB 6.3 fF and HOLD 5.7 fF to one input each, against under 0.1 fF on
       the other, which a bench with ideal input sources can't see. On the top plates of the
       extracted cdac of 8968fd6, with HOLD falling before CLK as in a conversion, the 1x load
       balanced 4.5 to 5.3 LSB below the 4x load at each corner and common mode, 2.5 to 12.6 LSB
       in all (offset bench).
     - The same nests, with a VSS shield on each side of the input pair and the input tracks at
       the top of the channel, where the gate verticals are short. The two halves of the input pair
       on each side are mirror images, P for N, so that both inputs see the same neighbours.
     - The offset bench (``benches/offset.sp``) with the inputs on the extracted cdac at the 1x and
       4x loads, at the lowest 4x and the highest 1x common mode: the two loads differ by 0.05 to
       0.07 LSB at each corner.
   * - P3
     - The decision transients let ngspice step 80 to 260 ps across a regeneration with a time
       constant of about 20 ps at fast_cold. A Newton iterate went to NaN on QP and ngspice stopped
       with a timestep too small in 4 of 32 transients, and a completed run of 420 decisions at
       fast_cold gave 0.997 LSB from an S-curve with P(high) 0.85 at -1 LSB.
     - The offset search and the decisions are capped at 24 ps, under the 25 ps that halving chose
       (P6). The level pattern repeats from its first edge, off the 0.5 ns noise grid. The bench is
       named ``noise``, so the specification's row judges it at every corner.
     - The noise row at tt, slow_hot and fast_cold in CI, and the step-halving table in
       ``doc/comparator.md`` (Where ngspice stops). No run at 24 ps has stopped: 25 runs at
       the three corners, 9135 decisions.
   * - P4
     - 13 to 15 CPU-minutes a corner at slow_hot without the cap and its fault as much again.
       Three corners and the fault in full form would take about an hour on two cores.
     - A short form in CI, 378 decisions at slow_hot and 126 at tt and fast_cold on levels
       0.04 LSB apart, with an early stop after 42 missed decisions in a row. ``make noise`` runs
       the full form of 2016 decisions at each corner outside CI.
     - The CI time table in ``doc/ci.md``. In two CI runs on two cores the noise row and
       ``starved_tail`` took 18.7 and 19.7 minutes of both cores against the plan's 18, which
       ``signoff/pending`` lists.
   * - P5
     - The specification's ranges allow ss devices at 1.08 V and -40 C, which none of the three
       corners reaches. There a 0.1 LSB input at the highest 1x common mode (0.481 V) took 19.9 ns
       on the schematic and 22.2 ns extracted on 131ca7b, against an 18 ns window. On 1a51905 the
       offset bench on the 1x top plates gave 23.4 ns (``signoff sim`` at ss, wcs, 1.08 V, -40 C).
     - The tail is sized at the slow-cold crossing as well as at slow_hot, and the latch is drawn at
       five units (``doc/comparator.md``, Tail and the slow-cold crossing). The worst crossing is
       now 7.75 ns, on the 1x top plates at ss, wcs, -40 C.
     - Eight resolve rows in ``signoff/cdc.toml`` on the offset bench, both loads and common modes
       within 9 ns at the three corners and at slow_hot at -40 C. ``make crossings`` runs all 14
       crossings outside CI and writes the table in ``doc/datasheet.md``.
   * - P9
     - One tail with its gate at VSS can't serve both common-mode ends. A tail widened alone to
       carry its current in the 35 to 66 mV left at the crossing would carry three to four times
       that at the lowest 4x common mode and drop the pair's gm / ID from 16 to about 11 (review
       estimate, square law).
     - The pair is widened with the tail, so that the current the tail carries at slow_hot and the
       lowest 4x common mode keeps its density of 1.41 uA/um. The tail table gives the tail's current
       at every corner and common mode with the pair in place, and the sizing report prints the tail
       current and the pair's density at both common modes at each corner and at the crossing.
     - ``test_tail_hand_calculation``, ``test_operating_points`` (tests/test_sizing.py) and the
       binding tests of tests/test_tail.py; the noise row at slow_hot, 0.3 LSB, on the extracted
       comparator, which signoff judges in CI.
   * - P10
     - Extracted, at ss, 1.08 V and -40 C, 6 ns of CLK low between decisions converts 2 of 25
       codes wrong. XP and XN have no reset device.
     - CLK stays low at least 12 ns between decisions.
     - ``doc/comparator.md``, Operation.

Review of the changed comparator items
--------------------------------------

One reviewer read the plan's Layout, Crossings and noise bench items and worked cases by hand. Four
findings held. P7, HOLD beside one input, is mended by the shields in row P2, and P9 stands in the
table above. These two are the noise bench's.

.. list-table::
   :header-rows: 1
   :widths: 6 30 32 32

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - P6
     - The linearised latch y' = y / tau at h = 5 tau: the trapezoidal rule gives a factor of -2.33
       a step where the circuit grows 148 times, so a 100 ps cap does not show convergence at
       fast_cold, where tau is about 20 ps. At h = 2 tau the factor has its pole.
     - The cap is chosen by halving 100, 50, 25 and 12 ps on noiseless decisions 0.1 and 0.01 LSB
       either side of the offset at each corner (``benches/step.sp``). At 100 ps every decision at
       fast_cold came out inverted, and at 50 ps none resolved within the window. From 25 ps down
       every decision matched and the resolve times lay within 0.45 % of those at 12 ps.
     - The step-halving table in ``doc/comparator.md`` (Where ngspice stops), with runs at 24 and
       6 ps beside the four caps.
   * - P8
     - The noise row at three corners, ``starved_tail`` at every point again and resolve rows on
       the noise bench would run it ten times, about 68 minutes of CI. Five slow_hot runs of 2000
       decisions spread 1.9 times the binomial error, so a short form that prints the binomial
       error understates its spread.
     - The resolve rows read the offset bench. The short form puts its decisions where the margin
       is least, a fault run stops early, and the post script prints the batch-means error across
       transients beside the binomial one.
     - ``test_batch_means_error_by_hand``, ``test_early_stop_at_its_count``,
       ``test_early_stop_one_short_of_its_count`` and ``test_short_form_levels``
       (tests/test_noise.py), and the CI time table in ``doc/ci.md``.
