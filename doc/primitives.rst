==========
Primitives
==========

This manual describes the row of thick-oxide fingers ``MosRow`` and the
primitives built so far, ``DiffPair``, ``Mirror``, ``Switch``, ``CapArray``,
``TapRing`` and ``NwellRing``, with the benches that measure them. It
describes them as the code draws and writes them. The plan of the library is the lovprim
architecture, and the measured rules of the kit are in the SKY130 kit notes.

Design
======

A primitive is a frozen dataclass. Its fields are the electrical description of
the cell, such as the device, the width and length of a finger, the number of
fingers and the ring width. Nothing else is stored, and no coordinate is given
by the user. From that one description the primitive writes four views.

.. list-table::
   :header-rows: 1
   :widths: 14 16 50

   * - View
     - Method
     - Contents
   * - SPICE
     - ``spice()``
     - a subcircuit with one ``X`` line for every finger
   * - GDS
     - ``draw()``
     - one top cell drawn with ``klayout.db``, its bounding box at the origin
   * - LEF
     - ``draw()``
     - the abstract written from the drawn cell and its ports
   * - intent
     - ``intent()``
     - a JSON file naming the devices, matched groups, rows, dummies and rings

Every primitive has a ``name`` that follows from its fields, a ``ports`` tuple
that fixes the port order of the subcircuit and the LEF, a ``uses`` table that
gives the LEF ``USE`` of its supply pins, and a ``check()``
method that refuses a description the generator cannot draw. The ``kit`` field
selects the technology module, which holds every layer number and rule value.
All coordinates are integers in a database unit of 1 nm, and every edge lies on
the 5 nm grid. A width or length off that grid is refused.

Each primitive cell carries its own substrate or well tie and its own
thick-oxide marker (``hvi``), so that it can be checked alone.

MosRow
======

A ``MosRow`` is one row of gate fingers over one diffusion strip. It is not a
cell of its own. A primitive draws its rows into its cell and routes them by
net, since the row knows the net of every diffusion strip and every gate.

.. list-table::
   :header-rows: 1
   :widths: 12 16 52

   * - Field
     - Type
     - Meaning
   * - ``device``
     - ``str``
     - ``nfet`` (``sky130_fd_pr__nfet_g5v0d10v5``) or ``pfet``
       (``sky130_fd_pr__pfet_g5v0d10v5``)
   * - ``w``
     - ``float``
     - width of every finger in micrometres, at least 0.42 (``diff/tap.2``)
   * - ``l``
     - ``float``
     - gate length in micrometres, at least 0.5 (``poly.13``)
   * - ``strips``
     - tuple of nets
     - the net of every diffusion strip from left to right, one more than
       there are gates
   * - ``gates``
     - tuple of nets
     - the net of every gate from left to right
   * - ``devices``
     - tuple of names
     - the device that each finger belongs to, one for every gate

``fingers()`` returns each finger with its device name and the nets of its left
strip, its gate and its right strip.

Drawing a row
-------------

``draw(canvas, x0, y0, flip)`` places the lower-left corner of the diffusion at
(``x0``, ``y0``). The diffusion is one rectangle of height ``w``. Source and
drain strips alternate with the gates, and each strip is 0.28 um wide, the
larger of a contact with its gate spacing on both sides and ``poly.7``. The
finger pitch is therefore 0.28 um plus ``l``.

Every strip gets a contact column up to ``met1``. A column of ``licon`` cuts
runs the height of the diffusion, ``li1`` covers the column, ``mcon`` cuts sit
on the ``li1``, and a ``met1`` column 0.26 um wide covers the ``mcon``. That
width is the ``via1`` cut with its ``met1`` enclosure, so a rail can later be
reached from any strip.

Each gate's poly ends 0.13 um (``poly.8``) past the diffusion on one side and
carries a row of poly contacts on the other. The contacts sit at least 0.19 um
(``licon.14``) from the diffusion, 0.235 um in a pfet row (``licon.9`` plus
``psdm.5a``), and far enough out that their ``li1`` pad clears the strips'
``li1``. The pad is lengthened when it would otherwise fall
under the ``li1`` area rule. A ``met1`` pad at least 0.26 um wide covers the
``mcon`` over the gate contacts. One ``npc`` rectangle covers all gate contacts
of the row with a margin of 0.1 um, because LVS reports the poly contacts open
without it.

The gate contacts lie above the diffusion. When ``flip`` is set, the row is
mirrored about the horizontal centre line of its diffusion and the gate
contacts lie below it. A primitive uses the flip to face two rows with their
gate sides or their strip sides toward each other.

The row draws its implant 0.125 um around the diffusion, ``nsdm`` for an nfet
and ``psdm`` for a pfet. An nfet row also gets ``hvntm`` 0.185 um around the
diffusion. The row does not draw ``hvi``. The primitive draws the thick-oxide
marker once for the whole cell, around all diffusion and tap, because a marker
edge that crosses a device fails DRC. The row draws no n-well either. A pfet
row gets its n-well from the n-well ring that the primitive embeds.

The row returns its geometry, which holds the diffusion, the box of every
strip, the ``met1`` of every strip and every gate pad, and the extent of the
row including the poly. The primitive routes from these boxes.

Dummy fingers
-------------

A dummy finger keeps the diffusion continuous at a row end. The primitive
gives it the device name ``dummy``, puts its gate and its outer strip on the
off rail of its well, and leaves its inner strip on the net of the neighbouring
device's strip. The SPICE writes each dummy with exactly these nets. Such a
dummy is not a shorted device, so netgen keeps it and LVS compares it like any
other finger.

DiffPair
========

A ``DiffPair`` is a common-centroid pair of matched thick-oxide transistors,
side A and side B, with a shared source, end dummies and an embedded tap ring.

Fields
------

