Bias generator
==============

The bias generator of cdn6_n makes the seven lines VB5 to VB0 and VB_C that hold the gates of the division cells. Each line is the gate of a diode-connected replica of its cell's pair device, standing on a level that is the cell's intended source voltage. The levels rise from VSS in steps that are fixed in units of U_T, so that each pair keeps the same few U_T across it at every corner and temperature. The stack must fit under the bottom of OUT: S5 plus the steps plus 3 U_T must be at most 0.5 V at 85 C, with the levels' process spread included.

The generator is ``cdn6_n_bias`` in ``cells/cdn6_n_bias.spice``, written by ``python -m ladder_sizer netlist sizing/cdn6_n.toml`` from the sizing file, and the same subcircuit stands in the whole divider's netlist ``cells/cdn6_n.spice``. It has no ideal element. The PMOS twin cdn6_p has the mirror image: IREF is pushed into an NMOS diode, an NMOS mirror feeds the branches, and PMOS replicas stand on levels that step down from VDD (its figures are in sizing/cdn6_p.toml).

========  =========  ===========================================================
Port      Direction  Function
========  =========  ===========================================================
IREF      out        1 uA drawn out of the pin by the host's sink
VB5..VB0  out        gate lines of cells 5 to 0
VBC       out        gate line of MC and of the cascodes of cell 0
VDD       supply     1.2 V
VSS       ground
========  =========  ===========================================================

Circuit
-------

IREF flows through a PMOS diode of 16 fingers (1/4 um each), and a mirror of 15 fingers feeds each line with 0.9375 uA. That current is what three 10 um fingers of a cell's pair carry at the cells' density of 31.25 nA/um, so the replica MB_k of lines 5 to 1 is three such fingers at L = 7 um. Cell 0's pair has 5 um fingers, so the replicas of VB0 and VB_C are six of them. A replica has the cell's finger width and length as well as its density, because V_GS at equal density depends on the finger width (row 7 of doc/design_review.rst).

Below each replica sits its lower device ML_k, with its gate on the same line, from the level R_k down to the level under it (VSS for R5). MB_k and ML_k form a self-cascode. ML_k carries the branch currents of its own line and of every line above, seven branches in ML5 down to one in MLC. In weak inversion the middle node of a self-cascode sits U_T ln(1 + r) above the lower device's source, with r = (S_MB / S_ML)(I_ML / I_MB), and that does not depend on the threshold. Here the upper device is the replica itself, at the pair's density, and ML_k runs at exp(d/U_T) times its inversion level, so ML_k is in moderate inversion and the steps come out 1.4 to 1.9 times the weak-inversion form (larger for S5, where d = 4 U_T). The sizing therefore does not use the form except as its first guess. It solves every composite on the device tables, with the body effect of each device at its own V_SB.

Sizing
------

The generator is sized as part of the whole divider's sizing (``make sizing``, doc/sizing.rst), after the pairs are chosen. The sizing first runs the equation checks (doc/equations.rst) and stops if one fails. It then goes up the stack from VSS. For each line it finds the width of ML_k whose smallest step over the 11 corners of the specification is the step's target plus 0.02 U_T. The margin covers the tables, which read the levels up to about 1 mV high against ngspice. ML_k takes the replica's length and as many fingers as keep them no wider than the replica's, and its finger width is rounded down to 0.01 um, which can only raise the step. The branch currents come from the PMOS tables at each line's own V_SD, and the sizing is repeated with them until no width changes.

The sizing file then holds the devices of each line ([[bias_line]]) and, for each corner, the predicted levels, lines, steps and current from VDD ([[bias_corner]]). The netlist writer and the bench read them from there.

