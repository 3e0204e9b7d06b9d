==========
Comparator
==========

This manual describes the auto-zeroed comparator of the 10-bit SAR ADC as it
is drawn: its ports, the cells it is built from, the comparator's own cells,
the floorplan that places them and the routed layout. The sizes come from the
sizing manual, which also holds the figures measured on the schematic. The plan is the lovprim
architecture, section "The comparator".

Design
======

The comparator is a chopper comparator with a fully differential
preamplifier. A sampling capacitor in series with each input stores the
preamplifier's offset while ``az`` is high and each input device is joined
gate to drain. During comparison the preamplifier amplifies the input step,
and a StrongARM latch resolves it on the rise of ``clk``. Two inverters a side
buffer the latch outputs into a NAND SR latch, which holds the decision until
the next one.

``src/lovprim/comparator/schematic.py`` writes the comparator from its
description, and every instance in it is a cell that the library draws. The
preamplifier's parts are primitives of the grid. The latch, the SR latch, the
equalising pulse and the phase driver are the comparator's own cells, each a
frozen dataclass that writes its SPICE, GDS, LEF and intent file from one
description. The schematic and the layout therefore share one hierarchy, and
each cell is signed off alone in ``signoff/primitives.toml``.

Ports
=====

.. list-table::
   :header-rows: 1
   :widths: 14 14 52

   * - Port
     - Direction
     - Description
   * - ``vdd``
     - supply
     - 3.3 V
   * - ``vss``
     - ground
     -
   * - ``inp``, ``inn``
     - input
     - differential input, through the sampling capacitors. The common mode
       must stay at its auto-zero level through the comparisons, since a move
       of a few hundred millivolts shifts the trip point by more than 1 mV.
   * - ``ibias``
     - input
     - 5 uA bias current sunk by the block
   * - ``az``
     - input
     - auto-zero while asserted, with ``clk`` low and the inputs at the
       common mode
   * - ``clk``
     - input
     - the latch regenerates while ``clk`` is high and resets while it is low
   * - ``outp``, ``outn``
     - output
     - the decision, held by the SR latch until the next rise of ``clk``.
       Each output drives at most one inverter of the phase driver's size and
       10 fF, for the supply current row.

Cells
=====

The places are those of the floorplan below, from the bottom up along the
axis of the differential path.

.. list-table::
   :header-rows: 1
   :widths: 18 30 26 22

   * - Instance
     - Cell
     - Contents
     - Place in the floorplan
   * - ``Xcapacitors``
     - ``caparray_w5p35_h5p35_4to4``
     - the two sampling capacitors, four units a side about a common centroid
     - bottom, on the axis
   * - ``Xautozeroa``, ``Xautozerob``
     - ``switch_pfet_w1_l0p5``
     - the auto-zero switches, gate to drain of each input device
     - either side of the pair, mirrored
   * - ``Xpair``
     - ``diffpair_nfet_w2_l1_f8``
     - the preamplifier pair
     - above the capacitors, on the axis
   * - ``Xbias``
     - ``mirror_nfet_w2_l1_1to4to1_u2``
     - the bias input, the tail and the pfet bias leg
     - above the pair, on the axis
   * - ``Xdiodes``
     - ``diffpair_pfet_w0p5_l2_f2``
     - the load diodes
     - above the bias mirror, on the axis
   * - ``Xsources``
     - ``mirror_pfet_w0p5_l2_4to7to7_u2``
     - the load current sources
     - above the diodes, on the axis
   * - ``Xequaliser``
     - ``switch_pfet_w2_l0p5``
     - the output equaliser
     - above the sources, on the axis
   * - ``Xclampa``, ``Xclampb``
     - ``switch_pfet_w2_l0p5``
     - the clamps to the pfet bias node
     - either side of the equaliser, mirrored
   * - ``Xneutralisera``, ``Xneutraliserb``
     - ``diffpair_nfet_w2_l1_f4``
     - the neutralisers of the latch's kick, both gates of each pair on one
       preamplifier output and every strip on ``clk``
     - between the equaliser and the latch, astride the axis, mirrored
   * - ``Xlatch``
     - ``strongarm_w8_l1_f4_t8_n8_p2_r1_l0p5``
     - the StrongARM latch
     - top, on the axis
   * - ``Xoutput``
     - ``srlatch_n1_p2_l0p5``
     - the latch output buffers, the SR latch and the output inverters
     - left of the latch, tops level
   * - ``Xpulse``
     - ``pulse_w0p42_l4_c4_n1_p2_l0p5``
     - the equalising pulse and its complement, after each fall of ``clk``
       and at the end of auto-zero
     - right of the latch, tops level
   * - ``Xphases``
     - ``phasedriver_n1_p2_l0p5``
     - ``azb``, the complement of ``az``, for the auto-zero switches
     - left of the SR latch, level with the latch's foot

Two wells in one cell
=====================

Each of the comparator's own cells holds nfets and pfets. It is drawn by
``src/lovprim/primitives/wells.py`` as an nfet region inside a p+ tap ring on
``vss`` with a pfet region inside an n-well ring on ``vdd`` above it, 1 um of
substrate between the tap ring and the n-well. A region is a stack of
``MosRow`` rows centred on one vertical axis. Each row has the met2 rails of
its strip nets below it and those of its gate nets above it, as in the
primitives. A net with rails in more than one place of a region is joined by
a met1 strap beside the rows, and the supply's rails drop onto the ring. A net
with rails in both regions is joined on met3, one line for each net, centred
on the axis. The rails of the ports carry the pins.

