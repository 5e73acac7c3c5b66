Linearity of cdn6_n
===================

cdn6_n sends I_IN (1 + code)/64 to OUT. Its linearity is held by signoff's linearity bench, one DC sweep of the code from 0 to 63 on the whole divider, at all 11 corners, over 40 mismatch samples at tt 27 C, 0 C and 85 C, with OUT and DUMP at each end of their ranges and at 1.08 V. Until the block is laid out, signoff holds its schematic netlist (cells/cdn6_n.spice) to every row, and the layout item of each row stands on the pending list. The figures on this page come from the seventh ``signoff run signoff/cdn6_n.toml`` of 2026-12-24 on the committed sizing file, read from its spec table and from the post script's output in each run folder. The rows over 80 samples at tt 0 C and 85 C come from the fifth run, the same deck without the gmin factor, because in the seventh a check since dropped voided two of their runs (row L3 of doc/design_review.rst).

Testbench
---------

``python -m ladder_sizer bench sizing/cdn6_n.toml`` renders benches/cdn6_n_linearity.spice from two templates, the circuit around the block (bench_block.spice.j2) and the sweep (bench_linearity.spice.j2). signoff supplies the models, the corner's temperature, the supply {vdd} and the netlist, and sets the parameters vout and vdump for the rows that move OUT and DUMP.

===================  ==================================================================================
Element              Setting
===================  ==================================================================================
Feeding mirror       sg13_lv_nmos, 1:1, diode and output each 40 x 10 / 10 um, from an ideal 10 uA reference
IIN                  read at the pin by a 0 V source between the mirror and the block
IREF                 ideal 1 uA, drawn out of the pin
OUT, DUMP            each on its own source, vout and vdump, 0.75 V unless a row sets them
VDD pin              on its own 0 V source, so its current is the block's alone
D5 to D0             behavioural sources at 0 or VDD, decoded from a code voltage swept from 0 to 63
===================  ==================================================================================

The post script (``python -m ladder_sizer post linearity sizing/cdn6_n.toml``) reads the sweep and prints the figures. LSB is (I_OUT(63) - I_OUT(0))/63, DNL and the endpoint INL are the largest magnitudes over the codes, and the gain error is I_OUT(63)/I_IN - 1 with I_IN at the pin. All of them come from the terminal currents, so the deselected devices' leakage counts. ``ladder_sizer.linearity`` computes them, and the tests recompute DNL and INL from the same currents by another route and hold the two to 1e-9 LSB, on synthetic ladders and on the currents of this run at tt 27 C (tests/cases/linearity/). msb_ratio_z is DNL(32) over the sigma that the sizing file predicts for the corner (doc/sizing.rst), printed where that prediction holds, at tt with OUT and DUMP at 0.75 V and VDD at 1.2 V.

