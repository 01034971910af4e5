Current mirrors
===============

A mirror is one row of identical unit transistors. Each unit is its own
instance of one unit cell (source column, gate, drain column and a gate
contact above), so the reference and the outputs differ only in where they sit
and how their drains are wired. The generator writes the GDS, the SPICE netlist
and ``NAME.json`` (the placement) from the same placement, and our centroid
rule reads the mirror's placement as it reads a resistor array's.

::

    wader prim mirror --dev nfet_01v8_lvt --w 2 --l 1 --ratio 1:4 --pattern ABBA --dummies 1 -o build/m14

Pattern and ratio
-----------------

``--pattern`` is a row of the letters A (reference) and B (output), and
``--ratio A:B`` says how many units each letter stands for. Each letter is
expanded in place, so ``ABBA`` at ``1:4`` gives A BBBB BBBB A, two reference
units against eight outputs, which is the ratio 1:4. A pattern that does not
read the same backwards is followed by its mirror image, so ``AB`` at ``1:4``
gives the same row as ``ABBA``. The expanded row is always a palindrome, so both
groups have their centroid on the row's centre. ``BAB`` at ``1:4`` gives
BBBB A BBBB, one reference between eight outputs. Both letters must appear,
and no other letter may. ``--dummies N`` adds N dummy units at each end of the
row, with gate, source and drain on the supply.

Layout
------

The units sit one diffusion space apart, under one implant and, for lvt
devices, one threshold marker. A met1 strip above the row joins the gates of
every active unit, and each reference unit's drain column rises to it, which
makes the reference a diode. Every other source and drain column drops on met1
to a met2 track under the row, one track for each net, from the track grid of
``wader/placement.py``. The supply track lands on the ring. Output tracks leave
to the right, and the gate strip leaves to the left on met2, each to a pin past
the ring. An nfet mirror sits in a ptap ring on ``vss``, and a pfet mirror in
an ntap ring on ``vdd`` over its own n-well, so the ring is the body contact
and the sources share it.

.. list-table::
   :header-rows: 1

   * - Port
     - Is
   * - ``ref``
     - the diode node: reference drains (or the top of the select-switch copy) and every gate
   * - ``out``
     - the output drains; ``out0`` to ``outN`` with ``--split``, numbered from the left
   * - ``on``
     - the gates of the select-switch copy, with ``--ref-stack``
   * - ``vss`` or ``vdd``
     - sources, dummies and the ring

``--ref-stack N`` puts N minimum ``nfet_01v8_lvt`` switches in series between
the diode node and the reference drains, a copy of the select switches that the
trim DAC puts in series with every unit. They sit in their own short row to the
right of the mirror.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Pattern
     - Area
   * - ``m14``
     - ``nfet_01v8_lvt``, 2 µm by 1 µm
     - ``ABBA`` at 1:4, one dummy each end
     - 152.8 µm²
   * - ``trim_mirror``
     - ``pfet_01v8_lvt``, 2 µm by 12 µm, 48 µm² of gate a side
     - ``ABBA`` at 1:1
     - 523.3 µm²
   * - ``trim_unit_8``
     - ``nfet_01v8_lvt``, 0.535 µm by 6 µm, two select switches on the reference
     - ``BAB`` at 1:4, eight split outputs
     - 667.7 µm²
   * - ``trim_unit_5p6``
     - ``nfet_01v8_lvt``, 0.505 µm by 12 µm, the same
     - ``BAB`` at 1:4, eight split outputs
     - 1,206.1 µm²

The areas are the ``area_um2`` figures of ``signoff run signoff/r2r.toml``.
All four are clean in DRC, LVS and extraction with wire resistance, and pass
the centroid and guard-ring rules (``make rules``).

The trim unit
-------------

A trim DAC unit is an ``nfet_01v8_lvt`` carrying 1.6 nA in weak inversion.
Its mismatch is the kit's threshold term alone (5.456 mV·µm for this device,
read from the kit's model files by ``wader.hand.mos_mismatch``; the kit draws
no current-factor mismatch), so σ(I)/I = (gm/Id)·A_Vt/√(W·L) for one
device, and a long narrow gate buys the most sigma for its area.
``python3 benches/study/trim_unit.py`` (about 280 s on three ngspice processes)
finds the smallest gate for each form of the trim DAC, from 1,000 to 3,000
simulated units for every candidate, with fixed seeds:

.. list-table::
   :header-rows: 1

   * -
     - 63 single units (8 %)
     - 31 double units plus one (5.6 %)
   * - W / L
     - 0.535 µm / 6 µm
     - 0.505 µm / 12 µm
   * - Gate area
     - 3.21 µm²
     - 6.06 µm²
   * - σ of one unit, tt, 27 °C
     - 8.05 % (hand 8.00 %)
     - 5.64 % (hand 5.59 %)
   * - σ of one unit, ss, -20 °C
     - 9.08 % (hand 9.06 %)
     - 6.20 % (hand 6.26 %)
   * - gm/Id, tt, 27 °C and ss, -20 °C
     - 26.3 and 29.8 /V
     - 25.2 and 28.2 /V
   * - Gate below threshold, tt
     - 100 mV
     - 70 mV

Both units are in weak inversion: gm·Ut/Id is within about 10 % of its value at
a tenth of the current. The sigma at ss and -20 °C is 1.13 and 1.10 times the
sigma at 27 °C, because gm/Id rises as the temperature falls. Other lengths
come close (the 8 % unit needs 3.50 µm² at L = 4 µm and 3.35 µm² at 5 µm), and
from L = 10 µm for the 8 % unit the narrowest kit width already draws more
gate than needed. ``trim_unit_8`` and ``trim_unit_5p6`` are these two units.

The reference's drain voltage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The Wader architecture (section Trim DACs) puts the reference at the units'
drain voltage through a copy of the select switches. At 1.6 nA the copy drops only microvolts, so the reference
drain sits at its own gate voltage, 0.27 V (ff, 85 °C) to 0.41 V (ss, -20 °C)
for ``trim_unit_8`` (``signoff sim signoff/r2r.toml trim_unit --corner X
--schematic``), while the units' drains sit near 0.6 V in the core.
Drain-induced barrier lowering then makes each unit carry 5.3 % to 7.5 % more
than the reference (the ``trim_unit`` rows below). With the outputs held at
0.6 V that gain moves by 2.1 % over the seven corners. In the trim DAC the units' drains move as well
(down to 0.49 V at ss and -20 °C when sourcing, the ``trim_mirror_diode`` row,
and near 0.6 V when sinking), and
the study script measures a drift of 5.4 % for the 8 % unit between those two
corners, which is wider than the ±3.4 % window of 0.140 to 0.150 LSB. The
study's stack was made of standard-vt switches, which drop 126 mV at ss and
-20 °C. The cells use lvt switches, and the trim DAC should too.

A source follower from the reference drain to the gates, which lifts the
reference drain to about twice the gate voltage, was tried in a throwaway deck
and drifted more over the corners than the plain copy, so it was not taken. Holding the reference drain at the units' drain
voltage needs the trim bias to hold it actively, for example by servoing it to
the summing node's voltage.

The sourcing mirror
-------------------

Every sourcing step of a trim DAC passes through a 1:1 ``pfet_01v8_lvt``
mirror, at least 40 µm² a device. At ff and 85 °C an lvt pfet leaks about a
nanoampere at zero gate drive, which is as much as one unit, and at ss and
-20 °C its diode must leave the units headroom at 63 units.
``python3 benches/study/trim_mirror.py`` (about 80 s) weighs the two:

.. list-table::
   :header-rows: 1

   * - W/L (µm)
     - Gate a side (µm²)
     - Gain at 1 unit, ff, 85 °C
     - Off current, ff, 85 °C
     - Diode at 63 units, ss, -20 °C
     - gm/Id at 1 unit, ss, -20 °C
     - Hand gain σ, ss, -20 °C
   * - 6/5
     - 60
     - 157.8 %
     - 1.32 nA
     - 0.596 V
     - 26.4
     - 5.2 %
   * - 4/8
     - 64
     - 119.3 %
     - 0.58 nA
     - 0.550 V
     - 24.3
     - 4.7 %
   * - 3/8
     - 48
     - 117.0 %
     - 0.48 nA
     - 0.536 V
     - 23.7
     - 5.3 %
   * - 2/8
     - 32
     - 111.9 %
     - 0.36 nA
     - 0.514 V
     - 22.8
     - 6.2 %
   * - 4/10
     - 80
     - 114.8 %
     - 0.46 nA
     - 0.537 V
     - 23.8
     - 4.1 %
   * - 3/12
     - 72
     - 111.5 %
     - 0.32 nA
     - 0.511 V
     - 22.9
     - 4.2 %
   * - 2/12
     - 48
     - 108.4 %
     - 0.24 nA
     - 0.487 V
     - 22.1
     - 4.9 %
   * - 1.5/20
     - 60
     - 104.7 %
     - 0.12 nA
     - 0.428 V
     - 21.0
     - 4.2 %

