Trim DAC
========

Each of the eight MSB branches of the core gets a signed trim DAC that adds up
to 63 units of about 1.6 nA (0.145 output LSB) to the node between its 2R leg
and its switch pair, either sinking or sourcing. ``wader/trim.py`` writes its
netlist. The units are the 5.6 % trim unit of the mirror notes
(``nfet_01v8_lvt``, 0.505 µm by 12 µm), all with their gates on the shared
``ubias`` from the trim bias.

Magnitude
---------

The magnitude ``c5`` to ``c0`` is made of 31 double units and one single
unit. Bit ``c0`` turns on the single unit. The upper five bits, k, turn on
double units 0 to k - 1, so every step of the magnitude either adds the single
unit or exchanges it for one more double unit. A double unit is two devices of
the unit's own size with one drain, never one device of twice the width,
because in weak inversion a device of twice the width does not carry twice the
current (Wader design review, row 19).

The double units sit in four rows of eight. Double unit k is in row k // 8 and
column k % 8, and the upper bits give the active row r (``c5 c4``) and column c
(``c3 c2 c1``). A double unit is on when its row is below r, or when it is in
row r and its column is below c. Each one therefore has a row-full switch
(``SF``) in parallel with a series pair of a row-active switch (``SA``) and a
column switch (``SC``), all minimum ``nfet_01v8_lvt`` between its drain and the
summing node ``sum``. Row 3 is never full and column 7 is never below the
active column, so their switches are left out.

.. list-table::
   :header-rows: 1

   * - Signal
     - Asserted when
     - Made as
   * - ``rf0``, ``c5``, ``rf2``
     - row 0, 1 or 2 is full (r > row)
     - NAND of ``nc5`` and ``nc4``; the input itself; NOR of ``nc5`` and ``nc4``
   * - ``ra0`` to ``ra2``, ``rf2``
     - row 0 to 3 is the active row (r = row)
     - NOR of (``c5``, ``c4``), (``c5``, ``nc4``), (``nc5``, ``c4``); ``rf2`` again
   * - ``cl0`` to ``cl6``
     - the active column is above column 0 to 6 (c > column)
     - NAND3, NAND2, NAND of ``nc3`` and (NAND of ``c2``, ``c1``), ``c3`` itself,
       NOR of ``nc3`` and (NOR of ``c2``, ``c1``), NOR2, NOR3

The decoders are static CMOS of minimum standard-vt devices on ``vdd_trim``,
with six inverters for the complements of ``c1`` to ``c6``. They draw only
leakage.

Sign
----

``c6`` chooses the sign. With ``c6`` low, ``GN`` connects ``sum`` to the output
and the DAC sinks. With ``c6`` high, ``GP`` connects ``sum`` to the diode of a
1:1 ``pfet_01v8_lvt`` mirror of 2 µm by 12 µm units, two a side as in
``trim_mirror``, whose output sources into the output. Both sign switches are
1 µm ``nfet_01v8_lvt`` devices, which drop a few millivolts at 63 units.

.. list-table::
   :header-rows: 1

   * - Port
     - Is
   * - ``c0`` to ``c5``
     - magnitude, ``c0`` the lowest bit
   * - ``c6``
     - sign, high for sourcing
   * - ``ubias``
     - unit gate bias from the trim bias
   * - ``out``
     - to the node between a 2R leg and its switch pair
   * - ``vdd_trim``, ``vss``
     - supplies

Choice of form
--------------

The Wader architecture (section Trim DACs) allows 63 single units at 8 % or
31 double units plus one at 5.6 %. The single form has the smaller units
(0.535 µm by 6 µm against 0.505 µm by 12 µm) but needs an 8 by 8 array with
twice the selects and a 3-bit row decoder. Counting devices of the netlist
above and of the same scheme for 63 single units:

.. list-table::
   :header-rows: 1

   * -
     - 63 single units at 8 %
     - 31 double units plus one at 5.6 %
   * - Unit devices
     - 63
     - 63
   * - Select switches
     - 56 row-full, 112 in series pairs
     - 24 row-full, 56 in series pairs, 1 for ``c0``
   * - Decoder devices
     - about 110
     - 68
   * - Sign switches and mirror
     - 6
     - 6
   * - Devices a DAC
     - about 350
     - 218
   * - Gate area of the units
     - 202 µm²
     - 382 µm²

