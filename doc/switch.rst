Switch pair
===========

Every 2R leg of a ladder ends in a switch pair that steers the leg current to
``iout`` or to ``vcm``, which both sit at 0.6 V. Each side of the pair is a
transmission gate built from unit fingers. A finger is one
``sky130_fd_pr__pfet_01v8_lvt`` (L = 0.35 µm, body at vcm) in parallel with one
``sky130_fd_pr__nfet_01v8_lvt`` (L = 0.15 µm, body at vss) of half the PMOS
width, snapped to the 0.005 µm grid and never under 0.42 µm. In the on state the
PMOS gate is at 0 V and the NMOS gate at 1.2 V. A leg side is P parallel strings
of S fingers in series. The PMOS strings and the NMOS strings are separate
series chains that meet only at the string ends. At a drop of under 1 mV every
device sits at the same bias, so this behaves like a chain of
transmission gates. At ss and -20 °C the PMOS carries nearly all of the current.

Sizing
------

The sizing sets P, S and the finger widths of the 13 legs of one ladder (b0 to
b11 and the termination ``term``), and both ladders use the same legs.
``python3 -m wader.sizing`` prints the design, and ``python3 -m wader.sizing
--write`` also writes it to ``wader/legs.py``, which the leg cells and the
benches read. The run takes about 30 s on three cores. Every figure in this
section comes from that command (ngspice 45, combined sky130 models, ss,
-20 °C), except where another command is named.

How a leg is sized
~~~~~~~~~~~~~~~~~~

Every leg must drop the same voltage d at ss and -20 °C, because a leg that
drops more than the others carries less current and its branch weight is off.
We keep d at or below 1 mV. Leg k carries 0.45 V / 2R · 2^(k-11), and ``term``
carries as much as b0. The 2R leg (two ``res_high_po_1p41`` units of
l = 85.505 µm) simulates as 38,803 Ω, so bit 11 carries 11.597 µA. A leg of P
strings of S fingers drops I · (S/P) · R·W / W, where R·W is the on-resistance of
one finger times its PMOS width W. The ratio S/P of every leg is therefore fixed
by its current:

    S/P = d · W / (I · R·W(W))

The untrimmed legs b0 to b7 and ``term`` are all built from one finger, and
their ratios are exact powers of two apart. We choose the ratio of bit 7 as
2^-m, and the finger width that gives bit 7 the drop d then follows from the
equation above. Bit 6 has twice that ratio and bit 0 has 2^(7-m), so every
untrimmed leg drops exactly the same voltage at every corner. Finger mismatch
then sets the product P·S. The random drop of a leg is σ_f / √(P·S) · d, where
σ_f is σ(R)/R of one finger. The search raises P and S together, keeping S/P,
until the random drop is within 16 µV, and the final runs must meet 20 µV
(section Checks and caveats gives the reason for the gap). In the chosen design,
for example, bit 6 needs S/P = 1/4, and four fingers (4 by 1) give
4.98 % / √4 · 643.91 µV = 16.04 µV at the design drop. On the 1 mV curve
the search saw 15.98 µV, within its target, so bit 6 stays at four fingers.

The trimmed legs b8 to b11 have S = 1 and the fewest fingers of at most
170 µm that carry the current, each leg with its own finger width. That width is
set on the grid so that the leg drops d as closely as the grid allows. A drop
difference of tens of microvolts in a trimmed branch is a fixed error that its
trim absorbs, so these legs need not share the small finger.

Finger resistance and mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

R·W comes from one ngspice run with one finger of every width between 1 and
170 µm, each with 1 mV across it. It is not flat in width:

.. list-table::
   :header-rows: 1

   * - PMOS width
     - 1 µm
     - 3 µm
     - 5 µm
     - 7 µm
     - 10 µm
     - 20 µm
     - 40 µm
     - 85 µm
     - 170 µm
   * - R·W at 1 mV (kΩ·µm)
     - 88.80
     - 94.08
     - 111.02
     - 113.28
     - 110.31
     - 108.03
     - 106.99
     - 106.45
     - 106.21

