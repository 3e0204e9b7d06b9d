============
Verification
============

This manual describes how the lovprim primitives and the comparator are
checked. The sign-off command judges the kit's rules and the specification.
The project's own geometric check judges what the kit's rules cannot see,
namely that matched devices share a centroid, that every row of a matched
group ends in dummies, that a switch has both its half-width dummies, that
outputs of equal ratio see equal dummy junctions, that every capacitor unit
has its size and its place in the map, and that every guard ring is closed
around what it guards. Planted faults show that the geometric check catches
several of these. The tests of the comparator's layout judge its pins, the
cover of its LEF and the balance of the extracted capacitance of its matched
nets.

The primitives and the comparator's own cells are signed off.
``signoff run signoff/primitives.toml --release`` ends ``SIGNOFF PASS`` on the
twenty-two cells of the grid and the four cells of the comparator, the latch,
the SR latch, the equalising pulse and the phase driver, as the section on run
time records. ``signoff run signoff/comparator.toml`` signs off the routed
comparator in DRC, LVS, extraction and LEF, and runs every row of its
specification on the extracted netlist.

Checks
======

.. list-table::
   :header-rows: 1
   :widths: 18 40 32

   * - Check
     - Covers
     - Does not cover
   * - unit tests (``pytest``)
     - the descriptions that each primitive refuses, cell names, finger
       order, SPICE lines, LEF pins and sizes, ring connectivity read from
       the GDS, the grid loader, the geometric check itself, the benches'
       stand-in decks, the comparator's sizing and netlists, and the
       studies' log parsing, groupings and bisection, each study's tests in
       a run of their own
     - anything the kit's decks judge
   * - geometric check (``make geometry``)
     - gate-area centroids of the devices of each matched group, end dummies
       of each row of a matched group, the two dummies of a switch and their
       width, equal dummy junction area on outputs of equal ratio, closure of
       each ring on ``tap``, ``li1`` and ``met1`` and the devices inside it,
       and fingers that belong to no device of the intent file. In a
       capacitor array the centroid offset of each group, the size, place
       and owner of every unit against the intent's map, the dummy units
       around the groups and units that belong to no group
     - the dummy junctions of a pair, whose one-row cells put both end
       dummies on ``da``, and any mismatch from routing, which the benches
       see on extracted netlists
   * - ``signoff run`` ``drc``
     - the kit's KLayout deck and Magic's full rules on every cell
     - density rules, which run only on cells marked for them, and antenna
       rules
   * - ``signoff run`` ``lvs``
     - Magic extraction and netgen against the written subcircuit, and the
       port order of the LEF, on every cell, the rings through the devices
       that they enclose
     - a bare ring, which holds no device and is refused by the command, so
       the grid holds none; ``tests/test_rings.py`` reads the connectivity
       of bare and enclosing rings from their GDS
   * - ``signoff run`` ``pex``, ``spec``
     - extraction with wire resistance and capacitance, and the benches'
       figures on the extracted netlists at ``tt``, ``ss_hot`` and
       ``ff_cold``
     - cells that no bench instantiates
   * - ``signoff run`` ``lef``, ``rebuilt``
     - each pin on its own net's metal, and the committed LEF equal to the
       rebuilt one
     -
   * - ``signoff run`` ``faults``
     - the five planted faults of the primitives and the latch below, each
       caught by the geometric check, and the comparator's three, each caught
       by a row on the extracted netlist of the faulted copy
     -
   * - layout tests (``tests/test_comparator_layout.py``)
     - the comparator's pins against its subcircuit's ports, a missing or an
       extra label, the committed LEF equal to the built one and covering
       the outline on met1 to met5 outside its pins' clearance, matched nets
       routed as mirror images, the clocked nets' keep-outs, no two nets'
       routes within a spacing, also with capacitors of a quarter of the
       size, and the extracted capacitance of the gates, the preamplifier
       outputs, the latch outputs and the latch's inner nodes within 2%
     - the inputs' capacitance, which the capacitor array leaves 8.8% apart,
       listed as a miss; single couplings, which a net's total does not weigh
   * - ``python -m lovprim.check lef-cover``, ``parasitics``
     - a LEF's cover of its outline, and the balance of extracted pairs, each
       with its own unit tests
     -

Geometric check
===============

``python -m lovprim.check geometry CELL.gds --intent CELL.json`` reads the
written GDS with ``klayout.db``. It connects the kit's layers from diffusion
less poly up to ``met4`` with ``LayoutToNetlist``, names the nets by the
labels on ``li1`` to ``met4``, and takes every polygon of poly over
diffusion as one gate finger. A finger's nets are those of its poly and of the
diffusion strips on its left and right. A finger belongs to the device of the
intent file whose gate and two strip nets it has, or is a dummy when its gate
is on the off rail or it matches a dummy of the intent file.

A net that is no port, such as ``xa``, ``xb`` and ``common`` of the StrongARM
latch, is named by a probe text on the kit's text layer (83/44) at the centre
of one of its ``met2`` rails. The check attaches these texts to ``met2`` only.
Sign-off's Magic extraction takes no port from that layer, so the cell's LVS
still compares its own ports alone.

The check fails when

* a row that the intent file gives a dummy at an end has, at that end, a
  diffusion strip wider than the row's usual strip by a finger length or more,
  so that the dummy's poly is missing. This is read from the diffusion alone
  and printed first, since the missing poly also joins two nets,
* the gate-area centroids of two devices of a matched group differ by more
  than one grid step (5 nm) in x or in y,
* the outermost finger at either end of a row that holds a matched device is
  not a dummy,
* a dummy of the intent file that gives a width, as each half-width dummy of
  a switch does, is not exactly one finger with its gate and strip nets, or
  its width differs from the intent's by more than one grid step, or a
  switch's own finger is not the width of the switch,
* the strips beside dummy fingers on the drains of outputs of equal ratio,
  which a mirror's intent file lists under ``balanced``, differ in area by
  more than one grid step squared for each row,
* the merged ``tap``, ``li1`` or ``met1`` of a ring's net is not closed, that
  is its largest polygon does not have exactly one hole, or the merged ``tap``
  is more than one polygon,
* a finger of a device that a ring guards lies outside the ring's hole,
* a finger belongs to no device, or a device has another number of fingers
  than the intent file gives,
* a net that the intent file lists under ``probes`` is named by no probe
  text on ``met2``,
* the GDS, its cell, the intent file or a layer that the check needs is
  missing or cannot be read, the cell is empty, or a device, group, dummy,
  row or ring of the intent file lacks a key that the check reads,
  ``balanced`` names an unknown device, or ``probes`` is not a list of net
  names,