Eight DACs of the single form come to about 2,800 devices, which with the
1,000 of the switch legs is past the core's 3,500. The double form comes to
about 1,750 and is the one built. Both reach the same share of chips whose
eight DACs all stay within 0.25 LSB at a unit of 0.145 LSB (the architecture's
behavioural Monte Carlo).

Leakage
-------

The select switches and the two sign switches are ``nfet_01v8_lvt`` with
L = 0.5 µm, not the minimum 0.15 µm. At ff and 85 °C the 80 minimum-length
selects leaked about 1.45 nA from ``sum`` into the drains of the units that are
off, so magnitude 0 sank 0.14 LSB, and +0 sourced the same through the mirror.
The step from -0 to +0 was then 0.35 LSB. At L = 0.5 µm the two zeros sit at
-0.04 and +0.08 LSB, and the largest step at ff and 85 °C is 0.16 LSB (a
schematic run of the trim bench at that corner).

Layout
------

``wader prim trimdac -o build/trim`` draws ``trim_dac``, ``trim_bias`` and
``trim_test``, each in its own folder. In ``trim_dac`` every row of the
decoder is split into two bands of four double units, so the array has eight
bands of up to eight unit devices. The two halves of a double unit face each
other across their drains, and the drains run right on met2 tracks under each
band to a short select row at the band's end. Each column signal is one
vertical met3 line through all bands, each row signal has a line for each
band, and ``ubias`` is one met3 line on the bands' gate strips. Under the array
sit the decoders (19 standard-vt gates, their pfet row in an n-well under the
nfet row), the sourcing mirror (drawn by the mirror generator as a sub-cell)
and the steering strip, wired to the array's lines by two router channels. One
ptap ring on ``vss`` surrounds the cell, with three tap strips into it, because
Magic's latch-up rule wants a p-tap within reach of the middle bands and of the
decoder's nfets.

``trim_bias`` has three rows of units in one ptap ring: 10 reference units, the
input row (2 input units, the copy unit, 2 input units) and 10 more reference
units, so the reference, the input diode and the copy share one centroid. The
turnaround row above is laid out 4-1-4 in a ``vdd_trim`` ntap ring with the
amplifier's tail at its end, and the input pair has its own ntap ring on the
tail node. ``trim_test`` places the bias 2 µm left of the DAC and joins
``ubias``, ``vdd_trim`` and ``vss``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - MOSFETs
   * - ``trim_dac``
     - 7,111.5 µm²
     - 220
   * - ``trim_bias``
     - 4,348.1 µm²
     - 47
   * - ``trim_test``
     - 16,944 µm²
     - 267

The areas are the ``area_um2`` figures of ``signoff run signoff/r2r.toml``.
Eight DACs would take about 57,000 µm², far more than the 10,000 µm² the
architecture hoped for and more than the whole core's 50,000 µm², mostly in the
met2 drain tracks and the select wiring. The unit devices themselves are 382
µm² of gate a DAC. The centroid rule checks the units of ``trim_dac`` as one
group and the bias's matched groups. On ``trim_test`` it sees only the two
sub-cells, because it reads instances in the top cell only.

Trim bias
---------

``ibias`` (1 µA) becomes the units' gate voltage ``ubias`` in ``trim_bias``,
which the eight DACs share. ``wader/trimbias.py`` writes it. It divides by 640
with mirrors of identical devices: a diode of 4 units and one copy unit, a
``pfet_01v8_lvt`` turnaround of 8 diode devices and one output device (8 µm by
12 µm each), and a reference of 20 units. The reference units' common drain is
held at ``vcm`` by a five-transistor amplifier that drives ``ubias``, so the
reference sits at the drain voltage of a sinking unit. A diode-connected
reference would sit at its gate voltage, and its units would carry 5 % to 7.5 %
more than it, moving by about 2 % over the corners (see the mirror notes).

