Channel router
==============

Units are placed in rows, and the nets between them are wired in the channels
between the rows. A channel is a horizontal strip with pins on its lower and
upper edges. Each net gets a horizontal trunk on one track of met2 (or met3 for
low-resistance links), and a vertical met1 branch runs from every pin at the
edge to that trunk, with a via where they meet. Because the branches are on
met1 and the trunks on another metal, a branch may cross any other net's
trunk. Two nets can only collide in a column that has a pin of one net on top
and of another net at the bottom, and there the top net's trunk must lie above
the bottom net's trunk. The router is ``wader/router.py``.

A net that cannot be routed is an error that names the net. The router never
returns a routing with an open or a short in it.

Using the router
----------------

The caller describes the channel and calls ``route``, then ``draw`` to add the
shapes to a cell.

.. code-block:: python

    from wader.router import Channel, Pin, draw, route

    channel = Channel(columns=[1.0, 3.0, 5.0], bottom=0.0, top=3.0,
                      pins=[Pin("a", 0, "top"), Pin("a", 2, "bottom"),
                            Pin("b", 1, "bottom"), Pin("b", 2, "top")])
    routing = route(channel)
    shapes = draw(drawing, cell, routing)   # {net: {layer: [DBox]}}

.. list-table:: Channel
   :header-rows: 1

   * - Field
     - Meaning
   * - ``columns``
     - x in µm of every pin column, strictly increasing, on the 5 nm grid
   * - ``bottom``, ``top``
     - y in µm of the channel's lower and upper edge
   * - ``pins``
     - ``Pin(net, column, side)``, with ``column`` an index into ``columns``
       and ``side`` one of ``top``, ``bottom`` or ``end``
   * - ``widths``
     - optional, net to wire width in µm
   * - ``currents``
     - optional, net to DC current in A, from which the widths follow
   * - ``trunk``
     - ``met2`` (default) or ``met3``
   * - ``tracks``
     - optional track limit, by default as many tracks as fit between the edges

.. list-table:: Routing
   :header-rows: 1

   * - Field
     - Meaning
   * - ``segments``
     - ``Segment(net, track, left, right)``, one trunk piece each, with x in µm
   * - ``ys``
     - centre y of every track used, from the bottom
   * - ``used``
     - number of tracks used
   * - ``sizes``
     - net to (branch width, trunk width) in µm
   * - ``span(segment)``
     - lower and upper edge of a segment's trunk

A column holds at most one top pin and one bottom pin. Both may belong to the
same net, and a net whose only pins are the two in one column gets a straight
met1 branch across the channel and no track.

Track assignment
----------------

We first build the vertical constraint graph. Every column with a top pin of
net t and a bottom pin of another net b adds the edge t → b, which reads "t
above b". Tracks are then filled from the top down by the left-edge rule. On
each track we walk the trunks in order of their left end and take every trunk
that fits beside those already on the track and whose predecessors in the graph
all sit on higher tracks. Trunks on one track keep the trunk spacing between
their ends, where each end is grown by half the branch width when a branch
lands there. The number of tracks used is the number of rows filled.

If the graph has a cycle, no order of whole trunks satisfies it. Every net on a
cycle is then cut at each of its own pin columns into pieces that run from one
pin column to the next (a dogleg). The pieces may take different tracks, and
the met1 branch of the pin in the column where two pieces meet runs on down
through both of them. The graph is rebuilt on the pieces, where a column's
constraint links every piece of the top net that reaches that column to every
piece of the bottom net that does. A cycle that is left after the split (for
example two nets with two pins each, crossed in both columns) cannot be
broken, because the pieces can only be cut at the nets' own pins. Nets that
are not on a cycle keep one trunk, which saves vias and keeps the trunk
resistance of matched nets alike.

.. list-table:: Errors (``RouteError``)
   :header-rows: 1

   * - Cause
     - Message, for example
   * - a cycle that doglegs cannot break
     - ``net a: vertical constraints close a cycle through nets a, b, ...``
   * - more tracks than the channel holds
     - ``net d: the routing needs 4 tracks and the channel holds 3``
   * - branches in neighbouring columns closer than the met1 space
     - ``net b: its branch in column 1 comes within 0.080 um of net a ...``
   * - a garbled channel
     - names the field or the net, for example ``net c: column 9 is outside
       the channel's columns 0 to 4``

Every garbled input raises the same error: an empty net list, a pin outside
the columns, two pins on one column and side, a net with a single pin and no
end, columns that do not increase, a current or width that is not positive, a
width under the track width, an unknown trunk layer, or a track limit that does
not fit. The net named when tracks run out is the one whose trunk landed
lowest.

Worked example
--------------

The test case ``dogleg`` has five nets on nine columns, 2 µm apart from
x = 1 µm, in a 3 µm met2 channel.

.. list-table:: Pins
   :header-rows: 1

   * - Column
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
   * - top
     - a
     -
     - a
     - c
     - b
     - d
     - e
     -
     -
   * - bottom
     - b
     -
     - c
     -
     - a
     -
     - d
     -
     - e

Column 0 gives a → b and column 4 gives b → a, a cycle. Net a has a pin of
its own in column 2, so it is cut there into a1 (columns 0 to 2) and a2
(columns 2 to 4). On the pieces, column 0 gives a1 → b, column 4 gives b → a2,
column 2 gives a1 → c and a2 → c, and column 6 gives e → d. The longest path
a1 → b → a2 → c needs four tracks, and no order of the pieces does with
fewer.

The left-edge order is a1, b, c, a2, d, e (c comes before a2 because both
start at column 2 and c ends first). The top track takes a1 and e, and d must
wait for e. The next track takes b and then d, which starts at column 5, well
clear of b's end at column 4. Then comes a2, which had to wait for b, and last
c, which had to wait for a2.