* a device or group of the intent file is named ``dummy``, the label that
  the check gives to dummy fingers.

A capacitor array's intent file names the primitive ``CapArray``, and the
check then reads units in place of fingers. Each merged ``capm`` polygon is
one unit. A ``via3`` cut over ``capm`` joins the top plate to ``met4``, and a
cut off ``capm`` joins ``met3`` to ``met4``, so the top plate and the
``met3`` bottom plate under it are two nets. A unit belongs to the group or
dummy of the intent file whose top and bottom nets it has. The check fails
when

* a group's area-weighted centroid, measured from the centre of all units,
  differs from the intent's ``offset_um`` by more than one grid step in x or
  in y,
* a unit's ``capm`` differs from the intent's unit size by more than one grid
  step, its lower-left corner lies more than one grid step from its place on
  the lattice of the intent's ``pitch_um``, it belongs to another group than
  the intent's ``map`` gives for that place, or a place of the map holds no
  unit or more than one. The lattice's origin is the one that puts the most
  units exactly in place, so that one unit out of place cannot move it,
* a unit of a group has neither a dummy unit nor another unit of a group
  beyond it on some side, so that the outermost units of each line are
  dummies,
* a unit belongs to no group or dummy, or a group or the dummies have
  another number of units than the intent file gives,
* a ring fails as above,
* the cell has no shape on ``capm``, ``met3``, ``via3`` or ``met4``, a
  group, dummy or ring of the intent file or its ``map``, ``pitch_um`` or
  ``unit`` lacks a key that the check reads, the unit is not the kit's MIM
  capacitor, or a group is named ``dummy`` or twice.

Each message names the cell, the group or ring and the numbers. Where several
groups fail their centroid rule, the worst is printed first. The command exits
with 1 on any failure and prints ``geometry: pass`` otherwise. ``make
geometry`` runs it on every cell of the grid, and ``make test`` runs that
target before the unit tests.

Planted faults
==============

Each fault is a patch under ``tests/faults`` whose first lines say that it is
a deliberate test bug, and a ``[[fault]]`` entry of
``signoff/primitives.toml``. The sign-off command applies the patch to a copy
of the project, rebuilds the cells with ``make`` and expects ``make geometry``
to fail with the message given.

.. list-table::
   :header-rows: 1
   :widths: 14 40 36

   * - Fault
     - Patch
     - Message of the geometric check
   * - ``drop_dummy``
     - the last row of every pair loses its right-hand dummy finger, in the
       GDS and the SPICE alike
     - ``row 1 has no dummy finger at its right end`` for
       ``diffpair_nfet_w2_l1_f4``
   * - ``shift_finger``
     - in every ABBA row the outer A finger moves outward one finger pitch
       with its dummy, and the source strip before it widens by that pitch
     - ``the centroids of A and B differ by 0.3200 um in x`` for
       ``diffpair_nfet_w2_l1_f4``
   * - ``cut_ring``
     - the top side of every tap and n-well ring is not drawn
     - ``merged tap has 0 holes, not one``, and likewise for ``li1`` and
       ``met1``
   * - ``swap_unit``
     - in the drawing of every capacitor array the first unit of group 1
       trades places with the next unit of another group in its row, while
       the subcircuit and the intent file keep the plan
     - ``group 1: the centroid lies at (4.2750, 0.0000) um from the array's
       centre, the intent (0.0000, 0.0000) um`` for ``caparray_w6_h6_4to4``
   * - ``one_row_latch``
     - the latch's regenerative pfets share one ABBA row, as in the latch's
       first drawing, so that both end dummies of that row meet ``oa``
     - ``balanced cross_pa, cross_pb: the dummy junctions on the drain of
       cross_pa total 1.4000 um2, those of cross_pb 0.8400 um2``

The centroid error of ``shift_finger`` is the hand value. One of the four A
fingers of ``diffpair_nfet_w2_l1_f4`` moves by one pitch of 1.28 um, so the
centroid of A moves by 0.32 um. In the pairs with one row the moved finger is
one of two, and the error is half a pitch, 0.64 um for
``diffpair_nfet_w2_l1_f2`` and 0.39 um for ``diffpair_pfet_w4_l0p5_f2``.

The offsets of ``swap_unit`` are hand values too. In ``caparray_w6_h6_4to4``
one of four units of group 1 moves two pitches of 8.55 um, so the group's
centroid moves by 4.275 um and that of group 2 by as much the other way. In
``caparray_w10_h10_1to1to2to4`` the single unit of group 1 moves one pitch of
12.55 um, and group 4 moves a quarter of it, 3.1375 um.

The junction difference of ``one_row_latch`` is the hand value. The two end
strips of the row are 0.28 um wide and 1 um high, so ``oa`` gains 0.56 um2 of
dummy junction over ``ob``. The same difference is reported for the other two
pairs with a drain on ``oa``, the regenerative nfets and the output resets,
since the check sums the junctions by net.

Each faulted copy was built and run through
``signoff run signoff/primitives.toml --only drc,lvs``, so that the catch is
seen to come from the rule that the fault is about and not from a broken
connection. The first four were run when the grid held 22 cells, and
``one_row_latch`` with the 26 cells of the grid and the comparator.

.. list-table::
   :header-rows: 1
   :widths: 18 18 44

   * - Fault
     - ``drc``
     - ``lvs``
   * - ``drop_dummy``
     - 22 of 22 cells pass
     - 22 of 22 cells pass
   * - ``shift_finger``
     - 22 of 22 cells pass
     - 22 of 22 cells pass
   * - ``cut_ring``
     - 22 of 22 cells pass
     - 22 of 22 cells pass
   * - ``swap_unit``
     - 22 of 22 cells pass
     - 22 of 22 cells pass
   * - ``one_row_latch``
     - 26 of 26 cells pass
     - 26 of 26 cells pass

Latch bench
===========

``benches/latch.sp`` is a bench of ``signoff/primitives.toml``, so that it
runs on the extracted latch cell. Its row ``latch_offset_sigma`` is the
project's own, a stretch row with no limit, measured with 40 samples at each
of the three corners. A 12-step successive-approximation search inside one
transient finds the offset within plus and minus 128 mV, to 31 uV. A search
that never turns from an edge of its window, a decision left undecided or a
trial outside the bounds of the earlier decisions prints no figure, and the
run fails.

