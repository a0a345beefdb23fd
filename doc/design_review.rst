=======================
Design review of fc_ota
=======================

The folded-cascode OTA was reviewed against its plan before any cell was drawn.
The review worked concrete cases with single ngspice operating points of lone
devices, and every fix it asked for is already carried in the plan
(architecture) and in the locked specification. We keep the findings here with
the test or run that will show each fix holds, and with where that test stands.

The library holds the primitive cells, the gm/ID tables, the OTA's sizing
procedure, whose report (fc_ota sizing) predicts each row at the 15 corners,
and the OTA's schematic netlist with the benches ``op``, ``loop_dm``,
``loop_cm``, ``step_large``, ``powerup``, ``step_small``, ``icmr``, ``noise``,
``cmrr``, ``psrr`` and ``swing``. Sign-off judges those rows on the schematic at
the 15 corners until the layout exists. The figures below are from
``signoff run signoff/fc_ota.toml -v`` on the commit that added the netlist,
and for the later benches on the commit that added them. Findings 4, 13, 17, 18
and 21 give the same command's figures on the commit that moved the sinks into
strong inversion, which changed what they cover.
Tests that are not built yet are held by rows of the pending list, which the
table names. A finding is closed when its test passes and the row is removed.


Findings
========

.. list-table::
   :header-rows: 1
   :widths: 3 28 7 28 24 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - Co left out the input gate (0.20 to 0.23 pF for a W = 100 um, L = 1 um
       lvt device) and the end capacitance of one long sense resistor
       (0.106 pF). A transient at ss -40 C with 2.75 uA of tail slewed at
       1.59 V/us where the formula gave 2.2 V/us, and the UGB at ff 125 C came
       to about 2.9 MHz.
     - serious
     - Sizing computes Co and the slew load from the chosen sizes, with load,
       bypass, wiring, resistor end and gate capacitance counted. The pair is
       kept short (W/L 100 to 200 at L = 0.5 um) and each sense resistor is a
       chain of short devices.
     - ``step_large`` (row ``slew``) and ``loop_dm`` (row ``ugb``) at every
       corner against the sizing prediction, whose Co counts the gate and
       resistor end capacitance. The worst slew is 2.21 V/us at ``ss_m40``
       (predicted 2.25) and the lowest UGB 3.60 MHz at ``ss_125``
       (predicted 3.74).
     - Covered
   * - 2
     - Every bias current is V/R in ``res_xhigh_po``, whose temperature
       coefficient ngspice drops (147.3 kOhm at -40, 27 and 125 C). On silicon
       R is 1.18 of nominal at -40 C and 0.78 at 125 C, and sign-off cannot
       see it.
     - serious
     - The resistor study runs every binding row at -40 and 125 C with the
       coefficient applied, and the crossings run the sheet corners at the
       temperature extremes. Case 1 of the second review makes the triode-MOS
       reference the baseline.
     - ``make rstudy`` and ``make crossings``. Held by ``cuplay:rstudy:*`` and
       ``cuplay:crossing:*``.
     - Not built yet
   * - 3
     - Rout at ff 125 C is near 70 MOhm rather than 300 MOhm (ro of 1.76 MOhm
       for the lvt input device and 0.54 MOhm for a noise-sized sink), which
       gives 58.5 dB with 50 MOhm sense resistors.
     - serious
     - Rs is sized from the extracted Rout at ``ff_125`` (70 to 100 MOhm per
       side), and sinks and cascodes use long channels. The area row stays a
       stretch row and is at risk.
     - ``loop_dm`` gain (row ``gain``) at every corner. The lowest is 63.1 dB
       at ``fs_125`` and 64.2 dB at ``ff_125``, with 326 segments of sense
       chain a side. The extracted netlist's gain waits for the layout
       (``fc_ota:spec:gain``).
     - Covered on the schematic
   * - 4
     - Tripling the tail could not fail the current row. The core current is
       the sum of the sink currents, and with 0.3 uA of CMFB authority the
       patched block stayed near 9.1 uA.
     - serious
     - The CMFB sets a large share of each sink (for example half, through a
       mirror). Sizing records the predicted patched current per corner, and
       one schematic run shows the row failing by value. A fault that still
       passes stays in and is listed as a miss.
     - Fault ``tail_widened`` against ``spec:idd``: the patched schematic
       draws 9.73 to 12.59 uA (``ff_27``), so the row fails by value at 13 of
       the 15 corners. The sizing report predicts 9.11 to 11.99 uA.
     - Covered
   * - 5
     - The operating-point table and the noise contributors were to come from
       the sign-off run, where devices are renumbered and a device probe voids
       the run.
     - serious
     - Both come from ``signoff sim`` with ``--schematic``. No deck that runs
       on the extracted netlist probes a device.
     - ``make op-table`` and ``make noise``, which run
       ``signoff sim signoff/fc_ota.toml op`` and ``noise`` with
       ``--schematic`` at ``tt_27`` and write fc_ota operating points and
       fc_ota noise. The ``op`` bench writes every MOS device with ngspice's
       ``show`` into its run folder and ``noise`` writes ngspice's per-device
       summary, so neither names a device. The datasheet is held by
       ``cuplay:fc_ota:datasheet``.
     - Covered
   * - 6
     - A 10 % to 90 % measurement reads 1.99 V/us where the slewing slope is
       1.59 V/us, because the edge couples through the input gates and the
       output jumps first.
     - minor
     - ``sr_vus`` is the slope between 30 % and 70 % of the step on the slower
       edge.
     - ``step_large``, whose measurement is tested on a stand-in with unequal
       edges in both orders.
     - Covered
   * - 7
     - The ICMR network puts (Vsource + Vout)/2 on the pair. The source's
       common mode overstates the range twice over, and the same network used
       for the loop gain would halve the UGB.
     - minor
     - ``low_v`` and ``high_v`` are read at (v(inp) + v(inn))/2, and
       ``loop_dm`` has a network of its own.
     - ``icmr``, with 10 GOhm input and feedback resistors and its own
       network. The range is 0.66 V (``fs_125``) to 1.26 V (``sf_m40``) at
       its narrowest, against the stretch rows' 0.8 V and 1.0 V.
     - Covered
   * - 8
     - The ``va`` bench needs the compiled model, which the flow built after
       sign-off.
     - minor
     - ``make signoff`` depends on ``make va``.
     - CI on a clean clone. Held by ``cuplay:fc_ota:verilog_a`` and
       ``cuplay:bench:va``.
     - Not built yet
   * - 9
     - The power-up ratio cannot see a start-up device left on, or a dead
       bias, when the DC solution has the same fault.
     - minor
     - The ``op`` bench prints ``startup_na``, bound by the binding row
       ``startup_off``, and ``bias_ua``. Two test patches give a start-up that
       never turns off and one that never fires. Case 2 of the second review
       adds the pin this figure needs.
     - ``op`` (row ``startup_off``, at most 0.11 nA at ``ff_125``) and
       ``powerup`` (row ``powerup``, 1.012 to 1.047) at every corner. The
       ``op`` bench prints no ``bias_ua`` (see case 2 below). The two test
       patches are not written yet (``cuplay:doc:design_review``).
     - Rows covered, patches not built
   * - 10
     - The crossings missed the slow-PMOS and slow-NMOS corners. The tail has
       the least headroom at sf -40 C and 1.62 V (0.19 V with VCM from the
       divider), and the resistor crossings named no temperature.
     - minor
     - The crossings add sf and fs at -40 C and 1.62 V, and run high R at
       -40 C and low R at 125 C, with VCM from the internal divider.
     - ``make crossings``. Held by ``cuplay:crossing:*``.
     - Not built yet
   * - 11
     - The centroid and guard-ring checks could pass on an empty match, for
       example an lvt pair that is not recognised, a group pattern that
       matches no device, or a ring search that reports nothing when the ring
       is missing.
     - minor
     - A check fails when a declared group's device count or type differs
       from its declaration, and when a declared ring is not found.
     - ``tests/test_centroid_check.py`` (an empty group, a member with no
       gate, a finger count that differs, an lvt pair drawn without lvtn)
       and ``tests/test_guard_ring_check.py`` (a ring missing entirely, a
       ring of the other tap kind).
     - Covered
   * - 12
     - The generators refused short channels only. L = 25 um passes DRC and
       LVS, and then every ngspice run stops with "could not find a valid
       modelname" because the L bins end at 20.2 um. The YAML also held a
       second copy of the limits.
     - minor
     - L and W per finger are checked against the model bins. The generators
       refuse an L over 20 um or under the device minimum and a width off the
       5 nm grid, naming the field. A longer device is a series stack, and
       sizing reads its limits from the locked file.
     - Generator parameter tests in ``tests/test_params.py`` (the
       ``test_refuses_`` functions). The limits side is held by
       ``make size``, whose YAML refuses a limit by name
       (``tests/test_sizing.py``) and reads every bound from the locked file.
     - Covered
   * - 13
     - The sinks set the noise at 100 kHz. One W = 2 um, L = 4 um sink gave
       61 nV/rtHz at its gate, about 81 nV/rtHz at the input from the two,
       while the pair gives 26 nV/rtHz.
     - minor
     - The sinks are sized for noise at their real Vds, with their area and
       gate capacitance counted.
     - ``noise`` with its ranked contributor list (a stretch row). With the
       sinks in weak inversion the bench read 71.2 to 96.8 nV/rtHz (79.3 at
       ``tt_27``, 83 % of the power from the sinks and their CMFB shares).
       With the sinks in strong inversion and long, it reads 56.3 to
       76.0 nV/rtHz (60.4 at ``tt_27``, 68 % from the sinks and shares), and
       the sizing predicts 56.5 to 76.4. The stretch row still misses and is
       held by ``cuplay:stretch:noise``.
     - Covered, stretch row missed
   * - 14
     - The lvt pair's gm/ID at fs 125 C is 13.9 (W = 100 um, L = 0.5 um,
       1.8 uA) rather than 16 to 17, because the fast PMOS conducts at 0.02 V
       of source-gate voltage. The UGB floor at ``fs_125`` then needs about
       3.6 uA of tail, which leaves a narrow window under the current row.
     - serious
     - The tail is made slightly PTAT (1.15 to 1.3 from -40 to 125 C) with
       under 5 % process spread, Co is held near 1.25 pF, and the sizing
       report shows the window at ``fs_125`` and ``ff_125``. Case 1 of the
       second review shows that a resistor-set tail closes this window on
       silicon.
     - The sizing budget at every corner and ``loop_dm`` at ``fs_125``.
       ``make size`` shows the tail inside its window at all 15 corners
       (3.60 uA at ``fs_125`` against a floor of 3.31 uA), and ``loop_dm``
       reads 3.62 MHz there and 3.60 MHz at ``ss_125``, the lowest.
     - Covered