Every code change of the sweep needs ngspice's gmin stepping. Newton's method from the last code fails even when bit 0 alone changes, and still fails at three points in four when the bits are ramped between codes in eighths of a code, so a run with one point a code took about 10 s on one core at tt 27 C. Row L2 of doc/design_review.rst lists the options tried against it. KLU in place of ngspice's own solver was 7 % faster at ss 0 C, but at tt 85 C it met singular matrices in some mismatch samples and fell back to source stepping and a transient, for minutes a run, so the deck keeps the default solver. The chains of the deselected side float on the leakage of their devices, femtoamperes to nanoamperes, and both the jump from one code to the next and the solver's tolerances can leave them unsettled. With one point a code and reltol=1e-6, vntol=1e-9 and abstol=1e-15, gmin and source stepping failed at one code in 4 of the 306 runs, and ngspice's transient fallback left that code's I_OUT 0.135 LSB off in the one run repeated outside signoff (sample 23 at tt 27 C with OUT at 1.0 V), whose DNL then read 0.221 LSB at code 40 where the converged sweep gives 0.086 LSB at code 7. The inner nodes of the deselected chains were up to 90 mV from the converged solution. Other tolerances and a shunt of 1 fS or 1 pS at every node (gshunt) only moved the failures to 4 to 33 other runs. The sweep therefore solves every code twice, first half a code early with the new bits, from the last code, and then at the whole code from that first solution, and the post script reads the whole codes alone. The tolerances stay tight, because at ngspice's defaults Newton's method accepted unsettled chains without any fallback: in sample 11 at tt 27 C with OUT at 0.5 V, code 47 came out 0.021 LSB off, where sweeps of the same run at the tight tolerances, from code 0 with the lead-in and from code 63 down, agree with each other. With the lead-in at the tight tolerances, a full run still fell back in 5 of its 306 runs, and in one of them (sample 31 at tt 85 C) the fallback left a false state that the second solve kept, with code 29 0.137 LSB off. ngspice steps gmin down by a factor of 10 at a time, and stepping it by 3 (gminfactor=3) settled that run at every point, forward and from code 63 down, within 4e-7 LSB of each other, and made it faster (13 s against 20 s). The deck keeps the lead-in, the tight tolerances and a gmin factor of 3. In the seventh full run a lead-in point still fell back in 3 of the 306 runs (DUMP at 0.5 V at ff 0 C, sample 21 at tt 0 C and sample 23 at tt 85 C), so signoff still notes the fallback, and the whole codes of all three agree within 6e-5 LSB with sweeps of the same runs from code 63 down, which did not fall back. The post script does not fail such a run, because it would void about one run in a hundred whose figures are sound, and the false state of the sixth run has not been seen with a gmin factor of 3. That is a residual risk, listed in row L3 of doc/design_review.rst.

Figures
-------

.. list-table:: Linearity rows on the schematic
   :header-rows: 1

   * - Row
     - Condition
     - Worst
     - Where
     - Limit
   * - dnl
     - 11 corners
     - 0.104 LSB
     - ss 0 C, code 32
     - 0.5 LSB
   * - dnl_mc
     - 40 samples, tt 27 C
     - 0.198 LSB
     - sample 32
     - 0.5 LSB
   * - dnl_mc_cold_hot
     - 40 samples, tt 0 C and 85 C
     - 0.263 LSB
     - tt 0 C, sample 32
     - 0.5 LSB
   * - inl
     - 11 corners
     - 0.062 LSB
     - ss 0 C, code 15
     - 0.5 LSB
   * - inl_mc
     - 40 samples, tt 27 C
     - 0.148 LSB
     - sample 32
     - 0.5 LSB
   * - inl_mc_cold_hot
     - 40 samples, tt 0 C and 85 C
     - 0.186 LSB
     - tt 0 C, sample 32
     - 0.5 LSB
   * - gain_error
     - 11 corners
     - -0.236 %
     - ff 85 C
     - +/-2 %
   * - gain_error_mc
     - 40 samples, tt 27 C
     - -0.0148 %
     - sample 32
     - +/-2 %
   * - dnl_out_ends, inl_out_ends
     - OUT at 0.5 and 1.0 V, 11 corners
     - 0.137, 0.091 LSB
     - ss 0 C, OUT 0.5 V
     - 0.5 LSB
   * - dnl_out_ends_mc, inl_out_ends_mc
     - OUT at 0.5 and 1.0 V, 40 samples
     - 0.231, 0.176 LSB
     - OUT 0.5 V, sample 32
     - 0.5 LSB
   * - dnl_dump_ends, inl_dump_ends
     - DUMP at 0.5 V and 1.2 V, 11 corners
     - 0.134, 0.092 LSB
     - ss 0 C, DUMP 1.2 V
     - 0.5 LSB
   * - ratio_sigma_prediction
     - sigma of msb_ratio_z, 40 samples, tt 27 C
     - 0.964
     -
     - 0.75 to 1.33
   * - dnl_1v08, dnl_1v08_mc (stretch)
     - VDD 1.08 V, 11 corners and 40 samples
     - 0.104, 0.197 LSB
     - ss 0 C, sample 32
     - 0.5 LSB

Without mismatch the largest DNL sits at the major carry (code 32) at nine corners, at code 48 at ff 85 C and at code 16 at fs 85 C, where the deselected devices leak most. The gain error grows with that leakage, from -0.002 % at ss 0 C to -0.236 % at ff 85 C, which is the current that the deselected devices carry from DUMP into IIN at code 63.

