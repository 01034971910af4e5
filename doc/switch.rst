Switch bank
===========

Every 2R leg of a ladder ends in a switch pair that steers the leg current to
``iout`` or to ``vcm``, which both sit at 0.6 V. The switches of all 26 legs of
both ladders, with their drivers, are drawn as one cell, ``sw_bank``, in one
deep n-well. Each switch is built from NMOS-led transmission-gate fingers, and
each leg shares one always-on string between its two sides, so only the last
finger of a path is steered.

Finger
------

A finger is one ``sky130_fd_pr__nfet_01v8_lvt`` in parallel with one
``sky130_fd_pr__pfet_01v8_lvt``, both at L = 0.35 µm, with the PMOS at half the
NMOS width. The NMOS sits in the isolated p-well of the deep n-well and the
PMOS in n-well islands inside the same deep n-well, and both bodies are tied to
vcm. Every terminal of a switch is then within a millivolt of its body, so
neither device sees body effect and no junction has a voltage across it. An on
finger has its NMOS gate at vdd and its PMOS gate at vss.

The NMOS leads because it conducts better once its body sits at vcm. The Wader
architecture (section Units and budgets) gives R·W at ss, -20 °C for an
``nfet_01v8_lvt`` of W = 10 µm as 38 kΩ·µm at L = 0.35 µm with its body at vcm,
against 325 kΩ·µm with its body at 0 V and 114 kΩ·µm for the PMOS of the same
length. The same table sets the length, since 0.35 µm gives the lowest R·W of
the lengths it lists. Per unit of drawn area the NMOS at this length conducts
about three times as well as the PMOS and matches better, so a leg needs far
less gate than in the PMOS-led first design (section First design).

Leg
---

A leg has P parallel paths. Each path is S - 1 always-on fingers in series from
the leg node to the leg's steering node ``m``, followed by one steering finger
to ``iout`` and one to ``vcm``. The P chain ends all join at ``m``, so a leg
reads P chains into one node, then P steering fingers from that node to iout
and P to vcm. With S = 1 there is no chain and the steering fingers start at
the leg node itself.

The NMOS and PMOS halves of the fingers stand in two separate strips, and each
strip has its own steering node (``m_n`` in the NMOS strip, ``m_p`` in the PMOS
strip). The two strips are joined only through leg, iout and vcm, so the two
halves of a finger are in parallel at the leg's ends and not at every inner
node. In the netlist the nodes appear as ``la2_mn`` and ``la2_mp`` for leg
``la2``.

The Wader architecture (section Switches) describes P strings, each with its
own always-on part and steering pair. Read strictly, that keeps the end of
every string separate. We join the P chain ends at one node instead. The drop
is the same as for P separate strings, since every finger carries I/P in either
form, and so is its first-order random part. The steering node is then one net
a strip instead of P, which needs one met2 bus over the strip instead of P. No
node floats in either code state, because the chains are always on and one
steering finger of every pair conducts.

For example, ``b2`` (P = 2, S = 8) has two chains of seven fingers from the leg
to ``m`` and two steering fingers to each output, so 18 fingers. A leg has
P·(S + 1) fingers of two devices each, and its two drivers add four devices.

Drivers
~~~~~~~

Each leg has two standard-vt inverters, ``nfet_01v8`` of 0.65 µm and
``pfet_01v8`` of 1 µm, both with L = 0.15 µm. The first turns the leg's code
bit into ``selb`` and the second turns ``selb`` into ``sel``. The steering
fingers to iout have their NMOS gate on sel and their PMOS gate on selb, and
the fingers to vcm are wired the other way round, so a high code steers the
current to iout. Standard-vt devices are used because lvt drivers leak too much
at ff, 85 °C (Wader design review, row 4).

Sizing
------

``python3 -m wader.sizing`` sizes the 13 legs of one ladder (``b0`` to ``b11``
and the termination ``term``), which both ladders share, and ``python3 -m
wader.sizing --write`` also writes the design to ``wader/legs.py``, which the
generator and the benches read. Every figure in this section comes from
``python3 -m wader.sizing --write`` at ss and -20 °C (ngspice 45, combined
sky130 models), except where another run is named. It takes about 90 s on three
worker threads.

How a leg is sized
~~~~~~~~~~~~~~~~~~

Every leg must drop the same voltage d at ss and -20 °C, because a leg that
drops more than the others carries less current and its branch weight is off.
We keep d at or below 1 mV. Leg k carries 0.45 V / 2R · 2^(k-11), and ``term``
carries as much as ``b0``. The 2R leg (two ``res_high_po_1p41`` units of
l = 85.505 µm) simulates as 38,803 Ω, so ``b11`` carries 11.597 µA. A leg drops
I · (S/P) · R·W / W, where R·W is the on-resistance of one finger times its
NMOS width W, so the ratio S/P of a leg is set by its current.