Second review
=============

A second review of the plan raised two more cases. Both held for the plan as
written, and both are answered by a design rule that the OTA netlist and its
benches must follow once they are built.

Case 1. Resistor-set currents on silicon
-----------------------------------------

The claim is that no mix of the planned resistor-based currents can meet the
bandwidth row in ngspice and the 10 uA row on silicon at 125 C at the same
time. We count it as serious.

ngspice sees ``res_xhigh_po`` without its temperature coefficient, while the
MOS models carry theirs. We checked both with one deck,
``tests/cases/resistor_temperature.sp``, run from the project root as follows.

.. code-block:: sh

   sed "s#PDK_ROOT#$PDK_ROOT#" tests/cases/resistor_temperature.sp | ngspice -b

The deck holds one kit resistor (``sky130_fd_pr__res_xhigh_po_0p35``,
L = 20 um, 0.1 V across it), a plain resistor with the kit's coefficients
(tc1 = -2.47e-3/K, tc2 = 2.7e-6/K2, tnom = 25 C) to show what silicon does,
and an ``nfet_01v8`` in triode (W = 1 um, L = 8 um, Vgs = 1.8 V,
Vds = 50 mV). All three are at tt.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Element
     - -40 C
     - 27 C
     - 125 C
   * - ``res_xhigh_po`` in ngspice (kOhm)
     - 147.30
     - 147.31
     - 147.27
   * - Plain resistor with the kit's coefficients, relative to 27 C
     - 1.178
     - 1
     - 0.784
   * - Triode ``nfet_01v8`` in ngspice (kOhm)
     - 22.1
     - 31.6
     - 47.2

