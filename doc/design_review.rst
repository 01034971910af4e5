Design review
=============

The Wader design review worked concrete failing cases through the Wader
architecture. Rows 1 to 8 come from its first round. Rows 9 to 11 are the three
cases that its second round filed with the requirements. They were found by
reading the plan and are run here as behavioural studies (below). Rows 12 to 16
are the faults in ordinary operation from the same round, worked there with
small ngspice decks and a nodal model of both ladders.
Rows 19, 20 and 22 come from its third round and are held by the trim cells.
The other rows of that round are not listed here yet. Rows 23 to 29 come from
its fourth round, and rows 30 to 32 from the review of the shared switch
stacks that followed it (Wader design review, fourth round). Row 33 belongs to
the trim bank and is not listed here yet.

The lvt switches are the first part of ``r2r_core`` to be built. They are now
one switch bank, ``sw_bank``, which holds the NMOS-led legs of both ladders in
one deep n-well and replaces the 13 PMOS-led leg cells of the first design.
Rows 1, 4 and 13 now point at the bank's sizing, its generator tests and its
rows in the sign-off configuration, and so do the switch parts of rows 23 to
32. The figures of those rows on the extracted ``sw_bank`` are given in the
Switch bank notes (section Drop testbench). The parsing of row 7 is checked by
``tests/test_cli.py``. Every other row, and the parts of rows 1, 4 and 13 that
need the trim DACs, the ladder or the linearity bench, points at a bench that
is not built yet and at its open item on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 3 30 8 35 24

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Trimmed and untrimmed legs had different switch drops (5.9 mV against
       0.36 mV at ss, -20 °C). Branch 8 came out 137 nA short, and
       calibration grew that to 763 nA at the MSB against a trim reach of
       ±126 nA, so dnl, inl, both yield rows and both injection rows fail at
       ss and tt.
     - blocker
     - Every one of the 13 legs runs at one current density and one drop, at
       most 1 mV at ss, -20 °C. Legs 0 to 7 and the termination are parallel
       and series stacks of one unit switch finger.
     - ``wader/sizing.py`` gives all 13 legs one drop at ss, -20 °C
       (683.34 µV), from one finger in legs 0 to 7 and the termination and
       from one wide finger in legs 8 to 11. The sign-off rows
       ``switch_spread`` (largest drop difference among legs 0 to 7 and the
       termination, at most 20 µV, seven corners) and ``switch_trim_spread``
       (trimmed legs against those, at most 100 µV) check it on the extracted
       ``sw_bank``, both ladders and both code states. Nominal calibration at
       ss_cold on the schematic, with no trim code at the end of its range,
       is not built yet: ``brief:cell:switch_pair``. The linearity bench is
       not built yet: ``r2r:spec:dnl``, ``r2r:spec:inl``.
   * - 2
     - With equal-density switches (about 16,000 µm of PMOS) the area adds up
       to 53,000 to 60,000 µm² at a loose pitch.
     - major
     - Switches at the densest contacted pitch and dummy columns instead of
       full dummy rows, for a budget of 47,000 µm². If area and DNL yield
       still conflict, three recorded attempts decide and no limit is eased.
     - Area row from the first full generation. Not built yet:
       ``r2r:spec:area``.
   * - 3
     - CI time. About 98 operating points per sample at 2,500 to 6,500
       devices gives 37 to 135 s per sample, and 240 samples take 19 to
       68 min on 8 cores.
     - major
     - At most 2,500 extracted MOSFETs (wide fingers) and at most 45
       operating points per sample (one reference per branch, untrimmed
       weights from the trim-0 runs, carry checks only in nominal runs).
     - One extracted linearity sample timed at ss_cold before the sample
       count is fixed. Not run yet: ``r2r:spec:dnl_yield``.
   * - 4
     - trim_current measured on a shared vdd includes the leakage of lvt
       drivers (133 nA/µm off pfet_01v8_lvt at ff, 85 °C).
     - major
     - Drivers and trim logic use nfet_01v8 and pfet_01v8. The trim DACs and
       their bias get their own supply pin (vdd_trim), and the row measures
       vdd_trim and ibias.
     - The switch drivers of ``sw_bank`` are ``nfet_01v8`` and
       ``pfet_01v8``, checked on the bank's netlist by
       ``test_every_switch_body_is_vcm_and_drivers_are_standard_vt`` in
       ``tests/test_switch.py``. vdd_trim and the trim_current row (ff_hot,
       with the code that turns off the most driver PMOS) belong to the trim
       DACs and are not built yet: ``r2r:spec:trim_current``.
   * - 5
     - The 1.9 R fault fails inl only in legs 6 and up, and a trimmed leg
       absorbs it.
     - minor
     - The fault is placed in the bit-7 leg of ladder A (INL about 2 LSB).
     - A ``[[fault]]`` entry that must fail spec:inl. Not built yet:
       ``brief:fault:leg_1p9r``.
   * - 6
     - The random trim need was under-counted. Three sigma at the MSB plus
       the 20 nA test current is about 99 nA.
     - major
     - Trim unit of 2.2 nA (0.2 LSB), sign and 6 bits, reach ±139 nA. Row 10
       shows that this unit is too large for the step limit under mismatch.
     - trim_range at every corner. Not built yet: ``r2r:spec:trim_range``.
   * - 7
     - ``--temp -20,85`` and ``--inject -20nA`` fail in argparse as typed.
     - minor
     - A value that starts with '-' is joined to its option before parsing.
     - ``tests/test_cli.py`` parses each typed call exactly, including
       ``--temp -20,85`` and ``--inject -20nA``. The sim and trim calls
       behind them are not built yet: ``brief:call:sim``,
       ``brief:call:trim``.
   * - 8
     - Taken as raw codes, the adjacent codes of a sign-magnitude trim put
       +63 next to -0, a step of 11.5 LSB.
     - minor
     - The step is measured over the signed values -63 to +63, with both
       zeros measured.
     - The step bench prints the -1, ±0 and +1 steps. Not built yet:
       ``r2r:spec:trim_step``. The case 2 study below orders its codes this
       way.
   * - 9
     - An amplifier offset between iout and vcm bends the INL, because the
       conductance at iout depends on the code. At 1 mV the end-point INL is
       9.1 LSB at code 1365. Calibration cannot see it, and every bench holds
       both nodes at exactly 0.6 V, so no row sees it either.
     - major
     - Holds. Not built yet. The pin table and the datasheet of r2r_core
       must require \|V(iout) - V(vcm)\| ≤ 50 µV of the amplifier. The
       linearity bench keeps its weights at zero offset and adds codes 0,
       1365, 2730 and 4095 at transistor level with +50 µV and -50 µV
       between its iout and vcm sources. The end-point INL of those codes
       must meet the inl limit.
     - Behavioural study, case 1 below. Not built yet:
       ``r2r:spec:inl``.
   * - 10
     - trim_step is held without mismatch, while the 8 % binary-weighted
       units exceed 0.25 LSB in 71 % of trim DACs, and none of 1,250 chips
       has all eight DACs inside the limit. Thermometer switching alone still
       fails 5.7 % of DACs.
     - blocker
     - Holds, worse than stated. Not built yet. The trim DAC must switch
       its units in thermometer order with a unit of at most 0.188 LSB at
       the worst corner, and trim_step must be held over the 40 mismatch
       samples at the six corners.
     - Behavioural study, case 2 below. Not built yet:
       ``r2r:spec:trim_step``,
       ``brief:fault:trim_lsb_doubled``.
   * - 11
     - Branch weights measured from code 0 read the iout and vcm trunk
       resistance as extra weight. At 1 Ω in total the sweep's step at the
       2047 to 2048 carry is wrong by 0.55 LSB, while the real step does not
       move.
     - blocker
     - Holds. Not built yet. The linearity bench must take bits 0 to 10 as
       changes from code 2048 and the MSB as I(2048) - I(0), and the iout
       plus vcm trunks must stay within 1 Ω in total after extraction.
     - Behavioural study, case 3 below. Not built yet:
       ``r2r:spec:carry_agreement``,
       ``r2r:spec:dnl``.
   * - 12
     - At 3.55 %·µm for res_high_po the unit has 0.32 % sigma, the DNL p95
       is 0.49 LSB and 2 % of samples run out of trim range. That coefficient
       belongs to the older ngspice library. The combined models that
       sign-off uses give 2.06 %·µm, and the ``ra_match`` figure of the array
       bench works out to 0.22 % per unit.
     - none for sign-off
     - The resistor budget names both libraries, and we watch the margin of
       the DNL yield.
     - The stretch row ``ra_match`` prints the array mismatch in every
       sign-off run. Not built yet: dnl_yield, ``r2r:spec:dnl_yield``.
   * - 13
     - One 4.9 µm switch finger has 8.3 % sigma of on-resistance at ss,
       -20 °C. At a 1 mV drop a leg of one finger then carries about 80 µV
       of random drop rather than 15 µV. The review's model gave a DNL yield
       of 0.93 with bit 4 on one finger and 0.84 with bit 3.
     - major
     - Each leg is an array of P fingers in parallel by S in series. The
       leg's current fixes S/P, and P·S is raised until the random drop of
       legs 0 to 7 and the termination is within 20 µV. The common drop stays
       at most 1 mV.
     - ``wader/sizing.py`` sizes the arrays to that limit, aiming at 16 µV
       so that the 40-sample estimate keeps its margin, and
       ``tests/test_sizing.py`` compares its arithmetic with ngspice. The
       sign-off rows ``switch_sigma_b0`` to ``switch_sigma_b7`` and
       ``switch_sigma_term`` take the drop sigma of each of those legs in the
       extracted ``sw_bank`` over 40 fixed-seed samples at ss_cold, at most
       20 µV. Not built yet: dnl_yield, ``r2r:spec:dnl_yield``.
   * - 14
     - A 200 µm met2 link at minimum width inside the interleaved array is
       179 Ω in series with a 2R leg. At bit 7 that costs 0.55 LSB of DNL,
       and the array wiring had no budget.
     - major
     - The excess resistance of each untrimmed 2R leg and series R must stay
       within 20 µV at that element's current (28 Ω at bit 7). Array links
       run on met3, at least 1 µm wide and of equal length.
     - The ``ladder_res`` bench on the extracted ``ra_ladder``. Against a
       bare kit unit legs 0 to 7 and the termination stay within 0.27 nA at
       every corner (binding row ``ladder_weights``), and within 0.023 nA
       against each ladder's own full scale (``ladder_weights_shape``). The
       links are 1.0 µm met2, which holds the limit, and are not of equal
       length.
   * - 15
     - Every sourcing step passes through the PMOS mirror of its trim DAC.
       A 4 µm by 4 µm lvt mirror has a gain sigma of about 10 %, which lifts
       the median worst step to 0.25 LSB. A standard-vt mirror leaves no
       headroom, because its diode node sits near 0.09 V at ss, -20 °C.
     - major
     - The mirror is ``pfet_01v8_lvt`` with at least 40 µm² a device, and its
       gain error is counted in the step budget. A scheme without the mirror
       is kept as the alternative.
     - ``trim_mirror`` is a 1:1 ``pfet_01v8_lvt`` mirror of 48 µm² a side
       in common centroid. Its gain sigma over 40 samples at ss, -20 °C is
       held to 7 % at one and at 63 units by the binding rows
       ``trim_mirror_sigma1`` and ``trim_mirror_sigma63``. The trim DAC uses
       the same mirror, and its step over 40 samples at the six extreme
       corners, the mirror's gain error included, is held to 0.25 LSB by the
       binding row ``trim_test_step_mc`` on the test cell (worst 0.2155 LSB).
       The core's own row is not built yet: ``r2r:spec:trim_step``.
   * - 16
     - The sweep built from weights agrees with the real curve at the
       carries but not between them. With 0.5 Ω in each trunk the real INL at
       code 3754 is 0.124 LSB while the sweep shows 0.019 LSB, and the
       carries still agree.
     - minor
     - Nominal runs also simulate every 256th code and codes 1365 and 2730,
       and a row of our own holds the sweep within 0.1 LSB of them.
     - The code agreement row of the linearity bench. Not built yet:
       ``r2r:spec:carry_agreement``.
   * - 19
     - A double unit drawn as one device of twice the width carries 2.1 to
       2.5 single units in weak inversion, so the odd-to-even steps are 1.35
       to 1.52 units at ss, -20 °C.
     - blocker
     - A double unit is two repeated single-unit devices.
     - ``wader/trim.py`` draws each double unit as two devices of the unit's
       size with one drain, and ``tests/test_trim.py`` reads the generated
       SPICE at every magnitude. The step rows ``trim_test_step`` and
       ``trim_test_step_mc`` hold it on the extracted test cell.
   * - 20
     - The unit window was read from the share of passing chips; a unit
       mirrored from a diode at another drain voltage drifts 6 % over
       corners.
     - major
     - Unit centred at 0.145 LSB and held within 0.140 to 0.150 LSB, the bias
       reference at the units' drain voltage, the division from identical
       devices.
     - ``trim_bias`` holds its reference units' drain at ``vcm`` with an
       amplifier. The sinking unit stays within 0.1417 to 0.1478 LSB at the
       seven corners (binding rows ``trim_test_unit_sink_low`` and
       ``_high``). The sourcing unit sits on the mirror's diode and misses at
       ss, -20 °C (0.1380) and ff, 85 °C (0.1523): ``miss:trim_test_unit``.
   * - 22
     - The trim bias tracks R only if ``ibias`` does.
     - minor
     - The benches make ``ibias`` from a reference voltage over a kit
       ``res_high_po`` at the same corner.
     - The ``trim`` and ``quiescent`` benches make ``ibias`` from 1.0 V over
       one ``res_high_po`` of 1.41 µm by 4,275.25 µm. The crossings with the
       resistors high and low are not run on the trim cells yet:
       ``brief:run:crossings``.
   * - 23
     - A bank with one ring around it fails Magic's latch-up rules. In a
       switch bank of 74 by 58 µm an n-diffusion at the centre fails LU.2.1
       and a p-diffusion 35 µm from the ring's n-taps fails LU.3, and in a
       trim bank of 78 by 77 µm an n-diffusion 16 µm inside the ring fails
       LU.2. The KLayout deck has no such rule.
     - major
     - ``sw_bank`` has a tap column between every two legs and at both ends
       of every strip, ptap on vcm in the NMOS strips and ntap on vcm in the
       PMOS strips, and a ptap strip under the drivers' vss rail. The trim
       bank is not built here.
     - Magic DRC of ``sw_bank`` in ``signoff run signoff/r2r.toml``, which
       runs LU.2, LU.2.1 and LU.3. Our guard-ring rule accepts taps inside
       the rings, held by ``tests/test_guard_ring.py`` on a bank and on the
       generated ``sw_bank``.
   * - 24
     - With one finger for all small legs the LSB leg and the termination
       are stacks of 2^m fingers. At 1 mV the NMOS-led legs with full stacks
       need about 1,740 devices, and with eight trim DACs the core passes
       3,500.
     - major
     - The sizing searches the drop, the finger and the PMOS to NMOS ratio
       under the estimated area and the device count, and prints P and S of
       every leg. The chosen design counts 908 devices for both ladders, of
       which 884 are drawn and 24 are the unused allowance for dummies.
     - ``tests/test_sizing.py`` checks the counts and the search, and
       ``test_bank_ports_and_device_count`` in ``tests/test_switch.py``
       counts every instance of the bank's netlist against the leg table and
       holds it at or under 1,000.
   * - 25
     - The NMOS-led switch depends on the supply at ss, -20 °C. A leg sized
       for 20 µV of random drop at 1.2 V has about 35, 60 and 146 µV at 1.17,
       1.14 and 1.08 V, and a behavioural model put 1 %, 3 % and 74 % of
       samples over 0.5 LSB of DNL there. The only low-supply run was
       ff, 85 °C, the easiest case.
     - major
     - Accepted, because the area limit is binding and the supply is
       specified at 1.2 V. The crossing runs put the lowest vdd at ss,
       -20 °C at 1.20 V: at 1.19 V the drop sigma of ``b1`` reads 22.9 µV,
       at 1.14 V 53.0 µV and at 1.08 V 106.2 µV. The misses are on the
       pending list. The datasheet that states the lowest vdd is not built
       yet: ``brief:call:views``.
     - Crossing runs of ``switch_drop`` at ss, -20 °C with vdd from 1.19 V
       down to 1.08 V, run by hand outside CI (Switch bank notes, section
       Supply sensitivity), and the stretch rows ``switch_sigma_low_b0`` to
       ``switch_sigma_low_term`` at 1.14 V in every sign-off run.
   * - 26
     - The fallback without a sourcing mirror needs 127 units and 64 selects
       a DAC, about 400 devices, and 3,250 for eight, over the device budget.
     - minor
     - Dropped. The trim bank work holds the sourcing drain near vcm
       instead (the trim bank issue).
     - Not built here. The sourcing unit's miss stands as
       ``miss:trim_test_unit``.
   * - 27
     - One deep n-well a ladder cannot sit under the interleaved array,
       because two deep n-wells need 6.3 µm between them plus their n-well
       rings, more than the leg pitch.
     - minor
     - One deep n-well for the switches of both ladders, on vcm. ``sw_bank``
       is drawn that way as one cell.
     - KLayout and Magic DRC of ``sw_bank`` in ``signoff run
       signoff/r2r.toml``.
   * - 28
     - ``.param MC_MM_SWITCH=1`` placed before ``.lib ... ss`` is overwritten
       by the corner section, and 120 samples came out identical.
     - minor for sign-off, whose header enables mismatch itself
     - The sizing's mismatch decks set it after the ``.lib`` line
       (``finger_sigma`` in ``wader/sizing.py``).
     - ``python3 -m wader.sizing`` prints the finger sigma at every width
       it measures (9.85 % at 2.4 µm down to 2.37 % at 36 µm at ratio 0.5),
       and the sign-off rows ``switch_sigma_b0`` to ``switch_sigma_term``
       print theirs from sign-off's own header.
   * - 29
     - With fresh seeds on the extracted trim test cell, one step at
       ff, 85 °C read 0.41 LSB because a level solved from scratch and one
       reached from its neighbour differed by 2.8 nA, with the sum node
       121 µV apart, inside the default tolerance of 600 µV. The fixed seeds
       of the trim row did not show it.
     - major
     - The switch drop bench sets its own tolerances (KLU, reltol 1e-6,
       abstol 1e-11, vntol 1e-7). A tighter abstol left Newton crawling on
       the tenths of a nA that the two ladders' currents leave in the shared
       summing source, once wire resistance was in the netlist. The trim
       bench's part belongs to the trim bank issue.
     - ``tests/test_switch_drop.py`` holds the bench's drops under tenfold
       tighter tolerances and from another start.
   * - 30
     - In a netlist of the extracted parts an operating point after a code
       change took 22 s, every one through gmin stepping, because the off
       side of each full stack leaves its inner nodes floating between off
       devices. A schematic of both ladders with 0.05 Ω at every switch
       terminal took about 6,100 Newton iterations a code change.
     - blocker for the core's benches
     - Each leg is P chains of S - 1 always-on fingers shared by both sides
       into one steering node a strip, then P steering fingers from that
       node to each side. No node floats in either code state.
     - ``tests/test_switch_convergence.py`` holds the Newton iterations of
       every operating point after a code change. The timed linearity sample
       is not run yet: ``r2r:spec:dnl_yield``.
   * - 31
     - The plan wrote S/P of leg k as 2^(k-m). For m = 4 that makes leg 0
       sixteen fingers in parallel, with about 3 µV of drop against 812 µV
       elsewhere and about 20 nA (1.8 LSB) too much current.
     - minor
     - Written as 2^(m-k), which the plan's next sentence already implied.
       The sizing writes exact power-of-two ratios, with leg 0 at S/P = 16.
     - ``test_untrimmed_legs_are_one_finger_at_power_of_two_ratios`` in
       ``tests/test_sizing.py``, and the row ``switch_spread`` on the drops.
   * - 32
     - The plan's description of the switches and its primitive table still
       showed two full transmission-gate sides, so a generator built to them
       would draw full stacks again.
     - minor
     - Both now describe the shared string and the mirror-symmetric steering
       pair, and the generator builds exactly that.
     - ``test_every_leg_has_p_chains_and_p_steering_fingers_a_side`` and
       ``test_steering_pair_is_mirror_symmetric`` in
       ``tests/test_switch.py``.