The untrimmed legs ``b0`` to ``b7`` and ``term`` are all built from one finger,
at ratios that are exact powers of two apart. If one finger carries leg m, then
S/P of leg k is exactly 2^(m-k), and every untrimmed leg drops the same voltage
at every corner. The chosen design has m = 4, so ``b4`` has S/P = 1, ``b7`` has
1/8 and ``b0`` has 16. The search states this as the S/P of bit 7 and takes the
finger width that gives bit 7 the drop d.

Mismatch then sets the product P·S. The random drop of a leg is
σ_f / √(P·S) · d, where σ_f is σ(R)/R of one finger. P and S are raised
together, keeping S/P, until the random drop is within 16 µV, and the final
runs at the design drop must meet 20 µV. The margin is there because the
sign-off rows estimate each sigma from 40 samples, which scatters by about 11 %
(one standard error). For example, ``b4`` needs S/P = 1. At the design drop two
by two would give 6.60 % / 2 · 683.34 µV = 22.5 µV, so the search takes three
by three, which gives 15.04 µV.

The trimmed legs ``b8`` to ``b11`` have S = 1 and share one wide finger, with
n, 2n, 4n and 8n fingers a side. The wide finger is at most 40 µm of NMOS, the
strip height planned for the bank's tall tier, and n is the smallest count that
reaches the drop within that width. Its width is then set on the grid so that
``b8`` drops d as closely as the grid allows. A drop difference of tens of
microvolts in a trimmed branch is a fixed error that its trim absorbs, so these
legs need not share the small finger.

Finger resistance and mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

R·W comes from one ngspice run per ratio with one finger of every width on a
grid up to 40 µm of NMOS, each with 1 mV across it. The widths are kept off the
model bin edges, which at L = 0.35 µm are at 1, 3, 5 and 7 µm for the NMOS and
at 0.55, 1, 3, 5 and 7 µm for the PMOS, because which bin a simulator picks at
an edge depends on its rounding. The table gives R·W over the NMOS width at
-20 °C, at ss for every PMOS to NMOS ratio searched and at ff for the chosen
ratio of 0.5.

.. list-table:: R·W at 1 mV and -20 °C (kΩ·µm)
   :header-rows: 1

   * - NMOS width
     - ss, 0.25
     - ss, 0.5
     - ss, 0.75
     - ss, 1
     - ff, 0.5
   * - 0.5 µm
     - 39.20
     - 39.20
     - 39.20
     - 37.02
     - 10.24
   * - 1.5 µm
     - 49.60
     - 44.24
     - 39.08
     - 35.56
     - 14.24
   * - 2.5 µm
     - 43.58
     - 38.67
     - 35.23
     - 32.36
     - 13.78
   * - 4.5 µm
     - 37.83
     - 34.54
     - 32.01
     - 30.45
     - 13.15
   * - 6.5 µm
     - 35.59
     - 32.77
     - 31.16
     - 29.37
     - 12.77
   * - 8.5 µm
     - 35.02
     - 32.70
     - 30.87
     - 28.92
     - 12.68
   * - 10.5 µm
     - 34.84
     - 32.82
     - 30.71
     - 28.71
     - 12.66
   * - 15 µm
     - 34.79
     - 32.66
     - 30.41
     - 28.45
     - 12.62
   * - 21 µm
     - 34.89
     - 32.43
     - 30.21
     - 28.28
     - 12.62
   * - 30 µm
     - 34.80
     - 32.26
     - 30.07
     - 28.15
     - 12.63
   * - 40 µm
     - 34.69
     - 32.17
     - 29.98
     - 28.08
     - 12.63

R·W is not flat in width. At ratio 0.5 it peaks at 44.24 kΩ·µm near 1.5 µm, and
the printed widths from 6.5 µm up lie between 32.17 and 32.82 kΩ·µm. The chosen
finger (4.56 µm) sits on the falling part of the curve, which is why the
untrimmed legs share one exact finger and only the trimmed legs use another
width. At 4.5 µm R·W is 7 % above that of the 40 µm finger at ss and 4 % above
it at ff, so the trimmed legs move against the untrimmed ones between corners
(section Checks and corners).

Mismatch comes from three decks with a fixed seed each (1, 2 and 3), each
holding 300 separate fingers at each of three NMOS widths, nine widths from 2.4
to 36 µm in all. The decks set ``MC_MM_SWITCH=1`` after the ``.lib`` line,
because the corner section sets it to 0. At ratio 0.5 the nine widths give
12.96 to 15.26 %·√µm for σ(R)/R · √W, and we use the value pooled over the
widths. The pooled values are 15.03, 14.10, 13.37 and 12.76 %·√µm at ratios
0.25, 0.5, 0.75 and 1. The chosen 4.56 µm finger has σ_f = 6.60 %.

Search and choice
~~~~~~~~~~~~~~~~~

For every ratio (0.25, 0.5, 0.75 and 1) and every S/P of bit 7 from 1/1 to
1/64, the search steps d from 1 mV down to 0.5 mV by 1 µV. Every step gives one
design, and we keep the one with the least estimated area among those that meet
two limits.