R·W rises by 20 % between 3 and 7 µm and falls slowly above that.
The PMOS model is binned at widths of 0.55, 1, 3, 5 and 7 µm, and the NMOS
model at 1, 3, 5 and 7 µm. At 5 µm R·W steps from 110.75 (at 4.995 µm) to
111.02 kΩ·µm, so a 5.000 µm finger conducts less than a 4.995 µm one. The
sizing keeps both devices of the finger off the bin edges, because which bin a
simulator picks at an edge depends on its rounding. A finger's resistance also
depends a little on its drop. Near 0.64 mV it is about 0.3 % higher
than at 1 mV, because the channel sees a little less gate drive. The search
reads the 1 mV curve, and the final runs simulate the chosen widths again at the
design drop itself, where every untrimmed leg must be within 20 µV. For the
chosen design this moves d from 641.80 µV to 643.91 µV, and the random drop of
b2, b4 and b6 from 15.98 µV to 16.04 µV.

Mismatch comes from three decks with a fixed seed each (1, 2 and 3), with
300 separate fingers at each of nine widths from 4 to 56 µm, run with
``MC_MM_SWITCH=1``. Each finger instance draws its own threshold offsets. The
widths give 18.1 to 21.3 %·√µm for σ(R)/R · √W, about the scatter that
300 samples give, and we use the pooled value of 19.51 %·√µm. That is 8.8 % for
a 4.9 µm finger, against the 8.3 % quoted in the Wader architecture (section
Units and budgets), and 4.98 % for the chosen 15.34 µm finger.

Search and choice
~~~~~~~~~~~~~~~~~

For every m from 0 to 6 the search starts at d = 1 mV and steps d down by 1 µV
to 0.5 mV. Every step gives one design, with every untrimmed leg within 16 µV of
random drop on the 1 mV curve, and we keep the one with the least area among
those with at most 1,000 extracted MOSFETs for both ladders. A leg
counts 2 sides × P·S × 2 devices, plus 4 driver devices and 4 dummies, and
each of the two ladders has 13 legs. The table gives the best design for every
ratio of bit 7 and, for comparison, the design at 1 mV.

.. list-table::
   :header-rows: 1

   * - S/P of bit 7
     - Drop
     - Finger
     - Devices
     - Area
     - Finger at 1 mV
     - Devices at 1 mV
     - Area at 1 mV
   * - 1/1
     - none within 1,000 devices
     -
     -
     -
     - 77.195 µm
     - 3,416
     - 108,420 µm²
   * - 1/2
     - none
     -
     -
     -
     - 38.790 µm
     - 1,992
     - 37,495 µm²
   * - 1/4
     - none
     -
     -
     -
     - 19.585 µm
     - 1,488
     - 20,098 µm²
   * - 1/8
     - 641.80 µV
     - 15.340 µm
     - 1,000
     - 18,837 µm²
     - 10.005 µm
     - 1,768
     - 16,527 µm²
   * - 1/16
     - 511.81 µV
     - 9.780 µm
     - 984
     - 20,197 µm²
     - 5.035 µm
     - 2,984
     - 16,117 µm²
   * - 1/32
     - none
     -
     -
     -
     - 2.115 µm
     - 7,280
     - 17,133 µm²
   * - 1/64
     - none
     -
     -
     -
     - 1.010 µm
     - 15,136
     - 18,251 µm²

The device limit decides. At 1 mV every ratio needs at least 1,488 devices.
Wide fingers (1/1 to 1/4) put long series strings into the LSB legs (b0 is
16 fingers in series even at 1/8), and narrow fingers (1/32 and 1/64) need
many fingers per leg to average out their mismatch. Lowering d helps the
untrimmed legs twice, since the finger grows as 1/d and its σ falls as √d, so
the random drop of a leg at fixed P·S falls as d^1.5. At 1/8 the legs b2, b4
and b6 get by with P·S = 4 once d is under about 642 µV on the 1 mV curve,
which brings both ladders to exactly 1,000 devices. The best 1/16 design within
the limit sits at 512 µV, where the larger trimmed legs cost about 7 % more
area. We therefore use the 15.34 µm finger (7.67 µm NMOS) with S/P = 1/8 at
bit 7. The final runs at the design drop put d at 643.91 µV and the finger at
109.02 kΩ·µm, with σ_f = 4.98 %.