Inner nets carry no label, since sign-off reads every label as a port. Each
inner net is named instead by a text on the kit's text layer (83/44) over one
of its met2 rails. The geometric check reads those texts, and sign-off's
extraction takes no port from them.

The SPICE of every two-well cell leaves out a dummy whose gate and strips all
lie on its supply, such as those at the ends of the latch's pfet rows. Such a
dummy does nothing in a simulation, and LVS drops it from the layout as a
shorted device.

StrongARM latch
===============

``StrongArmLatch`` in ``src/lovprim/comparator/latch.py`` draws the latch of
the schematic. Its ports are ``ia ib clk oa ob vdd vss``, and its inner nets
are the input pair's drains ``xa`` and ``xb`` and its source ``common``.

.. list-table::
   :header-rows: 1
   :widths: 18 24 44

   * - Rows
     - Devices
     - Arrangement
   * - nfet, bottom
     - clocked tail
     - two fingers of w 4 l 0.5 on each side of ``common``
   * - nfet, two rows
     - input pair
     - 4 fingers a side of w 8 l 1, ABBA over BAAB with a dummy at each row end
   * - nfet, two rows
     - regenerative nfets
     - one finger a side of w 4 l 0.5 in each row
   * - pfet, two rows
     - regenerative pfets
     - one finger a side of w 1 l 0.5 in each row
   * - pfet, two rows
     - resets of ``oa``, ``ob``, ``xa`` and ``xb``
     - one finger each of w 0.5 l 0.5 in each row

In the rows of the regenerative pairs and the resets, the two fingers of a
pair face each other with their drains across a dummy, and the second row
swaps the sides. Each device of a pair thus has one finger in each row at
mirrored places, the pair shares one centroid, and both drains meet the same
dummies. The geometric check holds the five pairs to one centroid, every row
to its end dummies and the pairs' drains to equal dummy junction area.

The first drawing put each pair in one ABBA row. Both end dummies of such a
row meet the drain of side A, and the extra overlap on ``oa`` and ``xa`` moved
the comparator's offset without mismatch from 0.148 mV to -1.430 mV, in
``signoff sim signoff/comparator.toml offset --schematic --corner tt
--samples 0`` before and after the cell replaced the flat devices. With the
facing rows the same run gives 0.148 mV again. The ``one_row_latch`` fault
plants that first drawing and the geometric check catches it.

Wiring of the latch
-------------------

The latch's region description pairs the twin nets ``ia`` and ``ib``, ``xa``
and ``xb``, ``oa`` and ``ob``. A row followed by its twin, the same row with
each twin net swapped, is drawn upside down above it, so that the two face
each other across their gate rails and the rails of twin nets lie as mirror
images. Within each row the twin nets sit nearest the row and the supply rail
outermost, and the ``clk`` gate rail of the two reset rows lies midway
between them, so that it meets ``oa`` and ``ob`` alike. The reset rows hold
the fingers of ``oa`` and ``ob`` on one side and those of ``xa`` and ``xb`` on
the other, so the straps of such a pair go to the side opposite its own,
which gives both twins' rails the same length. The met3 lines between the
wells come in mirror pairs of equal length.

Each wiring was judged by the offset of the cell without mismatch, extracted
with wire resistance, from ``signoff sim signoff/primitives.toml latch
--corner tt --samples 0``. On its schematic the cell gives -0.016 mV. The
sign-off extracts the latch without wire resistance, and the kept wiring of
the first drawing then gave 1.36 mV.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Wiring
     - Offset (mV)
   * - rails in the order of their nets' first strip, straps of side A and
       of ``common`` left, of side B and of ``clk`` right
     - 6.05
   * - rails as mirror images, the same order in every row, straps as above
     - -10.83
   * - rails as mirror images, twins trading places in every second row,
       neutral nets strapped on both sides, the wiring that is kept
     - 1.42
   * - as the last, with the met3 lines of twins given the same span
     - 5.08

The table records the wirings of the first drawing, in which twins traded
places in every second row. Its kept wiring left the capacitors that Magic
extracted (``signoff extract signoff/primitives.toml``) at 19.9 fF on ``oa``
and 21.2 fF on ``ob``, and at 23.1 fF on ``xa`` and 22.2 fF on ``xb``, 6% and
4% apart. The facing rows bring the pairs within 1%, as the same extraction
and ``python -m lovprim.check parasitics`` give them.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - Pair
     - Side A (fF)
     - Side B (fF)
     - Difference
   * - ``oa``, ``ob``
     - 20.22
     - 20.38
     - 0.77%
   * - ``xa``, ``xb``
     - 24.08
     - 23.97
     - 0.46%
   * - ``ia``, ``ib``
     - 8.96
     - 8.97
     - 0.16%

Without mismatch the facing rows give 1.39 mV, against 1.36 mV for the first
drawing's kept wiring. With the regenerative nfets widened from 2 um to 8 um,
as the section "Decision memory" describes, ``signoff sim
signoff/primitives.toml latch --corner tt --samples 0`` gives 1.02 mV on the
cell extracted without wire resistance, as sign-off extracts it. The offset measured with mismatch is given in the
sizing manual, section "Latch offset".

Logic cells
===========