The device count of both ladders must stay at or under 1,000. A leg counts
2·P·(S + 1) switch devices and 4 driver devices, and the count of both ladders
adds an allowance of 24 devices for dummy gates. PMOS strips must be at least
1.9 µm wide, because a narrower strip cannot hold the four met2 buses (iout,
vcm, leg and m) that the bank runs over it. The strip rule ruled out the 0.25
ratio's best design, which had 1.25 µm PMOS strips under a 5.005 µm NMOS (found
by the same search with the strip rule off).

The area is an estimate. A leg is as long as its gates at a contacted pitch of
0.63 µm and a series pitch of 0.60 µm, and as tall as both strips plus 6 µm,
and it adds 10 µm² for its drivers. Wells, rings, taps and wiring are not
counted. The best design for every ratio is:

.. list-table::
   :header-rows: 1

   * - PMOS to NMOS
     - σ(R)/R · √W
     - S/P of bit 7
     - Drop on the 1 mV curve
     - Finger (NMOS/PMOS)
     - Wide finger
     - Devices
     - Estimated area
   * - 0.25
     - 15.03 %·√µm
     - 1/4
     - 658.98 µV
     - 9.600/2.400 µm
     - 2 × 38.175 µm
     - 900
     - 7,373 µm²
   * - 0.5
     - 14.10 %·√µm
     - 1/8
     - 684.66 µV
     - 4.560/2.280 µm
     - 2 × 34.105 µm
     - 908
     - 6,841 µm²
   * - 0.75
     - 13.37 %·√µm
     - 1/8
     - 693.29 µV
     - 4.210/3.155 µm
     - 2 × 31.420 µm
     - 908
     - 7,225 µm²
   * - 1
     - 12.76 %·√µm
     - 1/8
     - 704.35 µV
     - 3.955/3.955 µm
     - 2 × 28.980 µm
     - 908
     - 7,547 µm²

Above 0.5 a wider PMOS improves R·W and σ but costs more height than it saves
in length, and below 0.5 the strip rule forces a wider finger, so ratio 0.5
wins. At that ratio the best design for every S/P of bit 7, with the design at
1 mV for comparison, is:

.. list-table::
   :header-rows: 1

   * - S/P of bit 7
     - Drop
     - Finger (NMOS/PMOS)
     - Devices
     - Estimated area
     - NMOS width at 1 mV
     - Devices at 1 mV
     - Area at 1 mV
   * - 1/1
     - none within 1,000 devices
     -
     -
     -
     - 23.465 µm
     - 1,980
     - 23,560 µm²
   * - 1/2
     - none
     -
     -
     -
     - 11.880 µm
     - 1,332
     - 10,461 µm²
   * - 1/4
     - 672.83 µV
     - 8.815/4.405 µm
     - 900
     - 7,908 µm²
     - 5.985 µm
     - 1,264
     - 7,577 µm²
   * - 1/8
     - 684.66 µV
     - 4.560/2.280 µm
     - 908
     - 6,841 µm²
     - 3.330 µm
     - 1,996
     - 8,945 µm²
   * - 1/16
     - none
     -
     -
     -
     - 1.870 µm
     - 3,012
     - 10,610 µm²
   * - 1/32
     - none
     -
     -
     -
     - 1.130 µm
     - 4,616
     - 13,532 µm²
   * - 1/64
     - none
     -
     -
     -
     - 0.425 µm
     - 9,864
     - 23,598 µm²

No design at 1 mV fits 1,000 devices. Lowering d helps the untrimmed legs
twice, since the finger grows as 1/d and its σ falls as √d, so the random drop
at a fixed P·S falls as d^1.5 and fewer fingers are needed.

We use ratio 0.5 with a 4.56 µm NMOS and 2.28 µm PMOS finger and S/P = 1/8 at
bit 7. The search found it at 684.66 µV on the 1 mV curve. The final runs
simulate R·W again at the design drop until the drop settles, which puts d at
683.34 µV and the finger at 34.39 kΩ·µm, with σ_f = 6.60 %. The wide finger is
34.105 µm of NMOS and 17.05 µm of PMOS, and ``b8`` to ``b11`` have 2, 4, 8 and
16 fingers a side.

Leg table
~~~~~~~~~

The table is the design written to ``wader/legs.py``. Currents, drops and
random drops are at ss and -20 °C. Gate area counts the switch fingers of one
leg, and devices count one leg with its drivers.

