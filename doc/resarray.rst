Unit-resistor array
===================

The array is the resistor part of the ladder core. Every unit is one
``sky130_fd_pr__res_high_po`` strip with a slotted contact head at each end, and
all units of an array are the same strip, so they match by construction. The
default unit is 1.41 µm wide with a 85.505 µm body, which gives 20 kΩ at the
models' nominal temperature of 30 °C. The poly_res marker covers exactly the
body, so Magic extracts the drawn length (``sky130_fd_pr__res_high_po_1p41``,
``l=85.505``).

The kit's model already holds the contact head, so what the extraction adds at
a head is the li and the mcon cuts up to the met1 pad. We fill the whole li of
each head with mcon, four columns by six rows on the default unit. With mcon
over the two slots only, Magic's rc extraction put 6.0 Ω between the device
terminal and the pad, and with the filled head it puts 0.87 Ω there.

Placement
---------

A placement is a grid of units with a group label on each. With
``--centroid`` the grid is cut into pairs of slots that mirror each other
through the centre, and every group takes whole pairs, so every group has its
centroid at the array's centre. The pairs are dealt out along a serpentine walk
so that each group keeps close to its share, which interleaves the groups. Two
groups of two in one row come out as ABBA. The default call splits the units
into two equal groups, ``msb`` and ``lsb``, which is the comparison the
calibration makes (one branch against the sum of the lower ones).

Dummy columns (``--dummies``) and dummy rows (``--dummy-rows``) surround the
active units. A dummy is a full unit with both heads strapped in met1 to the
guard ring, so it sits at vss. The same placement object writes the GDS, the
SPICE netlist and ``NAME.json``, which our own rules read back.

Wiring and ring
---------------

Every head is wired by the channel router (see the router notes). A channel
runs under every row of units and over the last one, so an array of any number
of rows has one channel more than it has rows. Each head pad reaches its
channel through a short met1 stub of branch width, and the router takes the
head on a met1 branch to a met2 trunk. An active head leaves its channel at the
nearer end, crosses the ring on met2 and ends in a met2 pin named after the
unit and the end (``msb3_a`` at the top, ``msb3_b`` at the bottom). The heads
of the dummy units in a channel are one net, which leaves on the left and
lands on the ring with a via, so every dummy sits at vss. Every channel is as
tall as the busiest one needs, so the rows keep one pitch. For ``ra`` that is
19 tracks (18 heads leave at each end, and vss spans the channel), and the
routing makes the cell 8,802 µm² instead of the 7,453 µm² it had with
straight stubs.

The array sits in a closed ptap ring 1 µm outside the rpm layer, which also
encloses the outer channels. The ring is the ``vss`` pin and the body terminal
of every unit.

Own rules
---------

Extraction cannot see either of these, so ``wader check --rules`` runs them on
the GDS.

.. list-table::
   :header-rows: 1

   * - Rule
     - Passes when
     - Fails on
   * - centroid
     - every group's centroid lies within 0.05 µm of the centroid of all
       active units, and every unit of the placement is in the GDS once
     - one msb unit swapped with the edge dummy (0.944 µm off in the 36-unit
       array)
   * - guard ring
     - every resistor body lies inside a closed tap ring under psdm, with
       contacts
     - the ring deleted from the GDS

Unit resistance
---------------

``benches/ra_unit.sp`` drives the 18 msb units in series and the 18 lsb units
in series with 1 µA each and prints the mean unit resistance. The figures
below come from ``signoff sim signoff/r2r.toml ra_unit --corner CORNER`` on the
extracted array. The spec corners only move the transistors, so the spread is
the body's temperature coefficient (0.514e-3/K) and the poly width shift of the
process corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Unit resistance
   * - tt, 27 °C
     - 19,970 Ω
   * - tt, -20 °C
     - 19,553 Ω
   * - tt, 85 °C
     - 20,633 Ω
   * - ss, -20 °C
     - 19,401 Ω
   * - ss, 85 °C
     - 20,473 Ω
   * - ff, -20 °C
     - 19,706 Ω
   * - ff, 85 °C
     - 20,795 Ω

At tt the hand calculation of ``wader.hand`` gives the same 19,970.28 Ω at
27 °C and 20,632.73 Ω at 85 °C, and ``tests/test_ra_bench.py`` holds ngspice
to it within 0.5 %. Mismatch was not simulated in these runs.

Mismatch
--------

The kit's mismatch model gives the body 2.06 %·µm / √(W·L) and the head 6.3 %·√µm
/ √W. For the default unit that is 37.1 Ω on the body and 11.1 Ω on the head,
so one unit has σ(ΔR/R) = 0.194 %, inside the 0.2 % budget of the ladder. The
msb half against the lsb half (18 units each) should then differ by
0.194 % · √(2/18) = 0.065 % (one sigma). ``signoff sim signoff/r2r.toml ra_unit
--corner tt_room --samples 40`` gave 0.0735 % for ``match_pct`` (and 0.0626 % in ``signoff run signoff/r2r.toml`` after the heads were filled with mcon) and 5.6 Ω for
the spread of the mean unit (hand: 6.5 Ω). With 40 samples a sigma is only
known to about 11 %, so both agree with the hand figures. The stretch row
``ra_match`` prints this figure in every sign-off run.

