Device tables
=============

The sizing reads sg13_lv_nmos and sg13_lv_pmos from tables that ngspice fills with the kit's own PSP models, rather than from square-law forms. The divider runs its pairs at 1 to 2 U_T across the device and its levels in weak and moderate inversion, where no closed form holds to a millivolt, so every current density, V_GS and cascode correction the sizing needs is read from a table at the corner and temperature in question.

There is one table for each device at each of mos_tt, mos_ss, mos_ff, mos_sf and mos_fs and at 0, 27 and 85 C, 30 in all. ``make tables`` (``python -m ladder_sizer tables``) builds them into build/tables/. It builds only the tables that are missing, unreadable, built from other models or on other axes, and prints a line for each as it lands. Each table is one ngspice run in a folder of its own, with one thread, and the runs are spread over the cores.

Axes and quantities
-------------------

We use magnitudes measured from the source throughout, so a PMOS table reads like an NMOS one. For sg13_lv_pmos, V_GS stands for V_SG, V_DS for V_SD and V_SB for V_BS.

=========  ==========================================================  =====
Axis       Values                                                      Count
=========  ==========================================================  =====
finger     0.15, 0.5, 1, 2, 5, 7.5 and 10 um                           7
L          0.13, 0.2, 0.35, 0.5, 1, 2, 4, 7 and 10 um                  9
V_GS       -0.4 to 1.2 V in steps of 20 mV                             81
V_DS       10 to 150 mV in steps of 10 mV, then 0.2 to 1.2 V by 0.1 V  26
V_SB       0 to 0.6 V in steps of 0.1 V                                7
=========  ==========================================================  =====

V_GS goes down to -0.4 V because the deselected device of each pair has its gate on the rail while its source sits on its level, up to about 0.36 V in cell 0 at 85 C, and its leakage reaches the terminals (doc/sizing.rst). V_DS is fine below 150 mV because the pairs sit 1 to 2 U_T (26 to 52 mV at 27 C) from saturation and the cascode correction is read there. The finger width is an axis of its own because V_GS at a given density depends on it. The design review found a narrow level device reading 28 to 36 mV high in tables without one (row 7 of doc/design_review.rst).

========  ======  =================================================================
Quantity  Unit    Definition
========  ======  =================================================================
id_w      A/um    drain current per um of width, from one finger of the given width
gm_id     1/V     gm/ID
gds_id    1/V     gds/ID
cgg_w     F/um    gate capacitance per um of width, with both overlaps
vdsat     V       the saturation voltage that PSP reports (vdss)
========  ======  =================================================================

Each run places one finger of every width and length (63 instances), steps V_GS against V_DS with one dc command for each V_SB value and each V_DS block, and saves the operating-point quantities of every instance to binary rawfiles. The table is stored with numpy's compressed .npz format in single precision, together with its axes, its device, corner and temperature, and the version of the kit's MOS models. That version is a SHA-256 over the model libraries and the compiled PSP model, because the kit carries no version file. A table built from other models is refused by the lookup and rebuilt by ``make tables``.

Lookup
------

``ladder_sizer.tables.Tables`` loads a table once and answers through scipy's RegularGridInterpolator, linear in ln W, ln L, V_GS, V_DS and V_SB. The current density is interpolated as ln(I_D/W / (1 - exp(-V_DS/U_T))). That form is nearly flat in V_DS and straight in V_GS in weak inversion, which is where the divider's devices sit, so a linear step between nodes costs little there.

==================  ===================================================================
Method              Returns
==================  ===================================================================
``density``         current density at a bias point
``vgs_for``         V_GS for a density, at a given V_DS or with ``vds="gate"`` for a diode
``width_for``       total width that carries a current at a bias point
``gm_id``           gm/ID at a bias point
``vds_factor``      current at one V_DS over the current at another, for a cascode width
``lookup``          any quantity of the table, at a point or on arrays of points
==================  ===================================================================

A point outside an axis, a missing table, a table for an unknown kit (the tests use the name nokit), a garbled or truncated file and a file that lacks a quantity each raise an error that names the table. Where rebuilding helps, the error says to run ``make tables``.

Accuracy
--------

``make tablecheck`` compares the tables with direct ngspice operating points and writes doc/tables_check.rst. The 62 points come in three groups. 35 lie on the widths and lengths of the axes and cover both devices, every corner, narrow fingers, V_DS below 3 U_T and V_SB of 0.5 V at ss 0 C and ff 85 C. 7 have a finger between two widths of the axis. 20 are held out, with both the finger and L between two values of their axes, at the trimmed finger widths of the sizing files. Each point lies off the nodes of at least one bias axis.