.. list-table::
   :header-rows: 1

   * - Leg
     - Current
     - P
     - S
     - NMOS width
     - PMOS width
     - Drop
     - Random drop
     - Gate area
     - Devices
   * - b0
     - 5.663 nA
     - 1
     - 16
     - 4.560 µm
     - 2.280 µm
     - 683.34 µV
     - 11.28 µV
     - 40.70 µm²
     - 38
   * - b1
     - 11.33 nA
     - 1
     - 8
     - 4.560 µm
     - 2.280 µm
     - 683.34 µV
     - 15.95 µV
     - 21.55 µm²
     - 22
   * - b2
     - 22.65 nA
     - 2
     - 8
     - 4.560 µm
     - 2.280 µm
     - 683.34 µV
     - 11.28 µV
     - 43.09 µm²
     - 40
   * - b3
     - 45.30 nA
     - 2
     - 4
     - 4.560 µm
     - 2.280 µm
     - 683.34 µV
     - 15.95 µV
     - 23.94 µm²
     - 24
   * - b4
     - 90.60 nA
     - 3
     - 3
     - 4.560 µm
     - 2.280 µm
     - 683.34 µV
     - 15.04 µV
     - 28.73 µm²
     - 28
   * - b5
     - 181.2 nA
     - 4
     - 2
     - 4.560 µm
     - 2.280 µm
     - 683.34 µV
     - 15.95 µV
     - 28.73 µm²
     - 28
   * - b6
     - 362.4 nA
     - 8
     - 2
     - 4.560 µm
     - 2.280 µm
     - 683.34 µV
     - 11.28 µV
     - 57.46 µm²
     - 52
   * - b7
     - 724.8 nA
     - 8
     - 1
     - 4.560 µm
     - 2.280 µm
     - 683.34 µV
     - 15.95 µV
     - 38.30 µm²
     - 36
   * - b8
     - 1.4496 µA
     - 2
     - 1
     - 34.105 µm
     - 17.050 µm
     - 683.31 µV
     - 11.66 µV
     - 71.62 µm²
     - 12
   * - b9
     - 2.8993 µA
     - 4
     - 1
     - 34.105 µm
     - 17.050 µm
     - 683.31 µV
     - 8.25 µV
     - 143.23 µm²
     - 20
   * - b10
     - 5.7986 µA
     - 8
     - 1
     - 34.105 µm
     - 17.050 µm
     - 683.31 µV
     - 5.83 µV
     - 286.47 µm²
     - 36
   * - b11
     - 11.5972 µA
     - 16
     - 1
     - 34.105 µm
     - 17.050 µm
     - 683.31 µV
     - 4.12 µV
     - 572.94 µm²
     - 68
   * - term
     - 5.663 nA
     - 1
     - 16
     - 4.560 µm
     - 2.280 µm
     - 683.34 µV
     - 11.28 µV
     - 40.70 µm²
     - 38

One ladder has 442 devices, so both ladders have 884, which is also the number
of instances in the bank's netlist. With the allowance of 24 for dummy gates
the sizing counts 908 against the limit of 1,000. The bank draws no dummy
gates, so the allowance is unused. Both ladders have 2,795 µm² of gate, and the
sizing estimates 6,841 µm² of strips and drivers against our own area target of
10,000 µm² (section Area gives the drawn figure).

Checks and corners
~~~~~~~~~~~~~~~~~~

``python3 -m pytest tests/test_sizing.py`` builds ``b11`` and ``b0`` from
``wader/legs.py`` as P chains into one steering node with P steering fingers a
side, drives each with its leg current through a 2R of two units at ss and
-20 °C, and holds the simulated drop within 0.5 % of the table. Twice or half
the drop fails that tolerance, and so does ``b11`` with its NMOS and PMOS
widths swapped. The same file checks that the untrimmed legs share one finger
at exact power-of-two ratios, that the trimmed legs stand at n, 2n, 4n and 8n
wide fingers, the arithmetic of the counts and of the search, and that bad
input raises an error.

The table holds only at ss and -20 °C. At other corners every untrimmed leg
still drops the same voltage, because they share one finger and exact ratios,
but the trimmed legs move against them by the difference in R·W between the
4.56 µm finger and the wide finger.

Layout
------

``python3 -m wader prim switchbank -o build/sw_bank`` draws ``sw_bank``, the
switches of all 26 legs of both ladders with their drivers, from
``wader/legs.py``. ``make cells`` builds it. It is one cell rather than two
banks that abut, because the legs of the two ladders interleave in the order in
which the resistor array presents its leg ends, and two deep n-wells need
6.3 µm between them, more than the array's leg pitch allows. Both ladders'
switches therefore share one deep n-well, which is on vcm for both.

Tiers and blocks
~~~~~~~~~~~~~~~~

The legs stand in three blocks side by side, 1.65 µm apart. The centre block is
one tall tier with the eight trimmed legs ``la8 la9 la10 la11 lb11 lb10 lb9
lb8``, which is the middle of the array's order. The left and right blocks are
stacks of short tiers that hold the untrimmed legs of the two ends of the
array, with as many tiers as make them about as high as the centre tier (five
each with this leg table). From left to right the array's order is ``lat lb0
lb1 lb2 lb3 lb4 lb5 la6 la7``, then the centre block, then ``lb7 lb6 la5 la4
la3 la2 la1 la0 lbt``.

The untrimmed legs are dealt onto the tiers of their block by a small search.
Every tier keeps its legs in the array's order from left to right, and the
search takes the deal with the shortest longest tier in which the leg pins can
still step right by one track pitch along the upper edge in the array's order,
each pin within its own leg and with two tracks of that leg left free for its
other wires. Which tier stands where does not change the order of the pins, so
the tiers with the most leg tracks go to the top, where those tracks are
shortest. With this leg table the left block holds ``lb2`` in its lowest tier,
then ``lat lb5``, ``lb3 lb4``, ``lb1 la6`` and ``lb0 la7`` at the top, and the
right block holds ``lb6``, ``la5 lbt``, ``la4 la0``, ``la3 la2`` and ``lb7
la1`` from the bottom up.