Studies of the second review
----------------------------

Because the ladder core is not built, the three cases were run on a
behavioural model of the two ladders of the Wader architecture (section "The
block"). Each ladder has R = 20 kΩ ideal resistors, 12 legs of 2R and a 2R
termination to vcm, and every leg is switched ideally to iout or vcm. Ladder A
is fed from 1.05 V, and ladder B from 0.15 V with the complement code. The
Python model (``benches/study/r2r_model.py``) solves the node equations for
all 4096 codes, and two ngspice decks repeat some of its points with ideal
switches. All elements are ideal, so no process or temperature corner applies.
Switch resistance, the trim DACs and any mismatch are left out of cases 1 and
3. Each run prints its figures as ``name = number`` and was run once from the
project root with ngspice 45 and numpy 2.4.

Case 1: amplifier offset
~~~~~~~~~~~~~~~~~~~~~~~~

With iout held at 0.6 V + Vos and vcm at 0.6 V, the output moves by Vos times
the conductance that both ladders present at iout. That conductance is 1.33/R
at both end codes and at the 2047 to 2048 carry, and 3.33/R at code 1365
(010101010101), so the end-point INL error at code 1365 is 2 Vos / R. The
calibration of the Wader architecture compares branch k with the lower
branches plus the termination, and those two states differ in conductance by
less than 1e-12/R, so calibration cannot remove the error.

Commands: ``python3 benches/study/iout_offset.py`` and
``ngspice -b benches/study/iout_offset.cir`` (codes 0, 1365 and 4095 only).

.. list-table::
   :header-rows: 1

   * - Figure
     - Python solve
     - ngspice
   * - conductance at iout, codes 0 and 4095
     - 1.3328/R
     - 1.33284/R
   * - conductance at iout, code 1365
     - 3.3331/R
     - 3.33308/R
   * - worst end-point INL, Vos = 0
     - 0.0000 LSB
     -
   * - worst end-point INL, Vos = 50 µV (code 1365)
     - -0.4552 LSB
     -
   * - worst end-point INL, Vos = 1 mV (code 1365)
     - -9.1033 LSB
     - -9.1032 LSB
   * - 2 Vos / R at 1 mV, for comparison
     - -9.1022 LSB
     -
   * - worst DNL, Vos = 1 mV (code 0 to 1)
     - -1.5148 LSB
     -
   * - change of the 2047 to 2048 carry step, Vos = 1 mV
     - 0.0000 LSB
     -
   * - change of the worst carry step (1 to 2), Vos = 50 µV and 1 mV
     - -0.0378 and -0.7563 LSB
     -
   * - INL of a sweep of weights taken at Vos = 50 µV
     - -0.9950 LSB
     -

The case holds as stated. A 50 µV limit still takes 0.46 LSB of the 1 LSB INL
limit. The offset cannot simply be applied to the weight measurement, because
the conductance at iout is not a sum of per-bit terms. Weights taken at 50 µV
give a sweep whose INL is -0.9950 LSB against the true -0.4552 LSB, and whose
carry error reaches 1.3150 LSB at the 2047 to 2048 carry. That is why the
offset is checked on single codes at transistor level (codes 682, 1365, 2730
and 3413 share the largest conductance).

The amplifier of a later release will need offset trimming. Feedforward opamp
for Pipeline A/D converters & Audio drivers and 16 bit R-2R Digital-to-Analog
Converter for Audio applications (section 4.5, Offset compensation) finds
0.707 mV of random offset in its amplifier and trims it for the same reason.

Case 2: trim step under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each trim DAC has 63 unit sources of 0.2 LSB (2.2 nA against an output LSB of
11 nA) with 8 % sigma per unit, and a sign bit. We drew 10,000 DACs with
numpy ``default_rng(1)``, ordered each one's levels from -63 to +63 with both
zeros, and took its largest step between adjacent codes. The same units were
wired three ways: binary weighted (1, 2, 4, 8, 16 and 32 units), segmented
(the upper 3 bits as seven thermometer segments of 8 units, the lower 3 bits
binary) and fully thermometer. A chip is 8 consecutive DACs (1,250 chips).
The PMOS mirror of the positive side is taken as exact, and the spread of the
unit over corners is not included.

Command: ``python3 benches/study/trim_step_mc.py``.

.. list-table::
   :header-rows: 1

   * - Figure
     - binary
     - segmented
     - thermometer
   * - share of DACs with a step above 0.25 LSB
     - 0.7123
     - 0.6677
     - 0.0565
   * - share of non-monotonic DACs
     - 0.0657
     - 0.0026
     - 0.0000
   * - median of the largest step
     - 0.2780 LSB
     - 0.2667 LSB
     - 0.2367 LSB
   * - largest step of all DACs
     - 0.6315 LSB
     - 0.4649 LSB
     - 0.2806 LSB
   * - share of chips with all 8 DACs inside the limit
     - 0.0000
     - 0.0000
     - 0.6312

The run also prints hand figures. The 31 to 32 carry of the binary DAC alone
fails in 0.3469 of DACs (a step sigma of 0.127 LSB around 0.2 LSB), which is the
"one DAC in three" of the case. The Monte Carlo is worse because every other
carry and every single unit can fail too. For the thermometer DAC, one of 63
units above 1.25 times nominal gives 0.0545 per DAC and 0.6387 per chip, close
to the Monte Carlo.

The case holds, and the suggested thermometer order is needed but not
enough. At 8 % the largest thermometer unit that keeps 99 % of chips inside
the limit is 0.188 LSB (a hand figure of the same run). The trim_range limit
of 8 LSB over 63 units needs at least 0.127 LSB, so the unit must stay between
those two values over every corner and the bias spread, where the Wader
architecture (section "Trim bias") allows 0.14 to 0.25 LSB. The thermometer
decoders of the eight DACs are not in the area budget yet.

Case 3: shared iout and vcm wiring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A series resistance Rw, split evenly, was placed between the ideal 0.6 V
sources and the ladders' iout and vcm nodes. Weights were taken in two ways,
from code 0 (each single-bit code against code 0) and from midscale (bits 0
to 10 as changes from code 2048, the MSB as I(2048) - I(0)). The behavioural
sweep of each set of weights was compared with the direct solve at every
major carry. The worst carry error is at 2047 to 2048 in every run.

Commands: ``python3 benches/study/shared_wiring.py`` and
``ngspice -b benches/study/shared_wiring.cir`` (Rw = 1 Ω, the 2047 to 2048
carry only).

.. list-table::
   :header-rows: 1

   * - Rw in total
     - carry error, weights from code 0
     - carry error, weights from midscale
     - worst \|INL\| of the direct solve
     - worst DNL of the direct solve
   * - 0.2 Ω
     - -0.1106 LSB
     - 0.0078 LSB
     - 0.0332 LSB
     - 0.0068 LSB
   * - 1 Ω
     - -0.5528 LSB (ngspice -0.5528)
     - 0.0389 LSB (ngspice 0.0389)
     - 0.1662 LSB
     - 0.0341 LSB
   * - 2 Ω
     - -1.1054 LSB
     - 0.0779 LSB
     - 0.3324 LSB
     - 0.0681 LSB

The case holds. With weights from code 0, carry_agreement (0.1 LSB) fails
above about 0.18 Ω. Weights from midscale keep the carry error at 0.078 LSB
even at 2 Ω. The trunks also bend the real transfer curve, by 0.17 LSB of INL
per ohm, which no change of measurement removes. A 2 Ω budget would spend a
third of the INL limit, so we keep the trunks within 1 Ω in total on wide
upper metal. A met2 trunk of 250 µm by 5 µm is about 6 Ω, which at the same
slope would give about 1 LSB of INL from the wiring alone.
