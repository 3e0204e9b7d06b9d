=============
Design review
=============

This document answers the findings raised against the lovprim architecture.
The first table takes each finding of the design review of the plan with its
failing case, its severity, the fix that the plan carries and the test or run
that covers it. The second section holds four later cases that were read from
the plan.

State of the project
====================

The foundation of the library and the primitives are built. They comprise the
package, the thick-oxide finger rows (``MosRow``), the ``DiffPair`` with ABBA
rows and end dummies, the ratioed ``Mirror``, the ``Switch`` with half-width
dummies, the MIM ``CapArray``, the ``TapRing`` and the ``NwellRing``, the
SPICE, GDS, LEF and intent writers, the mirror, pair, switch and array
testbenches, the geometric check, the four planted layout faults and their
unit tests. ``signoff run signoff/primitives.toml`` runs DRC, LVS, extraction,
the LEF check, the rebuilt check, the specification rows and the faults on the
twenty-two cells of the grid, among them every primitive cell of the
comparator, and signs the primitives off with ``--release``. Each
ring cell of the grid encloses the device that it guards, so that LVS judges
the ring as a terminal of that device.

The comparator's sizing code and its sized schematic are built, with the
headroom, recovery, offset, offset without auto-zero, supply current,
decision, kickback, noise and memory testbenches and the three faults of the
specification, as the sizing manual describes. Its layout is built too: the
latch, SR latch, equalising pulse and phase driver are cells of their own, a
floorplan mirrored about one axis places them with the primitives, and the
library's grid router joins them, as the comparator manual describes.
``signoff run signoff/comparator.toml`` signs the routed layout off in DRC,
LVS, extraction and LEF and runs every row on the extracted netlist, without
wire resistance, at three corners with 40 mismatch samples for the offset
rows. Each of the three faults fails a screening row of the project's own.
Every part that is not built stands as a row in the project's list of open
items (``signoff/pending``), and the tables below name that row.

Findings of the design review of the plan
=========================================

The column "State" says whether the covering test or run exists now.