A tier is one NMOS strip with one PMOS strip above it, 1.7 µm apart, and the
legs of a tier share one finger. In each strip a leg has a chain island (when
S > 1) left of a steering island, each a single diffusion strip. The chain
island alternates contacts between ``m`` and the leg, with S - 1 gates in
series between two contacts, so neighbouring chains share their contacts. The
steering island is mirror-symmetric about its middle contact, which is ``m``:
its left half holds the P gates that steer to iout (si), its right half the P
gates that steer to vcm (sv). ``b3`` (P = 2) reads m, si, iout, si, m, sv, vcm,
sv, m. Every iout contact then has a vcm contact in its mirror place, so a leg
carries the same current whichever way it is steered, also in Magic's
extraction, which gives a contact column at the end of an island another
resistance to its device than one shared by two gates. An earlier order, iout,
si, m, sv, vcm with every second pair mirrored, put the iout contacts of the
trimmed legs at the island ends and read 46 µV more toward iout than toward vcm
on the extracted ``b8`` at ss and -20 °C.

The steering gates of a side are tied by a poly comb, and every strip has its
sel comb above it and its selb comb below it. The chain gates have their own
combs, below the NMOS strip to a vdd rail and above the PMOS strip to a vss
rail, both in met1 along the tier. Series gates are 0.25 µm apart, which is the
diffusion extension of poly.7 rather than the 0.21 µm poly spacing, because
Magic checks poly.7 between stacked gates.

Taps
~~~~

A bank is too large for its rings alone to meet Magic's latch-up rules, which
need every n-diffusion within 15 µm of a p-tap (LU.2, and LU.2.1 inside a deep
n-well) and every p-diffusion within 15 µm of an n-tap (LU.3). The KLayout deck
has no such rule. Every strip therefore has a tap column before each leg and
after the last one, ptap on vcm in the NMOS strips and ntap on vcm in the PMOS
strips, each joined to the vcm bus of the leg to its right. Under the drivers a
ptap strip runs beneath their vss rail.

Frame
~~~~~

The deep n-well is closed by an n-well ring on vcm with an ntap ring in it.
Inside that, a ptap ring on vcm surrounds the isolated p-well, and both rings
are bridged in met1 on the left and right. The lower sides of both rings carry
li only, so that the drivers' channel can run over them in metal. The PMOS
strips of every tier stand in their own n-well island inside the deep n-well. A
ptap ring on vss surrounds the whole cell, drivers included.

Wiring
~~~~~~

Met2 buses run along every strip in sets of four, iout, vcm, leg and m, one set
for every 6 µm of strip height and at least one. Every bus belongs to one leg
and runs from the tap column on its left to the next one, so no two legs share
a piece of wire before the met4 below. The legs of a tier still share its met4
bands, and every leg shares the spines and bars, so with complementary codes
each leg's drop follows the currents of the other legs. Two more met2 buses run
along each leg over its sel and selb combs, so a track anywhere above the leg
can land on them.
The first bank ran iout and vcm along whole tiers, and each leg's drop then
followed the currents of its neighbours: ``la1``, which shares a tier with
``lb7``, read 9.4 µV low at ss and -20 °C, and ``switch_spread`` came to
30.3 µV on the extracted bank.

The vertical wiring is met3 on one grid of tracks 0.33 µm wide at a pitch of
0.63 µm. Every vertical has a window in x, and ``wader/tracks.py`` gives each
one a free track inside its window. The supplies of the chain rails are placed
first, then the leg tracks in the array's order, each right of the one before,
so the leg pins stand along the upper edge in that order, then each leg's sel
and selb tracks three tracks apart, as its drivers' outputs stand, and then
the rest, longest first. A leg's iout and vcm buses rise on short stubs to two
met4 bands over its own tier, iout along the tier's lower edge and vcm along
its upper edge, 4 µm wide over the short tiers and 12 µm over the tall one. The
bands end on met4 spines in the gaps between the blocks and at the outer edges
of the frame, iout and vcm spines taking turns, and the iout spines meet in a
bar under the tiers and the vcm spines in a bar over them, so no two nets cross
on met4. The leg's own current climbs to its pin on one track for every 0.3 µA
of an untrimmed leg (``b6`` takes two, ``b7`` three) and for every 5 µm of a
trimmed one, because that wire adds to the leg's drop. Vias go in columns along
each track, as many as the metal below is tall.

Driver rows
~~~~~~~~~~~

