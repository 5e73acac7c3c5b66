Equations
=========

The divider comes from section 3 of "Low Voltage Digitally Controlled CMOS Current Conveyor", which gives its gain (8), the ladder of bias diodes (10) and the compliance voltage (11) for square-law devices. We derive all three again in sympy before the sizing uses anything from them, in ``ladder_sizer.equations``. ``make equations`` (``python -m ladder_sizer equations``) prints the checks, and the bias sizing runs them first and stops with an error if one fails. The tests in ``tests/test_equations.py`` break each side of each check on purpose and see it fail.

========================================================  ====================================================================================
Check                                                     What is derived and compared
========================================================  ====================================================================================
(4) and (5) solved for the cell input currents            the recurrence I_I(i-1) = I_I(i)/2 solved with rsolve, cell n-1 taking I_I
(8) gain from (2) to (5), general n                       I_O1 / I_I by (6) from the cell relations, against (1 + sum 2^i a_i)/2^n
(7) KCL, general n                                        I_O1 + I_O2 = I_I
(7) dump current with the complemented bits, general n    I_O2 / I_I against sum 2^i (1 - a_i)/2^n
(8) at all 64 codes of 6 bits                             the derived gain with n = 6 and every code's bits, in exact rationals
(10) from the saturation edge of MA3                      W/L of each grounded diode from MA3 at the edge of saturation, square law
(10) closed form, general i                               1/(sqrt(1/S_0) + i sqrt(L/2W))^2 satisfies the recursion and its start
(10) closed form against the recursion, i = 0 to 6        the same in numbers
(11) as the sum of the pair overdrives, general n         the sum of the cells' pair overdrives against the paper's closed form
(11) at n = 1 to 8                                        the same in numbers
weak-inversion self-cascode, V_X = U_T ln(1 + r)          the middle node of two series devices with a common gate, the upper one saturated
table forms against the sympy forms                       the float functions that the sizing calls, to 1e-12
========================================================  ====================================================================================

A check holds only when sympy reduces the difference to exactly zero. An exception inside a check counts as a failure.

Three points of the paper's text needed care. In (7) the bits must be the complements, as in (3), or the two outputs do not add up to the input. Equation (10) grows its index up the stack, while the paper numbers its cells from the top (cell 0 is the LSB cell and V_B0 the highest line), so a ladder that starts from the MSB cell counts its lines down. And (11) is the sum of the pair overdrives alone. It leaves out the threshold and cell 0's added cascode, so it is the saturation voltage of the pair stack, which the datasheet quotes, not the compliance voltage that the sizing predicts.

The bias generator (doc/bias.rst) uses the self-cascode form only as the first guess of each level, because its lower devices run in moderate inversion. It computes the paper's ladder of (10) for comparison.
