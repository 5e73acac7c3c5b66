Sizing of the whole divider
===========================

``make sizing`` turns each design file (designs/cdn6_n.toml, designs/cdn6_p.toml) into the sizing file that every writer reads (sizing/cdn6_n.toml, sizing/cdn6_p.toml). The design file holds what a user of the block chooses, and the sizing file holds every device, the bias generator, the predictions at all 11 corners and the pairs that the search weighed. Its ``[source]`` section names the kit models that the tables were built from, as a digest of the model files, and every report made from the sizing file repeats that name. The sizing file is generated and committed. A test sizes both designs afresh and compares the text, so a stale sizing file fails ``make check``. The figures below come from ``make sizing`` on 2026-12-24.

=========  =================================================================  ====================
Key        Meaning                                                            cdn6_n / cdn6_p
=========  =================================================================  ====================
bits       cells in the stack; only 6 is sized (seven bias lines)             6
iin_ua     full-scale input current                                           10
iref_ua    reference current at IREF                                          1
vdd        supply; must be the limits file's corner supply                    1.2
out_v      OUT range over which the block complies                            0.5 to 1.0 / 0.2 to 0.7
dump_v     DUMP range                                                         0.5 to 1.2 / 0 to 0.7
polarity   n: NMOS cells on VSS; p: PMOS cells on VDD                         n / p
cells      scaled (cell k at W5 / 2^(5-k)) or uniform (every cell like 5)     scaled
=========  =================================================================  ====================

The divider is sized at the supply of the corners in its limits file, so a design file whose vdd differs from it is refused with one line and nothing is written. A bit count other than 6 is refused by the design check with the same message that the sizing would give.

The sizing works in magnitudes from the block's rail, so the PMOS twin is the same problem on the PMOS tables, with its output range measured down from VDD (0.5 to 1.0 V below the supply).

Levels
------

S5 sits at 4 U_T and the steps start at 2 U_T for cell 5 and fall by a quarter per cell to 1 U_T (2, 1.75, 1.5, 1.25, 1, 1). S_C is then 12.5 U_T. Both follow U_T, so they grow with temperature as the saturation margin must. The bias generator makes these levels (doc/bias.rst), sized on the tables at every corner so that each step meets its target. S5 plus the steps plus 3 U_T is held at or under 0.5 V at 85 C.

Pair search
-----------

The MSB pair is searched over L of 2, 4, 7 and 10 um, finger widths of the table's axis from 0.5 um up and 16 or 32 fingers. Sixteen fingers are eight two-finger units a device, which the MSB cell's common-centroid array needs. A pair is kept only if the scaled cells can be built from it with fingers the tables hold (a 7.5 um finger would leave cell 0 at 3.75 um, which they do not), and two figures decide:

- Matching. sigma(DNL) at the major carry is 16 sqrt(6) times one device's relative error, sqrt((gm/ID A_VT)^2 + A_beta^2) / sqrt(W L), with gm/ID taken from the tables at tt 0 C at the pair's own V_DS of 2 U_T and A_VT and A_beta read from the kit's mismatch library (3.9 mV um and 0.5 % um for sg13_lv_nmos, 2.2 mV um and 0.33 % um for sg13_lv_pmos). It must be at most 0.13 LSB.
- Headroom. The pair at its V_DS of 2 U_T sits lower under its line than its diode replica does. That sag comes straight off S5, which must keep 3 U_T of its 4 U_T for the feeding mirror, so we allow the pair half of that margin, 0.5 U_T at the worst corner. The rest is for the levels' spread, the tables' reading and the mirror.

Among the pairs that pass both, the one with the least gate area in the whole divider is taken, and then the one with the fewer fingers. Every pair searched is written into the sizing file as a ``[[candidate]]``. The search shows the trade-off between matching and headroom. Toward strong inversion gm/ID falls and the area that matching needs falls with it, but the sag grows past the headroom.