The kit resistor moves by less than 0.03 % over the range, while the triode
MOS device moves from 0.70 to 1.49 of its 27 C value. Any current of the form
V/R therefore has the right temperature dependence in ngspice except for R
itself. Each part of such a tail rises at least as fast as 1/R when R falls
(a beta multiplier goes as 1/R in weak inversion and as 1/R squared in
strong inversion).

At ``fs_125`` the bandwidth row needs at least 3.6 uA of tail in ngspice
(architecture, section Budgets). On silicon at 125 C the same design carries
at least 3.6/0.784 = 4.6 uA. The sinks take twice that, 9.2 uA, and with
1.2 uA of overhead the block draws 10.4 uA against the 10 uA row. Put the
other way, the hot tail in ngspice would have to be at least 3.6 uA and at
most (10 - 1.2)/2 x 0.784 = 3.45 uA. The cold end fails too. A tail at the
3.1 uA slew floor in ngspice falls to 3.1/1.178 = 2.6 uA at -40 C on silicon,
which slews the 1.4 pF slew load at 1.9 V/us against the 2 V/us row. The
resistor study (finding 2) would have shown the same misses after sizing, but
the arithmetic settles it before.

The bias therefore follows these rules.

* No current in the OTA is set by the absolute value of a ``res_xhigh_po``
  device. The degeneration of the beta multiplier is a triode MOS device, and
  so is the resistor of the Vgs/R branch if that branch is kept.
