MSB division cell of cdn6_n
===========================

Cell 5 (``cdn6_n_cell5``) is the bottom cell of the 6-bit NMOS divider and takes the whole input current at IIN. MA3 is always on and hands half of it up to cell 4 through S4. MA1 or MA2, chosen by D5, takes the other half to OUT or to DUMP. The split is exact when MA1 (or MA2) and MA3 see the same gate, source and drain voltages, so most of the cell is there to hold the drain of the selected device on the voltage of S4.

On this kit a single long cascode cannot do that. An sg13_lv_nmos of 7 um length in weak inversion still has gds/ID near 0.4 /V, so the source of a plain cascode moves by several millivolts as OUT swings, and MA1 at only 2 U_T across it turns that into 0.8 LSB at code 32. Each side therefore reaches its output through a chain of three devices:

* MA4 (MA5) is an exact replica of cell 4's pair at twice its width, on VB4. When its drain sits where cell 4's pair drains sit, its source lands on S4 at every corner.
* MA6 (MA7) on VB3 holds that drain. It starts as four times cell 3's pair width times 1 - exp(-d3) and is trimmed on the table model of the whole divider so that the step at code 32 is centred over tt 0 C, 27 C and 85 C (doc/sizing.rst). The sizing gives 20 fingers of 6.76 um, and a bisection in ngspice on the whole divider (``make bisect``) gives 6.78 um.
* MA8 (MA9) on VB_C keeps OUT (DUMP) off the node above MA6.

The chain uses bias lines that the divider has anyway, and adds no bias current. The local inverter and four transmission gates tie the gate of MA1 to VB5 when D5 is high and to VSS when it is low, and the gate of MA2 the other way round.

The deselected device is not quite off. Its gate sits at VSS while its source sits at IIN, about 0.1 V up, so it still carries a current from its output into IIN: about 1 nA at tt 27 C, 10 nA at tt 85 C and 21 nA at ff 85 C (0.13 LSB). With D5 high MA2 takes that current from the input, which leaves less for MA1 and MA3, and with D5 low MA1 adds it to OUT. Both pull the step across the major carry down, so the cell's figures are taken from its terminal currents, where the leakage counts.

Ports
-----

======  =========  ===============================================================
Port    Direction  Function
======  =========  ===============================================================
IIN     input      common source of MA1, MA2 and MA3, takes the full input current
S4      output     drain of MA3, the common source of cell 4
OUT     output     current output
DUMP    output     unused share of the current, 0.5 V to VDD
VB5     bias       gate line of cell 5's pair
VB4     bias       gate line of cell 4's pair, for MA4 and MA5
VB3     bias       gate line of cell 3's pair, for MA6 and MA7
VBC     bias       top line VB_C, for MA8 and MA9
D5      input      bit a5, 1.2 V CMOS
VDD     supply     1.2 V, switches only
VSS     supply     ground and substrate
======  =========  ===============================================================

Devices
-------

All devices are sg13_lv_nmos but the five sg13_lv_pmos of the switches and the inverter. The sizes come from ``sizing/cdn6_n.toml``, which the netlist and layout writers both read.

=============  ================  ======  =======  ====================================
Device         W/L (um)          Finger  Fingers  Role
=============  ================  ======  =======  ====================================
MA1, MA2, MA3  160/7             10      16       pair and always-on device, 1,120 um2
MA4, MA5       160/7             10      16       replicas of cell 4's pair
MA6, MA7       135.2/7           6.76    20       trimmed, on VB3
MA8, MA9       80/4              10      8        on VB_C
Dummies        10/7 and 6.76/7   \-      \-       one at each end of every matched island
Switches       1/0.13, 2/0.13    \-      1        transmission gates, NMOS and PMOS
Inverter       0.5/0.13, 1/0.13  \-      1        NMOS and PMOS
=============  ================  ======  =======  ====================================

Layout
------

The cell is drawn by a Magic Tcl script that ``python -m ladder_sizer layout`` renders from the sizing file. Every device array sits in four rows of 16.4 um pitch:

* MA1, MA2 and MA3 share one diffusion per row, in two-finger units that share a drain. The rows read ABCCBA, CABBAC, CABBAC and ABCCBA (A = MA1, B = MA2, C = MA3), so the three devices have one common centroid.
* MA4 and MA5, then MA6 and MA7, sit to the right in islands of their own, crossed from row to row (A B, B A, B A, A B).
* Every island of matched fingers ends in a dummy at both sides. MA8 and MA9 have one finger per row and no dummies.
* A closed substrate ring surrounds the cell, and tie strips between the rows keep every N+ area within 20 um of a tie (LU.b).

Metal 2 tracks run along the rows over the devices, and vertical Metal 3 spines in three channels join the rows: one for the switches, one left of the main array, and one at the right edge for the chain's inner nets, VB3 and VBC. Every port is labelled on its spine in the top cell, and VSS on the ring.

Figures
-------

The last ``signoff run signoff/cdn6_n.toml`` on this layout passed drc, lvs and pex and gave an area of 26,143 um2. The code-32 weight and split error of the cell at all 11 corners, on the extracted netlist, are in ``doc/cell5_split.rst`` (``make cellbench``). The weight is the step of I_OUT from code 31 to code 32 taken from the terminal currents, with cells 4 to 0 ideal, so the leakage of the deselected device counts. Since the trim moved to the whole divider, the cell bench no longer stands for the divider around the cell: its lines come from replicas on ideal levels, 13 mV under the bias generator's VB3 at tt 27 C, and its stack is untrimmed. Its weight therefore runs from -0.574 LSB (ss 0 C) to -0.367 LSB (sf 85 C), a miss of the cell's aim of 0.1 LSB at every corner, while the whole divider on the schematic, which is what the trim centres, gives the figures of doc/headroom.rst. The bench stays for the cell's split and leakage on the extracted netlist.