The area in the search is an estimate. It counts the transistor rows
at the pitches the MOSFET rows are drawn at, which are a contacted gate pitch of
0.63 µm for the PMOS and 0.43 µm for the NMOS, and a series pitch of L + 0.25 µm
between uncontacted gates in a string. Every string is one contacted pitch plus
S - 1 series pitches long and as tall as its finger plus 0.26 µm of poly end
caps. Each leg adds two PMOS and two NMOS dummies of one contacted pitch and
10 µm² for its two inverters. Wells, guard rings and the wiring inside and
between the leg cells are not counted. On this model both ladders come to
18,836 µm² against the 15,000 µm² switch budget, with 8,100 µm² of gate. The
drawn cells are about twice that (section Layout).

Leg table
~~~~~~~~~

The design written to ``wader/legs.py``. Currents, drops and random drops are
at ss and -20 °C. Gate area counts both sides of one leg. Devices count one
leg, with its drivers and dummies.

.. list-table::
   :header-rows: 1

   * - Leg
     - Current
     - P
     - S
     - PMOS width
     - NMOS width
     - Drop
     - Random drop
     - Gate area
     - Devices
   * - b0
     - 5.663 nA
     - 1
     - 16
     - 15.340 µm
     - 7.670 µm
     - 643.91 µV
     - 8.02 µV
     - 208.62 µm²
     - 72
   * - b1
     - 11.33 nA
     - 1
     - 8
     - 15.340 µm
     - 7.670 µm
     - 643.91 µV
     - 11.34 µV
     - 104.31 µm²
     - 40
   * - b2
     - 22.65 nA
     - 1
     - 4
     - 15.340 µm
     - 7.670 µm
     - 643.91 µV
     - 16.04 µV
     - 52.16 µm²
     - 24
   * - b3
     - 45.30 nA
     - 2
     - 4
     - 15.340 µm
     - 7.670 µm
     - 643.91 µV
     - 11.34 µV
     - 104.31 µm²
     - 40
   * - b4
     - 90.60 nA
     - 2
     - 2
     - 15.340 µm
     - 7.670 µm
     - 643.91 µV
     - 16.04 µV
     - 52.16 µm²
     - 24
   * - b5
     - 181.2 nA
     - 4
     - 2
     - 15.340 µm
     - 7.670 µm
     - 643.91 µV
     - 11.34 µV
     - 104.31 µm²
     - 40
   * - b6
     - 362.4 nA
     - 4
     - 1
     - 15.340 µm
     - 7.670 µm
     - 643.91 µV
     - 16.04 µV
     - 52.16 µm²
     - 24
   * - b7
     - 724.8 nA
     - 8
     - 1
     - 15.340 µm
     - 7.670 µm
     - 643.91 µV
     - 11.34 µV
     - 104.31 µm²
     - 40
   * - b8
     - 1.4496 µA
     - 2
     - 1
     - 120.055 µm
     - 60.030 µm
     - 643.91 µV
     - 8.11 µV
     - 204.09 µm²
     - 16
   * - b9
     - 2.8993 µA
     - 3
     - 1
     - 159.945 µm
     - 79.970 µm
     - 643.92 µV
     - 5.73 µV
     - 407.86 µm²
     - 20
   * - b10
     - 5.7986 µA
     - 6
     - 1
     - 159.945 µm
     - 79.970 µm
     - 643.92 µV
     - 4.06 µV
     - 815.71 µm²
     - 32
   * - b11
     - 11.5972 µA
     - 12
     - 1
     - 159.945 µm
     - 79.970 µm
     - 643.92 µV
     - 2.87 µV
     - 1,631.43 µm²
     - 56
   * - term
     - 5.663 nA
     - 1
     - 16
     - 15.340 µm
     - 7.670 µm
     - 643.91 µV
     - 8.02 µV
     - 208.62 µm²
     - 72

One ladder has 500 devices, so both come to 1,000, which is exactly the limit.

Checks and caveats
~~~~~~~~~~~~~~~~~~