The hand sigma is √2 times Pelgrom's law for one side, with the kit's 10.89
mV·µm for this device and the gm/Id of the same run. A wide short device (6/5)
gains 58 % at one unit at ff and 85 °C, which would add more than half a unit to
the first sourcing step, and a long narrow one (1.5/20) takes the units' drains
down to 0.43 V. ``trim_mirror`` uses 2 µm by 12 µm units. Two a side give
48 µm², the gain at one unit stays within 8.4 % at every corner, and the diode
keeps the units' drains at 0.49 V at 63 units at ss and -20 °C.

Testbenches
-----------

Three benches run on the extracted cells in every sign-off run. All their rows
are stretch rows, printed and gating nothing, except the two gain sigmas of
the sourcing mirror, which are binding at 7 %.

.. list-table::
   :header-rows: 1

   * - Bench
     - Set-up
     - Rows
   * - ``mirror_ratio``
     - ``m14`` with 1 µA into ``ref``, ``out`` at 0.6 V
     - ``m14_ratio`` at seven corners, ``m14_ratio_sigma`` over 40 samples
   * - ``trim_mirror``
     - 1.6 nA, then 100.8 nA out of ``ref``, ``out`` at 0.6 V, ``vdd_trim`` at 1.2 V
     - ``trim_mirror_sigma1`` and ``trim_mirror_sigma63`` over 40 samples at ss
       and -20 °C (binding), the gains and the diode node at seven corners
   * - ``trim_unit``
     - both trim unit cells at 1.6 nA into ``ref``, every output at 0.6 V
     - the mean unit current at seven corners, and the sigma/mean of one output
       against the mean of the other seven over 40 samples at tt, 27 °C and at
       ss, -20 °C

The unit ratio of the ``trim_unit`` bench leaves the reference's own mismatch
out, because the trim DAC's step depends only on how its units differ from
each other. Its sigma is √(8/7) times the sigma of one unit.

From ``signoff run signoff/r2r.toml`` on the extracted cells:

.. list-table::
   :header-rows: 1

   * - Corner
     - ``m14`` ratio
     - Sourcing gain, 1 unit
     - Sourcing gain, 63 units
     - Diode, 63 units
     - ``trim_unit_8``
     - ``trim_unit_5p6``
   * - tt, 27 °C
     - 4.149
     - 102.4 %
     - 100.2 %
     - 0.652 V
     - 1.704 nA
     - 1.687 nA
   * - tt, -20 °C
     - 4.122
     - 101.7 %
     - 99.9 %
     - 0.570 V
     - 1.699 nA
     - 1.682 nA
   * - tt, 85 °C
     - 4.172
     - 103.8 %
     - 100.5 %
     - 0.751 V
     - 1.708 nA
     - 1.690 nA
   * - ss, -20 °C
     - 4.088
     - 100.9 %
     - 99.6 %
     - 0.487 V
     - 1.685 nA
     - 1.669 nA
   * - ss, 85 °C
     - 4.143
     - 102.5 %
     - 100.2 %
     - 0.669 V
     - 1.697 nA
     - 1.679 nA
   * - ff, -20 °C
     - 4.158
     - 102.5 %
     - 100.2 %
     - 0.652 V
     - 1.713 nA
     - 1.696 nA
   * - ff, 85 °C
     - 4.202
     - 108.4 %
     - 100.9 %
     - 0.833 V
     - 1.720 nA
     - 1.702 nA

Over 40 fixed-seed samples the ratio of ``m14`` has a sigma of 0.293 (7.3 %) at
tt and 27 °C, and the sourcing mirror's gain a sigma of 5.02 % at one unit and
3.14 % at 63 units at ss and -20 °C, inside the 7 % of both binding rows. The
trim unit ratio has a sigma/mean of 8.36 % (tt, 27 °C) and 9.45 % (ss,
-20 °C) for ``trim_unit_8``, and 5.54 % and 6.17 % for ``trim_unit_5p6``. Divided
by √(8/7) these are 7.8 % and 8.8 %, and 5.2 % and 5.8 %, for one unit, close to
the study's 8.05 % and 9.08 %, and 5.64 % and 6.20 %, since a sigma from 40
samples is only known to about 11 %.

Hand checks
-----------

``tests/test_mirror_bench.py`` runs two of these on the schematic netlists at
tt and 27 °C. The ratio of ``m14`` must be within 10 % of 4.0 (it is 4.15,
because the diode's drain sits at 0.48 V and the outputs at 0.6 V). The spread
of 200 outputs of 25 copies of ``trim_unit_8``, each about its own copy's mean,
must be within 25 % of Pelgrom's law with the kit's threshold mismatch and the
gm/Id measured in the same run: 7.60 % against 8.10 % with seed 11. Both
tolerances fail a factor of 2, and the sigma's also fails a factor of √2.