* Resistors stay only where a ratio of matched resistors sets a voltage (the
  CMFB sense pair and the VCM divider). Their absolute value still enters the
  gain and the divider current, which the resistor study covers.
* Before a sizing is accepted, the sizing report gives the tail at every
  corner twice, once with resistors flat as ngspice sees them and once with
  the kit's coefficient applied. Both columns must lie inside the tail window
  of architecture, section Budgets. With a triode-MOS reference the two
  columns agree, which also shows that no resistor was left in a current path.

Because the MOS models carry mobility and threshold over temperature, a
triode-MOS reference is judged by sign-off much as it will behave on silicon,
and its process spread shows up across the 15 corners. The sizing report
(fc_ota sizing, section Budget at every corner) shows the tail of the
resistor-free reference inside the window at every corner, from 2.94 uA at
``ss_m40`` to 3.78 uA at ``ff_27``. No resistor lies in the tail's path, so
the column with the coefficient applied equals the flat one, and the report
applies the coefficient to the sense resistors and the divider instead. The
netlist follows these rules: its only ``res_xhigh_po`` devices are the two
sense chains and the two halves of the VCM divider. The ``op`` and
``powerup`` rows hold at every corner on the schematic. The resistor study
itself stays on the pending list under ``cuplay:rstudy:*``.

Case 2. Access inside the extracted block
-----------------------------------------

The claim is that two binding rows need access inside the extracted block,
and that the pin list gives none. We count it as serious, because both rows
would fail to measure rather than fail by value.

Sign-off runs every bench on the extracted netlist. We read its help on the
specification (``signoff help spec``, the part on decks). It allows inner nets
to be probed as voltages, written as in the schematic (``v(xdut.x1.n)``).
A device probe such as ``@m...[gm]`` needs ``--schematic``, because devices
are renumbered in extraction. Sign-off also drops the deck's copy of the
cells, and a deck therefore cannot place an element inside the block.