.. list-table:: Some of cdn6_n's candidates (sizing/cdn6_n.toml, sag at ss 0 C)
   :header-rows: 1

   * - Pair (um)
     - gm/ID at tt 0 C (1/V)
     - sigma(DNL) (LSB)
     - Sag (U_T)
     - Divider gate area (um2)
     - Result
   * - 16 x 10 / 7
     - 26.4
     - 0.121
     - 0.46
     - 15,716
     - chosen
   * - 32 x 5 / 7
     - 26.3
     - 0.120
     - 0.49
     - 15,716
     - passes, more fingers
   * - 32 x 2 / 10
     - 16.9
     - 0.102
     - 0.90
     - 8,792
     - too little headroom
   * - 16 x 10 / 4
     - 29.3
     - 0.177
     - 0.43
     - 10,032
     - matching
   * - 32 x 0.5 / 7
     - 8.9
     - 0.130
     - 2.21
     - 1,663
     - too little headroom

cdn6_n keeps the MSB cell's 160/7 um pair. cdn6_p takes 16 x 10/2 um. sg13_lv_pmos matches better (2.2 mV um), so a shorter pair at the same width meets 0.13 LSB (0.121 LSB at gm/ID 25.0) with a sag of 0.36 U_T, at 8,936 um2 of gate in the whole divider.

Matching on the network model
-----------------------------

The gm/ID figure above ranks the pairs, but the pair's current error does not reach OUT unchanged. When MA1's threshold is low its current rises, MA4's source rises with it to carry that current, and MA1's drain comes down, which at 2 U_T across it takes back part of the rise. ``ladder_sizer.mismatch`` therefore puts each device's own offsets across it on the table model of the whole divider (below) and solves the linearised network for the change of I(OUT) at every code. Every gm, gds and body term comes from the tables at the device's own bias. The offsets are the kit's, read from its mismatch library, with the threshold and mobility sigmas over the root of each instance's total gate area and the width and length offsets added to the current factor, as the kit's models draw them. The reader checks the models' draw formulas and fails if they change. The sigmas add in quadrature over every device of the divider, both offsets, into the sigma of DNL at each major carry 2^k with the LSB's own change included. Bias generator mismatch is left out, since each line is shared by the devices whose split it sets.

The sizing first sizes the gm/ID pick in full (its bias generator and trim), predicts its sigma(DNL(32)) at tt 0 C on the network, and scales every candidate's gm/ID figure by the ratio of the two. Each candidate of less gate area that may then meet 0.13 LSB is sized in full and judged on its own network figure, and the first to meet it is taken. A candidate that cannot be sized is passed over, and the sizing file records why (``refused``) beside each network figure (``network_sigma_dnl_lsb``).

For cdn6_n the network gives 0.094 LSB at tt 0 C against 0.121 from gm/ID alone, a ratio of 0.78. Of that variance MA3 of cell 5 carries 63 %, MA2 16 % and MA1 15 % (``ladder_sizer.mismatch`` on sizing/cdn6_n.toml), and no other device more than 1.1 %. Scaled by 0.78, 32 x 7.5/4 um (15,368 um2 of gate) might meet the target, but its bias generator puts the stack top plus 3 U_T at 503.9 mV at ss 85 C, over the voltage budget, so both dividers keep their pairs. cdn6_p's network figure is 0.098 LSB. ``tests/test_mismatch.py`` holds one device against a hand calculation: for MA1 of cell 5 at tt 0 C, the table's gm/ID of 26.55 times 3.9 mV um / sqrt(1120 um2) is the module's own current error of that device with its nodes held, within 1 %, and the network's figure over 16 sqrt(6) times it lies between 0.6 and 1.0. A shifted threshold in the nonlinear model moves I(OUT) at codes 31 and 32 as the linear solve says.

The sizing file holds the predictions at tt 27 C, 0 C and 85 C as ``[[mismatch]]``, and the linearity bench divides each mismatch sample's DNL(32) by the figure of its corner (msb_ratio_z in doc/linearity.rst).