``src/lovprim/comparator/logic.py`` draws the static gates of the comparator
from the same devices as the schematic, nfets of w 1 and pfets of w 2, all of
l 0.5. ``chain`` puts the gates of one cell into one nfet row and one pfet
row. Two gates share a strip where their nets meet, and a dummy finger with
its gate on the supply parts two gates whose strips cannot meet. The SR latch
pairs its twin nets, ``oa`` with ``ob``, the buffers' outputs, ``q`` with
``qb`` and ``outp`` with ``outn``, so that their rails are drawn as mirror
images, since the StrongARM latch sees its load through them. Its own wiring
still leaves ``ob`` 0.96 fF heavier than ``oa``. The layout balances the two
nets as a whole, cells and routes together, as its section describes.

.. list-table::
   :header-rows: 1
   :widths: 18 30 38

   * - Cell
     - Ports
     - Gates
   * - ``SrLatch``
     - ``oa ob outp outn vdd vss``
     - two inverters a side from ``oa`` and ``ob``, two NAND gates, two
       output inverters
   * - ``PhaseDriver``
     - ``az azb vdd vss``
     - one inverter
   * - ``EqualisePulse``
     - ``clk az equalise equaliseb vdd vss``
     - the NOR of ``clk`` and ``az`` and its inverter, ``busy``, the slow
       inverter of w 0.42 l 4 with its gate load, an inverter of w 0.42 l 1,
       an inverter, the NOR of ``busy`` and the delayed copy, an inverter

The equalising pulse's slow inverter, its load and the narrow inverter after
it sit in rows of their own. The narrow inverter conducts from both rails
while the slow node ramps, and at the logic's own size the cell drew 12.2 uA
of the supply at ``ss_hot`` against 6.5 uA with w 0.42 l 1, in a deck of the
cell alone with a 12 MHz clock and 10 fF on each output. The pulse follows
the end of auto-zero as it follows each fall of ``clk``, so that the first
comparison after auto-zero starts from equalised outputs like the others.
The load is an nfet gate of 4 um by 4 um with its source and drain on
``vss``. The cell refuses a load under 3.5 um a side, because the pulse must
outlast the 5 ns after the fall of ``clk`` by which the input settles. In the
recovery bench at ``ff_cold`` (``signoff sim signoff/comparator.toml recovery
--schematic --corner ff_cold``) the pulse lasts 7.28 ns with the 4 um load,
and 6.08 ns in a copy with a load of 3.5 um.

Floorplan
=========

``src/lovprim/comparator/floorplan.py`` places every instance of the
comparator's netlist once, as an instance of its own cell, with no routing.
``make floorplan`` writes the result as ``build/gds/comparator_floorplan.gds``, and
``python -m lovprim.comparator floorplan --out build --picture
doc/images/comparator_floorplan.png`` also prints its figures and renders the
picture below. The picture is generated by that command.

.. image:: images/comparator_floorplan.png
   :width: 50%

The differential path is mirrored about one vertical axis. From the bottom
up, the capacitor array, the preamplifier pair, the bias mirror, the diodes,
the load sources, the equaliser and the latch are centred on it. The two
neutralisers stand between the equaliser and the latch, side A left of the
axis and side B as its reflection. The auto-zero switches flank the pair and
the clamps flank the equaliser, side A on the left and side B placed as its
reflection. The SR latch and the phase
driver sit left of the latch and the equalising pulse right of it. Every cell
carries its own rings, so each nfet region lies inside a tap ring and each
pfet region inside an n-well ring.

.. list-table::
   :header-rows: 1
   :widths: 30 20 40

   * - Rule of the floorplan
     - Value
     - Reason
   * - channel between outlines
     - 7.5 um
     - twelve met3 tracks at the least pitch and one more space
   * - distance of the latch and logic from the cells on ``ga`` and ``gb``
     - 20 um
     - the clocked cells swing rail to rail, and the floating gates cannot
       restore charge coupled into them during comparison

The floorplan's check refuses outlines that overlap or sit closer than the
channel, an instance placed twice or not at all, a twin pair off its mirrored
place or orientation, an on-axis cell off the axis by more than one grid step,
and a clocked cell nearer the floating nodes than 20 um.

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Figure
     - Value
   * - outline
     - 93.935 um by 233.050 um
   * - area of the outline
     - 21891.6 um2, against 30000 um2
   * - area of the cells
     - 6013.1 um2
   * - share of the outline left for routing
     - 72.5%

These are the figures that ``python -m lovprim.comparator floorplan`` prints.
The load sources' mirror is a single row 94 um wide and sets the outline's
width, which leaves most of the channel share beside the narrower cells. The
share counts all space between the cells, whether a wire crosses it or not.

Layout
======

``src/lovprim/comparator/layout.py`` places the cells as the floorplan does and
routes every net of the netlist with the library's grid router,
``GridRouter`` in ``src/lovprim/primitives/routing.py``. ``make`` writes the
result as ``build/gds/comparator.gds`` and its LEF as
``build/lef/comparator.lef``, and ``python -m lovprim.comparator layout --out
build --picture doc/images/comparator_layout.png`` renders the picture below.
The picture is generated by that command.

.. image:: images/comparator_layout.png
   :width: 50%