.. list-table::
   :header-rows: 1
   :widths: 12 10 12 46

   * - Field
     - Type
     - Default
     - Meaning
   * - ``device``
     - ``str``
     -
     - ``nfet`` or ``pfet``
   * - ``w``
     - ``float``
     -
     - width of each finger in micrometres
   * - ``l``
     - ``float``
     -
     - gate length in micrometres
   * - ``fingers``
     - ``int``
     - 2
     - fingers of each side, 2 or a multiple of 4
   * - ``pattern``
     - ``str``
     - ``ABBA``
     - finger order of a row, ``ABBA`` being the only pattern
   * - ``dummies``
     - ``int``
     - 1
     - dummy fingers at each row end, at least 1
   * - ``ring``
     - ``float``
     - 0.34
     - width of the embedded tap ring in micrometres, at least 0.26
   * - ``kit``
     - ``str``
     - ``sky130``
     - technology module

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 8 12 12 48

   * - Port
     - Direction
     - Layer
     - Description
   * - ``da``
     - output
     - ``met2``
     - drain of side A
   * - ``db``
     - output
     - ``met2``
     - drain of side B
   * - ``ga``
     - input
     - ``met2``
     - gate of side A
   * - ``gb``
     - input
     - ``met2``
     - gate of side B
   * - ``s``
     - inout
     - ``met2``
     - shared source, the tail node
   * - ``body``
     - ground or power
     - ``met1``, ``met2``
     - bulk, guard ring and off rail of the dummies

Each port's pins are its ``met2`` rails. The ``body`` port also has the whole
``met1`` of the guard ring as its pin. The first rail of each net carries its
label, and ``body`` is labelled once more on the bottom side of the ring. The
LEF marks every pin ``DIRECTION INOUT``, ``body`` with ``USE GROUND`` in an
nfet pair and ``USE POWER`` in a pfet pair, and the others with ``USE SIGNAL``.

Rows
----

Each row holds the pattern once, so ``fingers`` of 2 give one row and 4 give
two rows. Rows alternate between ``ABBA`` and its mirror ``BAAB``, and every
row has its dummies at both ends.

.. list-table::
   :header-rows: 1
   :widths: 22 22 36

   * - Fingers per side
     - Row
     - Fingers from left to right
   * - 2
     - 0
     - dummy A B B A dummy
   * - 4
     - 0
     - dummy A B B A dummy
   * - 4
     - 1, flipped
     - dummy B A A B dummy

In an ``ABBA`` row the strips between the dummies carry ``da s db s da``, so
both sides share the source strips and the two B fingers share one drain strip.
A ``BAAB`` row carries ``db s da s db``. The inner strip of each end dummy is
therefore the drain of the outer side, ``da`` in an ``ABBA`` row and ``db`` in
a ``BAAB`` row. With two rows each drain meets the same number of dummies.

More fingers add further pairs of rows, and ``check()`` refuses a count that
would leave a row without its mirror, so that each drain always meets the same
number of dummies.

Rails and straps
----------------

Every row has its own horizontal ``met2`` rails. Each rail is 0.32 um high and
spaced 0.18 um from the next, and it runs from its first to its last ``via1``.
The strip rails lie on the strip side of the row, in the order ``s``, ``da``,
``db``, ``body`` going away from the row. The gate rails lie on the gate side,
in the order ``body``, ``ga``, ``gb``. Only the nets that occur in the row get
a rail. Each strip's ``met1`` column is extended to a ``via1`` on the rail of
its net, and each gate pad is joined by a ``met1`` column to the rail of its
gate.

The second row is flipped, so the gate sides of the two rows face each other
and their gate rails lie between them. Where there is more than one row,
vertical ``met1`` straps join the rails of one net in all rows with a ``via1``
on each. The straps of ``da``, ``ga`` and ``s`` run left of the diffusion and
those of ``db`` and ``gb`` right of it. The ``body`` rails are not strapped.
They extend to the tap ring and drop onto its left and right sides with a
``via1`` each.

Guard ring and thick-oxide marker
---------------------------------

An nfet pair embeds the same tap ring as ``TapRing`` and a pfet pair the same
n-well ring as ``NwellRing``, on the net ``body``, with the width given by
``ring``. The opening of a tap ring clears the n+ diffusion by at least
0.37 um (``diff/tap.15b``). The opening of an n-well ring clears the p+
diffusion by at least 0.27 um (``difftap.3``). Either opening clears
everything else drawn so far, rails included, by at least 0.17 um (``li.3``).
The ``hvi`` marker is one rectangle 0.185 um outside a tap ring, or the n-well
rectangle itself for an n-well ring, and the cell is then moved so that its
bounding box starts at the origin. The rows, rails, straps and ring of the
pair and the mirror are drawn by the same code
(``lovprim.primitives.placement``).

Cell name
---------

The name is ``diffpair_{device}_w{w}_l{l}_f{fingers}``. A size is written with
up to three decimals and ``p`` for the decimal point, so 0.5 becomes ``0p5``.
A suffix ``_{pattern}`` in lower case, ``_d{dummies}`` or ``_r{ring}`` is added
only when that field differs from its default. The kit is not part of the name.
The pair with 4 fingers per side of w 2 and l 1 is ``diffpair_nfet_w2_l1_f4``.

SPICE subcircuit
----------------

The subcircuit has the ports in the order of the table above and one ``X``
line for every finger, dummies included, in row order from left to right. The
terminal order is drain, gate, source, body, and ``w`` and ``l`` are given in
micrometres for one finger. Instances are named ``XA``, ``XB`` and ``XD`` for
side A, side B and the dummies, numbered in the order they are written. No
line uses ``m=``. The drain of a finger is its strip that is on neither ``s``
nor ``body``. The cell with 2 fingers per side is written so.

.. code-block:: text

   .subckt diffpair_nfet_w2_l1_f2 da db ga gb s body
   XD1 da body body body sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
   XA1 da ga s body sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
   XB1 db gb s body sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
   XB2 db gb s body sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
   XA2 da ga s body sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
   XD2 da body body body sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
   .ends diffpair_nfet_w2_l1_f2

Mirror
======

A ``Mirror`` is a ratioed current mirror of thick-oxide fingers. The reference
is diode-connected, every gate is on ``dref``, and the reference and output
fingers lie in one row about a common centroid, with end dummies and an
embedded guard ring.