``python3 -m pytest tests/test_sizing.py`` builds b11 and b0 from
``wader/legs.py`` as P strings of S fingers, drives each with its leg current
through a 2R of two units at ss and -20 °C, and holds the simulated drop within
0.5 % of the table. Twice or half the drop fails that tolerance, and so does
b11 with its PMOS and NMOS widths swapped. The same file checks the arithmetic
of the stacks and the search, and that bad input raises an error.

Note that b2, b4 and b6 sit at 16.04 µV by design. The sign-off rows
``switch_sigma_b0`` to ``switch_sigma_b7`` and ``switch_sigma_term`` estimate
the random drop of each leg from 40 fixed-seed samples at ss and -20 °C, and a
σ from 40 samples scatters by about 11 % (one standard error). We therefore aim
the search at 16 µV, which leaves those legs 20 % under the 20 µV limit, or
about two standard errors of the estimate. The limit for the final runs and for
sign-off stays at 20 µV. The margin costs a lower d and larger trimmed legs. The
pooled σ_f itself is known to about 2 % from 2,700 fingers.

The table holds only at ss and -20 °C. At other corners every untrimmed leg
still drops the same voltage, because they share one finger and exact ratios,
but the trimmed legs move against them by the difference in R·W between the
15.34 µm finger and the wide fingers.

Layout
------

Every leg is drawn as its own cell ``sw_X`` (``sw_b0`` to ``sw_b11`` and
``sw_term``) by ``python3 -m wader prim switch --leg X``, which takes P, S and
the finger widths from ``wader/legs.py``. ``make cells`` builds all 13. The
cell has these ports:

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - leg
     - met3
     - node between the 2R and the switch pair
   * - iout
     - met3
     - output at 0.6 V, takes the leg current while code is high
   * - vcm
     - met3
     - output at 0.6 V, takes the leg current while code is low, and the body
       of the switch PMOS
   * - code
     - met2
     - the leg's bit, high steers the current to iout
   * - vdd
     - met1
     - 1.2 V supply of the drivers
   * - vss
     - met1
     - ground of the drivers and the substrate

Transistor rows
~~~~~~~~~~~~~~~

The switch devices stand in one PMOS row (``pfet_01v8_lvt``) and one NMOS row
(``nfet_01v8_lvt``), and each row is a single diffusion strip. Contacts along a
row alternate between the leg net and the side's output, and between two
contacts the S gates of one string stand in series on uncontacted diffusion.
The iout side is drawn left of a shared leg contact in the middle of the row,
and the vcm side is its mirror image on the right, so both sides see the same
surroundings. In ``sw_b3`` (P = 2, S = 4), for example, the row reads leg, four
gates, iout, four gates, leg in the middle, and then the same in mirror image.
A dummy gate at each end of a row has its gate, source and drain tied to the
end column.

The gates of one side are joined by a poly comb that carries their contacts.
The PMOS combs run below the PMOS row and the NMOS combs above the NMOS row, so
all four face the gap between the rows, and the dummy heads sit on the outer
side of each row. Series gates are 0.25 µm apart. That is the diffusion
extension of poly.7 rather than the 0.21 µm poly spacing, because Magic checks
poly.7 between stacked gates. Gates on either side of a contact are at a pitch
of 0.63 µm in the PMOS row and 0.43 µm in the NMOS row.

Wiring and drivers
~~~~~~~~~~~~~~~~~~

Met2 buses run along each row, one pair for every 6 µm of finger height and at
least one pair a row. Of a pair, one bus carries leg and the other is split in
the middle into iout on the left and vcm on the right. Met3 straps for leg,
iout and vcm cross both rows and join the buses of the two rows, and the leg,
iout and vcm pins are on these straps.

Two standard-vt inverters sit between the rows, built from ``nfet_01v8`` of
0.65 µm and ``pfet_01v8`` of 1 µm, both with L = 0.15 µm. The first turns code
into selb and the second turns selb into sel. The iout side is on while sel is
high, because its NMOS gates are on sel and its PMOS gates on selb, and the vcm
side is wired the other way round. sel and selb run as two met2 tracks from the
drivers to the combs. The driver block is flipped against the switch rows, with
its PMOS next to the switch NMOS, to keep its n-well clear of the switch well.

Wells and rings
~~~~~~~~~~~~~~~