``tests/benches/latch_standin.sp`` ends with the bench's own lines and holds a
behavioural latch with an offset planted by an ideal source in series with
one input. ``tests/test_latch_bench.py`` finds planted offsets of 2.3, -7.1,
127.9 and -127.9 mV within half the resolution, and holds that 128.5 mV of
either sign, outputs that never part and outputs that both fall print
nothing. The sizing manual gives the figures.

Comparator benches
==================

``signoff/comparator.toml`` holds the comparator's layout, its benches and
the rows that they measure. Each row runs on the netlist that Magic extracts
from the routed layout, without wire resistance, at the three corners of the
specification, and the mismatch rows with 40 samples at each corner. The
``noaz`` bench runs on ``comparator_core``, which has no layout, so its
stretch row is measured on the schematic. Each bench is one ngspice run for
each corner and sample.

.. list-table::
   :header-rows: 1
   :widths: 14 16 18 42

   * - Bench
     - Cell
     - Figures
     - Method
   * - ``offset``
     - ``comparator``
     - ``offset_mv``, ``offset_first_mv``, ``overshoot_pct``
     - one period at a full-scale difference of 1.5 V, one auto-zero period
       and two comparisons, the same again with 11 comparisons, then five
       cycles of one full-scale period, one auto-zero period and one
       comparison, at 12 MHz; a successive-approximation search of 11 steps
       within plus and minus 16 mV, whose fine steps take comparisons that
       follow another, and one of 3 steps within plus and minus 240 uV of
       its result over the first comparisons after auto-zero, each closed by
       two checks
   * - ``noaz``
     - ``comparator_core``
     - ``offset_mv``
     - a successive-approximation search of 10 steps within plus and minus
       64 mV over 10 comparisons, without checks, with both gates held at
       the common mode of the drains taken at the operating point
   * - ``power``
     - ``comparator``
     - ``current_ua``
     - two conversions with a 10 mV input of alternating sign, the supply
       current averaged over the second, the 5 uA of the bias input
       included
   * - ``decision``
     - ``comparator``
     - ``delay_ns``
     - one conversion; a search of 7 steps within plus and minus 4 mV finds
       the trip point, then full scale negative, 1 mV above the trip point,
       full scale positive and 1 mV below it, each input settled 5 ns after
       the fall of ``clk``; the greater delay from the rise of ``clk`` to
       ``outp`` or ``outn`` rising through mid-supply
   * - ``kickback``
     - ``comparator``
     - ``kickback_mv``
     - two conversions with each input tied to the common mode through
       10 kOhm; the largest deviation of either input, in either sense, over
       the second conversion
   * - ``noise``
     - ``comparator``
     - ``noise_mv``, ``agreement``
     - ``.noise`` and AC runs of the static auto-zero and comparison cases,
       then eight conversions with a seeded white noise source at the
       input, 34 trials each after a setup a SAR step away, and a fit of the
       decisions with the pull of the previous decision, then a static
       transient of 4.5 us with the noise source alone
   * - ``memory``
     - ``comparator``
     - ``pull_full_uv``, ``pull_step_uv``, ``pull_small_uv``
     - six conversions without noise, a search for the trip point, then six
       successive-approximation searches of four rounds within plus and
       minus 1 mV of it, each trial after a setup 1.5 V, 93.75 mV or
       2.93 mV above or below it; half the trip point after a 0 less the
       trip point after a 1
   * - ``recovery``
     - ``comparator``
     - ``gain``, ``imbalance_mv``, ``residual_uv``, ``equalise_ns``
     - one auto-zero period and six comparisons at no input, full scale
       positive, no input, full scale negative, no input and 1 mV, each input
       settled 5 ns after the fall of ``clk``; the greater change of the
       outputs' difference at the latch edge after either full-scale decision
       against the first comparison, in mV and over the outputs' change for
       the 1 mV step in uV at the input
   * - ``headroom``
     - ``comparator``
     - ``headroom_autozero_v``, ``headroom_compare_v``, ``gain``
     - the least margin of saturation of the preamplifier's devices in
       auto-zero and in comparison, and the gain from the gates to the
       outputs; its probes name the schematic's devices, so it runs on the
       schematic alone, with ``signoff sim signoff/comparator.toml headroom
       --schematic``, and holds no row

The offset bench runs 32 periods of 83.33 ns. Its operating point is taken
with ``az`` high. Period 0 holds a full-scale difference of 1.5 V, period 1
is the auto-zero period that starts from it, and periods 2 and 3 are two
comparisons. Period 4 holds the full scale again, period 5 is the auto-zero
period that starts from it, and periods 6 to 16 are a conversion of 11
comparisons. Periods 17 to 31 are five cycles of one full-scale period, one
auto-zero period and one comparison. Every auto-zero thus starts from the
full scale. The offset check of five samples found that one auto-zero period
leaves the gates' common mode, and with it the trip point, 78 to 125 uV
apart at ``tt`` after a full scale and after a small input, so the two
searches must follow the same kind of auto-zero to be compared. Each decision is read from ``outp`` late in the high half of
``clk``, held by the bench, and sets the next trial input. After an auto-zero
period the trial input is applied 5 ns after ``az`` has fallen, and it returns
to the common mode 1 ns before the next auto-zero period, so the inputs never
move while ``az`` switches.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Periods
     - ``offset_mv``
     - ``offset_first_mv``
   * - 2, 3 and 6
     - steps 1 to 3, 8 mV down to 2 mV
     -
   * - 7 to 14
     - steps 4 to 11, 1.2 mV down to 9.4 uV
     -
   * - 15 and 16
     - checks 18.75 uV below and above the bracket of 18.75 uV
     -
   * - 19, 22, 25
     -
     - steps 1 to 3 about the midpoint of ``offset_mv``'s bracket, 160 uV
       down to 40 uV
   * - 28 and 31
     -
     - checks 18.75 uV below and above the bracket of 80 uV

The fine steps and the checks of ``offset_mv`` therefore use only
comparisons that follow another comparison, and its last decisions are the
last two comparisons of a conversion of 11. Its coarse steps 1 and 3 are
first comparisons after an auto-zero period, which trip within 0.13 mV of
the later ones in the sign-off runs of the extracted layout, well inside the
reach of the fine steps. The search for ``offset_first_mv`` uses only the
first comparison after an auto-zero period. Each search prints the middle of the
highest trial decided low and the lowest decided high, and their distance as
``resolution_mv`` or ``resolution_first_mv``.