Fields
------

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 46

   * - Field
     - Type
     - Default
     - Meaning
   * - ``device``
     - ``str``
     -
     - ``nfet`` or ``pfet``
   * - ``w``
     - ``float``
     -
     - width of each finger in micrometres
   * - ``l``
     - ``float``
     -
     - gate length in micrometres
   * - ``ratio``
     - ``str``
     -
     - whole numbers joined by ``:``, the reference first and then each
       output, in unit devices, for example ``1:4`` or ``1:2:4``
   * - ``unit_fingers``
     - ``int``
     - 2
     - fingers of one unit device
   * - ``dummies``
     - ``int``
     - 1
     - dummy fingers at each row end, at least 1
   * - ``ring``
     - ``float``
     - 0.34
     - width of the embedded guard ring in micrometres, at least 0.26
   * - ``kit``
     - ``str``
     - ``sky130``
     - technology module

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 44

   * - Port
     - Direction
     - Layer
     - Description
   * - ``dref``
     - input
     - ``met2``
     - drain of the reference and the gate of every finger
   * - ``dout``
     - output
     - ``met2``
     - drain of the output, written ``dout1``, ``dout2`` and so on where the
       ratio has more than one output
   * - ``s``
     - inout
     - ``met2``
     - shared source
   * - ``body``
     - ground or power
     - ``met1``, ``met2``
     - bulk, guard ring and off rail of the dummies

The pins, labels and ``USE`` of the ports follow the pair.

Row
---

Each device has its term of the ratio times ``unit_fingers`` fingers. The
fingers pair up on shared drain strips, so every device needs an even count,
and each pair of fingers is a slot ``s d s`` that shares its source strips with
its neighbours. Where at most one device has an odd number of slots, the slots
form a palindrome with that device in the middle and each other device's slots
spread evenly over the two halves. Otherwise each device of odd slot count
but one gives one finger to each end of the row, with its drain on the strip
that it shares with a dummy, and the remaining slots form the palindrome. Where
two or more such devices give end fingers, a further dummy stands between
each two at each end, its gate on the off rail. The device that keeps its odd
slot in the middle is chosen so that outputs of equal ratio are treated alike
and as few outputs as possible give end fingers. Outputs of equal ratio thus
see the same dummy junction, and the same number of drain strips. ``check()``
refuses an odd finger count.

.. list-table::
   :header-rows: 1
   :widths: 16 64

   * - Grid point
     - Fingers from left to right
   * - ``1:1``, 2 a unit
     - dummy ref out out ref dummy
   * - ``1:4``, 2 a unit
     - dummy out out out out ref ref out out out out dummy
   * - ``1:2``, 2 a unit
     - dummy out out ref ref out out dummy
   * - ``1:4:1``, 2 a unit
     - dummy ref out1 out1 out1 out1 out2 out2 out1 out1 out1 out1 ref dummy
   * - ``4:7:7``, 2 a unit
     - dummy out1 dummy out2, then 32 fingers in slots, then out2 dummy out1
       dummy

Every device's fingers thus have their centroid at the centre of the row. A
dummy next to a slot has its inner strip on ``s``, and a dummy next to an end
finger has it on that device's drain. In ``4:7:7`` the outer dummies have
``dout1`` and the inner ones ``dout2`` on one strip and ``s`` on the other, so
each output has two drain strips beside a dummy and eight drain strips in all.

The strip rails lie below the row in the order ``s``, ``dref``, the outputs
and ``body``, and the gate rails above it in the order ``body`` and ``dref``.
A ``met1`` strap left of the row joins the two ``dref`` rails. The ``body``
rails drop onto the guard ring as in the pair. An nfet mirror embeds a tap
ring and a pfet mirror an n-well ring, with the clearances of the pair.

Cell name and SPICE
-------------------

The name is ``mirror_{device}_w{w}_l{l}_{ratio}_u{unit_fingers}``, the terms
of the ratio joined by ``to``, so the grid's 1:4 mirror is
``mirror_nfet_w2_l1_1to4_u2``. The suffixes ``_d{dummies}`` and ``_r{ring}``
follow the pair's rule. The subcircuit writes one ``X`` line for every finger
from left to right, named ``Xref_1``, ``Xout_1``, ``Xdummy_1`` and so on, with
the terminals drain, gate, source and body. A dummy's drain is its inner
strip.

The intent file writes the devices ``ref`` and each output with their nets and
finger counts, one matched group ``mirror`` of all of them, the row, the
dummies, the ring, and under ``balanced`` each set of outputs of equal ratio,
whose dummy junction areas the geometric check compares.

Switch
======

A ``Switch`` is a MOS switch between ``a`` and ``b`` with a half-width dummy
on each side for charge-injection cancellation. Each dummy has its source and
drain on the terminal it faces and its gate on ``gd``. When ``gd`` is driven by
the inverted phase, the dummy on the hold side forms its channel as the main
device loses its own, and takes back about the charge that the main device
leaves on that side.

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 48

   * - Field
     - Type
     - Default
     - Meaning
   * - ``device``
     - ``str``
     -
     - ``nfet`` or ``pfet``
   * - ``w``
     - ``float``
     -
     - width of the main device in micrometres, at least 0.84 so that a
       dummy meets ``diff/tap.2``, with ``w / 2`` on the grid
   * - ``l``
     - ``float``
     -
     - gate length of all three devices in micrometres
   * - ``dummies``
     - ``int``
     - 1
     - 1 for a half-width dummy on each side, 0 for none
   * - ``ring``
     - ``float``
     - 0.34
     - width of the embedded guard ring in micrometres, at least 0.26
   * - ``kit``
     - ``str``
     - ``sky130``
     - technology module

.. list-table::
   :header-rows: 1
   :widths: 10 14 12 44

   * - Port
     - Direction
     - Layer
     - Description
   * - ``a``
     - inout
     - ``met2``
     - one terminal, and both terminals of the dummy on this side
   * - ``b``
     - inout
     - ``met2``
     - the other terminal, and both terminals of the dummy on this side
   * - ``g``
     - input
     - ``met2``
     - gate of the main device
   * - ``gd``
     - input
     - ``met2``
     - gates of both dummies, absent without dummies
   * - ``body``
     - ground or power
     - ``met1``, ``met2``
     - bulk and guard ring