The switch PMOS sits in an n-well tied to vcm by a closed ntap ring, and the
vcm strap lands on the top side of that ring. The body of every switch PMOS is
then within one drop of its source, so the PMOS has no body effect. The driver
PMOS has its own n-well at vdd inside a closed ntap ring, whose top side
carries only li so that the gate and drain straps of the drivers can cross it
in met1. A ptap ring on vss surrounds the whole cell.

Checks and area
~~~~~~~~~~~~~~~

``signoff run signoff/r2r.toml --only drc,lvs`` on the cells that ``make
cells`` builds from the current ``wader/legs.py`` passes all 13 cells in DRC
(KLayout and Magic) and LVS. Antenna rules are not run. The device counts are
those that LVS matched, dummies and drivers included, and the areas are the
bounding boxes of the same GDS. No corner applies to these figures.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Width × height
     - Area
   * - sw_b0
     - 72
     - 24.860 × 36.825 µm
     - 915.47 µm²
   * - sw_b1
     - 40
     - 15.990 × 36.825 µm
     - 588.83 µm²
   * - sw_b2
     - 24
     - 12.390 × 36.825 µm
     - 456.26 µm²
   * - sw_b3
     - 40
     - 16.035 × 36.825 µm
     - 590.49 µm²
   * - sw_b4
     - 24
     - 12.435 × 36.825 µm
     - 457.92 µm²
   * - sw_b5
     - 40
     - 16.125 × 36.825 µm
     - 593.80 µm²
   * - sw_b6
     - 24
     - 12.525 × 36.825 µm
     - 461.23 µm²
   * - sw_b7
     - 40
     - 16.305 × 36.825 µm
     - 600.43 µm²
   * - sw_b8
     - 16
     - 10.635 × 193.980 µm
     - 2,063.0 µm²
   * - sw_b9
     - 20
     - 11.580 × 254.110 µm
     - 2,942.6 µm²
   * - sw_b10
     - 32
     - 14.415 × 254.110 µm
     - 3,663.0 µm²
   * - sw_b11
     - 56
     - 20.720 × 254.110 µm
     - 5,265.2 µm²
   * - sw_term
     - 72
     - 24.860 × 36.825 µm
     - 915.47 µm²
   * - one ladder
     - 500
     -
     - 19,514 µm²
   * - both ladders
     - 1,000
     -
     - 39,027 µm²

The drawn cells come to about twice the row estimate of the sizing (18,836 µm²
for both ladders) and 2.6 times the 15,000 µm² switch budget in the Wader
architecture (section Units and budgets). Every leg cell carries its own rings,
its own drivers and the gap between its rows, and the NMOS row is shorter than
the PMOS row above it, which leaves empty area beside it. The trimmed legs are
also tall, with b9 to b11 at 254 µm. To approach the budget, the ladder core
will need the legs without their own rings, with one n-well and one ptap ring
for all legs of a ladder. That is work for the ladder core and is not done
here.

Drop testbench
--------------

The ``switch_drop`` testbench (``benches/switch_drop.sp``, written by
``benches/switch_drop.py`` from the leg table) puts all 13 extracted cells
side by side. Each leg is fed through its own 2R of two kit ``res_high_po``
units, and the top of that 2R follows the leg pin at a fixed offset of
0.45 V · 2^(k-11). Every leg then carries exactly its ladder current, whatever
its switch drops. A fixed source at 0.6 V plus that offset would not do,
because the switch of a low leg is about three times 2R. Both outputs are held
at 0.6 V, and the code is set high and then low. The post script
``benches/switch_drop_post.py`` turns the printed drops into the spread
figures. The deck runs with ``.option klu`` and ``gmin=1e-13``, because the
default gmin bleeds a few pA out of the 16-high stacks of b0 and ``term`` and
lowers their drop by about 1.3 µV.

The cells are extracted with wire resistance (``parasitics = "rc"``). The
wiring adds up to the leg current times a few ohms, which is 0.5 µV in b0,
8 µV in b7 and 24 µV in b11 at ss and -20 °C. These figures come from
``signoff run signoff/r2r.toml`` (extracted cells, one nominal run a corner):