.. list-table:: sigma of DNL at the major carries of cdn6_n, OUT = DUMP = 0.75 V (sizing/cdn6_n.toml)
   :header-rows: 1

   * - Corner
     - DNL(1)
     - DNL(2)
     - DNL(4)
     - DNL(8)
     - DNL(16)
     - DNL(32)
     - gm/ID alone, DNL(32)
   * - tt 27 C
     - 0.0098
     - 0.0149
     - 0.0221
     - 0.0341
     - 0.0542
     - 0.0864
     - 0.1109
   * - tt 0 C
     - 0.0108
     - 0.0164
     - 0.0242
     - 0.0375
     - 0.0607
     - 0.0941
     - 0.1213
   * - tt 85 C
     - 0.0081
     - 0.0123
     - 0.0182
     - 0.0284
     - 0.0452
     - 0.0717
     - 0.0929

Cells and chains
----------------

Cell k carries I_IN / 2^(6-k) in each pair device and is W5 / 2^(5-k) wide, down to a single finger of 5 um in cell 0, so every pair runs at the same density. Each output side of a cell reaches OUT (or DUMP) through a chain:

============  =============  ================================================================
Device        Gate           Size
============  =============  ================================================================
MA4, MA5      VB_(k-1)       exact replica of cell k-1's pair at the current it carries, twice
                             its width; on VB_C and equal to MC in cell 0
MA6, MA7      VB_(k-2)       cells 5 to 2; starts at the weak-inversion form
                             W_k (1 - exp(-d_(k-2)/U_T)) / (1 - exp(-V_DS6/U_T)) and is trimmed
MA8, MA9      VB_C           cells 5 to 2 at L = 4 um, as wide as puts their source on S_C at
                             the V_GS of VB_C's replica (tt 27 C); in cell 1 a copy of MC
MC            VB_C           a copy of cell 0's pair (scaled cells), carrying the last share
============  =============  ================================================================

Cell 1 has no line left for an MA6, so its MA4's drain must sit where cell 0's pair drains sit, on S_C. Its top device is therefore a copy of MC rather than a short one. A first version gave every cell a top device at a fixed density of 125 nA/um and L = 4 um. For the PMOS pair at L = 2 um that density is near moderate inversion, the top devices pulled MA6's drain 77 mV under S_C in cell 2 (tt 27 C), and no MA6 from 0.5 to 10 um fingers could centre code 4. Tying the top devices to VB_C's replica fixed both polarities. In cdn6_n it widened MA8 and MA9 of cell 5 from 40/4 to 80/4 um.

Trim
----

MA6 and MA7 of cells 5 to 2 are trimmed on the model of the whole divider below, not on a bench of one cell. For cell k the finger width is set so that DNL(2^k), the terminal step at its major carry with the deselected devices' leakage counted, is centred over tt 0 C, 27 C and 85 C (its largest and smallest value there sum to zero). The trim runs from cell 2 up, three passes, and rounds to 0.01 um. A cell whose MA6 falls short at 10 um fingers gets twice the fingers.

========  =========================  =========================
Cell      cdn6_n MA6 (um)            cdn6_p MA6 (um)
========  =========================  =========================
5         20 x 6.76 / 7              20 x 5.36 / 2
4         8 x 7.53 / 7               8 x 6.34 / 2
3         4 x 7.82 / 7               4 x 6.68 / 2
2         4 x 4.70 / 7               4 x 4.94 / 2
========  =========================  =========================

``python -m ladder_sizer trim`` recomputes the table trim, and ``--bisect`` finds the same width by bisection in ngspice on the whole divider's netlist, which ``tests/test_trim.py`` holds together.

Model of the whole divider
--------------------------

``ladder_sizer.stack`` solves the divider's DC operating point on the device tables. Every device of the six cells, their chains and MC is one table lookup at its own V_GS, V_DS and V_SB, and damped Newton steps solve Kirchhoff's current law at every inner node for all 64 codes at once (about 0.3 s at one corner). The lines come from the bias generator's own solution at the corner, the input is an ideal sink of I_IN at IIN, and OUT and DUMP are held. The deselected device of each pair keeps its gate on the rail, so its leakage reaches the terminals as it does in the block. The chain above a deselected device carries only that leakage and floats up toward its lines, past the tables' V_SB axis. It is read at the axis' edge, since it moves no figure. Below the smallest V_DS of the tables the current follows 1 - exp(-V_DS/U_T), and below the smallest V_GS it falls with the table's own gm/ID.

