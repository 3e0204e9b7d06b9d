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
     - differential input, through the sampling capacitors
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
     - the decision, held by the SR latch until the next rise of ``clk``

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
   * - ``Xlatch``
     - ``strongarm_w8_l1_f4_t8_n2_p2_r1_l0p5``
     - the StrongARM latch
     - top, on the axis
   * - ``Xoutput``
     - ``srlatch_n1_p2_l0p5``
     - the latch output buffers, the SR latch and the output inverters
     - left of the latch, tops level
   * - ``Xpulse``
     - ``pulse_w0p42_l4_c4_n1_p2_l0p5``
     - the equalising pulse and its complement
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
     - one finger a side of w 1 l 0.5 in each row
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
drawing's kept wiring. The offset measured with mismatch is given in the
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
     - ``clk equalise equaliseb vdd vss``
     - the slow inverter of w 0.42 l 4 with its gate load, two inverters, the
       NOR of ``clk`` and the delayed copy, an inverter

The equalising pulse's slow inverter and its load sit in rows of their own.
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
the load sources, the equaliser and the latch are centred on it. The
auto-zero switches flank the pair and the clamps flank the equaliser, side A
on the left and side B placed as its reflection. The SR latch and the phase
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
     - 93.935 um by 205.840 um
   * - area of the outline
     - 19335.6 um2, against 30000 um2
   * - area of the cells
     - 5406.9 um2
   * - share of the outline left for routing
     - 72.0%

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
outputs, the latch outputs and the latch's inner nodes each within 2% of
their mean. The inputs are not held. The capacitor array's own bottom plates
differ by 8.8% as extracted alone, and the test keeps that pair as a listed
miss. The figures below come from ``signoff extract signoff/comparator.toml
comparator`` and the check at the commit that added the trim.

.. list-table::
   :header-rows: 1
   :widths: 30 18 18 14

   * - Pair
     - Side A (fF)
     - Side B (fF)
     - Difference
   * - ``ga``, ``gb``, the floating gates
     - 55.52
     - 55.19
     - 0.60%
   * - ``da``, ``db``, the preamplifier outputs
     - 71.64
     - 71.21
     - 0.61%
   * - ``oa``, ``ob``, the latch outputs
     - 29.23
     - 29.26
     - 0.10%
   * - ``xa``, ``xb``, the latch's inner nodes
     - 24.57
     - 24.41
     - 0.64%
   * - ``inp``, ``inn``, the bottom plates, not held
     - 39.68
     - 43.34
     - 8.82%

The ``ob`` stub is the trim that ``TRIM`` in ``layout.py`` sets, 22 grid steps
of met4. Without it ``oa`` carried 29.23 fF and ``ob`` 27.82 fF, 4.9% apart,
and the comparator's offset without mismatch was -0.87, -0.52 and -1.12 mV at
``tt``, ``ss_hot`` and ``ff_cold``. With it the same runs gave -0.01, -0.01
and -0.37 mV. Those runs simulated the offset bench without mismatch on
extractions of layouts built with and without the stub, outside sign-off.
The trim balances the total capacitance of each latch output. A single
coupling, such as that of one output to ``clk``, still moves the latch's
offset by millivolts for a tenth of a femtofarad, which a total does not
weigh.

Figures after extraction
========================