The router runs met3 vertically and met4 horizontally on one grid of 0.7 um
whose columns are mirror images about the axis. At that pitch the pads of two
nets on neighbouring nodes keep their spacing, so each net only has to own its
nodes. A pin on met2 is reached by a via2 at a grid column, or at the pin's
centre with a short stub, and a pin on met1 by stacked vias. The latch and the
logic cells join their twin nets with met3 lines, which count as part of the
pin and are reached by via3. Every shape keeps its spacing from the cells'
own metal, and met3 keeps Magic's 1.34 um from the capacitors' capm.

Symmetry
--------

Each matched pair of the preamplifier, ``ga`` and ``gb``, ``inp`` and
``inn``, and ``da`` and ``db``, is routed as two mirror images. Every node of
side A has its reflection free for side B, and side B is drawn as that
reflection. Every other net is routed as its own mirror image where its
terminals allow, the twins' terminals joined by a path and its reflection and
the path carried to the axis, so that both nets of a pair meet the same
neighbours. A terminal with no mirrored place is joined apart, after the
mirrored part. The latch outputs ``oa`` and ``ob`` both go to the SR latch on
the left. Routed as mirror images, ``ob`` crossed over the latch to reach it,
so each is routed on its own, and a trim balances them.

.. list-table::
   :header-rows: 1
   :widths: 24 50

   * - Net
     - Terminals joined apart from the mirror image
   * - ``da``, ``db``
     - the diodes' own drains, ``Xdiodes.da`` and ``Xdiodes.db``, whose rails
       are not mirror images
   * - ``oa``, ``ob``, each routed on its own
     - ``Xoutput``, left of the latch
   * - ``equalise``, ``equaliseb``, ``clk``
     - ``Xpulse``, right of the latch, and for ``clk`` the port
   * - ``az``, ``azb``
     - ``Xphases``, left of the latch, and for ``az`` the port
   * - ``outp``, ``outn``
     - ``Xoutput`` and the ports
   * - ``vss``, ``vdd``
     - ``Xoutput``, ``Xpulse``, ``Xphases`` and the port
   * - ``ibias``
     - the port

Keep-outs
---------

``clk``, ``oa``, ``ob``, ``outp``, ``outn``, ``equalise`` and ``equaliseb``
swing rail to rail at every comparison. They keep the floorplan's 20 um from
the cells on the floating gates, the capacitor array, the pair and the
auto-zero switches. These nets and ``az`` and ``azb`` also stay off the
capacitor array and the pair. No grounded shield wire is drawn beside ``ga``
and ``gb``. Distance alone parts them from the clock and the outputs.

The preamplifier outputs ``da`` and ``db`` are routed before the clocked
nets, which then keep clear of them. The nets that switch at every
comparison keep two free grid nodes from the outputs' routes, and ``az`` and
``azb`` one, since their pins sit beside the outputs' pins in the auto-zero
switches. ``clk``, ``equalise``, ``equaliseb``, ``az`` and ``azb`` keep one
free node from the latch outputs, and the clocked nets that do not join the
neutralisers stay off them, since their gate rails are the outputs. The
first of these rules mends the layout's loss of recovery, as the section
"Decision memory" describes.

Ports
-----

Each port is a wire from a grid node to the edge of the outline, 1 um long
and of the least width, with its label. The outline is the floorplan's.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 30

   * - Port
     - Edge
     - Layer
     - Place along the edge, from the axis or the foot
   * - ``inp``
     - bottom
     - met3
     - 31.5 um left
   * - ``inn``
     - bottom
     - met3
     - 31.5 um right
   * - ``ibias``
     - left
     - met4
     - 88.2 um up
   * - ``az``
     - left
     - met4
     - 146.3 um up
   * - ``clk``
     - right
     - met4
     - 170.1 um up
   * - ``outp``
     - top
     - met3
     - 24.5 um left
   * - ``outn``
     - top
     - met3
     - 21.0 um left
   * - ``vss``
     - top
     - met3
     - 35.0 um left
   * - ``vdd``
     - top
     - met3
     - 35.0 um right

LEF
---

The comparator's LEF is written with ``cover`` set. Its ``OBS`` covers the
whole outline on met1 to met5 except each pin and a clearance of the layer's
least spacing around it, as the design review's case 2 asks for a cell with
floating nodes. ``python -m lovprim.check lef-cover lef/comparator.lef`` reads
the LEF and fails on any area of the outline that neither a pin nor ``OBS``
covers, outside the pins' clearance. ``lef/comparator.lef`` is committed and
compared with the built one by sign-off.

Extracted balance
-----------------

``python -m lovprim.check parasitics`` sums the extracted capacitors on each
net of a pair and compares the two. The test of the layout extracts the
comparator with ``signoff extract`` and holds the gates, the preamplifier
outputs and the latch's inner nodes each within 2% of their mean. The inputs
and the latch outputs are not held, and the test keeps both pairs as listed
misses. The capacitor array's own bottom plates differ by 8.8% as extracted
alone, and the latch outputs are trimmed by the offset rather than by their
totals, as below. The figures come from the netlist that the sign-off run
extracted at the commit that widened the latch's regenerative nfets, and the
check.