.. list-table::
   :header-rows: 1
   :widths: 4 14 22 7 22 16 16

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
     - State
   * - 1
     - The CI time budget does not close.
     - The plan's 415 ngspice starts (offset 120, ``noaz`` 40, the two offset
       faults 240, noise 6, the other benches 9) at 10 s each plus model
       loading came to between 54 and 83 CPU-minutes. That is more than 40
       minutes on 2 cores before any layout check.
     - high
     - Each ngspice start has its own budget, with 0.2 s to load the models of
       a sign-off deck. The offset bench is one transient of 6 s with the
       search inside, and a noise run gets 60 s. The ``noaz`` bench and the
       faulted copies are counted. The total is about 54 CPU-minutes, which
       is 27 minutes on 2 cores.
     - The time of each bench on the extracted netlist, taken when the bench
       lands, and one CI run timed on 2 cores with ``taskset`` and kept in the
       chapter on verification.
     - Built. Every row runs on the extracted netlist. With the faster
       benches of commit f24f131 an offset run takes about 11 s on one core
       and a noise run about 52 s, and at commit 3426dbf CI took 23 minutes
       on 2 cores, of which the comparator's sign-off took 19 minutes against
       its share of 20, as the verification manual records.
   * - 2
     - The offset budget was taken at the gates with an optimistic gain.
     - Operating points gave a preamplifier gain of 10.6 at ``tt`` and 9.6 at
       ``ss_hot``, and ``Cs / (Cs + Cp)`` is 0.79. The residual sigma at the
       input is then about 0.80 mV at ``ss_hot``, and a sigma of 40 samples
       fails the 1 mV row in 5 to 17% of draws.
     - high
     - Budgets are referred to the input at ``ss_hot``. The load diodes carry
       12.5% of the side current, which raises the gain to about 20, and the
       latch pair has at least 32 um2 per side. The targets are a sigma of
       0.6 mV and a mean of 0.5 mV at most.
     - ``offset_sigma`` and ``offset_3sigma`` at three corners, and the sizing
       code's budget set beside the first extracted Monte Carlo run.
     - Built. The sizing code refers every budget term to the input and aims
       at 0.42 mV, inside the 0.44 mV stretch row, and the offset bench
       measured a sigma of 0.313, 0.339 and 0.343 mV on the schematic (the
       sizing manual). On the extracted layout, in the sign-off run at commit
       f24f131, it measures 0.688, 0.749 and 0.731 mV and a mean and three
       sigma within -2.13 and 2.43 mV, so both rows are met and the stretch
       row is missed (the comparator manual).
   * - 3
     - Both offset faults were aimed at rows that do not catch them.
     - A short auto-zero pulse moves every sample by the same unsettled
       fraction. A 12 ns pulse gave a mean of 4 mV and a sigma of 0.93 mV at
       ``tt``. Removing the drain-side switch dummy moved the offset by
       0.001 mV, and removing the gate-side one moved it by about 9 mV.
     - high
     - Both faults are caught by ``spec:offset_3sigma``. The pulse length
       comes from the auto-zero width study so that the mean lands between 5
       and 30 mV at ``ss_hot``, and the patch removes the gate-side dummy. A
       search that ends at the edge of its window prints no value.
     - The ``short_autozero`` and ``switch_dummy`` fault entries, and a test
       of the search at its window edge.
     - Built. ``short_autozero`` cuts the pulse to 15 ns, where the
       auto-zero width study moves the mean at ``ss_hot`` by 10.4 mV, and
       ``switch_dummy`` ties the gates of the dummies of the switch on ``ga``
       to ``vdd``, so that they take back no channel charge. Each turns the
       project's screening row ``offset_screening``, the limits of the
       locked row on 2 samples at ``tt``, from met to missed on its extracted
       layout, as the
       verification manual records, and ``tests/test_comparator_benches.py``
       holds the search at its window edge.
   * - 4
     - The preamplifier recovers too slowly from a full-scale decision.
     - The output of the off side goes to 3.3 V and its diode turns off.
       Recovery to within 10 mV took 33 ns at ``tt`` and 38 to 42 ns at
       ``ss_hot`` with high capacitance, which is the whole low half of
       ``clk``. The 1 mV decision that follows is wrong.
     - high
     - An output equaliser, a ``Switch`` across the preamplifier outputs, is
       closed at the start of ``clk`` low.
     - The ``decision`` bench at ``ss_hot``, whose 1 mV case follows a
       full-scale decision of the other sign.
     - The equaliser is in the sized schematic, as a pfet switch with two
       clamps to the pfet bias node. ``benches/recovery.sp`` finds the outputs
       within 0.18 mV of balance before the next edge at ``ss_hot`` (the
       sizing manual). On the extracted layout, in the sign-off run at commit
       f24f131, the ``decision`` bench decides 1 mV of either sign after a
       full-scale decision of the other at every corner and at 3.0 V and
       3.6 V, in 2.60 ns at most, and the residual imbalance of the
       ``recovery_residual`` row is 18.0 uV at most against 100 uV.
   * - 5
     - ``noise.agreement`` failed by construction.
     - The transient carried the held sampled noise and the input sweep,
       while ``.noise`` on the static case carried neither. The ratio came to
       1.43 against a limit of 1.25.
     - high
     - The agreement figure comes from a separate static transient with only
       the noise source, the switches open and the inputs fixed for at
       least 2 us. The ``trrandom`` amplitude is checked against the
       auto-zero ``.noise`` result on its own.
     - ``noise_agreement`` at three corners.
     - Built. The agreement transient has only the noise source, and the
       transient of the fit carries no sampled noise at all, which case 4
       below adds by root sum of squares. On the extracted layout, in the
       sign-off run at commit f24f131, the agreement is 1.105, 1.112 and
       1.093 at the three corners.
   * - 6
     - The end dummies of the pair cannot have every terminal on the off
       rail.
     - On one diffusion strip ABBA runs ``da s db s da``, so each end dummy
       shares a strip with ``da``. Tied to ``vss`` it would short ``da`` in
       LVS. As drawn it is no shorted device, so netgen keeps it and the
       plan's earlier reason, that netgen drops it, was wrong. Both dummies
       also loaded ``da`` alone.
     - medium
     - The gate and outer strip of a dummy sit on the off rail and its inner
       strip on the neighbour's net, and the SPICE writes it so. The
       geometric check finds dummies by their gate. ABBA over BAAB in two
       rows gives each drain the same number of dummies.
     - LVS of the ``DiffPair`` grid cells, and the dummy tests of the
       geometric check.
     - Built for LVS. ``signoff run signoff/primitives.toml`` runs LVS on the
       four pairs of the grid, the pfet pairs ``diffpair_pfet_w4_l0p5_f2``
       and ``diffpair_pfet_w0p5_l2_f2`` among them, and on the five mirrors,
       whose dummies follow the same rule. ``make geometry`` runs the
       geometric check on every cell of the grid, and the ``drop_dummy``
       fault entry plants a row end without its dummy. A pair of one row
       still puts both end dummies on ``da``, which the sizing manual lists
       as an open point.
   * - 7
     - The planted finger shift is caught for the wrong reason.
     - Moving an A finger by one pitch lands its poly on its neighbour and
       shorts ``ga`` to ``gb`` or to ``vss``. LVS then fails and the centroid
       rule never runs.
     - medium
     - The fault moves the outermost A finger outward together with its
       dummy and widens the shared strip, so connectivity is unchanged. Each
       faulted copy must pass DRC and LVS, and the fault entry names the
       message of the check.
     - The ``shift_finger`` fault entry, with the DRC and LVS run of its
       faulted copy recorded.
     - Built. The faulted copies pass DRC and LVS on every cell, as the
       verification manual records under planted faults.
   * - 8
     - Kickback had no budget and is about four times the stretch row.
     - When ``clk`` rises, the latch tail pulls the preamplifier outputs down
       by about 0.3 V and about 0.8 fC reaches each gate. Through 10 kOhm this
       gives 8 to 10 mV at either input.
     - low (stretch row)
     - The plan gives kickback a budget and two remedies, a cascode on the
       input pair or a buffer before the latch. The row stays listed until it
       is met.
     - The ``kickback`` bench, printed at three corners.
     - Built for the schematic, and unmet. The bench measures far more than
       the plan's estimate, because the largest kick comes when ``az`` rises
       as ``clk`` falls, and one attempt at the row was dropped, as the
       sizing manual records. The stretch row gates nothing and has no open
       item.
   * - 9
     - The auto-zero loop was suspected to ring.
     - A hand estimate gave about 30 degrees of phase margin for the loop
       through the switch resistance into the gate node.
     - low
     - No change is needed. Recomputed as a second-order loop, the damping is
       1.16 at ``tt`` and 1.09 at ``ss_hot``, so the loop is overdamped. The
       offset bench prints the overshoot of the gate node so that a change
       that makes it ring is seen.
     - ``offset.overshoot_pct`` at three corners.
     - The offset bench prints it. On the schematic the gates' difference
       passes its final value by 14% to 19%, and on the extracted layout by
       34% to 47%, so the loop is less damped than the estimate. It still
       settles within the auto-zero cycle, and the offset rows pass on the
       extracted layout. No row bounds the figure.