A voltage probe is therefore all a bench has inside the block, and neither row
can be measured with one. ``cmfb_pm`` (``loop_cm.pm_deg``) needs a Tian probe
in series with the output of the CMFB amplifier, which is an inner net that
no deck can break. ``startup_off`` (``op.startup_na``) needs the current of
the start-up branch alone, while the VDD source shows only the total. The
case held for the plan, whose pin table (architecture, section Circuit) has
neither access.

The OTA's pin table gains three pins.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Direction
     - Function
   * - CMFB_OUT
     - output
     - Output of the CMFB amplifier. Tie to CMFB_IN.
   * - CMFB_IN
     - input
     - Control input of the sink mirror. Tie to CMFB_OUT.
   * - VDD_START
     - supply
     - Supply of the bias start-up branch alone. Tie to VDD.

Inside the block the two CMFB pins are separate nets, and the start-up branch
draws only from VDD_START. The pin table must tell users to tie all three,
because an open CMFB pair leaves the common-mode loop open and an open
VDD_START leaves a bias that need not start. The benches tie them through
0 V sources. ``loop_cm`` puts its Tian probe between CMFB_OUT and CMFB_IN, and
``op`` reads ``startup_na`` from the source that feeds VDD_START. ``idd_ua``
is the current drawn through VDD and VDD_START together, which keeps the
whole block in the supply row. The pins are ports of the schematic as well
and LVS compares them. The symbol and the LEF carry them, and the Verilog-A
model keeps the same port list.

Note that ``bias_ua``, which the plan has the ``op`` bench print, meets the
same obstacle and is not given by these pins, so the bench does not print it.
It gates no row. The netlist has the three pins, and the benches use them as
described: ``loop_cm`` reads 55.8 to 60.4 degrees over the 15 corners and
``op`` reads ``startup_na`` from VDD_START's own source. The case is covered.


Third review and the whole-OTA trial
====================================

The third review of the plan looked at the hot corners and the budgets once
more. A trial of the whole OTA in ngspice followed it and found four more
faults. Their fixes are in the plan and in the netlist, and each has its
bench or row.