.. list-table::
   :header-rows: 1
   :widths: 30 18 18 14

   * - Pair
     - Side A (fF)
     - Side B (fF)
     - Difference
   * - ``ga``, ``gb``, the floating gates
     - 54.78
     - 54.46
     - 0.59%
   * - ``da``, ``db``, the preamplifier outputs
     - 83.53
     - 83.22
     - 0.37%
   * - ``oa``, ``ob``, the latch outputs, not held
     - 32.64
     - 33.43
     - 2.41%
   * - ``xa``, ``xb``, the latch's inner nodes
     - 26.96
     - 26.89
     - 0.25%
   * - ``inp``, ``inn``, the bottom plates, not held
     - 39.68
     - 43.34
     - 8.82%

``TRIM`` in ``layout.py`` sets two open stubs on ``ob``, of 30 and 19 grid
steps, and one of 30 steps on ``db``. The stub on ``db`` brings its total to
that of ``da``. The stubs on ``ob`` were chosen by the offset without
mismatch at the three corners, from searches with one transient per trial on
extractions of the layout with each length, outside sign-off. With 30 steps
alone the offset was -1.41, -2.16 and -1.22 mV at ``tt``, ``ss_hot`` and
``ff_cold``, with 30 and 24 steps 0.28, 0.47 and 0.28 mV, and with 30 and 19
steps within 0.1 mV of zero at all three. The latch turns single couplings
into offset, such as that of one output to ``clk`` (2.11 fF on ``oa`` and
2.06 fF on ``ob``) or to ``outp`` (0.60 and 0.02 fF), and the stubs balance
their sum. A change to the cells or routes moves the balance the stubs need.
The stubs were chosen for the latch with regenerative nfets of 2 um, and with
the 8 um nfets the offset without mismatch is about 0.26 mV at ``tt`` in the
study "Sources of the offset after auto-zero". The stubs have not been
chosen again.

A second test holds each pair of the gates and the preamplifier outputs to
equal couplings to every net that switches, ``clk``, ``equalise``,
``equaliseb``, ``az`` and ``azb``, within 0.1 fF. The gates pass. The outputs
are a listed miss: ``equalise`` meets ``db`` through 0.77 fF and ``da``
through 0.26 fF, where the route to the pulse cell passes the latch's input
pins, and ``az`` meets ``da`` through 0.56 fF and ``db`` through 0.34 fF.
``clk`` meets them through 3.82 and 3.86 fF. The edges of ``equalise`` come
at the same point of every comparison, the first one included, so they add
to the offset without mismatch and leave no memory. Those of ``az`` come only
at the ends of auto-zero.

Decision memory
===============

After its first extraction the comparator remembered its previous decision.
At commit 9069887 the first comparison after auto-zero tripped 0.3 to 1.4 mV
below the later ones at ``tt``, a 1 mV decision after a full-scale decision
of the other sign went wrong at ``ss`` 125 C 3.0 V, and the preamplifier
outputs stood 8.0 mV apart at ``ss_hot`` when ``clk`` rose after a
full-scale decision, against 0.1 mV on the schematic. The study
"Preamplifier recovery after extraction" reruns that recovery bench on
copies of the extracted netlist, each without one group of coupling
capacitors.

.. list-table::
   :header-rows: 1
   :widths: 50 20

   * - Coupling capacitors removed, at ``ss_hot``
     - Imbalance (mV)
   * - none
     - 7.99
   * - ``equalise`` to ``db``, 2.87 fF
     - 3.65
   * - ``equalise`` and ``equaliseb`` to both outputs, 4.30 fF
     - 1.74
   * - those and ``az`` and ``azb`` to the outputs and the gates
     - 0.53
   * - those and the latch's own nets
     - 0.52

The route of ``equalise`` to the pulse cell ran beside ``db`` for about
28 um, which gave ``db`` 2.87 fF to it against 0.32 fF on ``da``. The fall of
``equalise`` as the equaliser opens pulled ``db`` down alone and left the
outputs about 24 mV apart, which the output pole of about 16 ns at ``ss_hot``
had not cleared when ``clk`` rose. The rest of the imbalance in that bench
was the static offset at the outputs, which it measured against zero.

Runs on the extracted netlist of the mended routing, with one transient per
trial outside sign-off, found two more causes. The latch's reset lifts both
outputs by about 0.7 V when ``clk`` falls, and the output that a full-scale
decision had left at the supply rose 0.5 V above it for about 1.5 ns, before
the equaliser closed. The gates' difference then moved by 0.5 to 0.8 mV,
most likely through the auto-zero switch on that side, whose source stood
above its gate, and the next comparison tripped 0.60 mV away from the
previous decision at ``tt`` after a full-scale one. The first comparison
after auto-zero had no equalising pulse before it and started from the
settled auto-zero point, while the later ones started from equalised
outputs clamped to the pfet bias node, so the two tripped up to 0.45 mV apart
in mismatch samples.

The design was mended in four ways.

- The clocked nets keep clear of the preamplifier and latch outputs, as the
  section "Keep-outs" describes.
- The equalising pulse also follows the end of auto-zero, so every
  comparison starts from equalised outputs.
- The neutralisers give each output an nfet gate of 16 um2 whose strips are
  on ``clk``. Its channel forms as the latch's input pair loses its own when
  ``clk`` falls, and vanishes as the latch's forms when ``clk`` rises. With
  8 um2 the trip point after a full-scale decision still moved by 0.48 mV at
  ``tt`` and 1.0 mV at ``ss_hot``, and with 16 um2 by 12 and 4 uV.
- The latch and preamplifier outputs are trimmed again, as the section
  "Extracted balance" describes.

Offset after the mend
---------------------

