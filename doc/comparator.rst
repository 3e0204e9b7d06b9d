==========
Comparator
==========

This manual describes the auto-zeroed comparator of the 10-bit SAR ADC as it
is drawn: its ports, the cells it is built from, the comparator's own cells
and the floorplan that places them. The sizes come from the sizing manual,
which also holds the figures measured on the schematic. The plan is the lovprim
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
and ``xb``, ``oa`` and ``ob``. Their rails are stacked as mirror images, side
A's nets first, the other nets between and side B's last, and the twins trade
places in every second row, since a rail further from its row has longer
drops crossing the rails between. Side A's straps lie left of the rows and
side B's right, every other strapped net has a strap on each side, and the
met3 lines between the wells are ordered as mirror images about the axis.

Each wiring was judged by the offset of the cell without mismatch, extracted
with wire resistance, from ``signoff sim signoff/primitives.toml latch
--corner tt --samples 0``. On its schematic the cell gives -0.016 mV. The
sign-off extracts the latch without wire resistance, and the kept wiring then
gives 1.36 mV.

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

With the kept wiring, the capacitors that Magic extracted with wire resistance
(``signoff extract signoff/primitives.toml``) sum to 19.9 fF on ``oa`` and
21.2 fF on ``ob``, and to 23.1 fF on ``xa`` and 22.2 fF on ``xb``. The pairs
stay 6% and 4% apart, and the offset measured with mismatch is given in the
sizing manual, section "Latch offset".

Logic cells
===========

``src/lovprim/comparator/logic.py`` draws the static gates of the comparator
from the same devices as the schematic, nfets of w 1 and pfets of w 2, all of
l 0.5. ``chain`` puts the gates of one cell into one nfet row and one pfet
row. Two gates share a strip where their nets meet, and a dummy finger with
its gate on the supply parts two gates whose strips cannot meet.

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
     - 93.935 um by 206.340 um
   * - area of the outline
     - 19382.5 um2, against 30000 um2
   * - area of the cells
     - 5406.9 um2
   * - share of the outline left for routing
     - 72.1%

The load sources' mirror is a single row 94 um wide and sets the outline's
width, which leaves most of the channel share beside the narrower cells. No
wire is drawn yet, so the share counts all space between the cells.