.. list-table:: Track assignment
   :header-rows: 1

   * - Track
     - y (µm)
     - Trunks
   * - 3
     - 1.68
     - a1 (x = 1 to 5), e (13 to 17)
   * - 2
     - 1.22
     - b (1 to 9), d (11 to 13)
   * - 1
     - 0.76
     - a2 (5 to 9)
   * - 0
     - 0.30
     - c (5 to 7)

In the drawing below ``=`` is a trunk, ``|`` a met1 branch and ``+`` a via.
The branch of a in column 2 runs from the top edge through a1, crosses b's
trunk on met1 and ends on a2.

::

              0     1     2     3     4     5     6     7     8
    top       a           a     c     b     d     e
    track 3   +===========+     |     |     |     +===========+
    track 2   +===========|=====|=====+     +=====+           |
    track 1   |           +=====|=====+           |           |
    track 0   |           +=====+     |           |           |
    bottom    b           c           a           d           e

Geometry
--------

Tracks lie on the grid of the trunk layer's own via and spacing rules, the
same ``Tracks`` grid that the switch cells use. Track 0 keeps one spacing from
the lower edge, and the channel holds every track that keeps one spacing from
the upper edge.

.. list-table::
   :header-rows: 1

   * - Trunk
     - Track width (µm)
     - Space (µm)
     - Pitch (µm)
     - Least branch width (µm)
     - Vias at a junction
   * - met2
     - 0.32
     - 0.14
     - 0.46
     - 0.32
     - via1
   * - met3
     - 0.33
     - 0.30
     - 0.63
     - 0.37
     - via1 and via2 stacked on a met2 pad

A junction is the rectangle where a branch meets a trunk, as wide as the branch
and as high as the trunk, and the trunk runs on past the pin column by half the
branch width to cover it. It is filled with as many cuts as fit, 0.085 µm in
from its left and right sides and 0.055 µm (via1) or 0.065 µm (via2) in from
the trunk's edges. The 0.085 µm on the left and right meets the adjacent-edge
enclosure rules (via.5a, m2.5 and via2.5), so the trunk's edges only need the
all-round enclosure. Under a met3 trunk the junction is also drawn on met2
as the pad between the two cuts, which is why a met3 branch is at least
0.37 µm wide (via2 plus 0.085 µm on each side).

A net given a width has that width on both its trunk and its branches. A net
given a current gets the width that the kit's average DC limits allow at
Tj = 90 °C (the ``DCCURRENTDENSITY`` figures of the sky130_fd_sc_hd tech LEF),
never less than the track width. Enough cuts are placed at each junction for
the current, which can widen the junction beyond what the metal alone needs.
For example 2 mA on met2 needs 0.72 µm of metal but seven via1 cuts, which
take a square of three by three, so both widths come to 0.96 µm.

.. list-table:: Current limits
   :header-rows: 1

   * - Layer
     - Limit
   * - met1, met2
     - 2.8 mA/µm
   * - met3
     - 6.8 mA/µm
   * - via1
     - 0.29 mA per cut
   * - via2
     - 0.48 mA per cut

Widths are rounded up to 0.01 µm for branches, which are centred on their
column, and to 0.005 µm for trunks, which are drawn up from the lower edge of
their track. A trunk wider than a track takes as many tracks' room as it
needs. The 1.0 µm met3 link of the case ``ends_met3`` takes three met3 tracks,
because two hold only 0.33 + 0.63 = 0.96 µm. Widths of 3 µm and more are
refused, because the wide-metal spacing rules start there and the track grid
does not keep them.

What the caller provides
~~~~~~~~~~~~~~~~~~~~~~~~

Every branch starts exactly at the channel edge, where the caller's own metal
must meet it. The caller brings met1 to the edge at each top and bottom pin,
centred on the column's x and no wider than the branch
(``routing.sizes[net][0]``). Any other met1 of the caller must stay one met1
space (0.14 µm) clear of the channel. The router's trunks and met2 pads stay a
trunk space inside the channel, so the caller's met2 and met3 may run up to the
edge. Columns must be far enough apart for their branches to keep the met1
space, which the router checks.

Ends
~~~~

A net may leave the channel at its left or right end. The caller adds a column
beyond the first or last unit column for this, and gives the net a pin with
side ``end`` in that column. An end column takes end pins only, and several
nets may leave through one end column, each on its own track. The trunk of such
a net stops exactly at the end column's x, and the caller continues it outward
on the trunk layer over ``routing.span(segment)``. We chose a side of its own
over a plain column outside the units because an end needs no branch and sets
no vertical constraint, and the router must know not to draw a branch there.

Tests
-----

``tests/test_router.py`` routes every case in ``tests/cases/router`` and
compares the track count with the count worked by hand in the case file. It
draws each routable case, a channel of 40 random nets with a fixed seed and
channels sized by current into a cell, and checks on every layer that no two
nets overlap, touch or come closer than the layer's spacing rule. It also
checks that the met1, via and trunk shapes of every net form one connected
piece, that every cut sits inside metal on both of its layers, and that the
piece reaches every pin of the net at the channel edge or the end column.

.. list-table:: Cases
   :header-rows: 1

   * - Case
     - What it shows
     - Tracks
   * - ``left_edge``
     - no vertical constraints, left-edge packing only
     - 3
   * - ``chain``
     - a chain of four constraints on spans that only need three tracks
     - 4
   * - ``dogleg``
     - the worked example above
     - 4
   * - ``ends_met3``
     - end pins and a 1.0 µm met3 link
     - 5
   * - ``too_few_tracks``
     - four tracks needed in a channel that holds three
     - error, net d
   * - ``cycle``
     - a cycle that no dogleg breaks
     - error, net a