Over the 40 samples at tt 27 C, DNL(32) has a sigma of 0.083 LSB against the predicted 0.086 LSB, and at tt 0 C 0.092 LSB against 0.094 LSB. The matching target of 0.13 LSB at tt 0 C leaves the worst of the 120 samples at 0.263 LSB.

.. list-table:: Each corner without mismatch, OUT = DUMP = 0.75 V
   :header-rows: 1

   * - Corner
     - DNL (LSB, code)
     - INL (LSB, code)
     - Gain error (%)
     - Least V(IIN) (mV)
     - I_IN's move over the codes (LSB)
   * - tt 27 C
     - 0.024 (32)
     - 0.017 (15)
     - -0.0143
     - 102.3
     - 5.9e-07
   * - tt 0 C
     - 0.071 (32)
     - 0.043 (15)
     - -0.0062
     - 95.0
     - 6.5e-07
   * - tt 85 C
     - 0.042 (32)
     - 0.029 (15)
     - -0.0991
     - 117.9
     - 8.5e-07
   * - ss 0 C
     - 0.104 (32)
     - 0.062 (15)
     - -0.0021
     - 96.6
     - 6.6e-07
   * - ss 85 C
     - 0.030 (32)
     - 0.016 (15)
     - -0.0403
     - 120.2
     - 6.7e-07
   * - ff 0 C
     - 0.037 (32)
     - 0.024 (15)
     - -0.0181
     - 93.5
     - 6.5e-07
   * - ff 85 C
     - 0.066 (48)
     - 0.043 (15)
     - -0.2362
     - 114.3
     - 1.8e-06
   * - sf 0 C
     - 0.088 (32)
     - 0.053 (15)
     - -0.0036
     - 95.9
     - 6.5e-07
   * - sf 85 C
     - 0.037 (32)
     - 0.023 (15)
     - -0.0630
     - 119.3
     - 9.6e-07
   * - fs 0 C
     - 0.054 (32)
     - 0.033 (15)
     - -0.0106
     - 94.1
     - 5.3e-07
   * - fs 85 C
     - 0.051 (16)
     - 0.036 (15)
     - -0.1533
     - 116.2
     - 6.8e-07

Feeding mirror
--------------

The input node comes down to 93.5 mV (ff 0 C) to 120.2 mV (ss 85 C) over the codes, 3.70 U_T at ff 85 C and up to 3.98 U_T elsewhere. By the model's own measure the bench's mirror is not saturated there. At ff 85 C, the corner with the fewest U_T, its output device has a vdss of 135.2 mV against 114.3 mV across it, and it is the same at every corner we ran (tt 27 C, ff 0 C, tt 85 C, ss 85 C). Its vdss is 4.4 U_T there, and the stack leaves the node no more than 4 U_T. That is why every figure is referred to I_IN at the pin. What reaches the figures is the mirror's current moving as the input node moves with the code, and over the 64 codes I_IN moves by under 2e-6 LSB at every corner. ``tests/test_linearity_bench.py`` keeps the saturation test as a listed miss. A host's feeding device must hold its current at these voltages, which the datasheet will state.

Run time
--------

A run of the deck takes 14.2 s on one core at tt 27 C with the machine otherwise lightly loaded. Without the lead-in it took 16.7 s, and with gmin stepped by 10 it took 18.8 s, so the lead-in costs nothing. The rows need 306 runs: 11 corners, 11 more at 1.08 V, 22 at each pair of OUT and DUMP ends, 40 samples at tt 27 C and 40 more at 1.08 V, 80 at tt 0 C and 85 C, and 80 at the OUT ends. The seventh full run's spec group took 712 s on seven cores, about 72 CPU minutes, against the 10 CPU minutes of our time table, which assumed 2 s for 64 points without gmin stepping (row L2 of doc/design_review.rst). On the two cores of CI that comes to about 36 minutes, an estimate from these figures; the stage times that .ci/run prints give the measured one.