Steps 1 to 3 of ``offset_mv`` only centre steps 4 to 11, and the bracket is
taken from step 4 on. The gates' common mode, and with it the trip point,
settles over several auto-zero periods after the operating point, so the two
conversions need not agree to the microvolt. Until the mend of the latch the
bench took steps 1 to 5 straight after the operating point, and in one run
outside sign-off, of the extracted layout at ``tt`` without mismatch, the
gates' difference held after the first auto-zero stood 9.7 uV from the one
held from the operating point. With the mended latch the trip point after
the first auto-zero lay more than 2.4 mV from the one that steps 1 to 5 found
after the operating point in 4 of the 120 runs of sign-off, which then gave
no ``offset_mv``, and the bench now takes its coarse steps after an
auto-zero period of their own. Steps 4 to 11 reach
0.39 mV past the bracket of 4 mV that steps 1 to 3 leave, and a difference up
to that much, or a wrong decision among steps 1 to 3 within that distance of
the trip point, changes nothing. The figure must also lie inside plus and
minus 16 mV. The bench of 45 periods before it took five coarse steps from
32 mV within plus and minus 64 mV, and a search of 6 steps from 320 uV with
a bracket of 20 uV for ``offset_first_mv``.

One wrong decision in a binary search cannot be seen from its steps alone.
Every later step moves toward the wrong trial, and the search ends against it
as if nothing had happened. The two checks after the steps test the trip point
just outside either edge of the final bracket, so a wrong step shows as two
decisions that disagree about where the trip point lies, unless the trip point
lies within the check's margin of the edge. A wrong decision among steps 1
to 3 further from the trip point leaves the trip point out of reach of steps 4
to 11, which then never turn. The checks of ``offset_mv`` sit 18.75 uV
outside its bracket, since the first
sign-off of the mended layout, at commit 8295ac0, voided 5 of 120 runs at ``ss_hot`` and
``ff_cold`` where the trip point drifted by more than the former 9.4 uV over
the conversion, as in ``ss_hot`` sample 25, whose 13th step and first check,
9.4 uV apart, both decided against each other. A wrong decision among the
last two fine steps can then leave ``offset_mv`` up to 25 uV off unseen, and
the four stand-in cases that show it stay in as listed misses. Any other
single wrong decision leaves it within 18.75 uV, or prints no value. The
checks of ``offset_first_mv`` sit 18.75 uV outside its bracket of 80 uV too,
since each of its trials follows an auto-zero of its own, and with checks
8.75 uV outside one of twelve samples at ``tt`` on the extracted layout of the
mended latch gave no value. Its first trial lies at the midpoint of
``offset_mv``, within about 10 uV of the trip point when the first comparison
trips as the later ones do, and a wrong decision there can then leave
``offset_first_mv`` up to 59 uV off unseen. The four stand-in cases that show
it stay in as listed misses. A search
also prints no value when a decision is not taken or when its steps never
turn, that is when its trip point lies past the outermost trial, 2.39 mV from
the centre that steps 1 to 3 set for ``offset_mv`` and 240 uV from its centre
for ``offset_first_mv``. A first comparison that trips more than about 240 uV
away from the later ones thus gives no ``offset_first_mv``. The window reached
140 uV at first, and at commit 12e9339 it voided 25 of the 120 runs of
sign-off, mostly samples whose later comparisons tripped more than 1 mV from
zero. With the mended latch a window of 300 uV still voided 2 runs at
``ff_cold``, where the first comparison tripped more than 0.3 mV above the
later ones. ``overshoot_pct``
is how far the gates' difference passes its final value during the first
auto-zero period, in percent of its step.

The benches run with ``reltol`` at 1e-4 and a time step of at most 2 ns. At
the default ``reltol`` of 1e-3, and at 3e-4, one decision of a search went
the wrong way in some samples and moved the result by about 60 uV. At 1e-4,
five mismatch samples of the comparator with its earlier nfet auto-zero
switches, run outside the sign-off command, agreed at steps of 2 ns with steps
of 0.1 ns within 2.2 uV. The offset, ``noaz`` and noise benches also loosen
``trtol`` from 7 to 14, which takes about a fifth fewer time points. On the
extracted layout the offset bench gave the same figures at 14 as at 7 for
``tt`` samples 1 to 4, ``ss_hot`` samples 1 and 2 and ``ff_cold`` samples 1
and 2, while 17 and 20 moved some of its searches by a step, and so did 14
with ``reltol`` at 1.5e-4 or 2e-4, which also voided one first search. The
memory bench keeps
``trtol`` at 7, since at 14 one of its trip points at ``tt`` moved by its
resolution of 125 uV.

Stand-in decks in ``tests/benches`` end with each bench's own lines and take
the place of the comparator with ideal elements. The offset stand-in decides
at each rising edge of ``clk`` with a planted offset, takes a second planted
offset in the first comparison after ``az`` has been high and a third in the
later comparisons before the full-scale period, and can invert the decisions
of any one period. Offsets of 0.3, -0.3, 0.8, -0.8, 15.9 and -15.9 mV give
``offset_mv`` within 20 uV with a bracket of 18.75 uV, and ``offset_first_mv``
within 41 uV with a bracket of 80 uV. This is the hand comparison of
``offset_mv`` and ``offset_first_mv``. A first offset 0.1 mV or 0.2 mV from
the later one is found within 41 uV, one 0.24 mV from it is found within
41 uV or not at all, and one 0.28 mV or 1 mV from it gives no
``offset_first_mv`` while ``offset_mv`` stays within 20 uV. An offset before
the second full-scale period 0.2 mV or 0.35 mV from the one after it leaves
``offset_mv`` within 20 uV of the latter. With the decisions of any one of
the 32 periods inverted, at offsets of 0.3, -0.3, 0.8 and -0.8 mV, each
figure lies within its distance of its offset or is not printed, but for the
eight listed misses above, and a wrong decision of the first search leaves
``offset_mv`` within 20 uV. An offset of 16.5 mV of either sign, past the
window, prints no ``offset_mv``, and a stand-in that never decides prints
neither figure. The ``noaz`` stand-in finds 0.70, -0.70, 63.8 and -63.8 mV
within half its resolution of 125 uV and prints no value at 64.5 mV of either
sign. The overshoot of a
stand-in's gates is found at 5 % and 10 %, in either sense of the step. A
stand-in of 20 uA static current with 0.1 pF switched at each rising edge of
``clk`` gives the bias, the static current and ``C V f`` over 11 comparisons in
12 cycles, 28.63 uA, within 1 %, which is the hand comparison of
``current_ua``. A stand-in whose output does not alternate prints no current.