The sign-off run at commit 12e9339, the first with the mended routing, the
neutralisers and a bench that measures the first comparison after auto-zero,
gave an offset sigma of 0.96, 1.19 and 0.82 mV at ``tt``, ``ss_hot`` and
``ff_cold`` over the samples that gave a value, against 0.41, 0.62 and
0.45 mV at commit 9069887, whose bench pinned most samples near zero. The
study "Sources of the offset after auto-zero" reran the offset bench on
twelve samples at ``tt`` of that layout, each time with the mismatch of one
group of transistors alone. Its file ``groups_435059d.csv`` gives the root
mean square of ``offset_mv`` for each group.

.. list-table::
   :header-rows: 1
   :widths: 50 20

   * - Mismatch kept, 12 samples at ``tt``
     - rms offset (mV)
   * - every transistor
     - 1.01
   * - the latch's regenerative nfets, 1 um2 a side
     - 0.68
   * - the preamplifier's load sources and diodes
     - 0.44
   * - the latch's input pair
     - 0.31
   * - the latch's regenerative pfets
     - 0.19
   * - the preamplifier pair
     - 0.19
   * - the auto-zero switches, the neutralisers, the equaliser and clamps,
       the latch's clocked devices, or the rest, each alone
     - 0.05 to 0.08
   * - none
     - 0.05

None of these terms is stored by the auto-zero. The latch's own offset
reaches the input divided by the preamplifier's gain at the latch's edge,
which the recovery bench of that sign-off run gives as 7.0 at ``tt`` on the
extracted layout, against 12.6 in a rerun of the same deck on the schematic.
The outputs carry about 83 fF of wiring each and settle for only about 26 ns
after the equalising pulse. The latch's regenerative nfets are therefore four
times wider, 8 um a side, which brings the latch cell's own offset sigma from
4.06 to 2.48 mV at ``tt``, as the sizing manual gives. The same study then
gives 0.72 mV rms with every transistor's mismatch and 0.35 mV with the
regenerative nfets' alone, both holding an offset without mismatch of about
0.26 mV, in its file ``groups.csv``. In runs outside
sign-off on the same twelve samples, load devices 4 um long beside the wider
nfets lowered the offset from 0.79 to 0.53 mV rms, but with them the sizing
chose a smaller pair and smaller capacitors and the floorplan came out at
37561 um2, over the area limit. A delay pfet of 2 um in place of 4 um in the
equalising pulse left the pulse 3.3 ns long on the schematic at ``ff_cold``
and 3.6 V (``signoff sim signoff/comparator.toml recovery --schematic
--corner ff_cold --at vdd=3.6``), under the 5 ns that the input needs to
settle, and its residual at 1589 uV. Neither is drawn.

The recovery bench now measures the output difference at the latch edge
after a full-scale decision of either sign against the comparison before it,
and refers it to the input with the outputs' change for a 1 mV step. The
row ``recovery_residual`` holds it at every corner and at 3.0, 3.3 and
3.6 V to 100 uV, a tenth of the 1 mV overdrive of the decision rows. The
row ``decision_time_supply`` holds the decision time at 3.0 and 3.6 V. The
memory bench measures the trip point's shift after a decision of either sign
for three step sizes, and the noise bench fits the spread of decisions with
the previous decision's pull, as the verification manual describes.

Figures after extraction
========================

``signoff run signoff/comparator.toml`` extracts the routed layout with
Magic, without wire resistance, and runs every row on the extracted netlist
at the three corners, the offset rows with 40 mismatch samples. The figures
come from that run at commit f24f131, which made the benches faster and ended
``SIGNOFF PASS``. The schematic figures come from the same command at the
commit that drew the latch and the logic cells, when the rows still ran on
the schematic. The noise source's samples are a fixed list, so that a run
repeats its noise figures.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Row
     - ``tt``
     - ``tt`` schematic
     - ``ss_hot``
     - ``ss_hot`` schematic
     - ``ff_cold``
     - ``ff_cold`` schematic
   * - offset sigma (mV), at most 1
     - 0.688
     - 0.291
     - 0.749
     - 0.310
     - 0.731
     - 0.322
   * - offset mean and three sigma (mV), within plus and minus 3
     - -1.91 to 2.22
     -
     - -2.13 to 2.37
     -
     - -1.95 to 2.43
     -
   * - first comparison's offset sigma (mV), at most 1
     - 0.702
     -
     - 0.745
     -
     - 0.752
     -
   * - first comparison's mean and three sigma (mV), within plus and minus 3
     - -1.95 to 2.26
     -
     - -2.11 to 2.36
     -
     - -2.01 to 2.50
     -
   * - noise (mV), at most 0.6
     - 0.386
     - 0.349
     - 0.381
     - 0.344
     - 0.390
     - 0.354
   * - noise agreement, 0.8 to 1.25
     - 1.105
     -
     - 1.112
     -
     - 1.093
     -
   * - decision time (ns), at most 25
     - 1.71
     - 0.80
     - 2.27
     - 1.03
     - 1.36
     - 0.64
   * - decision time at 3.0 V and 3.6 V (ns), at most 25
     - 1.96 and 1.53
     -
     - 2.60 and 2.04
     -
     - 1.55 and 1.23
     -
   * - recovery residual at 3.0, 3.3 and 3.6 V (uV), at most 100
     - 1.8, 1.1, 1.7
     -
     - 18.0, 3.3, 4.5
     -
     - 1.1, 1.8, 4.5
     -
   * - supply current (uA), at most 60
     - 55.0
     - 45.1
     - 56.4
     - 46.9
     - 54.5
     - 43.5
   * - kickback (mV), stretch, at most 2
     - 52.8
     - 414.9
     - 54.0
     - 338.5
     - 51.5
     - 497.8

