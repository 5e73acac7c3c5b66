Compliance, headroom, settling and bias of cdn6_n
=================================================

Four more benches of the whole divider hold the rest of the specification's rows: compliance, headroom, settling and bias. They are built like the linearity bench (doc/linearity.rst), on the same circuit around the block: the 40 x 10/10 um feeding mirror read at the IIN pin, OUT and DUMP on their own sources, the block's VDD pin on its own 0 V source, and an ideal 1 uA sink at IREF. ``python -m ladder_sizer bench sizing/cdn6_n.toml`` renders each into benches/, and ``python -m ladder_sizer post NAME sizing/cdn6_n.toml`` is its post script.

The benches are not yet entries of signoff/cdn6_n.toml. Their rows need about 25 CPU minutes on top of the linearity bench's 72, and CI would then pass its 60 minutes on two cores. The figures below come from ``signoff sim signoff/cdn6_n.toml NAME --schematic`` of 2026-12-25 with the entries added in a working copy, on the committed sizing file, over the 11 corners and the 40 samples at tt 27 C.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Analysis
     - Figures
   * - compliance
     - a DC sweep of OUT from 1.0 to 0.5 V in 50 mV steps at each code, DUMP at 0.75 V
     - change_lsb (largest spread of I_OUT over the codes, in LSB at OUT = 1.0 V), change_code, change63_lsb
   * - headroom
     - the compliance sweep, then OUT from 1.0 to 0.2 V in 5 mV steps at the three codes that spread most and at codes 0 and 63, chosen in the deck's control script
     - vmin_v (lowest OUT at which no code has moved by more than 0.5 LSB from its value at 1.0 V), vmin_predicted_v, vmin_error_pct
   * - settling
     - a transient with every bit stepped up at 0.1 us and down at 10.1 us, 1 ns edges, OUT read by a diode-connected 10/1 um sg13_lv_pmos with 0.5 pF
     - settle_up_us, settle_down_us, settle_us (the later), lsb_na
   * - bias
     - operating points at codes 0 and 63
     - ibias_ua (the VDD pin alone, reference included), vb_error_mv (largest difference between the sizing's predicted and the simulated bias lines), vb_error_line

The compliance and headroom posts fail a run whose log shows ngspice's transient fallback, which in early trials left a bias line at a false level for eight codes. Their decks sweep OUT separately at each code and step gmin down by a factor of 3, and none of their 62 runs fell back. The bias deck takes the linearity deck's tolerances. The settling deck integrates with Gear's method at reltol 1e-4 and a time step bounded to 10 ns, because with the trapezoidal rule I_OUT rang to the end of both segments.

Figures on the schematic
------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Worst over 11 corners
     - Worst over 40 samples at tt 27 C
     - Limit
   * - compliance, compliance_mc
     - 0.108 LSB (ss 85 C, code 42)
     - 0.088 LSB (sample 22)
     - 0.5 LSB
   * - compliance_code63, compliance_code63_mc
     - 0.0033 LSB (ff 85 C)
     - 0.0015 LSB (sample 23)
     - 0.5 LSB
   * - compliance_prediction
     - 1.21 % (sf 85 C)
     -
     - 15 %
   * - settling, settling_mc
     - 1.306 us (ss 85 C, step up)
     - 1.238 us (sample 9)
     - 2 us
   * - bias_current, bias_current_mc
     - 7.675 uA (ff 85 C)
     - 7.721 uA (sample 10)
     - 10 uA
   * - bias_prediction
     - 0.98 mV (ff 85 C, VB1)
     -
     - 15 mV

The simulated compliance voltage runs from 0.310 V (ff 0 C, fs 0 C) to 0.400 V (ss 85 C, sf 85 C) against predictions within 1.3 %. It is the last passing point of the 5 mV grid, so it may lie up to 5 mV above the true crossing.

.. list-table:: Settling of both steps with the feeding mirror
   :header-rows: 1

   * - Corner
     - 0 to 63 (us)
     - 63 to 0 (us)
   * - tt 27 C
     - 1.230
     - 0.727
   * - tt 0 C
     - 1.226
     - 0.702
   * - tt 85 C
     - 1.208
     - 0.787
   * - ss 0 C
     - 1.294
     - 0.738
   * - ss 85 C
     - 1.306
     - 0.821
   * - ff 0 C
     - 1.159
     - 0.673
   * - ff 85 C
     - 1.090
     - 0.737
   * - sf 0 C
     - 1.259
     - 0.718
   * - sf 85 C
     - 1.262
     - 0.805
   * - fs 0 C
     - 1.194
     - 0.688
   * - fs 85 C
     - 1.148
     - 0.765

Every step meets the plan's aim of 1.4 us on the schematic.

Second opinions
---------------

Each kind of figure was compared once, at tt 27 C, with a hand calculation or a second simulation, in the benches' tests:

- change_lsb against the headroom bench's fine sweep at the same OUT points: 0.083088 against 0.083093 LSB at code 42, each point within 2.75e-4 LSB.
- The compliance voltage from the three chosen codes against a 5 mV sweep of every code: 0.340 V at tt 27 C and 0.400 V at ss 85 C in both.
- settle_us against a run with a tenfold finer time step (1.2306 against 1.2303 us up, 0.7276 against 0.7268 us down), and against a hand estimate of VB5's recovery, MA1's gate charge of 0.568 pC over the 0.9375 uA branch, 0.606 us, where the simulated line is back at 0.694 us and I_OUT settles 0.54 us later as the lower lines follow.
- ibias_ua against the sum of the generator's branch currents in the same operating point, 7.63498 against 7.63544 uA, the rest being the logic's leakage.
- vb_error_mv against an operating point of the bias generator alone, whose lines lie within 5.4 uV of the whole block's.

Run time
--------

A run of the compliance or headroom deck takes about 14 s on one core, a settling run 4 to 6 s and a bias run about 1 s. The rows need 51 compliance runs, 11 headroom runs, 51 settling runs and 51 bias runs, about 20 to 25 CPU minutes. With the linearity bench's 72 CPU minutes, the build and the tests, a CI run on two cores would take over an hour, so the time table has to be cut before the benches go into signoff. The time table's way is to cut runs before rows.