.. list-table::
   :header-rows: 1

   * - Part
     - Devices
   * - input diode and copy
     - 4 + 1 units, ``nfet_01v8_lvt`` 0.505 µm by 12 µm
   * - turnaround
     - 8 + 1 ``pfet_01v8_lvt`` 8 µm by 12 µm
   * - reference
     - 20 units
   * - amplifier
     - tail ``pfet_01v8_lvt`` 0.42 µm by 12 µm; input pair ``pfet_01v8_lvt``
       4 µm by 0.75 µm in their own n-well on the tail node; load
       ``nfet_01v8_lvt`` 0.42 µm by 3 µm
   * - dummies
     - 6 ``nfet_01v8_lvt`` and 2 ``pfet_01v8_lvt``, one at each row end

The input pair's n-well sits on the tail because with its body on
``vdd_trim`` the tail has no headroom at ss and -20 °C. The gates of the eight
DACs on ``ubias`` set the loop's dominant pole, so the margin falls with fewer
DACs attached. On the extracted cells the loop is stable with one to eight DACs
but rings after a step of ibias, most with one DAC, far more than the schematic
study shows. ``python3 benches/study/trim_bias.py`` (about 150 s on three
ngspice processes) gives the unit with its drain at 0.6 V, with ``ibias`` made
as in the benches below:

.. list-table::
   :header-rows: 1

   * - Corner
     - Unit, drain at 0.6 V
     - Sourcing diode at 63 units
     - Unit, drain at that diode
   * - tt, 27 °C
     - 0.1457 LSB
     - 0.651 V
     - 0.1474 LSB
   * - tt, -20 °C
     - 0.1443 LSB
     - 0.570 V
     - 0.1432 LSB
   * - tt, 85 °C
     - 0.1471 LSB
     - 0.751 V
     - 0.1514 LSB
   * - ss, -20 °C
     - 0.1428 LSB
     - 0.489 V
     - 0.1386 LSB
   * - ss, 85 °C
     - 0.1457 LSB
     - 0.670 V
     - 0.1477 LSB
   * - ff, -20 °C
     - 0.1459 LSB
     - 0.650 V
     - 0.1479 LSB
   * - ff, 85 °C
     - 0.1487 LSB
     - 0.831 V
     - 0.1555 LSB

A trim code holds only near the temperature it was set at. The sourcing unit
moves from 0.1386 LSB at ss and -20 °C to 0.1477 LSB at ss and 85 °C (table
above), so the calibration must be run again once the die temperature has
moved.

A sinking unit stays inside 0.140 to 0.150 LSB at every corner. A sourcing unit
sits on the mirror's diode instead, whose voltage moves by 0.34 V over the
corners, and it leaves the window at ss and -20 °C and at tt and ff, 85 °C. The
bias can hold only one drain voltage, so the sourcing side is listed as a miss
(``miss:trim_test_unit``). A cascode between the sum node and the diode cannot
hold the units' drain at ``vcm`` when sourcing, because at ss and -20 °C the
diode sits at 0.49 V, below ``vcm``. The architecture's mirrorless scheme, with
sourcing units of their own, would remove the miss. The same run with a diode
reference of 21 units (ratio 672) spreads by 6.6 % over the corners against the
window's 7.1 % and misses at ff and 85 °C, which no unit count fixes.

Over 40 fixed-seed samples the bias chain alone moves the unit by 3.1 % (tt,
27 °C) and 3.4 % (ss, -20 °C), mostly from the single turnaround output and the
4:1 copy. That moves all eight DACs of a sample together, so it is a gain error
of every trim, not a step error. The architecture's step-yield figures assume
no such spread. The unit follows ``ibias`` one to one, so the datasheet must
state ``ibias`` as 92.3 output LSB (1.0 V over one ``res_high_po`` of 1.41 µm by
4,275.25 µm in the benches). The bias draws 282 nA to 295 nA from
``vdd_trim`` besides ``ibias``.

Benches
-------

``benches/trim.py`` writes both decks from ``wader/trim.py``, and CI fails if
they are out of date (``python3 benches/trim.py --check``). Both run on the
extracted ``trim_test`` with ``.option klu``.

The ``trim`` bench holds the output at 0.6 V, the voltage of the node between a
2R leg and its switch pair, and makes ``ibias`` from 1.0 V over one kit
``res_high_po`` of 1.41 µm by 4,275.25 µm in the bench, copied into the cell by
a current-controlled source, so that ``ibias`` follows the ladder's resistance
at every corner as the datasheet will ask of the user. Until the core exists
the output LSB is 0.45 V / R / 2048, with R one kit unit of the ladder's size
(1.41 µm by 85.505 µm) simulated in the same run. When the core exists, the
same figures come from the core's own bench.