Later review of the plan
========================

A later review of the lovprim architecture found four more cases. They were
found by reading the plan alone, before the comparator was built. Each case
holds for the plan as written, and its rule is one that the comparator's
description must carry. The rules of cases 1, 3 and 4 are built into the
decision and noise testbenches, whose rows pass on the extracted layout. The
rule of case 2 is built into the comparator's LEF, whose ``OBS`` covers the
whole outline, and a test reads the LEF and fails on any open area.

.. list-table::
   :header-rows: 1
   :widths: 8 32 24 36

   * - Case
     - Subject
     - Where the rule applies
     - Row or test that holds it
   * - 1
     - Input settling after a late DAC step
     - datasheet, ``decision`` bench
     - ``comparator:spec:decision_time``
   * - 2
     - Routing over floating gate nodes
     - comparator LEF
     - ``tests/test_comparator_layout.py``, the LEF's cover
   * - 3
     - Sampled noise sized from a low reading
     - ``noise`` bench
     - ``comparator:spec:noise``
   * - 4
     - Too few draws of the sampled noise
     - ``noise`` bench
     - ``comparator:spec:noise``

Case 1. Input settling after a late DAC step
--------------------------------------------

The only timing condition that the plan sets for the input is that it is
settled during the low half of ``clk``, which lasts 41.7 ns at 12 MHz. The
budget leaves 30 ns after the equaliser opens, so the equaliser opens about
12 ns after ``clk`` falls. A DAC step at 18 ns that settles by 25 ns meets the
condition. Between 12 and 18 ns, however, the previous full-scale input drives
the preamplifier outputs apart again. The recovery time of finding 4 then
applies, fewer than 24 ns remain, and a following 1 mV input of the other sign
is decided wrongly.