The three devices are single-finger rows on their own diffusions, from left to
right the dummy on ``a``, the main device and the dummy on ``b``. The
diffusions are 0.3 um apart (``diff/tap.15a``) with their top edges aligned,
so that the gate contacts of all three lie above them and one implant
rectangle, and for an nfet one ``hvntm`` rectangle, covers the three
diffusions and the gaps between them. The strip rails ``a`` and ``b`` lie
below the devices and the gate rails ``g`` and ``gd`` above them. An nfet
switch embeds a tap ring and a pfet switch an n-well ring, with the clearances
of the pair.

The name is ``switch_{device}_w{w}_l{l}``, with ``_d0`` for a switch without
dummies and ``_r{ring}`` for a ring of other than the default width. The
subcircuit writes ``Xdummy1``, ``Xswitch1`` and ``Xdummy2`` in that order, the
dummies with ``w`` halved. The intent file names the main device, the two
dummies with their side and width, and the ring.

CapArray
========

A ``CapArray`` is an array of MIM unit capacitors
(``sky130_fd_pr__cap_mim_m3_1``) in groups of given unit counts, placed about
a common centroid and enclosed by rings of dummy units and a substrate tap
ring. It is the capacitor bank of a charge-redistribution converter and of a
switched-capacitor gain.

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 46

   * - Field
     - Type
     - Default
     - Meaning
   * - ``unit_width``
     - ``float``
     -
     - extent of a unit's ``capm`` in x in micrometres, at least 1.0
       (``capm.1``)
   * - ``unit_height``
     - ``float``
     -
     - extent of a unit's ``capm`` in y in micrometres, at least 1.0
   * - ``groups``
     - ``str``
     -
     - units of each group joined by ``:``, at least two groups, such as
       ``4:4`` or ``1:1:2:4``
   * - ``dummy_ring``
     - ``int``
     - 1
     - rings of dummy units around the groups, at least 1
   * - ``shared_plate``
     - ``bool``
     - false
     - one bottom plate ``bot`` for all groups in place of one for each
   * - ``kit``
     - ``str``
     - ``sky130``
     - technology module

A unit wider than 40 um in both directions is refused, because the kit's
KLayout deck checks ``capm.6`` by sizing ``capm`` 20 um down and up again.

.. list-table::
   :header-rows: 1
   :widths: 12 14 12 42

   * - Port
     - Direction
     - Layer
     - Description
   * - ``top1``, ``top2``, ...
     - inout
     - ``met3``
     - top plate (``capm``) of each group
   * - ``bot1``, ``bot2``, ...
     - inout
     - ``met2``
     - bottom plate (``met3``) of each group, absent with ``shared_plate``
   * - ``bot``
     - inout
     - ``met2``
     - bottom plate of all groups and both plates of every dummy, only with
       ``shared_plate``
   * - ``dummy``
     - inout
     - ``met2``, ``met3``
     - both plates of every dummy unit, absent with ``shared_plate``
   * - ``sub``
     - ground
     - ``met1``
     - substrate tap ring

With separate plates the dummies have a port of their own, so that no group's
bottom plate carries the capacitance of the dummy ring. The user ties
``dummy`` to a quiet reference.

Placement
---------

The units lie on a grid of rows and columns, the dummy rings around it. The
array tries every grid of at least two rows and two columns with an aspect of
at most 4 and fewer spare positions than a row or a column, and keeps the one
with the least worst centroid error, then the fewest spare positions, then the
squarer outline. Spare positions become dummies.

On a grid the positions come in pairs mirrored through the centre. A group
with an odd count first takes one position alone. The centre, where the grid
has one, goes to the smallest such group, and the other lone units share the
innermost pairs two by two. The even remainders take whole pairs, interleaved,
and the spare positions take the outermost pairs. Swaps of two positions that
lower the worst centroid error, and then the sum of the errors, are then made
until none is left. Every group with an even count thus has its centroid at
the centre. Two groups of one unit each on a grid without a centre cannot, and
sit half a pitch off the centre in opposite directions.

The plans of the grid's two arrays, top row first, are these. ``d`` marks a
dummy.

.. code-block:: text

   caparray_w6_h6_4to4          caparray_w10_h10_1to1to2to4

   d d d d d d                  d d d d d d
   d 2 2 1 1 d                  d 4 4 2 3 d
   d 1 1 2 2 d                  d 3 1 4 4 d
   d d d d d d                  d d d d d d

Every group of the 4:4 array and groups 3 and 4 of the 1:1:2:4 array have
their centroid at the centre. Groups 1 and 2 of the 1:1:2:4 array are 6.275 um
and 7.135 um off the centre in x and y, in opposite directions.

Drawing
-------

A unit is a ``capm`` rectangle of the unit's size over a ``met3`` bottom plate
0.14 um larger on every side (``capm.3``). An array of ``via3`` cuts fills the
``capm`` 0.14 um inside its edge (``capm.4``), and a ``met4`` strap covers the
cuts. Units are 1.2 um apart at least (``capm.2b``), and further where the
routing channels need the room.

Each unit has its own tracks. A ``met4`` stub leaves its strap to the left and
turns up a channel left of its column, one track for each unit of the column,
to a ``met3`` trunk of its top net above the array. A ``met3`` tab leaves the
bottom plate downward and runs along a channel below its row, one track for
each unit of its half of the row, to a ``met2`` trunk of its bottom net at the
side of its half. A bottom net with trunks on both sides is joined by ``met3``
below the array. The ``met3`` tracks keep 1.34 um from the ``capm`` above and
below them (``capm.11``). Magic's deck checks that distance from ``capm`` to
unrelated ``met3``, and the KLayout deck only 0.5 um. The dummy net's left
trunk rises to its top trunk, so both plates of a dummy are one net. A tap
ring of 0.34 um on ``sub`` encloses all, and ``hvi`` covers the cell as in the
other primitives.

Names and views
---------------

The name is ``caparray_w{unit_width}_h{unit_height}_{groups}`` with the counts
joined by ``to``, such as ``caparray_w10_h10_1to1to2to4``, and the suffixes
``_d{dummy_ring}`` and ``_shared`` where those fields differ from their
defaults. The subcircuit writes one ``X`` line for every unit, top plate
first, named ``XC1_1``, ``XC1_2`` and so on for the groups and ``XD1``,
``XD2`` for the dummies, with ``w`` and ``l`` in micrometres. The intent file
writes the unit, the pitch, the map, each group's nets, unit count, positions
and centroid offset, every dummy's position and nets, and the ring.