The decision bench steps every input 5 ns after the fall of ``clk``, the
input timing rule of the sizing manual, and never while ``az`` falls. Its
search holds the middle of its last interval, the trip point, within 16 uV,
and the two 1 mV inputs are taken about it. The delay of the positive case is
timed on ``outp`` rising and that of the negative case on ``outn`` rising, so
that both pass the same five logic stages. A search that never turns, a
decision that is not taken or the wrong decision print no delay.

The kickback bench takes the absolute deviation of each input from the common
mode, so that both senses count, and prints the greater peak of the two
inputs. A transient that ends before the end of the measured conversion
prints no value, since the ``max`` measure of ngspice takes whatever part of its window
was simulated.

The noise bench holds each gate at its drain through a noiseless 1 GOhm
resistor for the operating point of the static cases, since with the switches
open the gates would float up to the supply, and opens it for the
conversions. Comparisons 1 to 10 of each conversion come in pairs of a setup
and a trial, and comparison 11 rests at the common mode. The first
conversion's pairs search for the trip point, each setup 1 LSB above or below
in turn. In the later conversions each setup lies a SAR step above or below
its side's level, in turn, and the trial at that level offset by 20, 50 or
100 uV. The two sides, after a 1 and after a 0, hold 17 trials each, and each
side's level moves against its own trials' decisions by a step that halves
from 0.5 mV to 25 uV. Every input is loaded 5 ns after the fall of ``clk``.
The deck prints each trial's input, its decision and the decision of its
setup.

After each run sign-off runs ``benches/noise_fit.py`` on the run's log. The
script fits ``P(one) = Phi((x - trip + pull q) / sigma)``, with ``q`` of 1
after a 1 and -1 after a 0, to the trials by maximum likelihood. It prints the
trip point, the pull, the sigma as ``comparison_mv`` and their root sum of
squares as ``spread_mv``, each with its standard error from the Fisher
information, and ``noise_mv``, the root sum of squares of ``sampled_mv`` and
the spread. It exits with 1 and prints no figure on a missing log, a missing
or garbled ``sampled_mv``, a garbled trial line, trials after one sign only,
trials of one decision only after either sign, decisions that overlap after
neither sign or fall with the input, and a fit that does not converge. The
deck prints no figure when a ``.noise`` result is not a finite positive
number, and a ``.noise`` result of NaN, which the kit's fully-on
``nfet_g5v0d10v5`` can give, stops the run with an ngspice error.

The memory bench measures the trip point without noise after a decision of
each sign, for three sizes of the step before it. Comparisons 1 to 10 of each
of its six conversions hold five pairs of a setup and a trial, and comparison
11 rests at the common mode. The first conversion's pairs search for the trip
point with a step that halves from 2 mV, each setup 1 LSB above or below in
turn, and so reach 3.875 mV. In the later conversions each setup lies 1.5 V,
93.75 mV or 2.93 mV above or below its search's level and is decided 1 above
and 0 below, and its trial lies at the level. The six searches take the pairs
in turn, and each moves its level against its trial's decision by 0.5, 0.25
and 0.125 mV over four rounds, so that each trip point is found within plus
and minus 1 mV of the first search's end, printed as ``centre_uv``, to an
interval of 125 uV. Every input is loaded 5 ns after the fall of ``clk``, and
each decision is read 30 ns after the rise of ``clk``. ``pull_full_uv``,
``pull_step_uv`` and ``pull_small_uv`` are half the trip point after a 0 less
the trip point after a 1, positive toward the previous decision, and
``resolution_uv`` is the interval. A search whose trials were all decided
alike, which ends at its window's edge, prints no pull of its size. A setup
decided the wrong way or a decision not taken prints no pull at all.

The decision stand-in decides at each rise of ``clk`` with a planted trip
point and two known delays. Delays of 1.5 ns and 2.5 ns give 2.5 ns with
either sign the slower one. Trip points of plus and minus 0.15 mV and
3.9 mV are found, and one of 4.5 mV, past the search's window, gives no
delay. A trip point that moves by 1.5 mV of either sign after the search
makes a 1 mV decision wrong, and no delay is printed. The kickback stand-in
kicks each input by a known positive and a known negative excursion. The
greater one is printed with either sense the larger and on either input, an
input without an excursion leaves the other input's peak, a kick in the first
conversion is left out, and a transient cut short at 1500 ns or 1990 ns prints
no value.

The noise stand-in has gates of 250 fF with a share of 0.8 of the input,
auto-zero switches of 10 kOhm whose resistors can be heated, a preamplifier of
gain 20 and 2 ns with the noise of 10 kOhm at its input, and a trip point that
a planted pull moves toward the previous decision. Its preamplifier is fast
enough that a setup 36 ns before the decision leaves no trace. With the 8 ns
of the earlier stand-in, about 1.2% of each setup's step remains at the
decision, and one run of 8 us without a planted pull fitted a pull of 0.11 mV
with a standard error of 0.04 mV. The ``.noise`` sampled part is held within
1% of ``sqrt(2 k T / C) / 0.8``, its hand value within 0.2% of
``sqrt(3 k T / C) / 0.8``, and the greater of the two is printed with the
resistors at 27 C, where the hand value is greater, and heated by 600 K, where
the ``.noise`` value is. Its density is held within 1% of that of 10 kOhm over
0.8, and its agreement within the specification's limits. With 194 pairs, in a
transient of 40 us, and pulls of 0, 0.15 and -0.15 mV, the fitted comparison
part lies within four of its standard errors of the density times the root of
the noise bandwidth of the two poles behind samples 1 ns apart, worked out in
the test, the pull within four of the planted pull, and the spread within four
of the root sum of squares of the two. Four standard errors are taken because
the figures of a few hundred decisions spread with tails a little wider than
their standard errors give. The bench's noise samples are a fixed list of
7760 Gaussian values in the table of a B-source's ``pwl`` function,
``benches/noise_samples.spice``, which ``benches/noise_samples.py`` writes
with a fixed seed, so that every run repeats its decisions. Two runs of the
stand-in print the same 34 trials, which two runs with a ``trnoise`` source
did not, and the committed table must equal the generator's output. A short
deck, run twice with the same ``rndseed``, ``option seed`` or ``setseed``,
gave other ``trnoise`` and ``trrandom`` samples in each run while ``sgauss``
repeated. With ``trnoise`` the test of the bench on the comparator at ``tt``
failed once in CI on a transient cut short, while six runs here ran through.
Without the table the bench stops on the missing include and prints no
figure. A pull of 0.5 mV is found within
0.2 mV. One of 1.5 mV, beyond the 1.26 mV that each side's level reaches in
17 trials, and a stand-in that never decides give no figure. A planted trip
point of 5 mV and -5 mV is found.

