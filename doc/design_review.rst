Design review
=============

The divider's architecture had one design review before any design work began
("Design review of the architecture"). The table below takes its ten findings in
order. Each row gives the case that failed, the severity the review gave it, the
change made to the design or its budgets or the reason for leaving it, and the
test or run that holds the fix. Where that test is not built yet, the row says
what it waits for, and the pending list carries the item. The
numbers in the failing cases come from the review's hand calculations and
schematic models and are marked as the review's. None of them comes from this
project's runs. The items the review found sound (the output formula, the
scaled-cell density rule, the kit's per-instance mismatch, the IREF mirror and
the MA1-wider fault) have no row.

.. list-table:: Findings of the design review
   :header-rows: 1
   :widths: 4 14 24 8 26 24

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - The stack did not fit under OUT = 0.5 V
     - S5 was the V_GS of a grounded 1 uA diode, which spread from 0.037 V
       (ff 85 C) to 0.174 V (ss 0 C). The stack top reached 0.59 to 0.61 V and
       change_lsb reached 1.72 LSB at ss 85 C (the review's figures).
     - High
     - Every level is a weak-inversion composite that scales with U_T and does
       not depend on the threshold. The steps were cut from 14 to 8.5 U_T, and
       S5 plus the steps plus 3 U_T must stay at or below 0.5 V at 85 C with
       the levels' process spread.
     - Partly by the bias generator (``doc/bias.rst``). Its levels are
       self-cascodes whose lower device shares the replica's gate, sized on
       the device tables so that every step meets its target at all 11
       corners (``make sizing``). R5 moves by 4.8 mV between
       ss and ff at 85 C, and S5 plus the steps plus 3 U_T is 499.1 mV at
       worst (ss 85 C) on the tables. ``make biasbench`` shows every
       simulated step meeting its target (doc/bias_check.rst), and
       ``tests/test_bias.py`` holds a step just under its target and a stack
       just over 0.5 V as misses. The headroom study of the whole divider on
       the schematic (``make headroom``, doc/headroom.rst) gives a compliance
       voltage of 0.320 to 0.400 V and change_lsb of 0.080 to 0.109 LSB over
       OUT 0.5 to 1.0 V at ss 85 C, tt 85 C, ss 0 C and ff 85 C, within the
       compliance budget of 0.25 LSB on the schematic, and cdn6_p 0.009 to
       0.042 LSB (doc/headroom_p.rst). The compliance and compliance_mc rows
       (the specification's 0.5 LSB over OUT 0.5 to 1.0 V) wait for the whole
       divider's benches and its extracted netlist (cdn6_n:spec:* on the
       pending list).
   * - 2
     - The cascodes and the next pair did not sit at one source voltage
     - With about 0.5 V across MA4, its source sat 11 mV above MA3's drain
       (17.5 mV for MA5 with DUMP at VDD). That gave DNL(32) of about 0.85 LSB
       at all corners with no mismatch (the review's figures).
     - High
     - MA4 and MA5 are sized at 2 W_(k-1) times a correction read from the
       tables' V_DS axis. OUT and DUMP sit on separate sources at 0.75 V, and
       the cascodes have a long channel. In cell 5 a single cascode did not
       hold (rows A and B below), so each side now reaches its output through
       a replica chain: MA4 and MA5 at exactly twice cell 4's pair, MA6 and
       MA7 on VB3 trimmed until MA4's source sits on MA3's drain, and MA8
       and MA9 on VB_C. The trim was first made at tt 27 C on the cell bench
       and is now made on the sizing's model of the whole divider (row C).
     - At the cell level, the cell bench
       (``python -m ladder_sizer cellbench``, ``tests/test_cellbench.py``)
       measures the MSB split errors r1 (MA1 against MA3) and r2 (MA2 against
       MA3) and the code-32 weight, the step of I_OUT from code 31 to code 32
       taken from the terminal currents (row 11), on the extracted cell 5 at
       all 11 corners (``doc/cell5_split.rst``). With MA6 and MA7 at the
       whole divider's trim (20 x 6.76 um) the weight at OUT = DUMP = 0.75 V
       runs from -0.367 LSB (sf 85 C) to -0.574 LSB (ss 0 C) and misses the
       bench's aim of 0.1 LSB at every corner, a listed miss in
       ``tests/test_cellbench.py``. The bench holds its levels ideal and the
       cascodes above MA3 untrimmed, so that weight is not the divider's
       DNL(32). On the whole divider's schematic the headroom study finds
       the largest DNL at OUT = DUMP = 0.75 V to be -0.104 LSB (ss 0 C,
       code 32) over its four corners (doc/headroom.rst). signoff's
       linearity bench holds the dnl row (the specification's 0.5 LSB) on
       the schematic at all 11 corners, 0.104 LSB at worst (ss 0 C, code 32,
       doc/linearity.rst). Its layout item waits for the extracted divider
       (cdn6_n:spec:dnl on the pending list).
   * - 3
     - The matching budget was 1.3 times too low
     - The budget took sigma(DNL) as 22 times the pair error, while the major
       carry gives 16 sqrt(6), about 39, times one device's error. At 400 um2
       and gm/ID 28.6 (tt 0 C), sigma(DNL) is 0.21 LSB and at least one of 40
       samples fails in about half of all seed sets (the review's figures).
     - High
     - sigma(DNL) is held to 0.13 LSB at tt 0 C, which asks for about
       1,130 um2 per MSB device unless the headroom allows a lower gm/ID. The
       mismatch module uses the 16 sqrt(6) factor. The area stretch row is now
       expected to be missed.
     - The sizing takes the MSB area from the network prediction of
       ``ladder_sizer.mismatch`` (doc/sizing.rst). Cell 5 keeps 160/7 um
       (1,120 um2) per pair device, at 0.094 LSB at tt 0 C on the network
       model and 0.121 LSB from gm/ID alone. On the schematic (signoff's
       linearity bench, doc/linearity.rst) the sigma of msb_ratio_z over 40
       samples is 0.964, inside the specification's 0.75 to 1.33, and the
       largest DNL is 0.198 LSB over the 40 samples at tt 27 C and 0.263 LSB
       over the 80 at tt 0 C and 85 C, against 0.5 LSB. The layout items of
       ratio_sigma_prediction, dnl_mc and dnl_mc_cold_hot wait for the
       extracted divider.
   * - 4
     - The bias current row counted the dump current
     - With DUMP tied to VDD and ibias_ua read at VDD, a correct block read
       8 + 9.84 = 17.8 uA at code 0 (the review's figures).
     - High
     - OUT and DUMP have separate sources in the benches, and ibias_ua is the
       current of the block's VDD pin alone.
     - bias_current and bias_current_mc (the specification's 10 uA) wait for
       the whole divider's bias bench and its extracted netlist.
   * - 5
     - The planted compliance fault could not fail
     - Raising VB_C by 0.1 V only pushed MC and the cascodes of cell 0 into
       triode. change_lsb moved from 0.03 to 0.04 LSB at tt 27 C (the
       review's figures).
     - High
     - The fault now sizes one level composite of the pair stack from the
       square-law equation (10) of "Low Voltage Digitally Controlled CMOS
       Current Conveyor" (section 3), so d5 falls below 1 U_T and change_lsb
       comes near 2.5 LSB in the review's model. The entry is added only after
       ``signoff sim`` shows the clean design passing and the faulted copy
       failing at all corners.
     - The [[fault]] entry on spec:compliance is planted once signoff runs
       on the extracted divider (fault:bias_ladder on the pending list). Row E
       below moves it to a cell that keeps a single cascode. Equation (10)
       is derived in sympy and checked against the paper's form
       (``doc/equations.rst``), and ``make biasbench`` computes its ladder
       of grounded diodes for cdn6_n for the comparison.
   * - 6
     - The full-scale gain error can hardly move
     - At code 63 I_OUT equals I_IN less the off-device leakage, which runs
       from 0.3 nA (tt 27 C) to 15 nA (ff 85 C). That is under 0.15 %
       against the specification's 2 % (the review's figures).
     - Medium
     - No change to the row. Referring the error to the bench's reference
       would only measure the bench's mirror, so I_IN is still taken at the
       pin. The datasheet says that the row catches leakage and a faulty
       switch.
     - On the schematic the gain error runs from -0.002 % (ss 0 C) to
       -0.236 % (ff 85 C) over the 11 corners, and to -0.0148 % over the 40
       samples at tt 27 C (doc/linearity.rst), so the leakage at ff 85 C is
       about 24 nA, above the review's 15 nA and well within 2 %. The cell
       bench measures 20.7 nA through cell 5's deselected MA2 alone at
       ff 85 C (``doc/cell5_split.rst``). The layout items of gain_error and
       gain_error_mc wait for the extracted divider, and the datasheet text
       for the datasheet (views:datasheet on the pending list).
   * - 7
     - The device tables had no width axis
     - At equal density and L = 4 um, V_GS is 25.5 mV higher at a 3.1 um
       finger than at 100 um. A narrow level device reads 28 to 36 mV high,
       outside the 15 mV band of the bias prediction (the review's figures).
     - Medium
     - Finger width is a table axis, and the sizing uses only characterised
       finger widths.
     - The tables (doc/tables.rst) have seven finger widths from 0.15 to
       10 um. ``make tablecheck`` and ``tests/test_tablecheck.py`` compare
       them with direct ngspice operating points at 42 points
       (doc/tables_check.rst), eight of them on fingers of 0.15 and 0.5 um and
       seven between two widths. 40 are within 1 % and 1 mV. A 0.3 um finger
       at L = 0.13 um reads 36 % high and is a listed miss, so a finger under
       0.5 um must be a width of the axis. The other miss is a short PMOS
       in strong inversion, 1.9 mV off in V_GS. The bias generator's
       replicas keep their cells' finger widths, and its lines, predicted on
       the tables, lie within 1.22 mV of ngspice at all 11 corners on the
       schematic (``make biasbench``, doc/bias_check.rst). bias_prediction
       (the specification's 15 mV) waits for the whole divider's bias bench
       and its extracted netlist.
   * - 8
     - The CI time budget did not close
     - An operating point per code needed 335 runs for cdn6_n and as many for
       cdn6_p. That is about 7,000 CPU seconds of spec runs, close to
       60 minutes on 2 cores before the layout checks and faults (the
       review's figures).
     - Medium
     - Linearity is one DC sweep of a code voltage and compliance steps OUT by
       50 mV. The fine sweep for the compliance voltage is a separate headroom
       bench at the 11 corners only. The CI time table came to about
       25 minutes.
     - Partly by the stage durations that ``.ci/run`` prints, so far for a
       run that signs off the MSB cell alone. The device tables build in
       220 s on two cores (``make table-benchmark``, README) and are part of
       the build stage.
       Sizing both designs afresh, which the staleness test of the sizing
       files does, takes about 2 and 3 minutes of one core.
       The whole run is timed once signoff runs on the extracted divider,
       and row 17 says what is cut if it passes 50 minutes.
   * - 9
     - The compliance prediction compared two different things
     - The prediction was the stack top plus 1.5 U_T while the bench measured
       the 0.5 LSB point. The two differ by 13 to 19 %, at the edge of the
       15 % band (the review's figures).
     - Low
     - Both are now the lowest OUT at which no code has moved by more than
       0.5 LSB from its value at OUT = 1.0 V. The recast equation (11) gives
       the saturation voltage for the datasheet only.
     - Equation (11) is derived in sympy as the sum of the pair overdrives
       and checked against the paper's form (``doc/equations.rst``). The
       sizing predicts the compliance voltage on its table model of the
       whole stack (doc/sizing.rst), and the headroom study finds it within
       1.2 % of the simulated one for cdn6_n and 1.9 % for cdn6_p at four
       corners (doc/headroom.rst, doc/headroom_p.rst).
       ``tests/test_stack.py`` holds it within 2 % of a weak-inversion hand
       form. compliance_prediction (the specification's 15 %) waits for the
       whole divider's headroom bench and its extracted netlist.
   * - 10
     - The settling numbers were off, though the budget closes
     - The estimate used 20 kOhm for a bias line that is about 80 kOhm, and the
       MSB gate is about 3 pF at the new size. A 0 to 63 step still settled in
       0.46 us at tt 27 C in one schematic model of the review (the review's
       figures).
     - Low
     - The estimate now takes about 80 kOhm for a line and 3 pF for the MSB
       gate. The settling budget stays as it was.
     - settling and settling_mc (the specification's 2 us) wait for the whole
       divider's settling bench and its extracted netlist.

Second review of the architecture
---------------------------------

A second review of the architecture added two cases. They were worked on paper,
and nothing was simulated for them. Both concern the voltages at OUT and DUMP
while the linearity bench holds both at 0.75 V. Both held: the cell bench
showed them on the MSB cell with its first single cascode, before the change
of row A.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 14 28 22 24 12

   * - Case
     - Failing case
     - Fix
     - Test or run
     - Status
   * - DNL and INL are checked at OUT = 0.75 V only
     - OUT can sit anywhere from 0.5 to 1.0 V. Code 32 passes its MSB half
       through MA4, whose drain-induced shift follows OUT, while code 31
       barely moves. With the single cascode the cell bench put the code-32
       weight at -0.83 to -1.00 LSB with OUT = DUMP = 0.5 V, while it stayed
       within 0.061 LSB at 0.75 V.
     - The replica chain of row A, and the rows dnl_out_ends, inl_out_ends,
       dnl_out_ends_mc and inl_out_ends_mc in ``signoff/cdn6_n.toml``, which
       hold the divider's DNL and INL with OUT at 0.5 V and at 1.0 V.
     - The cell bench sweeps OUT and DUMP together at all 11 corners. With
       the chain the worst code-32 weight, leakage counted, over OUT and
       DUMP from 0.5 to 1.0 V is -0.585 LSB (ss 0 C), against -0.574 LSB at
       0.75 V (``doc/cell5_split.rst``), so the outputs move it by about
       0.01 LSB. Its offset is the bench's own (row 2). On the whole
       divider's schematic the largest DNL over both ends of OUT and DUMP
       is -0.166 LSB (ss 0 C, code 32) at the headroom study's four corners
       (doc/headroom.rst). signoff's linearity bench holds the new rows on
       the schematic: with OUT at 0.5 and 1.0 V, DNL 0.137 and INL 0.091 LSB
       at 11 corners and 0.231 and 0.176 LSB over 40 samples, and with DUMP
       at 0.5 V and VDD, 0.134 and 0.092 LSB (doc/linearity.rst).
     - Fixed on the schematic. The layout items wait for the extracted
       divider.
   * - No allowed range for DUMP
     - No DUMP range was given, and an unused DUMP is likely to be tied
       to VDD. MA5's drain-induced shift then pulls more current into DUMP at
       code 31, which raises DNL(32). With the single cascode the cell bench
       put the code-32 weight at +0.82 to +0.89 LSB with DUMP at 1.2 V.
     - DUMP may sit anywhere from 0.5 V to VDD. The rows dnl_dump_ends and
       inl_dump_ends in ``signoff/cdn6_n.toml`` hold both ends. The design
       file and the datasheet state the range.
     - The cell bench runs DUMP up to VDD at all 11 corners. With the chain
       the worst weight with DUMP at VDD, leakage counted, is -0.572 LSB
       (ss 0 C), against -0.574 LSB with DUMP at 0.75 V
       (``doc/cell5_split.rst``). The design files give DUMP from 0.5 V to
       VDD (cdn6_p from 0 to 0.7 V), and the headroom study of the whole
       divider runs DUMP at both ends, with DNL within 0.17 LSB. signoff's
       linearity bench holds both rows on the schematic at 11 corners, DNL
       0.134 and INL 0.092 LSB at worst (ss 0 C, DUMP at VDD,
       doc/linearity.rst). The range's statement waits for the datasheet.
     - Fixed on the schematic. Open for the layout and the datasheet.

Linearity bench of the whole divider
------------------------------------

The linearity bench found three cases of its own while it was built. Its figures
come from the bench's signoff run of 2026-12-24 and from operating points of the
mirror alone at the same corners (doc/linearity.rst).

.. list-table:: Findings of the linearity bench
   :header-rows: 1
   :widths: 4 14 24 8 26 24

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - L1
     - The bench's feeding mirror is not saturated at the input node
     - The input node comes down to 114.3 mV (3.70 U_T) at ff 85 C, while
       the 40 x 10/10 um mirror's vdss there is 135.2 mV. It is below vdss at
       every corner run (tt 27 C, ff 0 C, tt 85 C, ss 85 C as well).
     - Low
     - No change. The mirror's vdss is 4.4 U_T at ff 85 C, and the stack
       leaves the input node 3.7 to 4.0 U_T. Every figure is referred to I_IN at the pin,
       and what reaches the figures is I_IN's move over the codes, under
       2e-6 LSB at every corner. The datasheet states the input node's
       voltage.
     - A listed miss in ``tests/test_linearity_bench.py``
       (test_the_feeding_mirror_is_saturated_at_the_worst_input_node), and
       the post script's iin_move_lsb and vin_min_mv in every run.
   * - L2
     - A run of the linearity bench takes five times the time table's
     - The time table gave 2 s for the 64 points. A run took about 10 s on
       one idle core (14 s with the lead-in and tolerances of row L3),
       because every change of code defeats Newton's method
       from the last point and ngspice falls back to dynamic gmin stepping:
       17 codes took 6,460 iterations, about 380 a code, and 93 % of the time
       is spent evaluating the devices. The 306 runs come to about 72 CPU
       minutes against the table's 10.
     - Medium
     - No change to the deck. None of these removed the gmin stepping on a
       sweep of codes 24 to 40 at tt 27 C: 10 to 1,000 Newton iterations a
       point (itl2), fixed gmin stepping in 2 to 10 steps (six times slower),
       a gmin factor of 100 or 1,000, a shunt of 1e8 to 1e15 ohm at every
       node, and the code swept in eighths or hundredths of a step with the
       bits ramped between codes (slower; the carry from 31 to 32 in
       hundredths still fell back at five points). KLU met singular
       matrices in samples at tt 85 C. The time is paid in CI, and rows are
       not cut for it.
     - The stage times that ``.ci/run`` prints, and the run time in
       doc/linearity.rst.
   * - L3
     - A code of some runs was left with the deselected chains unsettled
     - With one point a code and reltol=1e-6, vntol=1e-9 and abstol=1e-15,
       gmin and source stepping failed at one code in 4 of the 306 runs, and
       signoff noted ngspice's transient fallback. Repeated outside signoff,
       sample 23 at tt 27 C with OUT at 1.0 V had I_OUT at code 40 0.135 LSB
       off, and its DNL read 0.221 LSB where the converged sweep gives
       0.086 LSB. At ngspice's default tolerances Newton's method accepted
       such points without a fallback (code 47 of sample 11 at OUT = 0.5 V,
       0.021 LSB off).
     - Medium
     - Every code is solved twice, first half a code early with the new
       bits from the last code, then at the whole code from that solution,
       at the tight tolerances, with gmin stepped down by a factor of 3
       rather than 10, and the post script reads the whole codes alone. A
       shunt of 1 fS or 1 pS at every node and other tolerances only moved
       the failures to 4 to 33 other runs, and the lead-in alone still let
       one false state through (sample 31 at tt 85 C, code 29 0.137 LSB
       off).
     - Partly. In the seventh full signoff run of 2026-12-24 a lead-in point
       still fell back in 3 of 306 runs, and their whole codes agree within
       6e-5 LSB with sweeps of the same runs from code 63 down, repeated
       outside signoff. Nothing fails a run that fell back, so a false state
       like that of sample 31 would pass unseen apart from signoff's note;
       it stays open as a listed weakness.

Cascode chain of cell 5
-----------------------

The cell bench found rows A and B on the MSB cell. The change of row A was
then written up and given, with the specification only, to two fresh reviews,
one for the stacked cascode of row B and one for the replica chain, and rows
C to K are what they found. Their figures come from their own schematic models
of the whole divider with ideal levels and untrimmed cascodes in cells 4 to 0,
and are marked as the reviews'.

.. list-table:: Findings on the cascode chain
   :header-rows: 1
   :widths: 4 14 24 8 26 24

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - A
     - A single long cascode does not hold its source on this kit
     - An sg13_lv_nmos of 120/7 um at 5 uA has gds/ID near 0.42 /V at
       V_DS = 0.6 V (0.35 /V at L = 10 um). MA4's source moves about 6.5 mV as
       OUT goes from 0.5 to 1.0 V, so r1 moves from -2.8 % to +2.0 % and
       I(OUT) at code 32 spreads by 0.75 to 0.83 LSB at every corner.
     - High
     - The replica chain of row 2: MA4 copies cell 4's pair exactly, MA6 on
       VB3 holds its drain, and MA8 on VB_C keeps OUT away. No new line and
       no bias current are added.
     - Cell bench on the extracted cell: I(OUT) at code 32 spreads by at most
       0.012 LSB over OUT 0.5 to 1.0 V (ss 85 C, ``doc/cell5_split.rst``).
   * - B
     - A stacked device on VB_C alone drifts with temperature
     - With MA6 on VB_C above a trimmed MA4, MA4 keeps only about 5.6 U_T, and
       the weight at 0.75 V ran from -0.19 LSB (ss 0 C) to +0.27 LSB
       (ff 85 C) for every size of MA6 tried.
     - Medium
     - Replaced by the replica chain, whose MA4 runs at the next pair's own
       V_DS.
     - Cell bench (``doc/cell5_split.rst``), at the whole divider's trim of
       MA6: the on-device weight 16 (r1 + r2) at 0.75 V runs from
       -0.577 LSB (ss 0 C) to -0.280 LSB (ff 85 C), and the weight with
       leakage counted from -0.574 LSB (ss 0 C) to -0.367 LSB (sf 85 C).
       The offset is the bench's own (row 2). The divider's figure is in
       row H.
   * - C
     - The trim fitted the bench, not the divider
     - The first bench held cell 4's pair drains on the ideal R3. In the
       divider they sit on cell 3's unsaturated pair, 11 to 13 mV lower, and
       a chain trimmed on R3 gave a code-32 weight of +0.73 to +0.83 LSB in
       the review's model of the whole divider.
     - High
     - The bench first stood cells 4 to 0 and MC above MA3, and MA6 was
       trimmed there (7.76 um fingers against 9.25 um on R3). The sizing of
       the whole divider now trims MA6 and MA7 of cells 5 to 2 on its table
       model of the whole stack, with the bias generator's own lines and the
       leakage counted, centring DNL(2^k) over tt 0 C to 85 C (6.76 um in
       cell 5). The cell bench, which keeps ideal levels and untrimmed
       cascodes above MA3, now reads -0.367 to -0.574 LSB with that width and
       is listed as a miss of its own aim (doc/cell5_split.rst).
     - ``tests/test_trim.py``: the committed widths equal the tables' trim,
       and a bisection in ngspice on the whole divider lands within 0.1 um
       of it (6.78 against 6.76 um in cell 5; every cell of both dividers
       within 0.02 um by ``make bisect``).
   * - D
     - Compliance still fails through cells 4 to 0
     - With cell 5 fixed, codes 16 to 20 move by 0.53 to 0.66 LSB over OUT 0.5
       to 1.0 V and code 8 by 0.33 to 0.37 LSB, through the single cascodes
       of cells 4 and 3 (the reviews' figures).
     - High
     - Cell 4 gets the same chain, and cells 3 to 0 are budgeted from MA1's
       gds/ID at their own d_k, which goes as 1/(U_T (exp(d/U_T) - 1)), with
       longer cascodes or a larger d3 where needed.
     - The sizing gives cells 5 to 2 the full chain, cell 1 MA4 and a copy
       of MC on VB_C, and cell 0 MA4 on VB_C (doc/sizing.rst). Its model
       predicts change_lsb of at most 0.107 LSB, and the headroom study on
       the schematic finds 0.109 LSB at worst (ss 85 C, code 42).
       The compliance bench finds 0.108 LSB at ss 85 C (code 42) and
       0.088 LSB over the 40 samples under ``signoff sim``
       (doc/block_benches.rst). It is not yet an entry of signoff, for CI's
       time, so the row stays open.
   * - E
     - The planted compliance fault has no path into cell 5
     - With the chain, lowering d5 to 1.16 U_T or 0.7 U_T moves code 32 by
       only 0.08 to 0.10 LSB (1.3 to 1.5 LSB with a single cascode), and a
       high R_C leaves MA6 shielding MA4 (the reviews' figures).
     - High
     - The fault sizes the level composite of a cell that keeps a single
       cascode (d3 once cell 4 has the chain), and is entered only after
       ``signoff sim`` shows it failing at all 11 corners.
     - Planted once signoff runs on the extracted divider.
       fault:bias_ladder stays on the pending list.
   * - F
     - The ratio-sigma prediction must model the cascode
     - At tt 0 C the weight moves 0.308 LSB per mV of MA1's threshold, while
       16 gm/ID at MA1's operating point gives 0.424. A prediction from gm/ID
       alone puts sigma(msb_ratio_z) near 0.73, under the specification's
       0.75 (the review's figures).
     - Medium
     - The prediction includes the feedback through MA1's drain and the
       chain.
     - ``ladder_sizer.mismatch`` solves the table model of the whole
       divider linearised at its operating point. At tt 0 C it gives 0.776
       of the gm/ID-only figure for cdn6_n, and ``tests/test_mismatch.py``
       holds that ratio between 0.6 and 1.0 and the linear solve against a
       threshold shifted in the nonlinear model. ratio_sigma_prediction
       passes on the schematic at 0.964 (doc/linearity.rst).
   * - G
     - The weight still moves with OUT and DUMP through cell 4
     - Cell 4's single cascodes move the drains that MA4 copies. The weight
       reached +0.31 LSB at ff 85 C with OUT = DUMP = 0.5 V, and DNL(32) moved
       by -0.15 LSB with DUMP at 1.2 V (the reviews' figures).
     - Medium
     - The chain in cell 4 (row D), and the rows on both ends of OUT and DUMP.
     - dnl_out_ends, dnl_dump_ends and their INL rows in
       ``signoff/cdn6_n.toml``, which wait for the whole divider's
       linearity bench.
   * - H
     - The trim drifts with temperature
     - Trimmed at tt 27 C on the cell bench (7.76 um fingers), the on-device
       weight 16 (r1 + r2) at 0.75 V ran from -0.047 LSB at tt 0 C to
       +0.085 LSB at tt 85 C, and reached +0.102 LSB at ff 85 C. That last
       figure was listed as a miss of the cell's aim of 0.1 LSB until row 11
       showed that it leaves the leakage out.
     - Low
     - The trim moved to the sizing of the whole divider, which centres the
       terminal step with the leakage counted over tt 0 C to 85 C (row C).
       The leakage pulls the hot corners down, by 0.131 LSB at ff 85 C on
       the cell bench (weight less split, ``doc/cell5_split.rst``), and so
       partly cancels the drift.
     - The sizing centres DNL(2^k) of cells 5 to 2 over tt 0 C to 85 C on
       its model of the whole divider. On the schematic the largest DNL is
       -0.166 LSB (ss 0 C, code 32, OUT 0.5 V, DUMP at VDD) over four
       corners and both ends of OUT and DUMP (doc/headroom.rst).
   * - I
     - Area
     - The two chains hold about 4,600 um2 of gate, and the drawn cell is
       25,500 um2, against the 20,000 um2 or so then estimated for the whole
       block. MA6 and MA7 add only 0.004 LSB of sigma each. MA8 and MA9
       (L = 4 um) sit on islands of their own without dummies.
     - Low
     - The area row is a stretch row. A smaller MA6 is to be weighed against
       row H. The matching check must tell MA8 and MA9 from matched rows, or
       they get dummies.
     - The sizing's search weighs area against matching and headroom and
       keeps 160/7 um for cdn6_n, with 15,716 um2 of gate in the whole
       divider (doc/sizing.rst). The matching check waits for
       layout:matching_check on the pending list, and the area row for the
       whole block's layout.
   * - J
     - Settling with the chain
     - The gate load on VB3 grows about 2.7 times. The chain added 0.05 to
       0.16 us to the code steps, 0.95 to 1.04 us and 0.42 to 0.57 us in all,
       and VB4 and VB3 dipped by 62 and 38 mV (the review's figures).
     - Low
     - None needed so far. The tail is to be checked on the extracted
       divider at ff 85 C.
     - The headroom study's transients (doc/headroom.rst). settling and
       settling_mc wait for the whole divider's settling bench.
   * - K
     - The pairs sit below their levels
     - The bias replicas are diodes while the pairs run at 1 to 2 U_T, so each
       cell's source sits about 8 to 13 mV below its level (8 mV at S4 and
       IIN in the cell bench at tt 27 C).
     - Medium
     - The sizing predicts node voltages from the tables at the pairs' own
       V_DS, and trims in the whole stack.
     - The sizing's model predicts S5 to S_C at every corner
       (``[[prediction]]`` in the sizing files), within 0.79 mV of ngspice
       at tt 27 C (``tests/test_trim.py``). bias_prediction compares the
       lines, which the replicas set
       exactly.

Review of the replica chain
---------------------------

Once cell 5 had its chain, the design was changed to give every cell one where
the compliance budget needs it (0.25 LSB of change over OUT 0.5 to 1.0 V on the
schematic), and the changed design had a review of its own ("Design review of
the architecture", section on the replica chain). It worked
a schematic model of the whole divider with chains on the kit's models (ideal
levels, W5 = 140/8 um, untrimmed MA6), and a second check simulated the drawn
cell 5 on its extracted netlist in a deck of its own. Figures marked as the
review's come from that model. The others come from this project's cell bench
(``make cellbench``, ``doc/cell5_split.rst``) on the extracted cell 5.

.. list-table:: Findings on the changed design
   :header-rows: 1
   :widths: 4 14 24 8 26 24

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 11
     - The code-32 weight of the MSB cell hid the deselected device's
       leakage
     - The weight 16 (r1 + r2) compared the selected devices only. With D5
       high MA2 (gate at VSS, source at IIN near 0.1 V) still carries
       20.7 nA from DUMP into IIN at ff 85 C, 14.4 nA at fs 85 C and 9.9 nA at
       tt 85 C, and with D5 low MA1 carries as much from OUT. At the trim of
       the time (tt 27 C, 7.76 um fingers) the weight read +0.102 LSB at
       ff 85 C, listed as a miss of the cell's aim, while the 31-to-32 step
       from the terminal currents was -0.034 LSB.
     - Medium
     - The cell bench takes the weight from the terminal currents, as
       (I_OUT(32) - I_OUT(31))/LSB - 1 with I_OUT(31) = I(S4) + I(OUT) at
       D5 low and I_OUT(32) = I(OUT) + I(S4)/32 at D5 high, over a grid of
       OUT and DUMP. It reports both leakage currents at every corner, and
       the on-device split beside the weight, so that neither hides the
       other. In the divider the leakage is a code-0 offset and a term in
       DNL at the major carry and in the gain error, so every figure of the
       divider is taken from the terminal currents.
     - ``doc/cell5_split.rst``: at the whole divider's trim of MA6 the
       weight runs from -0.367 to -0.574 LSB, the bench's own offset and a
       listed miss (row 2), the leakage from 0.14 to 20.75 nA, and its
       share of the weight is -0.131 LSB at ff 85 C.
       ``tests/test_cellbench.py``: the weight against a second
       simulation (two operating points that read I_OUT on one ammeter) at
       ff 85 C within 0.001 LSB, the leakage's share against the hand form
       -(I_MA2 (1/2 + 1/64) + I_MA1/2)/LSB within 5 %, and r1, r2 and both
       leakage currents against operating points at tt 27 C and ff 85 C.
       The divider's linearity bench takes every figure from I(OUT) and
       I_IN at the pin, and its dnl and gain_error rows pass on the
       schematic (doc/linearity.rst).
   * - 12
     - The planted compliance fault could not fail at every corner
     - The bias replicas are diodes, so a pair whose level is too low sinks
       and restores its own V_DS (about 0.8 U_T even at d0 = 0). No
       single-level error from -3 to +10 U_T failed compliance at every
       corner. Low levels fail DNL first (1.05 LSB at -3 U_T while change_lsb
       is 0.49), and a high top level fails only hot (1.19 LSB at ss 85 C,
       0.05 at ss 0 C) (the review's figures).
     - High
     - The fault takes the site where the square-law sizing of equation (10)
       makes the compliance row fail in signoff, and the corners where it
       fails are recorded. The rule that it fail at every corner is dropped,
       and the design is not weakened for it. This replaces the every-corner
       condition of rows 5 and E.
     - The compliance bench under ``signoff sim`` on the schematic found
       one site. Sized by one step of (10) from ML5 with cell 4's pair, ML4
       goes from 7 x 8.99/7 to 2 x 6.02/7 um, d5 rises from 2.1 to 5.6 U_T,
       and change_lsb reaches 0.5205 LSB at ss 85 C (code 42), the only
       corner that fails (sf 85 C 0.483, tt 85 C 0.441, the clean design
       0.108 LSB at worst). ML_k taken from the paper's ladder of grounded
       diodes fails at no site (0.210 LSB at worst). The margin is thin, so
       the extracted netlist may turn it into a pass. The patch is
       tests/faults/bias_ladder.patch; its [[fault]] entry waits for the
       compliance bench in signoff, and fault:bias_ladder stays on the
       pending list.
   * - 13
     - The settling budget stood on the wrong mechanism
     - The budget assumed a small-signal recovery of the line. When MA1's gate
       is switched onto VB5 it takes its charge from the line, which falls
       from 0.266 to 0.153 V at tt 85 C. S5 collapses to about 20 mV, and the
       line recovers at its 1 uA branch current. The 0-to-63 step took 1.31
       to 1.53 us (0.94 us with a single top device instead of the chain)
       with ideal levels and light wiring (the review's figures).
     - Medium
     - A large-signal budget with an aim of 1.4 us on the schematic at the
       worst corner, against the specification's 2 us. The levers are
       charge sharing between the outgoing and incoming gate, more branch
       current for VB5 and VB4 within the 10 uA row, and a smaller MSB gate.
     - The headroom study runs the code steps on the schematic at ss 85 C,
       tt 85 C, ss 0 C and ff 85 C (``make headroom``, doc/headroom.rst),
       fed once by the bench's 1:1 mirror of 40 x 10/10 um and once by an
       ideal source (row S3). With the mirror the 0-to-63 step settles in
       1.09 to 1.31 us, within the aim, and with the ideal source in 1.42 us
       (ff 85 C) to 1.61 us (ss 85 C), past the 1.4 us aim though within
       2 us. The review of the sizing gave 1.08 to 1.30 us and 1.41 to
       1.62 us with the same feeds in a deck of its own. One of the levers
       is needed before the layout, and this stays open. cdn6_p
       settles in 0.80 to 0.98 us with the mirror and 0.52 to 0.61 us with
       the ideal source (doc/headroom_p.rst). The settling bench gives
       1.306 us at worst (ss 85 C, step up) and 1.238 us over the 40
       samples under ``signoff sim`` (doc/block_benches.rst), and is not
       yet an entry of signoff, for CI's time. Row J covers the chain's
       share.
   * - 14
     - MA6 is not saturated below cell 5, so its starting width was short
     - V_DS6 = S_C - S_(k-2) is 4.75, 3.25, 2.0 and 1.0 U_T in cells 5 to 2,
       so the saturation formula was short by 1 %, 4 %, 16 % and 58 %, and
       cell 2's chain node sat about 18 mV low at 85 C before the trim (the
       review's figures).
     - Low
     - The starting width carries MA6's own factor
       1/(1 - exp(-V_DS6/U_T)), taken from the tables' V_DS axis, and the
       trim covers that range. In cell 5 the factor is 1.01.
     - The sizing starts MA6 at that form and trims it on the whole
       divider. Cell 2 ends at 4 x 4.70 um against 20 um at the start in
       cdn6_n. The dnl rows pass on the schematic at all 11 corners
       (doc/linearity.rst).
   * - 15
     - The matching numbers disagreed with the kit
     - The matching budget took gm/ID as 28.6 at tt 0 C. The pair runs at
       2 U_T, where 160/7 um at 5 uA gives 26.6 and 140/8 um gives 25.0
       (28.7 only when saturated), and 16 times 28.6 is 0.458 LSB per mV,
       not 0.424 (the review's figures, rerun as single-device ngspice
       sweeps when the budget was changed).
     - Low
     - The matching budget takes the pair's own gm/ID at its V_DS of 2 U_T,
       which puts the area need at about 850 to 1,000 um2 per MSB device,
       and the prediction takes every sensitivity from the tables. Cell 5
       keeps 160/7 um (1,120 um2).
     - ``ladder_sizer.mismatch`` takes gm/ID, gds and the body terms from
       the tables at each device's own bias. For MA1 of cell 5 at tt 0 C its
       gm/ID is 26.55 against 26.58 from ngspice at the same bias
       (``tests/test_mismatch.py``). On the schematic the sigma of
       msb_ratio_z is 0.964 over 40 samples, and dnl_mc and dnl_mc_cold_hot
       pass (row 3, doc/linearity.rst).

Review of the whole-block layout
--------------------------------

The layout of the whole block was described before any of it was drawn, and one
fresh review read that description with the requirements, the kit's rule and
model files and a timed ngspice deck of about 550 devices ("Design review of the
architecture", section on the whole-block layout). It drew, extracted and
simulated nothing of the divider, so every figure in its failing cases is the
review's. None of these rows is built yet, since the whole block is not laid out
(layout:whole_block on the pending list), except row 20, which holds in the
landed cell.

.. list-table:: Findings on the whole-block layout
   :header-rows: 1
   :widths: 4 14 24 8 26 24

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 16
     - LU.b would fail in strips of several rows
     - In a strip of four rows of 10 um fingers, rows 2 and 3 sit 22 to
       40 um from the nearer ring edge, while LU.b holds every part of an N+
       area within 20 um of a tie and the kit's deck only flags a shape with
       no part within 20 um (the review's figures).
     - Medium
     - Every strip of two rows or more has a tie strip between each pair of
       rows, as the landed MSB cell already has.
     - The project's LU.b check with cases just inside and just outside
       20 um, which waits for layout:latchup_check on the pending list.
   * - 17
     - The CI time table left out runs
     - The linearity count left out the OUT- and DUMP-end rows and their
       samples (306 runs in all), the compliance bench took 15.4 s a run,
       not 6 s, and a settling run printed every 1 ns took 40 s. About 70 CPU
       minutes in all against the time table's 25 minutes (the review's
       figures).
     - High
     - The time table counts every row's runs and cdn6_p, the settling bench
       prints every 10 ns with a bounded time step, and runs are cut before
       rows where CI passes 50 minutes.
     - The stage times that ``make check`` prints. The whole divider's
       benches and its signoff on the extracted netlist are not built, so the
       table is not yet held by a run.
   * - 18
     - A neighbour's ring can hide the opened-ring fault
     - About 94 % of a one-row strip's ring is shared with its neighbours. With
       the ring of cell 3 opened on its top edge, cell 2's ring still closes
       the gap in the flattened layout (the review's figures).
     - Medium
     - The matching check reads each division cell's ring and dummies in that
       cell's own structure, checks the enclosure in the flattened block, and
       the planted fault opens a shared edge.
     - The matching check's tests and fault:guard_ring_removed, both on the
       pending list (layout:matching_check).
   * - 19
     - The area estimate was low
     - The one-row cells 3 and 2 set the strip width at about 384 um against
       about 273 um for cell 5, and the block would reach about 110,000 um2
       rather than 70,000 (the review's figures).
     - Low
     - The chains of cells 3 and 2 take a second row, each strip is estimated
       from finger count and pitch, and the estimate is about 80,000 um2.
     - The area row that signoff prints once the whole block is laid out
       (layout:whole_block on the pending list).
   * - 20
     - Trimmed widths and whole fingers
     - The review held that a trimmed width such as 12.64 fingers of 2.5 um
       cannot be drawn, and that rounding to whole fingers would move W past
       LVS's tolerance.
     - Rejected
     - The sizing trims the finger width, not the count, so schematic and
       layout carry the same W exactly.
     - MA6 of cell 5 is 20 fingers of 6.76 um in ``sizing/cdn6_n.toml``, and
       the drawn cell passes LVS in signoff.

Review of the sizing
--------------------

The sizing tool had a review of its own once both blocks were sized. It ran a
deck of its own on the committed netlist of cdn6_n, a 40-sample mismatch draw
with a new seed, direct ngspice points against the tables, a mutation probe of
five modules, and a trial as a new user on a machine whose python3 is Debian's
own. Its deck reproduced the headroom study's DNL, INL, compliance and bias
current within 0.008 LSB, 1.3 % and 0.02 uA, and its settling within 18 ns on
the same feed. Rows S1 to S7 are what did not hold. The figures in the failing
cases are the review's, and those in the last column come from this project's
runs named there.

.. list-table:: Findings of the review of the sizing
   :header-rows: 1
   :widths: 4 14 24 8 26 24

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - S1
     - The committed sizing depended on the Python version
     - With Debian's Python 3.13 first on PATH, ``make check`` failed in
       test_committed_sizing_is_what_size_writes for both blocks. With OUT
       and DUMP at one voltage mirror codes tie (INL +-0.0319 LSB at codes 15
       and 48), and the last bit of a float sum picked the worst code.
     - High
     - The worst code is picked on values rounded to the four places the
       sizing file holds, the lowest code winning a tie
       (``ladder_sizer.linearity.worst_code``), and every float sum in the
       sizing and bias models is exact (math.fsum). doc/sizing.rst states
       the rule. The headroom study uses the same pick.
     - ``tests/test_linearity.py`` (ties and near-ties in both orders,
       missing, NaN and duplicate codes), test_nodes_and_linearity_at_nominal
       and test_change_over_the_output_range against a second pick in the
       test, and test_committed_sizing_is_what_size_writes, which passes
       under Python 3.11 and 3.13 with the file compared exactly.
   * - S2
     - The design file's supply was never used
     - A design file with vdd = 0.5 V gave exit 0 and a sizing file with the
       1.2 V devices. The bit count was checked twice, with two rules.
     - Medium
     - The sizing refuses a supply that the limits file's corners do not
       hold, in one line, and writes nothing. The bit count has one rule
       (``ladder_sizer.design.bits_problem``).
     - ``tests/test_sizing.py`` (a supply just inside and just outside
       1e-9 V, both supplies named in the message, the command line's exit
       status 2 with nothing written, tests/cases/sizing_supply_0v5.toml) and
       ``tests/test_design.py`` (bits).
   * - S3
     - The bench's feeding mirror was outside the model's range
     - The headroom study's mirror had L = 15 um, past the 10 um of the
       model card, and set the settling figure (0.78 to 0.83 us against 1.08
       to 1.30 us with a 1:1 mirror of 40 x 10/10 um).
     - Medium
     - Both blocks are fed by a 1:1 mirror of 40 x 10/10 um, stated in the
       headroom reports, and the settling is given with that mirror and with
       an ideal source at every study corner. The reports give the input
       node's compliance for the datasheet.
     - ``tests/test_bench_ranges.py`` holds every device of every bench deck
       and committed netlist to L of 0.13 to 10 um and a finger of 0.15 um
       or more. ``make headroom`` (doc/headroom.rst, doc/headroom_p.rst):
       see row 13.
   * - S4
     - The PMOS twin's change prediction missed by a factor of 2 at 85 C
     - change_lsb 0.019 LSB predicted against 0.041 simulated at ff 85 C.
     - Low
     - The table model holds the channel current alone. The PMOS card's
       junction generation and gate tunnelling currents into OUT and into
       the deselected chains' inner nodes add 0.014 (ss 85 C) to 0.022 LSB
       (ff 85 C) at code 10. Mending it would need a junction quantity in
       the tables, so the miss is listed, with its reason in doc/sizing.rst.
       cdn6_n sees under 0.0002 LSB of it.
     - ``tests/test_stack.py`` runs tests/cases/cdn6_p_change.spice.j2 at
       ff, tt and ss 85 C. The model's channel part is within 5 % of the
       schematic's (test_channel_change_against_the_schematic), and the
       figure at the pin is a listed miss
       (test_pin_change_against_the_schematic).
   * - S5
     - The table check held no point with both finger and L off the axis,
       and held gm/ID nowhere
     - At tt 0 C with V_SB = 0.4 V the lookup read 4.1 % high in current, and
       gm/ID read 0.1 to 1.9 % low at held-out points.
     - Medium
     - 20 held-out points with both finger and L between two values of their
       axes, and gm/ID held at every point in a band of 1 %. The misses are
       listed, and doc/tables.rst explains them.
     - ``make tablecheck`` (doc/tables_check.rst): 51 of 62 points within
       1 % in current, 58 within 1 mV in V_GS and 59 within 1 % in gm/ID. The
       misses between two lengths of the axis do not touch the sizing, which
       takes every L from the axis. ``tests/test_tablecheck.py`` holds each
       miss as a listed miss.
   * - S6
     - The pending list lacked two rows of the lock
     - views:lef and layout:whole_block were in the lock but not in
       signoff/pending.
     - Low
     - Both rows added.
     - ``signoff lock`` passes.
   * - S7
     - Eleven mutations of the checks survived their tests
     - A probe of 160 sites in headroom.py, tablecheck.py, trimcheck.py,
       equations.py and biasbench.py left 11 real survivors.
     - Medium
     - A test for each, and the coarse step of the headroom study is now the
       sizing's own CHANGE_STEP_V.
     - Each of the 11 now fails a test, run one at a time on a copy:
       the coarse step by
       test_sweep_figures_take_change_lsb_again_on_the_sizings_50_mv_grid,
       the band guard by test_the_band_must_be_positive, the Path joins by
       test_the_study_runs_through_to_its_report (``tests/test_headroom.py``);
       the worst pick by test_largest_picks_the_largest_magnitude_in_any_order,
       the vdsat scale by test_quantity_cells_print_their_units, a point's L
       off the axis by test_each_list_keeps_its_rule
       (``tests/test_tablecheck.py``); both summary scales by
       test_summary_gives_the_worst_line_and_latest_start_in_mv_and_us
       (``tests/test_biasbench.py``); the midpoint and the bracket width by
       test_bent_curve_is_halved_rather_than_crept_along,
       test_creep_from_the_right_is_halved_too and the planted patches in
       tests/cases/ (``tests/test_trim.py``). The tests now hold every ngspice
       call to two runs at once (``tests/conftest.py``,
       test_tests_hold_ngspice_to_two_runs_at_once). A probe of our own, seed
       1224, drew 60 of 238 sites in the checks this review changed and
       killed 52. Of the 8 survivors 3 are equivalent, and the other 5 have
       tests since.