The bench measures the level at all 128 signed values, from -63 through -0 and
+0 to +63. Instead of 128 operating points it sweeps one index voltage from 0
to 127 in a ``.dc`` analysis, and behavioural sources in the bench turn the
index into the seven code bits. Each point of the sweep starts from the
solution of the one before, so a whole run is one operating point and 127 short
continuation steps. One extracted run takes about 7 s on an idle machine
(``ngspice -b`` on sign-off's own deck of ``tt_room``). The 7 corners and the
40 samples at six corners make 247 runs, and they take most of the 884 s that
the spec check of ``signoff run signoff/r2r.toml`` spent on eight cores. The
cells keep extracted capacitance but no wire resistance (``parasitics = "c"``).
With wire resistance the sweep fell back to gmin stepping at every point and
took over 15 minutes a corner. The cells carry at most 101 nA, so their wiring
drops microvolts.

``benches/trim_post.py`` reads the 128 levels and gives, in output LSB:

- ``range_lsb``, the smaller of the two reaches from each sign's zero to its
  end (-0 to -63 and +0 to +63);
- ``step_lsb``, the largest step between adjacent signed values, the step
  from -0 to +0 included;
- ``unit_sink_lsb`` and ``unit_source_lsb``, each sign's reach over 63.

The ``quiescent`` bench sets the code to +63, the code that draws most: every
unit is on and their current comes from ``vdd_trim`` through the sourcing
mirror, once in its diode and once in its output. At a negative code the units'
current comes from the output instead. It reports the current from
``vdd_trim`` plus ``ibias``.

Results
-------

Measured by ``signoff run signoff/r2r.toml`` on the extracted ``trim_test``
(all rows of our own; the first four binding):

.. list-table::
   :header-rows: 1

   * - Corner
     - Output LSB (nA)
     - Sinking unit (LSB)
     - Sourcing unit (LSB)
     - Largest step (LSB)
     - Range (LSB)
     - Quiescent, one DAC and the bias (µA)
   * - tt, 27 °C
     - 11.003
     - 0.1454
     - 0.1468
     - 0.1536
     - 9.162
     - 1.509
   * - tt, -20 °C
     - 11.238
     - 0.1437
     - 0.1428
     - 0.1503
     - 8.994
     - 1.534
   * - tt, 85 °C
     - 10.649
     - 0.1467
     - 0.1498
     - 0.1559
     - 9.242
     - 1.469
   * - ss, -20 °C
     - 11.325
     - 0.1417
     - 0.1380
     - 0.1461
     - 8.697
     - 1.537
   * - ss, 85 °C
     - 10.733
     - 0.1454
     - 0.1470
     - 0.1531
     - 9.159
     - 1.471
   * - ff, -20 °C
     - 11.150
     - 0.1457
     - 0.1471
     - 0.1544
     - 9.176
     - 1.531
   * - ff, 85 °C
     - 10.566
     - 0.1478
     - 0.1523
     - 0.1583
     - 9.314
     - 1.480

- ``trim_test_range`` (at least 8 LSB) passes, the least 8.70 LSB at ss and
  -20 °C.
- ``trim_test_step`` (at most 0.25 LSB) passes, the largest 0.158 LSB at ff and
  85 °C.
- ``trim_test_unit_sink_low`` and ``trim_test_unit_sink_high`` (0.140 to 0.150
  LSB) pass, from 0.1417 to 0.1478 LSB.
- The stretch rows ``trim_test_unit_low`` and ``trim_test_unit_high`` hold
  both signs to the same window and miss at ss and -20 °C (0.1380 LSB) and at ff
  and 85 °C (0.1523 LSB), because of the sourcing unit (see Trim bias above).
  They stand on the pending list as ``miss:trim_test_unit``.
- The two zeros sit at -0.040 nA and +0.063 nA at tt and 27 °C, and at
  -0.388 nA and +0.826 nA at ff and 85 °C, where the step between them is
  0.115 LSB.

Over mismatch
~~~~~~~~~~~~~

``trim_test_step_mc`` runs the trim bench on 40 fixed-seed mismatch samples at
each of the six extreme corners, and every sample must stay within 0.25 LSB.
It passes, and the row is binding. In the same sign-off run:

.. list-table::
   :header-rows: 1

   * - Corner
     - Steps of the 40 samples (LSB)
     - Ranges of the 40 samples (LSB)
   * - tt, -20 °C
     - 0.160 to 0.204
     - 8.33 to 9.59
   * - tt, 85 °C
     - 0.160 to 0.200
     - 8.80 to 9.75
   * - ss, -20 °C
     - 0.156 to 0.198
     - 8.04 to 9.44
   * - ss, 85 °C
     - 0.158 to 0.196
     - 8.69 to 9.65
   * - ff, -20 °C
     - 0.163 to 0.210
     - 8.59 to 9.79
   * - ff, 85 °C
     - 0.162 to 0.216
     - 8.85 to 9.83

The worst step of the 240 samples is 0.2155 LSB (ff and 85 °C, sample 26).
The samples move the bias chain as well, so the step here includes the bias's
spread of 3 % to 3.4 % (Trim bias above). The core's eight DACs share one
bias, so all eight move together.

The reach moves more than the step. At ss and -20 °C it moves by about 3.5 %
a sample when sinking (the bias chain) and 4.7 % when sourcing (the bias chain
and the mirror's gain, 3.1 % at 63 units), so the nominal 8.70 LSB there is
less than two of these sigmas above 8 LSB. The stretch row
``trim_test_range_mc`` prints the reach of every sample against 8 LSB. In the
sign-off run above the least reach is 8.04 LSB (ss and -20 °C). The schematic
study ``python3 benches/study/trim_dac.py`` draws its own seeds 1 to 40. It
took 1,418 s for its 247 runs on three workers, with CI running beside it.
Its nominal figures agree with the table above to 0.0002 LSB, its worst step
is 0.2119 LSB (ff and -20 °C) and no sample steps over 0.25 LSB, but its least
reach is 7.69 LSB at ss and -20 °C and 7.95 LSB at tt and -20 °C. The reach
over mismatch therefore holds 8 LSB in sign-off's samples and not in every set
of 40. The specification's ``trim_range`` reads the nominal reach. A margin
over mismatch would need a larger unit, which the 0.140 to 0.150 LSB window
of the plan does not allow, or less spread in the bias chain.

Quiescent current
~~~~~~~~~~~~~~~~~

One DAC at +63 with the bias draws 1.47 µA to 1.54 µA from ``vdd_trim`` and
``ibias`` together (stretch row ``trim_test_quiescent``). Of this, ``ibias`` is
0.97 µA to 1.05 µA, since it follows the bench's resistor; the bias draws 282
nA to 302 nA from ``vdd_trim``; and the DAC draws twice its 63 units through
the mirror, 197 nA to 207 nA. The core's eight DACs on one bias at +63 would
draw ``ibias`` + bias + 8 × DAC, 2.86 µA to 2.98 µA (largest at ff and -20
°C), against the specification's 10 µA for all eight trim DACs with their
bias. The DAC's share is taken as 2 × 63 × the sourcing unit of the trim bench
at the same corner; this is a scaling of the test cell's figures, not a run of
the core.

Hand checks
~~~~~~~~~~~

Each is a pytest test that runs ngspice on the schematic at tt and 27 °C:

- ``tests/test_trim_bias.py``: the unit current against ``ibias`` / 640, the
  bias's ratio, within a tolerance that a unit at twice or half the ratio
  fails.
- ``tests/test_trim_bench.py``: the reach of +63 and of -63 against 63 times
  the unit step measured between magnitudes 0 and 1 of the same sign, with the
  right sign, within a tolerance that a factor of 2 or a swapped sign fails;
  and the index-to-code mapping of the bench's behavioural sources, read back
  from ngspice at every one of the 128 indices.

Fault
~~~~~

``trim_lsb_doubled`` (``tests/faults/trim_lsb_doubled.patch``) is a deliberate
test bug. It adds a second device to the single unit that ``c0`` turns on, in
the netlist and in the layout, so the lowest bit carries twice the unit. The
``[[fault]]`` entry with ``fails = "spec:trim_test_step"`` applies it to a copy,
rebuilds the cells and runs sign-off. The last run of ``signoff run
signoff/r2r.toml`` caught it with the other three faults (faults: 4 of 4).