``signoff run signoff/comparator.toml`` extracts the routed layout with
Magic, without wire resistance, and runs every row on the extracted netlist
at the three corners, the offset rows with 40 mismatch samples. The figures
come from that run at the commit that let the noise bench search for its trip
point, which ended ``SIGNOFF PASS``. The schematic figures come from the same
command at the commit that drew the latch and the logic cells, when the rows
still ran on the schematic. The noise figures vary from run to run by about
their standard error, since a ``trnoise`` source draws anew in every run.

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
     - 0.411
     - 0.291
     - 0.619
     - 0.310
     - 0.445
     - 0.322
   * - offset mean and three sigma (mV), within plus and minus 3
     - -1.28 to 1.18
     -
     - -1.63 to 2.09
     -
     - -1.67 to 1.00
     -
   * - noise (mV), at most 0.6
     - 0.395
     - 0.349
     - 0.446
     - 0.344
     - 0.406
     - 0.354
   * - noise agreement, 0.8 to 1.25
     - 0.954
     -
     - 1.023
     -
     - 0.982
     -
   * - decision time (ns), at most 25
     - 2.00
     - 0.80
     - 2.84
     - 1.03
     - 1.61
     - 0.64
   * - supply current (uA), at most 60
     - 55.7
     - 45.1
     - 58.2
     - 46.9
     - 53.7
     - 43.5
   * - kickback (mV), stretch, at most 2
     - 157.6
     - 414.9
     - 129.3
     - 338.5
     - 191.1
     - 497.8

The area row gives 19335.6 um2 against 30000 um2. Every binding row is met.
The stretch row of 0.44 mV on the offset sigma is missed at ``ss_hot`` and
``ff_cold``, and the kickback row at every corner.

The extraction raises the offset sigma by 38% to 100%. The auto-zero loop
overshoots more on the extracted netlist, by 34% to 47% of the gates' step
against 14% to 19% on the schematic, and the mean offset of the 40 samples is
-0.05, 0.23 and -0.34 mV. The wiring adds about 10 uA of supply current, as
the clocked nets now carry their routes, and the current lies within 3% of
its limit at ``ss_hot``. The decision time grows by about 2.5 times with the
latch's extracted node capacitance and stays a tenth of its limit. The
kickback falls to less than half.

Memory of the previous decision
-------------------------------

The noise bench fits its trials with a pull toward the previous decision, each
trial after a setup a SAR step away, and the memory bench measures that pull
without noise for three sizes of the step. The figures below come from
``signoff sim signoff/comparator.toml BENCH --corner C --samples 0`` on the
extracted netlist, one run of each bench at each corner shown.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - ``tt``
     - ``ss_hot``
     - ``ff_cold``
   * - comparison part and its standard error (mV)
     - 0.068 and 0.021
     - 0.121 and 0.041
     -
   * - pull and its standard error (mV)
     - 0.002 and 0.019
     - -0.012 and 0.031
     -
   * - sampled part (mV)
     - 0.373
     - 0.359
     -
   * - ``noise_mv`` and its standard error (mV)
     - 0.379 and 0.004
     - 0.379 and 0.013
     -
   * - ``agreement``
     - 0.946
     - 0.992
     -
   * - trip point of the noise fit (mV)
     - -0.004
     - 0.672
     -
   * - ``pull_full_uv``, ``pull_step_uv``, ``pull_small_uv``
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
   * - trip points of the memory bench (uV)
     - -55
     - 694 to 695
     - -320
   * - end of the memory bench's first search, ``centre_uv``
     - 132
     - 632
     - -382

Each pull of the memory bench lies within 0.12 uV of zero, well inside half
its resolution of 125 uV, and the pulls of the noise fits lie within one
standard error of zero. After a step of any of the three sizes, and after a
decision of either sign, the six trip points of a corner agree within 0.3 uV.
An earlier form of the memory bench, whose first search ran over single
comparisons with steps that halved down to 16 uV, ended that search at -9, -10
and -345 uV, while its trip points after a step lay at -71 to 54, 678 and
-408 uV. At ``ss_hot`` the trip point after a step thus lies 0.69 mV above the
trip point after small steps, for either sign of the step. Neither bench shows
a pull near the 0.46 mV toward the previous decision that would take a spread
of 0.395 mV to 0.609 mV. The noise figures at ``tt`` moved between four runs
of three successive forms of the bench, ``noise_mv`` from 0.379 to 0.405 mV
and the comparison part from 0.068 to 0.150 mV, by about their standard
errors.