A seeded draw of the decisions of 400 pairs, made as the bench makes them on a
Gaussian noise and a pull, is fitted within two standard errors at a sigma of
0.06 and 0.13 mV without a pull, 0.13 mV with pulls of 0.3 and -0.3 mV, and
0.3 mV with -0.3 mV. Over seeds 0 to 199 the spread's error has a mean of
-0.10 to -0.54 and a spread of 0.96 to 1.13 standard errors in these cases.
Two trial levels after each sign, at which a quarter and three quarters of the
decisions are ones, with a sampled part of 0.3 mV, a sigma of 0.24 mV and a
pull of 0.32 mV of either sign, give a spread of 0.4 mV and a noise of 0.5 mV.
Trials whose decisions overlap by 0.1 uV after one sign and part by 0.1 uV
after the other are fitted, and trials that part by 0.1 uV after both signs
are refused.

The memory stand-in decides at each rise of ``clk`` on its input less a
planted trip point of 0.15 mV, moved toward the previous decision by a planted
pull and by a planted memory times the previous input, so that a step ``s``
before a trial shifts its trip point by the pull plus the memory times ``s``.
Pulls of 0.3 and -0.3 mV, and of 0.11 and -0.11 mV with memories of 1e-4 and
-1e-4, are found at each size within half the resolution, as are the six trip
points. The first search ends at 0.132 mV. Memories of 5.5e-4 and -5.5e-4
put the full-scale trip points 0.84 and 0.81 mV from it, inside the last
trials at 0.875 mV, and their pull is found. Memories of 6.1e-4 and -6.1e-4
put them 0.93 and 0.90 mV away, and the full-scale pull is not printed while
the other two are. Trip points of 4.7 and -4.7 mV, inside the reach of
4.75 mV, are found, and 4.8 and -4.8 mV print no pull. A stand-in that never
decides, or decides the wrong way, prints no pull.

The hand comparisons of the comparator's own figures run its benches on the
schematic at ``tt`` in the unit tests. ``noise_mv`` lies between 0.8 and 1.5
times the sizing's ``1.5 kT / (Cs + Cp)`` term referred to the input, and the
bench's own hand value within 10% of it. ``delay_ns`` lies between 0.8 and 1.6
times the sum of the regeneration time, ``C / gm`` of the latch at its balance
point times the log of half the supply over the latch's initial imbalance,
and the delays of the two buffers, the NAND gates and the output inverter
from the tables' on currents.

Each bench is one ngspice run for each sample and corner. One run at
``tt`` on the schematic, with ``signoff sim`` and no mismatch, bound to two
cores, took these times, the command's own start included, before the offset,
``noaz`` and noise benches were made faster at commit f24f131. The section on
faster benches gives their present times.

.. list-table::
   :header-rows: 1
   :widths: 14 14 16 22

   * - Bench
     - Time (s)
     - Transient (us)
     - Runs in one sign-off
   * - ``offset``
     - 29.1
     - 3.75
     - 120, and 4 for each of the two offset faults
   * - ``noaz``
     - 4.9
     - 1.17
     - 40
   * - ``power``
     - 4.3
     - 2.00
     - 3
   * - ``decision``
     - 4.8
     - 1.00
     - 3
   * - ``kickback``
     - 5.5
     - 2.00
     - 3
   * - ``noise``
     - 69.2
     - 8.00 and 4.50
     - 3, and 1 for ``quarter_caps``

The offset row was measured again for the bench of 45 periods, with
the widened regenerative pair of the latch. One run of it on the extracted
netlist without mismatch took 28.2 s on one core, against the plan's budget of
about 10 s for an offset run. The bench of 31 periods took 10.5 s on the
schematic.

The noise bench's time lies above the plan's budget of 60 s for a noise run,
and its two transients hold most of it. The times above are those of its
earlier trials, 80 comparisons that alternated about one level.

The paired noise bench and the memory bench were timed on the extracted
netlist without mismatch, while other work kept the load average of the
machine's 8 cores at 14 to 17. Under that load an ngspice run of the earlier
noise bench took 117.8 s and one of the first paired form, with the same
transients, 115.8 s, so the pairs cost no time of their own. ``signoff sim``
of the paired bench, whose trials end at 7.75 us, took 93.6 s at ``tt`` and
94.1 s at ``ss_hot``. ``signoff sim`` of the memory bench, 5.75 us, took
31.2 s at ``ff_cold`` and 40.0 s for ``tt`` and ``ss_hot`` side by side, about
twice the 15 s that a bench run at every corner was given.

The comparator's faults are the three of the specification. Each is a patch
under ``tests/faults`` and a ``[[fault]]`` entry of ``signoff/comparator.toml``
that must turn a screening row of the project's own from met to missed. A
screening row holds the specification's limit at one corner, ``tt``, with at
most 2 samples, and a faulted copy runs that row alone.

.. list-table::
   :header-rows: 1
   :widths: 26 24 50

   * - Screening row
     - Faults
     - Holds
   * - ``offset_screening``
     - ``short_autozero``, ``switch_dummy``
     - ``offset_mv`` of samples 1 and 2, each within plus and minus 3 mV,
       the limits of ``offset_3sigma``
   * - ``noise_screening``
     - ``quarter_caps``
     - ``noise_mv`` at most 0.6 mV

The offset faults ran the whole ``offset_3sigma`` row before, 120 runs each.
The CI run at the commit that widened the latch's regenerative nfets was
stopped after 52 minutes on two cores, when the two faulted copies had
finished 93 of their 240 runs in 19 minutes. In that run the first 8
samples of the design at ``ss_hot`` gave a mean and three sigma of -3.04 to
2.96 mV, past the limit, while its 40 samples gave -2.13 to 2.38 mV. The
offset screening row was therefore held at ``tt``, where the first 8 samples
gave -2.32 to 2.22 mV, and ``ff_cold`` -2.09 to 2.13 mV. At commit f24f131
the row held the mean and three sigma of the first 4 samples, which gave
-2.20 to 1.37 mV at ``tt`` and -3.02 to 1.94 mV at ``ss_hot``. To fit the
share of 20 minutes with more room, the row now holds each of the first 2
samples to the limits themselves. In the sign-off run at commit f24f131 they
gave -0.58 and -1.13 mV at ``tt``, -0.83 and -1.48 mV at ``ss_hot`` and -0.45
and -0.96 mV at ``ff_cold``. Each faulted copy is rebuilt with ``make``,
which routes its layout again, and its row runs on the copy's extracted
layout. The results below come from ``signoff run signoff/comparator.toml
--only faults`` with the present row, the whole rows from the runs at the
commit that widened the latch's regenerative nfets, when each fault still ran
its whole specification row.