TapRing
=======

A ``TapRing`` is a closed p+ tap ring on the substrate, the substrate tie of
an nfet region. The inner box is the opening of the ring. A ring normally
encloses the nfet pair, mirror or switch that it guards, drawn inside it with
its body on the ring's net, so that the ring is a terminal of the cell's
devices and LVS compares it. A bare ring, with nothing inside, is for blocks
that draw their own contents.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 44

   * - Field
     - Type
     - Default
     - Meaning
   * - ``inner_width``
     - ``float``
     -
     - width of the opening in micrometres, at least 0.63
   * - ``inner_height``
     - ``float``
     -
     - height of the opening in micrometres, at least 0.63
   * - ``ring_width``
     - ``float``
     - 0.34
     - width of the ring in micrometres, at least 0.26
   * - ``encloses``
     - primitive
     - none
     - the nfet ``DiffPair``, ``Mirror`` or ``Switch`` inside the ring, with
       its own ``ring`` left at the default
   * - ``kit``
     - ``str``
     - ``sky130``
     - technology module

The cell name is ``tapring_w{inner_width}_h{inner_height}_r{ring_width}``,
with the ring width always written, followed by ``_`` and the enclosed cell's
name, as in ``tapring_w5_h5_r0p34_switch_nfet_w1_l0p5``. In a grid file the
enclosed cell is a table of one primitive.

.. code-block:: toml

   [[tapring]]
   inner_width = 5
   inner_height = 5
   ring_width = 0.34
   encloses = {switch = {device = "nfet", w = 1, l = 0.5}}

The grid loader refuses a ring that encloses nothing, since such a cell holds
no device for LVS to compare. ``check()`` refuses an enclosed cell of the wrong
kind, one with its own ring width, and an inner box smaller than the enclosed
cell needs, giving the least box in the message.

.. list-table::
   :header-rows: 1
   :widths: 8 12 12 48

   * - Port
     - Direction
     - Layer
     - Description
   * - ``vss``
     - ground
     - ``met1``
     - the ring, with its pin on all four sides and its label on the bottom
       side, and the body of the enclosed cell

An enclosing ring has the enclosed cell's ports in their order, with ``body``
written ``vss``.

Drawing
-------

The ring is four rectangles around the inner box. The bottom and top sides run
the full outer width and the left and right sides fill the height between
them, so the ring is closed on every layer. Each side is drawn on ``tap``,
``li1`` and ``met1``. A row of ``licon`` cuts runs along each side, kept
0.12 um from the ends of the bottom and top sides and one and a half cut widths
clear of the corners on the left and right sides. A row of ``mcon`` cuts runs
along each side as well. ``psdm`` is drawn 0.125 um around each side, and one
``hvi`` rectangle covers the whole cell 0.185 um outside the ring. The cell's
bounding box is the ``hvi`` rectangle, so a ring is ``inner_width`` plus twice
``ring_width`` plus 0.37 um wide, and likewise high.

An enclosed cell is drawn by the same code as alone, without its own ring.
Its fingers and rails are centred in the inner box, its ``body`` rails drop
onto the left and right sides of the ring, and the rails carry the pins of
its ports. The ring is then the one that the cell would embed alone, with its
opening widened to the inner box. The subcircuit is the enclosed cell's, with
the cell's name and ``vss`` for ``body``. The intent file is the enclosed
cell's likewise renamed, with the key ``encloses`` naming the enclosed cell.

The subcircuit of a bare ring holds no device. It is the port ``vss`` alone.

Least ring width
----------------

A ring must be at least 0.26 um wide. The width has to hold a ``licon`` cut
(0.17 um), an ``mcon`` cut with its ``met1`` enclosure (0.23 um) and a
``via1`` cut with its ``met1`` enclosure (0.15 um plus 0.055 um on each side).
The ``via1`` governs, and it is needed because a primitive drops its ``met2``
rails onto the ring, as ``DiffPair`` does with its ``body`` rails.

The opening must be at least 0.63 um across. The ``psdm`` drawn 0.125 um
inside the ring then leaves the 0.38 um ``psdm`` spacing (``psdm.1``) across
the hole, which is wider than the spacings of ``tap``, ``li1`` and ``met1``.

NwellRing
=========

An ``NwellRing`` is a closed n+ tap ring in an n-well, the well tie of a pfet
region. Its fields and drawing are those of ``TapRing``, with a pfet cell
enclosed, and the cell name is
``nwellring_w{inner_width}_h{inner_height}_r{ring_width}`` followed by the
enclosed cell's name. The enclosed pfet cell lies in the ring's n-well, so one
well is under both.

.. list-table::
   :header-rows: 1
   :widths: 8 12 12 48

   * - Port
     - Direction
     - Layer
     - Description
   * - ``vdd``
     - power
     - ``met1``
     - the ring, with its pin on all four sides and its label on the bottom
       side, and the body of the enclosed cell

The ring carries ``nsdm`` 0.125 um around each side in place of ``psdm``. One
``nwell`` rectangle covers the ring and its opening and reaches 0.33 um past
the tap (``diff/tap.19``). The ``hvi`` marker is the same rectangle, because
an n-well edge outside ``hvi`` would be taken for a low-voltage well. The cell
is therefore ``inner_width`` plus twice ``ring_width`` plus 0.66 um wide, and
likewise high. The least ring width is 0.26 um and the least opening 0.63 um,
set by ``nsdm.1`` as ``psdm.1`` sets it for the tap ring.

Views
=====

The GDS holds one top cell and no context information. The SPICE file begins
with a comment line saying that it is generated and must not be edited.

LEF
---

The LEF abstract is written from the drawn cell.

* The macro is ``CLASS BLOCK`` with ``FOREIGN`` and ``ORIGIN`` at 0 0. The
  writer refuses a cell whose bounding box does not start at the origin.