The drivers stand below the deep n-well in one row under the whole bank. A
leg's two inverters are drawn as one pair that shares its supply contact, so
its strips read selb, the gate from code, vdd, the gate from selb, sel (or the
mirror image), 2.13 µm wide. Each pair stands under its leg's sel and selb
tracks, its outputs rising to the tracks nearest them, and the pairs keep four
tracks apart and clear of the vdd tracks that pass down beside them. A channel
of the router joins the outputs to the ends of the tracks, running over the
lower sides of the frame rings. The row's n-well keeps 4.5 µm from the deep
n-well (nwell.7) and sits inside one ntap ring on vdd. The code inputs come up
on met3 from the lower edge to the gate that takes them. The first row of
single inverters, three groups of them at 1.89 µm a slot, was wider than the
side blocks, and its channel took 5.2 µm.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Layer and place
     - Function
   * - ``la0`` to ``la11``, ``lat``
     - met3, upper edge
     - leg nodes of ladder A, between each 2R and its switch
   * - ``lb0`` to ``lb11``, ``lbt``
     - met3, upper edge
     - leg nodes of ladder B
   * - ``iout``
     - met4, bar under the tiers
     - takes the current of every leg whose code is high
   * - ``vcm``
     - met4, bar over the tiers
     - takes the current of every leg whose code is low, and the body of
       every switch device
   * - ``da0`` to ``da11``, ``ta``
     - met3, lower edge
     - codes of ladder A and its termination, high steers to iout
   * - ``db0`` to ``db11``, ``tb``
     - met3, lower edge
     - codes of ladder B and its termination
   * - ``vdd``
     - met1, drivers' supply bar
     - 1.2 V supply of the drivers and the chain gates
   * - ``vss``
     - met1, outer ring
     - ground of the drivers, the chain gates and the substrate

The leg pins stand along the upper edge in the order of the array's leg ends,
so the bank can sit along the lower edge of the resistor array.

Single-leg cells
~~~~~~~~~~~~~~~~

``python3 -m wader prim switch --leg b0 -o build/sw_b0`` draws one leg of the
table alone, with the same generator and a bank of one leg, in its own deep
n-well with its own frame, drivers and outer ring. Its ports are ``leg``,
``iout``, ``vcm``, ``code``, ``vdd`` and ``vss``. ``make cells`` builds
``sw_b0`` and ``sw_term`` this way, so that the primitive is signed off on its
own as well as in the bank.

Area
----

``sw_bank`` is 143.32 µm by 69.56 µm, or 9,969 µm². That is the bounding box,
which ``signoff run signoff/r2r.toml`` reports as ``sw_bank.area_um2`` and our
own row ``switch_bank_area`` holds to 10,000 µm² for the switch legs of both
ladders with their drivers. The sizing estimated 6,841 µm² of strips and
drivers. These parts were measured with klayout.db on the GDS of ``make
cells``:

.. list-table::
   :header-rows: 1

   * - Part
     - Size
     - Area
   * - whole cell
     - 143.32 × 69.56 µm
     - 9,969 µm²
   * - deep n-well
     - 141.05 × 59.56 µm
     - 8,401 µm²
   * - the eleven tiers (lvt marker)
     -
     - 6,834 µm²
   * - switch gates (diffusion under poly in the deep n-well)
     -
     - 2,795 µm²
   * - below the deep n-well, across the cell
     - 143.32 × 8.87 µm
     - 1,271 µm²

The tiers come to about the sizing's estimate, and the rest is what the
estimate leaves out: the frame, which adds about 2.5 µm on every side of the
tiers for the vcm ptap ring and the n-well ring with its ntap ring, the gaps
between the blocks, the chain rails, the space beside the shorter tiers of each
side block, and the tap columns. Below the deep n-well stand the channel, the
row of driver pairs with its vss rail and ptap strip, and the lower side of the
outer ring. The driver n-well is 4.55 µm below the deep n-well, where nwell.7
asks for 4.5 µm, so the lower strip is as low as that rule lets it be. Beside
and above the deep n-well there are 1.135 µm for the n-well ring's overlap and
the vss ring. The margin under the row's 10,000 µm² is 31 µm², so a layout
change that adds a tenth of a micrometre to the width or the height breaks it.

The layout reached this in three steps, each measured with the same GDS
bounding box. The first bank, with iout and vcm buses shared along each tier
and single inverters in three groups, was 11,184 µm², then 9,988 µm² after a
tighter frame and a better deal of the legs onto tiers. Giving every leg its
own iout and vcm buses and met4 bands, which the spread needed, took it to
10,319 µm², and the row of inverter pairs brought it back to 9,969 µm².

Drop testbench
--------------