.. list-table::
   :header-rows: 1
   :widths: 3 28 7 28 24 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 17
     - At ``ff_125`` and ``fs_125`` the pair's source sits at 0.72 to 0.78 V,
       and a folding node at 0.3 V leaves the sinks with too little ro. The
       gain fell to 58.8 to 60.0 dB.
     - serious
     - The folding node sits near 0.4 V at the hot corners, the sinks are
       long, Gm is taken as 0.9 gm1, and each sense chain is sized from Rout
       at the hot corners.
     - ``loop_dm`` gain at every corner: 62.9 dB at ``sf_m40``, the lowest,
       and 63.1 dB at ``fs_125``, with the folding node placed by the VBN
       diode at 0.20 to 0.35 V (sizing report). The resistor study (``make rstudy``) is held by
       ``cuplay:rstudy:*``.
     - Covered on the schematic, study not built
   * - 18
     - A thin CMFB diode branch mirrored 1:35 into the sinks put a pole near
       the common-mode loop's unity-gain frequency, leaving 29 to 47 degrees.
     - serious
     - The common-mode loop crosses unity at half that pole or lower, with a
       five-unit diode and a 1:4 mirror into separate share devices. The
       sizing report gives the pole, the crossing and the error per corner.
     - ``loop_cm`` at every corner: 60.6 to 65.0 degrees.
     - Covered
   * - 19
     - The overhead was not scaled with the tail and the CMFB branch was not
       counted, which moved the hot tail window to 3.2 to 4.1 uA.
     - minor
     - Floors and ceiling are computed per corner with the overhead scaled
       and Gm used.
     - Sizing budget at every corner, ``op`` (9.32 uA at ``ff_27``, the
       highest) and ``loop_dm`` (3.60 MHz at ``ss_125``, the lowest).
     - Covered
   * - 20
     - A 0.1 V differential step partly slews, because the pair is 70 to
       90 % steered by it, so its overshoot reads low and the implied margin
       high.
     - minor
     - The gap comes from a 10 mV step in the same bench; the 0.1 V step
       gives overshoot and settling, and its implied margin is printed
       beside the gap.
     - ``step_small`` (row ``pm_gap``) at every corner. Neither step
       overshoots by 1 % at any corner and the loop margin is 77.9 to
       79.4 degrees, so the gap is 0. The 0.1 V step settles to 1 % in 0.13
       to 0.17 us. The measurement is tested on a stand-in with a damping of
       0.5 (16.3 % overshoot, 51.8 degrees by hand).
     - Covered
   * - 21
     - With the pair at L = 0.35 um its own gds pulled the folding node down
       to about 0.3 MOhm, and the trial gave 59.6 dB at tt and 27 C.
     - serious
     - The pair was at L = 0.5 um (13 units of 6 um on each side), and is now
       at L = 1 um (12 units of 6 um), whose area the offset row asks for.
     - ``loop_dm`` gain at every corner: 62.9 to 64.5 dB.
     - Covered
   * - 22
     - One 0.42/16 um PMOS pull-up started the reference alone but left the
       whole OTA off after a supply ramp at ss and -40 C.
     - serious
     - Power-up is judged on the whole block at every corner. The netlist's
       start-up is a 0.42/8 um PMOS load and an NMOS sense device driving a
       0.42/1 um PMOS into BIASN, all fed from VDD_START.
     - ``powerup`` (1.012 to 1.047) and ``op.startup_na`` (at most 0.11 nA)
       at every corner, and the uniqueness runs of the netlist issue.
     - Covered
   * - 23
     - 50 us after the supply ramp at ss and -40 C the outputs were still at
       1.33 V, so the power-up row could read a current that is still
       settling.
     - minor
     - ``powerup`` prints the output common mode at the reading time, and
       the cause is found before the row is judged.
     - ``powerup`` prints ``out_cm_v`` (0.72 to 0.88 V at 60 us). Read at
       600 us instead the ratio is 0.99998 to 1.00000 with the outputs at
       0.896 to 0.897 V, so the 60 us reading is the common mode settling
       through the sense chains, not the bias.
     - Covered
   * - 24
     - Two ``pfet_01v8`` diodes in the PMOS cascode bias stack need about
       2 V at the cold corners.
     - minor
     - Both diodes of the stack (MB3, MB4) are lvt devices.
     - ``op`` at every corner, and the operating-point table: VBP sits
       93 mV above the sizing's prediction at ``tt_27``, because the tables
       do not hold a 0.6 um lvt device.
     - Covered
   * - 25
     - A 10 mV step of VCM moved the outputs' common mode to 2.31 times its
       final change, and it took 53.7 us to settle within 0.1 % at
       ``tt_27``, with the loop probe at 61 degrees. The sense node's
       transfer from the outputs' common mode fell to 0.33 at 40 kHz
       between 1 at DC and 0.73 at 1 MHz: the chains' own capacitance
       against one bypass capacitor across each chain.
     - minor
     - Each sense chain in two sections, each bridged by its own MiM
       capacitor (150 fF on the output side, 100 fF on the sense side),
       which halves the settling (27.9 us at ``tt_27``, 28.3 us at worst)
       and meets every binding row. It waited until the benches started
       their operating points from the inner nets' values, because with
       the taps' capacitors the ``swing`` bench's points solved several
       times slower.
     - ``make cm-step`` at every corner (no row judges the step), and
       ``signoff run signoff/fc_ota.toml -v`` with ``bypass_ff: [150, 100]``
       in the design inputs: ``cmfb_pm`` 95.9 to 102.0 degrees.
     - Covered
   * - 26
     - A 1 ms supply ramp leaves the bias nearly off 50 us after it at
       -40 C and 27 C; the bias starts on its own, later.
     - minor
     - None; power-up claimed for 10 us ramps.
     - Scratch runs
     - Not fixed