.. list-table::
   :header-rows: 1
   :widths: 16 44 30

   * - Fault
     - Patch
     - Result
   * - ``short_autozero``
     - the offset bench holds ``az`` high for 15 ns of each auto-zero
       period, the width at which the auto-zero width study moves the mean
       offset at ``ss_hot`` by 10.4 mV
     - the row fails, but only for want of a figure: none of the 2 runs of
       the screening row printed ``offset_mv``, nor any of the 120 runs of
       the whole row with the bench of 45 periods, since every trip point
       lies beyond the search's window, now 16 mV and then 64 mV
   * - ``switch_dummy``
     - the dummies of the auto-zero switch on ``ga`` take ``vdd`` on their
       gate in place of ``az``, so they never conduct and take back no
       channel charge, while the switch on ``gb`` keeps its dummies
     - caught: samples 1 and 2 at ``tt`` give -8.19 and -8.62 mV, and the
       whole row gave a mean and three sigma of -11.13 mV to -4.28 mV at the
       three corners
   * - ``quarter_caps``
     - the sizing returns its description with sampling units whose side,
       with the model's edge term, is halved, a quarter of the capacitance
     - caught: ``noise_screening`` missed with 1.370 mV at ``tt``. Before
       the screening row, with the ``trnoise`` source, the whole ``noise``
       row gave 1.209 mV to 1.566 mV at the three corners

Until the layout was drawn, ``switch_dummy`` wrote the switch on ``ga``
without its gate-side dummy. A layout of that netlist would need a drawn
switch of its own, and the twins of the floorplan must be one cell, so the
patch now miswires the dummies' gates, which the netlist, the layout and LVS
all follow. ``quarter_caps`` first gave no noise figure on the layout. All 80
trials of its copy at ``tt`` were decided alike, so its trip point lay beyond
the 2 mV that the noise bench's trials then reached, and no figure is no
catch. The trials now search up to 16 mV away first.

The sign-off command counts ``short_autozero`` as caught, since its row
fails. Its figures are missing, though, which this project does not count as
a catch. With the bench of 45 periods the first auto-zero period followed the
first full-scale period at once, and after the cut auto-zero of 15 ns the
gates still stood 0.30 V apart at its end in ``tt`` sample 1, whose search ran
up to its last trial at 65.05 mV. The bench of 32 periods ran up to 16.73 mV
in the same sample. The earlier bench, whose first search followed
the operating point, gave a mean and three sigma of 68.72 mV at ``ss_hot``.
The miss stays listed until the offset search reaches past such a fault.

Faster benches
--------------

The comparator's share of CI is 20 minutes on two cores. At commit cbb1294
its sign-off took 1986 s of CI's 2441 s, and the offset bench held about three
quarters of it, with 120 runs of 45 periods and 16 more for the offset faults.
The offset, ``noaz`` and noise benches were made faster, each with the same
corners and samples, and each faster form was compared with its slower one.

.. list-table::
   :header-rows: 1
   :widths: 12 34 22 32

   * - Bench
     - Change
     - Compared on
     - Result
   * - ``offset``
     - 32 periods in place of 45: three coarse steps from 8 mV in place of
       five from 32 mV, the first two before the second auto-zero period and
       the third on its first comparison, a first search of three steps from
       160 uV with a bracket of 80 uV in place of six from 320 uV with one of
       20 uV, and ``trtol`` at 14
     - the 120 runs of sign-off on the extracted layout, against those of the
       CI run at commit cbb1294
     - ``offset_mv`` the same in 90 runs and one step of 18.75 uV apart in
       30, ``offset_first_mv`` within 50 uV in all 120, no figure lost
   * - ``noaz``
     - 10 steps down to 62.5 uV in place of 13 down to 7.8 uV, a bracket of
       125 uV, and ``trtol`` at 14
     - the 40 runs of sign-off on the schematic, against those of the same
       CI run
     - ``offset_mv`` within 54.7 uV in all 40, inside half the new bracket
   * - ``noise``
     - the noise samples in a B-source's table in place of a PWL source, and
       ``trtol`` at 14
     - one run at ``tt`` on the extracted layout without mismatch, with the
       same samples in a PWL source
     - the same 34 decisions, trial levels within 5.4 uV, ``noise_mv``
       0.386008, 0.386001 and 0.386002 mV and ``agreement`` 1.1053, 1.1047
       and 1.1048 for the PWL source, the B-source and the B-source with
       ``trtol`` at 14

The offset bench's later search and its checks are those of the bench of 45
periods, so ``offset_mv`` keeps its bracket of 18.75 uV, and the runs that
moved did so by one step of it. The window of ``offset_first_mv`` shrinks from
620 uV to 240 uV about ``offset_mv`` and its bracket grows from 20 uV to
80 uV. The sign-off run at commit cbb1294 put the first comparison within
0.13 mV of the later ones on the extracted layout, and the run with wire
resistance below within 0.10 mV. A PWL source and a
``trnoise`` source set a breakpoint at every sample of the noise, 1 ns apart,
and the solver cuts its step after each. A B-source's ``pwl`` function sets
none.

Second method for the offset bench
----------------------------------

The offset bench check study finds both trip points of the offset bench again
by bisection, with one ngspice transient for each trial, for mismatch samples
1 to 5 at ``tt`` on the extracted netlist. Each trial deck takes its models,
seed and mismatch switch from the deck that ``signoff sim`` writes for the
sample, and runs the bench's phases, its full-scale periods, its auto-zero
periods and its comparisons at 12 MHz, with every comparison at the common
mode but those of the trial. A later trial holds its input for comparisons 2
to 11 after the second auto-zero period and reads the 11th, a first trial
reads the first comparison after the tenth auto-zero period, and each
bisection ends with a bracket of 3.9 uV within plus and minus 2 mV of the
bench's figure.

.. list-table::
   :header-rows: 1
   :widths: 10 15 15 15 15 15 15

   * - Sample
     - ``offset_mv`` (uV)
     - bisection (uV)
     - difference (uV)
     - ``offset_first_mv`` (uV)
     - bisection (uV)
     - difference (uV)
   * - 1
     - -584.37
     - -574.61
     - 9.77
     - -574.37
     - -572.42
     - 1.95
   * - 2
     - -1128.12
     - -1130.08
     - -1.95
     - -1098.12
     - -1100.08
     - -1.95
   * - 3
     - 284.38
     - 294.14
     - 9.77
     - 314.38
     - 316.33
     - 1.95
   * - 4
     - -228.12
     - -218.36
     - 9.77
     - -238.12
     - -232.27
     - 5.86
   * - 5
     - -378.12
     - -372.27
     - 5.86
     - -408.12
     - -406.17
     - 1.95