The area row gives 21891.6 um2 against 30000 um2. Every binding row and every
row of the project's own is met. The stretch row of 0.44 mV on the offset
sigma is missed at every corner, and the kickback row at every corner.

The supply current is averaged over the second of two conversions of a 10 mV
input of alternating sign at 3.3 V, with unloaded outputs. The row holds with
each output driving at most one inverter of the phase driver's size and
10 fF. The current is highest at ff and 125 C, outside the sign-off corners,
where heavier output loads or inputs mostly under 1 mV of overdrive took it
past 60 uA, and it rises with the supply.

The mean offset of the 40 samples is 0.155, 0.119 and 0.242 mV at ``tt``,
``ss_hot`` and ``ff_cold`` for the later comparisons. In the sign-off run at
commit cbb1294, whose first search had a bracket of 20 uV, the first
comparison after auto-zero tripped 0.004 to 0.006 mV above the later ones on
average, with a sigma of 0.039 to 0.044 mV over the samples and single
samples from -0.090 to 0.130 mV away. That spread lies above the search's
resolution of about 20 uV, so the first comparison still differs from the
later ones in some samples. The present bench's bracket of 80 uV gives
differences of -0.120 to 0.120 mV in the run at commit f24f131. The gates' common mode settles over several auto-zero periods
after the operating point, by a factor of about three in each. In runs
outside sign-off of four samples, with the gates' difference printed at the
end of each auto-zero period of the bench, it moved by up to 27 uV between
the second auto-zero period, which ``offset_mv`` follows, and the last. The
first comparisons follow the later auto-zero periods, so part of that spread
is the bench's start from the operating point.

Wire resistance
---------------

The sign-off extracts capacitance only. The wire resistance study ran the
offset bench with 40 samples at ``ss_hot`` and the noise and decision benches
at ``tt`` once on the layout extracted with resistance, with ``signoff sim``
and a configuration of its own. Each run there took about 25 times as long,
so the 120 offset runs alone would take about 10 hours of one core, and the
sign-off keeps the extraction without resistance.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Row
     - with resistance
     - capacitance only
     - limit
   * - offset sigma at ``ss_hot`` (mV)
     - 0.736
     - 0.749
     - at most 1
   * - offset mean and three sigma at ``ss_hot`` (mV)
     - -1.98 to 2.44
     - -2.13 to 2.37
     - within plus and minus 3
   * - first comparison's offset sigma at ``ss_hot`` (mV)
     - 0.732
     - 0.745
     - at most 1
   * - decision time at ``tt`` (ns)
     - 1.81
     - 1.71
     - at most 25
   * - noise at ``tt`` (mV)
     - 1.490, missed
     - 0.386
     - at most 0.6

Resistance moves every sample's offset up by 57 to 152 uV. The noise row is
missed through the bench's sampled part alone, the ``.noise`` of the gates'
difference integrated up to 100 GHz at one resistor piece of each gate net,
which grows from 0.163 mV to 0.664 mV at the gates, nearly all of it above
1 GHz. Whether the held charge keeps any of that noise is not known. The
noise bench is not valid on a netlist with wire resistance until it takes the
sampled part in a band or at a node that the held charge decides, and the
study records the open question.

Memory of the previous decision
-------------------------------

The noise bench fits its trials with a pull toward the previous decision, each
trial after a setup a SAR step away, and the memory bench measures that pull
without noise for three sizes of the step. The figures below come from the
sign-off run at commit f24f131. The memory bench gave the same figures in the
runs before it.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - ``tt``
     - ``ss_hot``
     - ``ff_cold``
   * - comparison part and its standard error (mV)
     - 0.123 and 0.047
     - 0.146 and 0.061
     - 0.037 and 0.014
   * - pull and its standard error (mV)
     - -0.013 and 0.035
     - 0.020 and 0.047
     - -0.016 and 0.013
   * - sampled part (mV)
     - 0.366
     - 0.351
     - 0.388
   * - ``noise_mv`` and its standard error (mV)
     - 0.386 and 0.016
     - 0.381 and 0.022
     - 0.390 and 0.001
   * - ``pull_full_uv``, ``pull_step_uv``, ``pull_small_uv``
     - -0.02, 0.11, 0.00
     - -0.02, 0.11, 0.00
     - -0.02, -0.11, 62.50
   * - trip points of the memory bench (uV)
     - 194.4 to 194.7
     - 194.4 to 194.7
     - 69.6 to 194.6
   * - end of the memory bench's first search, ``centre_uv``
     - 132.1
     - 132.1
     - 132.1

The pulls of the memory bench lie within 0.12 uV of zero but one. At
``ff_cold`` the search after a small step and a decision of 0 ended at
194.6 uV while the five others ended near 69.7 uV, 125 uV apart, which is
the search's resolution and gives ``pull_small_uv`` its 62.5 uV. The pulls
of the noise fits lie within 1.3 standard errors of zero, the greatest at
``ff_cold``. Neither bench shows a pull near the 0.46 mV toward the previous
decision that took the noise of commit 9069887 from 0.395 mV to 0.609 mV.