Predictions
-----------

The model predicts at every corner, and the sizing file holds as ``[[prediction]]``:

- the node voltages S5 to S0 and S_C at code 63 with OUT = DUMP = 0.75 V (0.45 V for cdn6_p);
- DNL and INL over all codes at that point;
- change_lsb, the largest spread of I_OUT over any code as OUT steps from 1.0 to 0.5 V in the compliance bench's 50 mV steps, DUMP at 0.75 V;
- the compliance voltage, the lowest OUT at which no code has moved by more than 0.5 LSB from its value at OUT = 1.0 V;
- the saturation voltage of equation (11), recast on the tables as the sum of the pairs' saturation voltages at their own bias.

With OUT and DUMP at one voltage the divider is symmetric, so mirror codes carry the same figure with opposite signs (INL at codes 15 and 48, DNL at 16 and 48). Their last bits then depend on the order of a floating-point sum, and Python 3.12 changed the built-in ``sum`` of floats to a compensated one, which was enough to flip the written code between Python 3.11 and 3.13. The worst code is therefore picked on the values rounded to the four places that the sizing file writes, and between equal magnitudes the lowest code wins (``ladder_sizer.linearity.worst_code``). The sums in the sizing and the bias generator use ``math.fsum``, which is exact in every version.

.. list-table:: Worst predictions over the 11 corners (sizing files of 2026-12-24)
   :header-rows: 1

   * - Figure
     - cdn6_n
     - cdn6_p
     - Budget
   * - change_lsb over the output range
     - 0.107 LSB (ss 85 C, code 42)
     - 0.019 LSB (fs 85 C, code 10)
     - 0.25 LSB on the schematic
   * - compliance voltage (from the rail)
     - 0.398 V (ss 85 C)
     - 0.388 V (ff 85 C)
     - 0.5 V
   * - largest DNL at 0.75 V
     - -0.088 LSB (ss 0 C, code 32)
     - -0.015 LSB (fs 0 C, code 32)
     - 0.5 LSB
   * - S5 at code 63
     - 91.9 to 119.3 mV
     - 103.5 to 129.7 mV
     - at least 3 U_T (71 to 93 mV)
   * - bias generator current
     - 7.62 to 7.66 uA
     - 8.65 to 9.56 uA
     - 8 uA for the generator, 10 uA specified

cdn6_p's bias generator runs over its budget of 8 uA because its NMOS mirror branches, at a V_DS well above the diode's, carry more than their ratio. It stays under the specification's 10 uA.

The table model holds the channel current alone. In cdn6_p at 85 C the PMOS card's junction generation current and the gate tunnelling from VB_C flow into OUT and into the inner nodes of the deselected chains, and both grow as OUT moves away from VDD. They add 0.014 LSB (ss 85 C) to 0.022 LSB (ff 85 C) to the change at code 10, so the schematic with an ideal 10 uA at IIN gives 0.041 LSB at ff 85 C where 0.019 is predicted (0.042 in the headroom study, fed by its mirror), and code 63 moves 0.010 to 0.016 LSB where the model gives none. In cdn6_n the same currents stay under 0.0002 LSB, because the NMOS card's gate-edge generation is 15 times smaller and its devices on OUT are 175 um wide against 620 um, so its prediction of 0.107 LSB at ss 85 C holds. The split into junction and gate currents was read from the PSP model's internal currents in a scratch run that is not kept. tests/test_stack.py runs a deck of its own (tests/cases/cdn6_p_change.spice.j2), holds the model against the channel part of the schematic's change within 5 %, and keeps the figure at the pin as a listed miss. The tables would need a junction quantity to mend it, and the figure is a sixth of the budget.

The predictions are held to ngspice by the headroom study (doc/headroom.rst, doc/headroom_p.rst), and will be held by signoff's compliance_prediction and bias_prediction rows once the whole divider's benches are built. A design whose predictions miss a budget is still written, and ``make sizing`` prints each miss.