Both figures agree with their bisections within 20 uV in all five samples, by
9.77 uV at most. The first form of the study followed a single full-scale
period and a single auto-zero period before each trial. With the widened
latch it missed the bench by 29 to 41 uV in three samples, since the gates'
common mode settles over several auto-zero periods after the operating
point. At commit e38d567, with the bench of that time, the first form found
``offset_first_mv`` 158.20 uV and 52.73 uV away in samples 2 and 3, whose
first comparisons then followed auto-zero periods that started from a small
input. The figures come from the study on the working tree that widened the
latch, as the study's notes record.

Views
=====

``tests/test_views.py`` checks the xschem symbol. Its pins, read in the order
of their ``sim_pinnumber``, must equal the ports of the comparator's
subcircuit with their directions. The testbench schematic is netlisted with
``xschem`` in batch mode and run in ngspice on the schematic at ``tt``, and
must decide +5 mV with ``outp`` above 90 % and ``outn`` below 10 % of the
supply, and -5 mV the other way round. A copy of the symbol with the numbers of
``inp`` and ``inn`` swapped, whose instance line swaps the inputs, and a
library without the symbol both fail that check. The check itself refuses a
log without its four figures, a garbled figure, an output just past 90 % and an
output left high.

``veriloga/test_model.py`` runs after the comparator's sign-off in ``make
test`` and compares the Verilog-A model with the run's ``values.csv``, as the
comparator manual describes under views. Its tolerances are held with a case
just inside and one just past each, and a missing, empty or garbled
``values.csv``, a missing row and a garbled sweep file are refused. The
decision time at 10 mV is compared with the decision sweep study's file,
since no row holds it. The decision sweep study's own tests hold its deck
change, its log parsing and its fit, the last with the same points in both
orders.

Run time
========

``signoff run signoff/primitives.toml --release``, bound to two cores by
``taskset -c 0,1``, ended ``SIGNOFF PASS primitives: 8 passed; not
applicable: goals`` after 147 s of wall time. The goals group has no bound to
judge. ``make test`` runs the same command, so CI fails once a row of the
primitives is missed. The groups took these times as the command reported
them. The groups run side by side, so the times overlap. The latch bench's
120 runs hold most of the ``spec`` group. The latch is extracted without wire
resistance, which made six samples of its bench at ``tt`` take 5 s in place
of 27 s. In an earlier run with resistance the ``spec`` group took 536 s.

.. list-table::
   :header-rows: 1
   :widths: 20 14

   * - Group
     - Time (s)
   * - ``lock``
     - 0
   * - ``rebuilt``
     - 0
   * - ``lef``
     - 2
   * - ``drc``
     - 19
   * - ``lvs``
     - 20
   * - ``pex``
     - 25
   * - ``faults``
     - 45
   * - ``spec``
     - 101

``.ci/run`` on a clean clone, with an empty ``HOME`` and bound to the same two
cores, took 2805 s, 47 minutes, of wall time at the commit that drew the
latch and the logic cells, the installation of the Python packages included.
The unit tests took 139 s of it. The primitives' sign-off ended ``SIGNOFF
PASS``, with 107 s for ``spec`` and 41 s for ``faults``. The comparator's
sign-off, on its schematic, reported 948 s for ``spec`` and 1552 s for
``faults``, against 603 s and 1020 s before the comparator instantiated its
own cells. Those cells add dummies and split fingers to the netlist, 215
device lines against 176, and an offset run at ``tt`` took 9.7 s against
8.7 s. The rows of the comparator on its extracted netlist were not yet part
of that time.

``signoff run signoff/comparator.toml`` on the routed layout, at the commit
that let the noise bench search for its trip point, took 779 s of wall time
on eight cores. It reported 6 s for ``drc``, 2 s each for ``lvs`` and
``pex``, 232 s for ``spec`` and 546 s for ``faults``, whose copies each route
their layout again. On the first routing of the layout, ``signoff sim
signoff/comparator.toml offset --corner tt --samples 2``, bound to one core,
took 19.5 s on the extracted netlist and 17.5 s on the schematic.

``.ci/run`` on a clean clone, with an empty ``HOME`` and bound to two cores by
``taskset -c 0,1``, took 2422 s, 40 minutes, of wall time at the commit that
described the routed comparator's offset bench time, against the limit of 60
minutes. The unit tests took 94 s of it. The primitives' sign-off ended
``SIGNOFF PASS`` with 76 s for ``spec`` and 35 s for ``faults``, and the
comparator's ended ``SIGNOFF PASS`` with 786 s for ``spec`` and 1414 s for
``faults``, every row on the extracted layout with its corners and samples.

``.ci/run`` on a clean clone, with an empty ``HOME`` and bound to two cores by
``taskset -c 0,1``, took 2441 s, 41 minutes, at commit cbb1294, whose
comparator benches were those of 45 periods. The comparator's sign-off
reported 1648 s for ``spec`` and 338 s for ``faults``, and other work ran on
the machine's other cores meanwhile.

At commit 3426dbf, with the faster benches, the same run took 1388 s, 23
minutes, while the machine's other six cores held no other simulation. The
parts below are taken from the times of the clone's files and the sign-off
command's own report, against the shares of the architecture.

.. list-table::
   :header-rows: 1
   :widths: 46 16 16

   * - Part of CI
     - Time (s)
     - Share (s)
   * - installation, build of every view, unit tests and the studies' tests
     - 90
     - 240
   * - ``signoff run signoff/primitives.toml --release``
     - 148
     - 180
   * - ``signoff run signoff/comparator.toml``, of which ``spec`` 1041 s and
       ``faults`` 109 s
     - 1150
     - 1200
   * - total
     - 1388
     - 1620

The unit tests took 68 s beside the noise bench's 86 s. The comparator's
screening row then held 4 samples for each offset fault, and it now holds 2,
which takes four offset runs fewer.

The unit tests run ngspice through ``simulate`` of ``tests/test_benches.py``,
which writes a ``.spiceinit`` with ``set num_threads=1`` into each run's
folder. ngspice takes its number of threads from that variable, two when it
is unset, and ignores ``OMP_NUM_THREADS``. When the noise bench's tests first
ran beside the others on two cores, at commit 834fc8c, two threads a run
made them take 356 s in CI, where they took about 100 s alone.