* ``SIZE`` is the width and height of the cell's bounding box.
* There is a ``PIN`` for every port, in the order of the subcircuit's ports.
  Its rectangles are the port's pin shapes on each layer, merged. ``USE``
  comes from the primitive's ``uses`` table. It is ``GROUND`` for ``vss`` and
  for the ``body`` of an nfet cell, ``POWER`` for ``vdd`` and for the ``body``
  of a pfet cell, and ``SIGNAL`` otherwise. Every pin is ``DIRECTION INOUT``. A port without pin metal is refused.
* ``OBS`` holds all other metal on ``li1``, ``met1``, ``met2``, ``met3``,
  ``met4`` and ``met5``, that is every shape of the layer less the pin shapes
  on it.

Every metal shape of the cell is thus under a pin or an obstruction.
Coordinates are in micrometres with three decimals.

Intent file
-----------

The intent file describes what the layout is meant to hold. It is written
beside the SPICE from the same description and is read by the geometric check.

.. list-table::
   :header-rows: 1
   :widths: 12 50 18

   * - Key
     - Contents
     - Written by
   * - ``cell``
     - cell name
     - both
   * - ``primitive``
     - ``DiffPair``, ``Mirror``, ``Switch``, ``CapArray``, ``TapRing`` or
       ``NwellRing``
     - all
   * - ``ports``
     - port names in subcircuit order
     - all
   * - ``off_rail``
     - net of the dummy gates, ``body``
     - pair, mirror
   * - ``devices``
     - for each device (A and B, or ``ref`` and the outputs) the drain, gate,
       source and body nets, the fingers, ``w`` and ``l``
     - pair, mirror
   * - ``groups``
     - matched groups, each with a name and its devices. The pair writes one
       group ``pair`` of A and B, the mirror one group ``mirror`` of all its
       devices, and a ring none. The array writes one group for each group
       of units, with its top and bottom nets, unit count, positions and
       centroid offset ``offset_um`` from the array's centre.
     - all
   * - ``rows``
     - for each row its index and its fingers from left to right
       (``dummy`` and the device names)
     - pair, mirror
   * - ``unit``, ``pitch_um``, ``map``, ``dummy_ring``
     - the unit's model, ``w`` and ``l``, the unit pitch in x and y, the
       group or ``dummy`` at each position from the top row down, and the
       rings of dummy units
     - array
   * - ``dummies``
     - for each dummy finger its row, its end (``left`` or ``right``) and its
       drain, gate and source nets, and for each dummy unit its row, column
       and plate nets. A ring writes none.
     - all
   * - ``rings``
     - for each ring its name, kind ``tap`` or ``nwell``, net, layers
       ``tap``, ``li1`` and ``met1``, and the devices it guards
     - all

Grid of cases
=============

``tests/cases/primitives.toml`` names the kit and lists the cells to build, as
``[[diffpair]]``, ``[[mirror]]``, ``[[switch]]``, ``[[caparray]]``,
``[[tapring]]`` and ``[[nwellring]]`` tables whose keys are the fields of the
primitive. The loader refuses an unknown primitive, an unknown or missing
field, a value of the wrong type, a description that fails ``check()`` and a
cell name listed twice. It prints the reason after ``error:`` and exits with
status 2. ``python -m lovprim cells tests/cases/primitives.toml`` prints the
cell names.

The grid holds twenty-two cells, among them every primitive cell of the
comparator, namely its preamplifier pair, load diodes, both mirrors, auto-zero
switches, equaliser and sampling capacitors. Each ring encloses a switch or a
small pair of its kind, which fits the opening. Their sizes are read from the
LEF that ``make`` writes.

.. list-table::
   :header-rows: 1
   :widths: 28 36 16

   * - Cell
     - Description
     - Size (um)
   * - ``diffpair_nfet_w2_l1_f2``
     - nfet, w 2, l 1, 2 fingers per side in one row
     - 9.750 by 7.460
   * - ``diffpair_nfet_w2_l1_f4``
     - nfet, w 2, l 1, 4 fingers per side in two rows
     - 11.970 by 13.710
   * - ``diffpair_nfet_w2_l1_f8``
     - nfet, w 2, l 1, 8 fingers per side in four rows, the comparator's
       preamplifier pair
     - 11.970 by 26.210
   * - ``diffpair_pfet_w4_l0p5_f2``
     - pfet, w 4, l 0.5, 2 fingers per side in one row
     - 6.890 by 9.795
   * - ``diffpair_pfet_w0p5_l2_f2``
     - pfet, w 0.5, l 2, 2 fingers per side in one row, the comparator's load
       diodes
     - 15.890 by 6.295
   * - ``mirror_nfet_w2_l1_1to1_u2``
     - nfet, w 2, l 1, 1:1, 2 fingers a unit
     - 10.200 by 6.960
   * - ``mirror_nfet_w2_l1_1to4_u2``
     - nfet, w 2, l 1, 1:4, 2 fingers a unit
     - 17.880 by 6.960
   * - ``mirror_pfet_w2_l1_1to2_u2``
     - pfet, w 2, l 1, 1:2, 2 fingers a unit
     - 12.975 by 7.295
   * - ``mirror_nfet_w2_l1_1to4to1_u2``
     - nfet, w 2, l 1, 1:4:1, 2 fingers a unit, the comparator's bias mirror
     - 20.440 by 7.460
   * - ``mirror_pfet_w0p5_l2_4to7to7_u2``
     - pfet, w 0.5, l 2, 4:7:7, 2 fingers a unit, the comparator's load
       current sources
     - 93.935 by 6.295
   * - ``switch_nfet_w1_l0p5``
     - nfet, w 1, l 0.5, dummies w 0.5
     - 5.570 by 4.960
   * - ``switch_nfet_w4_l0p5``
     - nfet, w 4, l 0.5, dummies w 2
     - 5.570 by 7.960
   * - ``switch_pfet_w1_l0p5``
     - pfet, w 1, l 0.5, dummies w 0.5, the comparator's auto-zero switches
     - 5.710 by 5.295
   * - ``switch_pfet_w2_l0p5``
     - pfet, w 2, l 0.5, dummies w 1, the comparator's equaliser and clamps
     - 5.710 by 6.295
   * - ``caparray_w6_h6_4to4``
     - 6 by 6 um units, 4:4, one dummy ring
     - 58.025 by 46.120
   * - ``caparray_w10_h10_1to1to2to4``
     - 10 by 10 um units, 1:1:2:4, one dummy ring
     - 83.045 by 63.480
   * - ``caparray_w4p25_h4p25_4to4``
     - 4.25 by 4.25 um units, 4:4, one dummy ring
     - 48.575 by 39.120
   * - ``caparray_w5p35_h5p35_4to4``
     - 5.35 by 5.35 um units, 4:4, one dummy ring, the comparator's sampling
       capacitors
     - 55.875 by 43.520
   * - ``tapring_w5_h5_r0p34_switch_nfet_w1_l0p5``
     - opening 5 by 5, ring 0.34, around ``switch_nfet_w1_l0p5``
     - 6.050 by 6.050
   * - ``tapring_w24_h12_r0p5_diffpair_nfet_w2_l1_f2``
     - opening 24 by 12, ring 0.5, around ``diffpair_nfet_w2_l1_f2``
     - 25.370 by 13.370
   * - ``nwellring_w5_h5_r0p34_switch_pfet_w2_l0p5``
     - opening 5 by 5, ring 0.34, around ``switch_pfet_w2_l0p5``
     - 6.340 by 6.340
   * - ``nwellring_w24_h12_r0p5_diffpair_pfet_w4_l0p5_f2``
     - opening 24 by 12, ring 0.5, around ``diffpair_pfet_w4_l0p5_f2``
     - 25.660 by 13.660

