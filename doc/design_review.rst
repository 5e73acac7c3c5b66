Design review
=============

The plan of the divider ("EstLadderSizer architecture") had one design review
before any design work began ("Design review of the architecture"). The table
below takes its ten findings in order. Each row gives the case that failed, the
severity the review gave it, the change made to the plan or the reason for
leaving it, and the test or run that holds the fix. Where that test is not built
yet, the row names the step of the plan's order of work that builds it. The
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
     - The headroom study on the schematic at ss and tt 85 C and ss 0 C is run
       in step 3. The compliance and compliance_mc rows (the specification's
       0.5 LSB over OUT 0.5 to 1.0 V) are built in step 5 and held on the
       extracted netlist in step 6.
   * - 2
     - The cascodes and the next pair did not sit at one source voltage
     - With about 0.5 V across MA4, its source sat 11 mV above MA3's drain
       (17.5 mV for MA5 with DUMP at VDD). That gave DNL(32) of about 0.85 LSB
       at all corners with no mismatch (the review's figures).
     - High
     - MA4 and MA5 are sized at 2 W_(k-1) times a correction read from the
       tables' V_DS axis. OUT and DUMP sit on separate sources at 0.75 V, and
       the cascodes have a long channel. In cell 5 the cascodes have
       L = 7 um, and their width is trimmed by an ngspice bisection at tt 27 C
       until their sources sit on MA3's drain with OUT = DUMP = 0.75 V.
     - At the cell level, the cell bench
       (``python -m ladder_sizer cellbench``, ``tests/test_cellbench.py``)
       measures the MSB split errors r1 (MA1 against MA3) and r2 (MA2 against
       MA3) and the code-32 weight
       16 (r1 + r2) LSB on the extracted cell 5 at all 11 corners. The results
       are in ``doc/cell5_split.rst``. The dnl row (the specification's
       0.5 LSB) for the whole divider is built in step 5 and held on the
       extracted netlist in step 6.
   * - 3
     - The matching budget was 1.3 times too low
     - The plan took sigma(DNL) as 22 times the pair error, while the major
       carry gives 16 sqrt(6), about 39, times one device's error. At 400 um2
       and gm/ID 28.6 (tt 0 C), sigma(DNL) is 0.21 LSB and at least one of 40
       samples fails in about half of all seed sets (the review's figures).
     - High
     - sigma(DNL) is held to 0.13 LSB at tt 0 C, which asks for about
       1,130 um2 per MSB device unless the headroom allows a lower gm/ID. The
       mismatch module uses the 16 sqrt(6) factor. The area stretch row is now
       expected to be missed.
     - Partly by the sizing of cell 5 in ``sizing/cdn6_n.toml``, at 160/7 um
       (1,120 um2) per pair device. ratio_sigma_prediction (the
       specification's band of 0.75 to 1.33) is built with the mismatch bench
       in step 4. dnl_mc and dnl_mc_cold_hot (the specification's 0.5 LSB over
       40 samples) are built in step 5 and held on the extracted netlist in
       step 6.
   * - 4
     - The bias current row counted the dump current
     - With DUMP tied to VDD and ibias_ua read at VDD, a correct block read
       8 + 9.84 = 17.8 uA at code 0 (the review's figures).
     - High
     - OUT and DUMP have separate sources in the benches, and ibias_ua is the
       current of the block's VDD pin alone.
     - bias_current and bias_current_mc (the specification's 10 uA) are built
       with the bias bench in step 5 and held on the extracted netlist in
       step 6.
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
     - The [[fault]] entry on spec:compliance is planted in step 6.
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
     - gain_error and gain_error_mc are built in step 5 and held on the
       extracted netlist in step 6. The datasheet text is written in step 8.
   * - 7
     - The device tables had no width axis
     - At equal density and L = 4 um, V_GS is 25.5 mV higher at a 3.1 um
       finger than at 100 um. A narrow level device reads 28 to 36 mV high,
       outside the 15 mV band of the bias prediction (the review's figures).
     - Medium
     - Finger width is a table axis, and the sizing uses only characterised
       finger widths.
     - The table tests against direct ngspice runs at narrow widths are built
       in step 2. bias_prediction (the specification's 15 mV) is built with
       the bias bench in step 5 and held on the extracted netlist in step 6.
   * - 8
     - The CI time budget did not close
     - An operating point per code needed 335 runs for cdn6_n and as many for
       cdn6_p. That is about 7,000 CPU seconds of spec runs, close to
       60 minutes on 2 cores before the layout checks and faults (the
       review's figures).
     - Medium
     - Linearity is one DC sweep of a code voltage and compliance steps OUT by
       50 mV. The fine sweep for the compliance voltage is a separate headroom
       bench at the 11 corners only. The plan carries a time table of about
       25 minutes.
     - Partly by the stage durations that ``.ci/run`` prints for the cell 5
       run of step 1. The whole run is timed once step 6 runs signoff on the
       extracted divider, and the plan is revisited if it passes 40 minutes.
   * - 9
     - The compliance prediction compared two different things
     - The plan predicted the stack top plus 1.5 U_T while the bench measured
       the 0.5 LSB point. The two differ by 13 to 19 %, at the edge of the
       15 % band (the review's figures).
     - Low
     - Both are now the lowest OUT at which no code has moved by more than
       0.5 LSB from its value at OUT = 1.0 V. The recast equation (11) gives
       the saturation voltage for the datasheet only.
     - The prediction comes with the sizing in step 3. compliance_prediction
       (the specification's 15 %) is built with the headroom bench in step 5
       and held on the extracted netlist in step 6.
   * - 10
     - The settling numbers were off, though the budget closes
     - The plan used 20 kOhm for a bias line that is about 80 kOhm, and the
       MSB gate is about 3 pF at the new size. A 0 to 63 step still settled in
       0.46 us at tt 27 C in one schematic model of the review (the review's
       figures).
     - Low
     - The numbers in the plan were corrected. The settling budget stays as
       it was.
     - settling and settling_mc (the specification's 2 us) are built with the
       settling bench in step 5 and held on the extracted netlist in step 6.

Second review of the plan
-------------------------

A second review of the plan added two cases. They were worked from the plan
alone, and nothing was simulated for them. Both concern the voltages at OUT and
DUMP while the linearity bench holds both at 0.75 V.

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
       barely moves. DNL(32) can then pass at 0.75 V and fail at 1.0 V with
       every row green, because the compliance row lets each code move by up
       to 0.5 LSB.
     - The linearity bench computes dnl_lsb and inl_lsb at OUT = 0.5, 0.75
       and 1.0 V and reports the worst. The extra sweeps add to the linearity
       runs in the CI time table.
     - The cell bench gives the code-32 weight at OUT = 0.5, 0.75 and 1.0 V
       at all 11 corners. The linearity bench at the three OUT values is built
       in step 5.
     - see doc/cell5_split.rst
   * - No allowed range for DUMP
     - The plan gives no DUMP range, and an unused DUMP is likely to be tied
       to VDD. MA5's drain-induced shift then pulls more current into DUMP at
       code 31, which raises DNL(32). Before the cascode correction, the
       first review put MA5's source 17.5 mV above MA3's drain with DUMP at
       VDD.
     - The design file and the datasheet state an allowed DUMP range, and the
       linearity bench runs at both ends of it.
     - The cell bench gives the code-32 weight with DUMP at 0.5, 0.75, 1.0 and
       1.2 V at all 11 corners. The range in the design file and the
       linearity bench at both ends are built in step 5, and the datasheet's
       range in step 8.
     - see doc/cell5_split.rst