Ladder array
------------

``ra_ladder`` (``wader prim ladderarray --dev res_high_po -o build/ra_ladder``)
holds the resistors of both ladders of the core in one row of 74 units with a
dummy column at each end. Each ladder has 11 series units, 12 legs of two units
and a termination of two units. The subcircuit's ports are each ladder's
reference end (``refa``, ``refb``, node 11), the lower end of every 2R leg
(``la0`` to ``la11`` and ``lat`` for the termination, likewise ``lb*``) and
``vss``.

The two MSB legs take the four slots in the middle, ladder a's leg in the
central mirror pair and ladder b's in the next, so each MSB leg has its
centroid on the array's centre. Every other element of ladder a takes the next
free pairs on one side, and its twin in ladder b takes the same pairs on the
other side, going outward from the most significant element. A linear gradient
then moves a bit's weight in ladder a one way and in ladder b the other way,
so the weights of the differential output, which add the two, do not move. The
side of each element is chosen by a small subset-sum search so that each
ladder's centroid lies 0.027 µm from the centre, the closest that 37 units on a
2 µm pitch allow (``wader check --rules build/ra_ladder``). A leg keeps its two
units next to each other, so its middle link is short. Within one ladder the
legs are not centred, and a gradient does bend each ladder alone.

The ladder nodes alternate between the two channels (odd nodes above the row,
even nodes below), because a series unit joins two neighbouring nodes across
the row. A leg's first unit meets its node, its two units meet in the other
channel, and its lower end leaves straight through the outer edge of the node's
channel to a met1 pin past the ring. The reference ends leave the same way, at
the columns of their units, because a reference brought out to the end of the
channel put about 40 Ω in series with the whole ladder. Every ladder net is a
1.0 µm met2 trunk with 1.0 µm met1 branches and stubs, which puts a 3 by 3
array of via cuts at every junction instead of one cut of 4.5 Ω. Each channel
then takes 25 tracks. The ring has no met1 on its top
and bottom sides, so the leg pins can cross them. The router lays out both
channels in 3.5 ms.

The links are not of equal length, and they are not on met3. At 1.0 µm the
met2 links keep every leg inside the limit below, and a 1.0 µm met3 trunk did
worse (0.255 nA against 0.187 nA for the worst leg, with every unit at 20 kΩ
in a nodal solve of the extracted netlist), because each junction then stacks
a via2 on the via.

The cell measures 18,055 µm² and is clean in DRC, LVS and extraction with wire
resistance (``signoff run signoff/r2r.toml``). ``tests/test_ladder_array.py``
solves each ladder's netlist with every unit at 1 Ω and checks the binary leg
currents, and checks both centroids, also with an MSB unit moved to the edge,
which must fail.

Ladder resistor testbench
~~~~~~~~~~~~~~~~~~~~~~~~~

The ``ladder_res`` testbench (``benches/ladder_res.sp``, written by
``benches/ladder_res.py``) holds every leg end of the extracted ``ra_ladder`` at
0.6 V and the references at 1.05 V and 0.15 V, measures one bare kit unit in
the same run, and compares every leg current with the ideal ladder of that
unit. ``benches/ladder_res_post.py`` reports the largest error of legs 0 to 7
and the termination of both ladders twice: against the ideal ladder as it is
(``weight_error_na``), and against the ideal ladder scaled to each ladder's own
full-scale current (``weight_shape_na``). From ``signoff run
signoff/r2r.toml`` on the extracted cell with wire resistance:

.. list-table::
   :header-rows: 1

   * - Corner
     - Against the bare unit
     - Against the own full scale
     - Ladder a less ladder b
   * - tt, 27 °C
     - 0.251 nA
     - 0.022 nA
     - 0.28 nA
   * - tt, -20 °C
     - 0.262 nA
     - 0.023 nA
     - 0.29 nA
   * - tt, 85 °C
     - 0.235 nA
     - 0.020 nA
     - 0.26 nA
   * - ss, -20 °C
     - 0.266 nA
     - 0.023 nA
     - 0.30 nA
   * - ss, 85 °C
     - 0.239 nA
     - 0.021 nA
     - 0.27 nA
   * - ff, -20 °C
     - 0.258 nA
     - 0.022 nA
     - 0.29 nA
   * - ff, 85 °C
     - 0.232 nA
     - 0.020 nA
     - 0.26 nA

Every corner meets the 0.5 nA limit of the Wader design review (row 14) against
the bare unit, and the binding row ``ladder_weights`` holds it. Every leg is
still low by about the same fraction, some 0.04 %, because the heads, stubs,
branches and links add a few ohms to every unit alike. Against each ladder's
own full scale the weights stay within 0.023 nA, which the binding row
``ladder_weights_shape`` holds. Before the heads were filled and the links
widened, the same bench gave 1.01 to 1.16 nA against the bare unit. Over 40
fixed-seed samples at tt and 27 °C the full-scale currents of the two ladders
differ by a sigma of 28.6 nA, about 2.6 output LSB, from resistor mismatch
alone.