Three figures are held at every point: the current within 1 %, V_GS within 1 mV and gm/ID within 1 %. gm/ID takes the current's band because the threshold term of the sizing's sigma prediction is gm/ID times the threshold spread, so an error in gm/ID gives at most the same relative error in the predicted sigma of DNL. The run of 2026-12-24 gives 51 of 62 points within the band in current, 58 in V_GS and 59 in gm/ID. The misses are listed in the report and in tests/test_tablecheck.py.

* A 2/0.13 um sg13_lv_pmos in strong inversion at ss 0 C (V_SG = 1.09 V, V_SD = 0.45 V) reads 0.50 % low, within the current band, but 1.9 mV high in V_GS. gm/ID is only about 2.7 /V there, so 1 mV is 0.27 % of current, and the V_DS axis steps by 0.1 V across the device's saturation edge. We tried a trial build of four tables (both devices at ss 0 C and tt 27 C, not kept) with 50 mV steps from 0.2 to 0.8 V. It brought this device to 0.63 mV at V_SD = 0.43 V, but a 2/0.35 um sg13_lv_nmos at V_GS = 1.1 V and V_DS = 0.33 V still read 2.1 mV off. The 1 mV band is out of reach in strong inversion on a linear grid of this size, and no device of the divider is sized from the tables in strong inversion, so the axis was left as it is.
* A 0.3 um finger at L = 0.13 um, between the two narrowest widths of the axis, reads 36 % high in current (27 mV in V_GS). The narrow-width effect bends the current faster than a straight line in ln W follows between 0.15 and 0.5 um. The six points between two widths from 0.5 um up are within every band. The sizing must therefore take a finger under 0.5 um from the widths of the axis.
* Between two lengths of the axis the lookup reads low in current. Where the lengths step by a factor of 2 (0.5 to 1, 1 to 2 and 2 to 4 um), 10 of the 11 held-out points miss, at -1.2 to -2.8 % (up to 3.1 mV in V_GS), because the current is not straight in ln L over such a step. gm/ID there is within 0.6 % but at a 7.82/1.5 um and a 6.76/0.75 um sg13_lv_nmos at tt 27 C, which read 1.2 and 1.1 % high. Between 4 and 7 um and between 7 and 10 um the steps are shorter, and the nine points there are within every band. The sizing takes every L from the axis (2, 4, 7 and 10 um in the cells, 4 um in the bias generator and 0.13 um in the switches), so none of its lookups falls between two lengths. Where L lies on the axis, gm/ID is within 0.8 % at every point but the 0.3 um finger, so the sigma prediction of the committed sizing is biased by less than that.

The same report compares one gm/ID with a hand calculation. Two operating points of a 10/7 um sg13_lv_nmos at tt 27 C, placed a decade apart in weak inversion, give the slope of ln I_D against V_GS as 31.18 /V, and the table gives 31.33 /V between them (0.49 % apart, n = 1.24).

The other quantities are compared once each, on the same device at V_GS = V_DS = 0.6 V, a point on the nodes of every axis. gds/ID agrees with the drain currents 10 mV either side of V_DS within 0.01 %, and the gate capacitance with the gate current of an ac run at 1 MHz to the digits printed, which shows that both overlaps are counted. The saturation voltage reads 354.7 mV against 343.8 mV from the square-law form 2 / (n gm/ID), 3.2 % apart in a band of 10 %.

Build time and size
-------------------

``make table-benchmark`` empties build/table-benchmark/, builds the whole set there with two ngspice runs at once and prints the time and the size on disk. The figures are in the README.

Trim of the chains
------------------

MA6 and MA7 of cells 5 to 2 are trimmed on the tables, in the model of the whole divider that the sizing solves (``ladder_sizer.stack``, doc/sizing.rst). ``make trim`` (``python -m ladder_sizer trim``) recomputes that trim from the committed sizing files, and ``make bisect`` finds the same widths by bisection in ngspice on the whole divider's netlist, with its own bias generator, at tt 0 C, 27 C and 85 C. The ngspice widths land 0 to 0.02 um above the tables' in every cell of both dividers, which is at most 0.01 LSB in the centred step. ``tests/test_trim.py`` runs the bisection for cell 5 of cdn6_n and asks that it land within 0.1 um of the tables' width. The same tests hold the model's node voltages S5 to S_C at code 63 and tt 27 C within 2 mV of ngspice's operating point, and the largest difference is 0.79 mV.

Charts
------

``make charts`` draws three charts into doc/ from the tables at tt 27 C, for a 10 um finger at V_DS = 0.6 V.

==========================  ====================================================
Chart                       Contents
==========================  ====================================================
tables_gm_id.png            gm/ID against V_GS for seven lengths, both devices
tables_density.png          current density against V_GS for the same lengths
tables_gm_id_density.png    gm/ID against current density at L = 7 um
==========================  ====================================================