The case holds because the lovprim architecture, section "Operation", states
the condition in exactly these terms, and section "Budgets at the first cut"
gives the 30 ns after the equaliser opens. The ``decision`` bench in section
"Benches" does not fix when its inputs step, and a bench that steps ideal
sources when ``clk`` falls passes.

The rule is that the datasheet states the latest time after ``clk`` falls by
which the input must be settled. That time lies before the equaliser opens at
every corner, and the ``decision`` bench steps its inputs at that time.

Built. The sizing manual states the rule, 5 ns after the fall of ``clk``,
2.3 ns before the equaliser opens at ``ff_cold``, and the ``decision`` bench
steps every input at that time. The open item is the layout's,
``comparator:spec:decision_time``.

Case 2. Routing over floating gate nodes
----------------------------------------

The LEF puts ``OBS`` over drawn metal only, so met5 and every gap on the lower
metals stay open to a router. After auto-zero the input gates float on about
190 fF for 11 comparisons. A 3.3 V digital net with 1 fF of coupling, such as
a met5 wire that crosses about 10 um of the met4 strap of a sampling
capacitor, moves a gate by 3.3 fC / 190 fF = 17 mV. That is 22 mV at the
input, more than 7 LSB. Sign-off simulates the block alone, and the LEF check
finds every shape under a pin or an obstruction, so neither sees the
coupling.

The case holds because the lovprim architecture, section "Primitives",
defines ``OBS`` as all metal that is not a pin, and section "Views and
documents" ships the comparator's LEF from the same writer.

The rule is that for the comparator, and for any cell with floating or
high-impedance nodes, ``OBS`` covers the whole cell outline on every routing
layer up to met5, except at the pins. The LEF writer's ``cover`` does so,
leaving open only a clearance of the layer's least spacing around each pin,
and ``python -m lovprim.check lef-cover`` reads a LEF and fails on any other
open area. ``lef/comparator.lef`` is written that way, so the open item
``release2:view:lef`` is dropped.

Case 3. Sampled noise sized from a low reading
----------------------------------------------

The ``trrandom`` source for the sampled noise is sized from ``.noise`` with
the auto-zero switches on. That reading is low, because the PDK gives a
fully-on ``nfet_g5v0d10v5`` a thermal noise that reads low in ``.noise``, and
the hand value ``kT / (Cs + Cp)`` is only printed. Take a true sampled part of
0.55 mV and a comparison part of 0.30 mV, which is 0.63 mV together and a
miss. With the sampled part read 20% low, 0.44 mV is injected and 0.53 mV is
reported, which passes. The agreement row runs with the switches open, and the
check of the ``trrandom`` amplitude compares it with the same low figure, so
neither catches the error.

The case holds because the lovprim architecture, section "Benches", sizes the
``trrandom`` source from the auto-zero ``.noise`` and prints the hand value
only for the datasheet to compare at ``tt``, while section "Known hazards"
records that ``.noise`` reads low with a fully-on ``nfet_g5v0d10v5``.

The rule is that at every corner the ``trrandom`` source is sized from the
greater of the auto-zero ``.noise`` result and the hand value
``kT / (Cs + Cp)``.

Built. With case 4 there is no ``trrandom`` source. At every corner the bench
takes the greater of the auto-zero ``.noise`` result and
``1.5 kT / (Cs + Cp)`` on each gate, with ``Cs + Cp`` measured on the gates,
as the sampled part. The open item is the layout's,
``comparator:spec:noise``.

Case 4. Too few draws of the sampled noise
------------------------------------------

The ``trrandom`` value is held for a whole conversion, and a noise run within
its time budget holds only about ten conversions. The sigma of ten draws has a
standard error of about 24%. With 0.60 mV of sampled noise and 0.36 mV of
comparison noise, which is 0.70 mV together, a seed whose draws come out one
standard error low gives 0.58 mV and passes. Since ``trrandom`` repeats from
run to run, the study of the spread over repeated runs cannot show this.

The case holds because the lovprim architecture, section "Benches", holds the
``trrandom`` source for each conversion and fits ``noise_mv`` in the same
transient, section "Verification budget" bounds the length of that run, and
section "Known hazards" notes that ``trrandom`` repeats.

The rule is that the transient fits only the comparison noise, and the sampled
sigma, referred to the input, is added by root sum of squares.

Built. The noise source is silent during auto-zero, the fit takes 80
comparisons, and the sampled part is added by root sum of squares. The sizing
manual gives the standard error at each corner. The open item is the
layout's, ``comparator:spec:noise``.