.. list-table::
   :header-rows: 1

   * - Corner
     - b0
     - b7
     - b8
     - b11
     - Spread b0 to b7, term
     - Trimmed against untrimmed
   * - tt, 27 °C
     - 159.42 µV
     - 166.07 µV
     - 168.21 µV
     - 184.92 µV
     - 6.65 µV
     - 25.53 µV
   * - tt, -20 °C
     - 241.99 µV
     - 249.44 µV
     - 252.51 µV
     - 269.53 µV
     - 7.45 µV
     - 27.58 µV
   * - tt, 85 °C
     - 114.20 µV
     - 120.51 µV
     - 122.22 µV
     - 138.97 µV
     - 6.31 µV
     - 24.79 µV
   * - ss, -20 °C
     - 645.27 µV
     - 652.27 µV
     - 651.14 µV
     - 668.20 µV
     - 7.00 µV
     - 22.99 µV
   * - ss, 85 °C
     - 175.03 µV
     - 182.22 µV
     - 183.10 µV
     - 199.39 µV
     - 7.19 µV
     - 24.39 µV
   * - ff, -20 °C
     - 128.74 µV
     - 135.14 µV
     - 138.28 µV
     - 155.41 µV
     - 6.40 µV
     - 26.70 µV
   * - ff, 85 °C
     - 77.93 µV
     - 83.31 µV
     - 85.60 µV
     - 103.88 µV
     - 5.38 µV
     - 25.97 µV

Our own binding rows hold the spread to 20 µV and the trimmed legs to 100 µV at
every corner, and both pass. The two sides of a pair agree within 0.3 µV in
every nominal run. Over 40 fixed-seed samples at ss and -20 °C the drop sigma
is 9.16 µV (b0), 13.51 (b1), 17.66 (b2), 12.09 (b3), 15.37 (b4), 10.08 (b5),
16.50 (b6), 10.65 (b7) and 9.51 µV (``term``), all within the 20 µV row. A sigma from 40 samples is
only good to about 11 %, and the figures show it. An earlier revision of the
same cells, with the same devices but drawn with other bus spacings, gave
7.26, 9.89, 16.19, 13.01, 17.77, 10.95, 13.61, 10.87 and 6.84 µV, because
extraction numbers the devices differently and each draws another random
offset. An earlier table, sized for 20 µV instead of 16 µV (a 13.305 µm finger
at 744.75 µV), put b4 and b6 at 21.8 and 22.4 µV in the same bench at ss and
-20 °C, which is why the search now aims at 16 µV. One extracted sample
takes about 1.2 s in ngspice.

Crossings
~~~~~~~~~

The drop testbench was also run once, outside CI, at the crossings that the
specification's ranges allow, with ``signoff sim benches/crossings.toml
switch_drop --corner NAME`` on the extracted cells. ``benches/crossings.toml``
adds the corners below to the locked ones. The low supply is 1.08 V, which
only weakens the NMOS half of each switch, and the resistor corners move every
leg current by the same factor.

.. list-table::
   :header-rows: 1

   * - Crossing
     - b0
     - b7
     - b11
     - Spread b0 to b7, term
     - Trimmed against untrimmed
   * - ff, 85 °C, 1.08 V
     - 101.94 µV
     - 109.68 µV
     - 127.33 µV
     - 7.74 µV
     - 25.42 µV
   * - ss, -20 °C, 1.08 V
     - 670.63 µV
     - 678.23 µV
     - 695.69 µV
     - 7.59 µV
     - 25.12 µV
   * - ff, 85 °C, resistors high
     - 68.41 µV
     - 73.19 µV
     - 91.26 µV
     - 4.78 µV
     - 22.86 µV
   * - ss, -20 °C, resistors low
     - 756.30 µV
     - 764.29 µV
     - 782.97 µV
     - 7.98 µV
     - 26.73 µV
   * - ss, -20 °C, resistors high
     - 567.15 µV
     - 573.42 µV
     - 587.43 µV
     - 6.27 µV
     - 20.32 µV

Every crossing keeps both rows and the 1 mV drop budget. The largest drop is
783 µV in b11 with low resistors at ss and -20 °C, where every leg carries
about 17 % more current.