Views
=====

The comparator ships an xschem symbol with a testbench schematic, its LEF
under ``lef/``, and a Verilog-A model that OpenVAF compiles for ngspice.

Symbol and testbench
--------------------

``xschem/comparator.sym`` has one pin for each port of the subcircuit, in its
order, and writes the instance line ``xdut vdd 0 inp inn ibias az clk outp
outn comparator`` of the project's benches. Its ``spice_sym_def`` includes
``comparator.spice`` in place of a schematic of its own. ``xschemrc`` adds the
project's ``xschem`` folder to the symbol search path.

.. list-table::
   :header-rows: 1
   :widths: 16 16 68

   * - Pin
     - Direction
     - Use
   * - ``vdd``
     - inout
     - supply, 3.0 to 3.6 V
   * - ``vss``
     - inout
     - ground
   * - ``inp``, ``inn``
     - in
     - differential input about the common mode. The common mode must stay at
       its auto-zero level through the comparisons, since a move of a few
       hundred millivolts shifts the trip point by more than 1 mV.
   * - ``ibias``
     - in
     - bias input, 5 uA into the pin
   * - ``az``
     - in
     - auto-zero, high for one clock period with ``clk`` low
   * - ``clk``
     - in
     - comparison clock, the decision is taken on its rising edge
   * - ``outp``, ``outn``
     - out
     - decision, ``outp`` high when ``inp`` lies above ``inn``

``xschem/comparator_tb.sch`` places the symbol with a 3.3 V supply, the 5 uA
bias, an auto-zero period, a clock of 12 MHz and an input of +5 mV and then
-5 mV. The unit tests netlist it with ``xschem`` in batch mode and run it in
ngspice on the schematic at ``tt``, where ``outp`` rises for +5 mV and
``outn`` for -5 mV.

Verilog-A model
---------------

``veriloga/comparator.va`` holds the module ``comparator``, with the
comparator's ports, and ``comparator_noise``, a noise source of two pins.
``veriloga/comparator.spice`` wraps both into a subcircuit ``comparator`` with
the same ports and loads ``build/comparator.osdi``, which ``make`` compiles
with ``openvaf``. The noise source sits in series with ``inp``.

While ``clk`` is low the model tracks the input less ``offset``. When ``clk``
rises past half the supply the held difference grows with time constant
``tau`` until it reaches ``vref``, the decision is held until the next one,
and the outputs follow it through a lag that puts their half-supply crossing
at ``t0 + tau ln(vref / |vin|)`` after the edge. ``az`` draws no current, and
the bias input is a resistor of 180 kOhm to ``vss``.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Parameter
     - Value
     - Source
   * - ``offset``
     - 0
     - an instance parameter, set by the user, for example to a sample of the
       offset rows
   * - ``noise_density``
     - 27.25 nV per root Hz
     - ``noise_density`` of the sign-off run at ``tt``, the white input
       density that gives the static comparison case's ``.noise`` output
   * - ``t0``
     - 1.322 ns
     - the decision sweep study's fit at ``tt``
   * - ``tau``
     - 55.5 ps
     - the same fit
   * - ``vref``
     - 1 V
     - the reference of the fit
   * - ``supply_current``
     - 55.0 uA
     - ``supply_current`` of the sign-off run at ``tt``, the bias input
       included

The decision sweep study ran the ``decision`` bench on the extracted layout at
``tt`` over overdrives from 0.1 mV to 100 mV, on the working tree of commit
3426dbf. The delay fell from 1.834 ns to 1.454 ns, and the fit lies within
0.01 ns of every point. The noise density and the supply current come from the
sign-off run at commit f24f131.

``veriloga/test_model.py`` runs the project's benches on the model at ``tt``
after the comparator's sign-off in ``make test``, and reads the transistor
figures from that run's ``values.csv``. It holds the decision time at 1 mV
within 10 % of ``decision_time``, at 10 mV within 10 % of the decision sweep,
the supply current within 5 % of ``supply_current``, a planted ``offset`` of
+0.5 mV and -0.5 mV within 20 uV of the offset bench's ``offset_mv``, which
runs without its overshoot figure since the model has no gates, and the
density of ``.noise`` within 10 % of ``noise_density``. Runs of the same
benches outside the tests gave 1.711 ns at 1 mV against 1.706 ns in the
sign-off run at commit f24f131, 1.580 ns at 10 mV against 1.568 ns in the
sweep, 55.0 uA against 55.0 uA, and 0.491 mV and -0.509 mV for the planted
offsets.

Each construct of the model was tried in a small deck first. OpenVAF compiles
a compact-model subset of Verilog-A in which a real variable holds no state
between time points, so the model keeps its state on internal nodes with
``ddt``. With trapezoidal
steps much longer than ``tau``, the growing state turned its sign at every
step, so the model bounds the step to a quarter of ``tau`` while the state
grows. ngspice's ``.noise`` gave no noise from an OSDI device unless an
operating point was taken first. A ``white_noise`` source inside the module of
nine pins gave no noise in any form tried, current or voltage, on an internal
node or to ``vss``, while the same source in a module of two pins gave its
density, so the noise source is a module of its own. A ``.noise`` whose output
was an internal node of the model crashed ngspice beside that module, so the
test takes the output across the noise source's output and ``inn``.