The ``switch_drop`` testbench (``benches/switch_drop.sp``, written by
``benches/switch_drop.py`` from the leg table and the bank's ports) runs the
extracted ``sw_bank``, with wire resistance (``parasitics = "rc"``). Each of
the 26 legs is fed through its own 2R of two kit ``res_high_po_1p41`` units,
and the far end of that 2R follows the leg pin at the ladder's node voltage for
that leg, 0.45 V · 2^(k-11). Every leg then carries exactly its ladder current,
whatever its switch drops. A source fixed at 0.6 V plus that voltage would not
do, because the switch of a low leg is several times 2R. Ladder B's legs hang
below 0.6 V, so their offsets are negative, and their drops are printed as
magnitudes so that both ladders read alike.

Both outputs are held at 0.6 V. All code pins share one source, and the bench
solves one operating point with every code high and one with every code low, so
each leg is measured steered to iout and steered to vcm. The deck uses KLU with
reltol at 1e-6, because the default reltol stops Newton at 600 µV on a 0.6 V
node. ``benches/switch_drop_post.py`` turns the printed drops into the spread
figures, over both ladders and the worse code state.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - ``switch_spread``
     - largest drop difference among ``b0`` to ``b7`` and ``term``
     - 20 µV at every corner
   * - ``switch_trim_spread``
     - largest drop difference between a trimmed and an untrimmed leg
     - 100 µV at every corner
   * - ``switch_sigma_b0`` to ``switch_sigma_b7``, ``switch_sigma_term``, and
       ``switch_sigma_b_b0`` to ``switch_sigma_b_term`` for ladder B
     - drop sigma of each untrimmed leg steered to iout, over 40 fixed-seed
       samples
     - 20 µV at ss, -20 °C
   * - ``switch_bank_area``
     - bounding box of ``sw_bank``
     - 10,000 µm²
   * - ``switch_drop_b0`` to ``switch_drop_term`` (stretch)
     - drop of each leg steered to iout
     - 1,000 µV
   * - ``switch_sides`` (stretch)
     - largest difference of one leg's drop between the two code states
     - printed

The figures below come from ``signoff run signoff/r2r.toml`` on the extracted
bank of 9,969 µm² (one nominal run a corner, 40 fixed-seed samples at ss and
-20 °C for the sigma rows). Drops are in µV, steered to iout. Ladder B's drops
are magnitudes.

.. list-table::
   :header-rows: 1

   * - Corner
     - A ``b0``
     - A ``b7``
     - A ``b8``
     - A ``b11``
     - B ``b0``
     - B ``b11``
     - ``switch_spread``
     - ``switch_trim_spread``
     - ``switch_sides``
   * - tt, 27 °C
     - 304.7
     - 318.1
     - 342.6
     - 347.5
     - 302.5
     - 347.0
     - 13.63
     - 45.97
     - 3.36
   * - tt, -20 °C
     - 392.9
     - 406.5
     - 435.7
     - 440.2
     - 389.7
     - 438.6
     - 13.81
     - 50.90
     - 3.74
   * - tt, 85 °C
     - 254.7
     - 267.8
     - 291.5
     - 296.5
     - 252.9
     - 296.4
     - 13.28
     - 44.69
     - 3.00
   * - ss, -20 °C
     - 683.3
     - 696.5
     - 721.8
     - 724.8
     - 674.9
     - 717.7
     - 13.54
     - 46.06
     - 4.91
   * - ss, 85 °C
     - 348.8
     - 361.8
     - 380.5
     - 385.2
     - 346.5
     - 384.6
     - 13.30
     - 39.51
     - 3.23
   * - ff, -20 °C
     - 255.6
     - 269.2
     - 297.7
     - 302.9
     - 253.5
     - 302.5
     - 13.84
     - 50.50
     - 3.32
   * - ff, 85 °C
     - 195.4
     - 208.4
     - 234.5
     - 239.8
     - 193.8
     - 239.9
     - 13.18
     - 47.21
     - 2.93

The spread is nearly the same at every corner because most of it is wiring:
``b7`` carries 0.72 µA and reads about 13 µV more than ``b0`` on its leg track
and its stubs, while the switches themselves agree within 0.7 µV on the
schematic. These figures hold with both ladders steered to the same side, where
their currents cancel in iout and vcm. With complementary codes, as in use,
each ladder's whole current crosses the bank's shared iout and vcm metal, and
the drops of ``b0`` to ``b7`` and ``term`` spread by more than the row's 20 µV
at every corner. Over the 40 samples at ss and -20 °C the largest drop sigma is
19.03 µV (ladder A's ``b1``), then 17.39 µV (ladder B's ``b1``) and 16.69 µV
(A's ``b3``), against the 20 µV of the rows. These legs have P·S = 8 and a
predicted sigma of 15.95 µV, and a sigma from 40 samples scatters by about
11 %, so their margin is small. The off side of ``sw_b0`` and ``sw_term``
passes 0.00077 pA into iout at ff and 85 °C, which is one rounding step of the
print with wire resistance in the netlist, so it is an upper bound. Ladder A's
legs drop 0.7 to 7.6 µV more than ladder B's (stretch row
``switch_gain_drop``), most at ss and -20 °C.

Supply sensitivity
------------------

The NMOS of a finger has a gate drive of vdd - 0.6 V, while the PMOS's gate
drive does not depend on vdd, so the NMOS-led finger loses conductance as vdd
falls. Every leg is built from the same finger, so the drops stay equal at any
supply and a low vdd costs gain, but the random drop grows with the drop
itself. The Wader architecture (section Units and budgets) expects the switch
rows to hold down to a vdd of about 1.17 V at ss and -20 °C, and the datasheet
will give that lowest vdd. The specification holds at 1.2 V, and the
architecture accepts this sensitivity because the area limit is binding.

The crossings were run once by hand outside CI, with ``signoff sim
benches/crossings.toml switch_drop --corner NAME`` on the extracted bank, one
nominal run and the 40 fixed-seed samples of the sigma rows at each corner.
``benches/crossings.toml`` adds these corners to the locked ones. The stretch
rows ``switch_sigma_low_b0`` to ``switch_sigma_low_term`` print the random drop
at 1.14 V in every sign-off run.

.. list-table::
   :header-rows: 1

   * - Crossing
     - A ``b0`` drop
     - ``switch_spread``
     - ``switch_trim_spread``
     - largest drop sigma
     - rows that miss
   * - ss, -20 °C, 1.20 V (locked)
     - 683.3 µV
     - 13.54 µV
     - 46.06 µV
     - 19.03 µV (A ``b1``)
     - none
   * - ss, -20 °C, 1.19 V
     - 794.7 µV
     - 13.44 µV
     - 48.88 µV
     - 22.94 µV (A ``b1``)
     - sigma of A ``b1``, ``b3`` and B ``b1``
   * - ss, -20 °C, 1.18 V
     - 926.2 µV
     - 13.40 µV
     - 54.54 µV
     - 27.53 µV (A ``b1``)
     - sigma of six legs
   * - ss, -20 °C, 1.17 V
     - 1,079.7 µV
     - 13.44 µV
     - 64.56 µV
     - 32.85 µV (A ``b1``)
     - sigma of most legs
   * - ss, -20 °C, 1.14 V
     - 1,672.0 µV
     - 14.48 µV
     - 141.89 µV
     - 53.02 µV (A ``b1``)
     - every sigma row, trim spread
   * - ss, -20 °C, 1.08 V
     - 2,987.3 µV
     - 21.46 µV
     - 589.82 µV
     - 106.16 µV (A ``b1``)
     - every row
   * - ff, 85 °C, 1.08 V
     - 436.9 µV
     - 18.83 µV
     - 49.78 µV
     - 5.20 µV
     - none
   * - ss, -20 °C, resistors low
     - 802.2 µV
     - 15.80 µV
     - 53.93 µV
     - 22.36 µV (A ``b1``)
     - sigma of A ``b1``
   * - ss, -20 °C, resistors high
     - 599.9 µV
     - 11.93 µV
     - 40.52 µV
     - 16.69 µV
     - none
   * - ff, 85 °C, resistors high
     - 171.6 µV
     - 11.59 µV
     - 41.48 µV
     - 1.83 µV
     - none

At ss and -20 °C the switch rows hold at 1.20 V and no lower: at 1.19 V the
sigma of ``b1`` and ``b3`` already passes 20 µV. That is the lowest vdd for
the datasheet, below the Wader architecture's estimate of about 1.17 V, because
the legs with P·S = 8 sit at 19 µV at 1.2 V in these samples against the
15.95 µV that the sizing predicts. Low resistors at ss and -20 °C carry 17 %
more current and push ``b1`` to 22.36 µV. Each of these misses is listed on
the pending list. A larger P·S for those legs, or a lower drop, would cost
devices or area that the bank does not have: the sizing aimed at 14 µV instead
of 16 µV (``python3 -m wader.sizing`` with ``SEARCH_RANDOM_UV`` at 14) keeps
908 devices but grows the strip estimate from 6,841 to 7,320 µm², which would
take the bank past its 10,000 µm².

First design
------------

The first switch cells were PMOS-led. A finger was one ``pfet_01v8_lvt`` of
15.34 µm at L = 0.35 µm with its body at vcm, in parallel with one
``nfet_01v8_lvt`` of 7.67 µm at L = 0.15 µm with its body at vss, and each side
of a leg was P full strings of S fingers. The sizing, by the same method, put
S/P at 1/8 for bit 7 and the drop at 643.91 µV at ss and -20 °C, with ``b0``
and ``term`` at 1 by 16 and ``b11`` at 12 wide fingers of 159.945 µm. Each leg
was its own cell, ``sw_b0`` to ``sw_b11`` and ``sw_term`` (two names that the
single-leg cells of the present design now carry), with its own n-well, rings
and drivers. The 26 cells of both ladders came to 39,027 µm² and 1,000 devices.
In ``signoff run signoff/r2r.toml`` on those cells the spread of ``b0`` to
``b7`` and ``term`` stayed within 7.45 µV and the trimmed legs within 27.58 µV
of the others over the seven corners, and the largest drop sigma over 40
samples at ss and -20 °C was 17.66 µV (``b2``).

It was replaced for two reasons. The cells were about four times the 10,000 µm²
of the area plan (the Wader architecture, section Area plan), with half of each
cell spent on its own rings and drivers. And a netlist composed of the
extracted parts converged far too slowly, at 22 s for each operating point
after a code change, because the off side of every full string leaves its inner
nodes floating between off devices (the Wader architecture, section Units and
budgets). The shared chains of the present design leave no such node.