``make`` runs ``python -m lovprim build tests/cases/primitives.toml --out
build`` with ``src`` on the Python path. For every cell it writes
``build/gds``, ``build/spice``, ``build/lef`` and ``build/intent``, each file
named after the cell. ``make lef`` copies the built LEF into ``lef``, where the
LEF views are committed.

Sign-off
========

``signoff run signoff/primitives.toml`` judges the twenty-two cells of the grid,
taking the layout and schematic from ``build`` and comparing the committed LEF
with the rebuilt one. The cells are extracted with wire resistance and
capacitance (``parasitics = "rc"``), and the specification rows are simulated
on those extracted netlists. The rings are judged by LVS like the other cells,
through the devices that they enclose. A test reads each ring's connectivity
from its GDS as well (``tests/test_rings.py``).

Benches
=======

The benches are plain ngspice decks under ``benches``. Each instantiates one
cell of the grid by name and prints its figure as ``name = value``. The
sign-off command supplies the models, corner, seed and cell netlists.

.. list-table::
   :header-rows: 1
   :widths: 18 26 40

   * - Bench
     - Cell
     - Method
   * - ``benches/mirror.sp``
     - ``mirror_nfet_w2_l1_1to4_u2``
     - An ideal 10 uA source feeds ``dref``. A voltage-controlled source
       holds ``dout`` at the voltage of ``dref``, and 0 V sources measure
       both currents in an operating point. The deck prints
       ``ratio_error_pct``, the output's error against four times the
       reference current.
   * - ``benches/pair.sp``
     - ``diffpair_nfet_w2_l1_f4``
     - A 20 uA ideal tail and both drains at the supply. The differential
       input is swept from -30 mV to 30 mV about a 1.5 V common mode, and
       the deck prints ``offset_mv``, the input at which the drain currents
       are equal. A source ``voffset`` in series with ``ga`` is 0 V. A
       balance outside the sweep fails the measure, which voids the run.
   * - ``benches/switch.sp``
     - ``switch_nfet_w1_l0p5``
     - Two copies of the switch pass 1.2 V onto 100 fF and open together
       with a 0.2 ns gate edge. One copy has ``gd`` driven by the inverted
       phase and the other has ``gd`` held low. The deck prints the step of
       each hold node 20 ns after the edge, ``clocked_step_mv`` and
       ``held_off_step_mv``, and their ratio of magnitudes
       ``injection_ratio``.
   * - ``benches/caparray.sp``
     - ``caparray_w10_h10_1to1to2to4``
     - Four copies of the array, one for each group. Each drives its group's
       bottom plate with a 1 V AC source at 1 MHz and holds every other port
       at AC ground, and a 0 V source measures the current into the group's
       top plate. The charge of each group is that current over
       ``2 pi f``, printed as ``c1_ff`` to ``c4_ff``. The deck prints
       ``ratio_error_pct``, the largest error of a group's share of the
       total charge against its nominal share of 1/8, 1/8, 2/8 and 4/8,
       relative to that share.

``offset_mv`` is the value of a source in series with ``ga`` that stands for
the offset. An offset source ``voffset`` therefore prints its own value with
its sign, and a higher threshold on side A prints a negative figure.

Checks of the benches
---------------------

Each bench has a stand-in deck under ``tests/benches`` that ends with the
bench's own lines, and ``tests/test_benches.py`` runs it with ngspice in
``make test``.

.. list-table::
   :header-rows: 1
   :widths: 20 40 20

   * - Stand-in
     - Device under test
     - Expected figure
   * - ``mirror_ratio.sp``
     - an ideal mirror of the cell's name and ports, its output a
       current-controlled current source of gain 4.12
     - 3.0 within 0.1
   * - ``pair_offset.sp``
     - the schematic of ``diffpair_nfet_w2_l1_f4`` at tt without mismatch,
       with ``voffset`` at 5 mV
     - 5.0 within 2%
   * - ``caparray_ratio.sp``
     - ideal capacitors of 101, 100, 200 and 400 fF, with stray capacitance
       from ``top1`` to ``sub`` and from ``bot4`` to ``dummy``
     - the largest relative share error computed in the test, within
       0.001 percentage points

The test also runs the pair stand-in with ``voffset`` at 40 mV and at -40 mV,
outside the sweep, and expects no figure and an error. The array stand-in is
also run with group 2 made the worst, and with group 3 made the worst both
small and large.
Group 4 holds half the array, so its error never exceeds the largest of the
other three and cannot be made the worst alone.