========  ============  ==============  ======  ==================
Line      Replica (um)  Lower (um)      Level   Step target (U_T)
========  ============  ==============  ======  ==================
VB5       3 x 10 / 7    3 x 7.63 / 7    S5      4.0
VB4       3 x 10 / 7    7 x 8.99 / 7    d5      2.0
VB3       3 x 10 / 7    7 x 9.21 / 7    d4      1.75
VB2       3 x 10 / 7    7 x 9.29 / 7    d3      1.5
VB1       3 x 10 / 7    7 x 9.11 / 7    d2      1.25
VB0       6 x 5 / 7     12 x 4.71 / 7   d1      1.0
VBC       6 x 5 / 7     6 x 4.71 / 7    d0      1.0
========  ============  ==============  ======  ==================

On the tables every step meets its target at every corner. The smallest margin is the sizing's own 0.02 U_T, at ff 85 C, and the largest is 0.13 U_T, at ss 0 C. The stack top plus 3 U_T at 85 C is highest at ss 85 C, 406.4 + 92.7 = 499.1 mV, within the 0.5 V of the voltage budget by under 1 mV. The levels do not depend on the threshold to first order: R5 lies between 124.1 mV (ff) and 128.9 mV (ss) at 85 C, while the lines spread as the pairs' own V_GS does (VB5 from 227 to 292 mV).

Simulation
----------

``make biasbench`` (``python -m ladder_sizer biasbench sizing/cdn6_n.toml --report doc/bias_check.rst``) simulates the generator alone at the 11 corners. Each operating point has the cells' pair devices on the lines as loads (MA3 and the selected one of MA1 and MA2 of each cell, and MC twice on VB_C), with their sources and drains on VSS. At DC they carry no current, and in the start-up runs they add the gate capacitance. doc/bias_check.rst holds the run's figures.

- The largest difference between a simulated and a predicted line voltage is 1.22 mV (VB1 at ff 85 C). The aim is 5 mV and the specification's band (bias_prediction) is 15 mV. At every corner the line furthest from its prediction sits low.
- Every simulated step meets its target. The smallest margin is 0.012 U_T at ff 85 C.
- The current from VDD, IREF included, is 7.616 to 7.660 uA simulated and within 0.002 uA of the prediction at each corner. The generator is budgeted at 8 uA (1 uA for IREF and 1 uA for each of the seven branches), and the specification's limit for the whole block is 10 uA.
- Start-up: a transient from every node at 0 V, with VDD and IREF on from the start, at ss 0 C and ff 85 C. Every line is within 1 mV of its final value after 7.7 us (ss 0 C) and 8.5 us (ff 85 C), and the end matches the operating point. No branch can rest at zero current, because IREF forces the mirror and each line's only path to VSS is through its own replica and lower device, which conduct as soon as the line rises.

Hand checks
-----------

Two hand calculations hold the table forms. A self-cascode in deep weak inversion (a 6 x 10 / 7 um replica at 0.1 nA/um over a 10 / 7 um lower device with the same current, so r = 6) at ss 0 C steps 1.971 U_T on the tables against U_T ln(7) = 1.946 U_T. VB5 at tt 27 C, taken as the simulated R5 plus the V_GS that the tables give a diode at the simulated replica current, is 284.44 mV against 284.32 mV simulated. ``tests/test_biasbench.py`` holds both, at 5 % and 2 mV.

The paper's ladder
------------------

Equation (10) of "Low Voltage Digitally Controlled CMOS Current Conveyor" (section 3) sizes a grounded diode for each line at the largest current, so that each line adds one overdrive of a pair device to the one below. doc/bias_check.rst lists that ladder for cdn6_n, starting from the MSB pair at twice its width at 10 uA. Its W/L falls from 45.7 to 0.93, so its upper diodes run in strong inversion while the cells stay in weak inversion, and its lines depend on the threshold. VB5 of the ladder spreads from 87.5 mV (ff 85 C) to 213.1 mV (ss 0 C), where the generator's level R5 moves by 29 mV, most of it the intended growth with temperature. The square-law values use mu Cox and V_T fitted to the tables in strong inversion at tt 27 C and miss the tables' own values by up to 35 mV.