The switch's held-off step is compared with the hand value of half the channel
charge, ``W L Cox (Vgs - Vth) / 2`` over the hold capacitance, in
``tests/test_switch.py``. The test runs the schematic of
``switch_nfet_w1_l0p5`` at tt with the kit's combined continuous models, the
models of the sign-off command. A gate edge that starts at ``Vin + Vth`` finds
no channel and moves the hold node by overlap and fringe coupling alone. The
difference between the full edge and that edge is the channel's share, and the
test holds it within 25% of the hand value.

.. list-table::
   :header-rows: 1
   :widths: 50 20

   * - Quantity, tt, schematic
     - Value
   * - ``Cox`` from ``toxe`` 11.6 nm and ``epsrox`` 3.9
     - 2.98 fF/um2
   * - ``Vth`` of the closed switch on 1.2 V (``switch_threshold.sp``)
     - 1.083 V
   * - hand value, ``W L`` drawn as 1 um by 0.5 um
     - -7.57 mV
   * - step of the full edge from 3.3 V (``switch_channel.sp``)
     - -17.23 mV
   * - step of the edge from 2.283 V
     - -9.02 mV
   * - channel's share
     - -8.21 mV

The channel's share lies 8% above the hand value. The overlap and fringe
coupling is about as large as the channel's share, so the whole held-off step
is 2.3 times the hand value.

Results
-------

The mirror figures come from ``signoff run signoff/primitives.toml`` on the
extracted netlist. The row ``mirror_ratio_error`` allows 1% at each corner.

.. list-table::
   :header-rows: 1
   :widths: 20 30

   * - Corner
     - ``ratio_error_pct`` (%)
   * - ``tt``
     - 0.044
   * - ``ss_hot``
     - 0.034
   * - ``ff_cold``
     - 0.055

The switch figures come from ``signoff sim signoff/primitives.toml switch`` on
the extracted netlist. The stretch row ``switch_injection_ratio`` allows 0.25
and gates nothing.

.. list-table::
   :header-rows: 1
   :widths: 16 22 22 20

   * - Corner
     - ``clocked_step_mv``
     - ``held_off_step_mv``
     - ``injection_ratio``
   * - ``tt``
     - 1.13
     - -18.20
     - 0.062
   * - ``ss_hot``
     - 1.06
     - -17.98
     - 0.059
   * - ``ff_cold``
     - 1.21
     - -18.59
     - 0.065

The pair's offset sigma is a stretch row and gates nothing. The models that
the sign-off command loads (the kit's combined continuous models) give the
thick-oxide nfet a threshold shift ``delvto`` with a mismatch term
``sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 * AGAUSS(0, 1, 1) / sqrt(l w mult)``,
where ``sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5`` is 8.2e-3 V um. That term
is the only mismatch of the device in those models, because the oxide
thickness term of the same model is commented out. Every finger draws its own
value, so Avt is 8.2 mV um, and for 8 um2 a side the Pelgrom estimate
``sqrt(2) Avt / sqrt(W L)`` is 4.10 mV.

.. list-table::
   :header-rows: 1
   :widths: 44 14 16

   * - Run
     - Samples
     - Sigma (mV)
   * - Pelgrom estimate from ``sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5``
     -
     - 4.10
   * - ``signoff run signoff/primitives.toml``, row ``pair_offset_sigma``,
       extracted netlist at tt
     - 40
     - 5.07
   * - ``signoff sim signoff/primitives.toml pair --samples 300``,
       extracted netlist at tt
     - 300
     - 4.53
   * - the same with ``--seed 2``
     - 300
     - 4.08
   * - the same with ``--seed 3``
     - 300
     - 4.25

A sigma from 300 samples has a standard error of about 4%, and one from 40
samples of about 11%. The three sets of 300 samples spread from 0.5% below to
10% above the estimate, and their pooled sigma of about 4.29 mV lies 5% above
it. The row's own figure from seeds 1 to 40 lies 24% above the estimate,
about two standard errors.

The array figures come from ``signoff run signoff/primitives.toml`` on the
extracted netlist of ``caparray_w10_h10_1to1to2to4``. The row
``caparray_ratio_error`` allows 0.5% at each corner.

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 14 14 18

   * - Corner
     - ``c1_ff``
     - ``c2_ff``
     - ``c3_ff``
     - ``c4_ff``
     - ``ratio_error_pct`` (%)
   * - ``tt``
     - 214.75
     - 214.80
     - 429.55
     - 859.22
     - 0.017
   * - ``ss_hot``
     - 242.77
     - 242.81
     - 485.59
     - 971.28
     - 0.015
   * - ``ff_cold``
     - 188.67
     - 188.72
     - 377.39
     - 754.89
     - 0.020

The array's charge is compared with a hand value from the drawn plate area
and perimeter. The kit's MIM model gives a unit ``camimc wc lc`` plus
``cpmimc 2 (wc + lc)``, where ``wc`` and ``lc`` are the drawn sides plus
``m3_dw``. The kit's typical ngspice parameters set ``camimc`` to 2.00 fF/um2,
``cpmimc`` to 0.19 fF/um and ``m3_dw`` to -0.025 um.

.. list-table::
   :header-rows: 1
   :widths: 56 16

   * - Quantity, one 10 um unit at tt
     - Value (fF)
   * - area term, 2.00 fF/um2 times 9.975 um squared
     - 199.00
   * - perimeter term, 0.19 fF/um times 39.9 um
     - 7.58
   * - hand value
     - 206.58
   * - group 1 of the schematic, ``tests/test_caparray.py``
     - 206.05
   * - group 1 extracted, ``signoff run signoff/primitives.toml``
     - 214.75

The models that the sign-off command loads write a unit as
``sw_cap_mim_ca (w + sw_cap_mim_dw) (l + sw_cap_mim_dw)`` with no perimeter
term, 2 fF/um2 and 0.15 um at tt, which gives the 206.05 fF of the schematic.
The test holds each group of the schematic within 1% of its units times that
value and group 1 within 2% of the hand value. The extracted group 1 lies 3.9%
above the hand value, the capacitance of its routing. The extracted groups
carry 214.75, 214.80, 214.78 and 214.81 fF a unit, so every group sees the
same routing a unit within 0.06 fF. Group 1 has the largest error at each
corner.
