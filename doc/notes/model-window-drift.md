# Model: efficiency read high by ~1.3 points in a drifting window

Cause: the settled window opened when the 1-us mean of VLOAD had moved less than 5 mV over the previous us. After a
preset start the type-II loop overshoots and returns with its Rz-Cc tail (~5 us), and the test passed at the top of
that overshoot, where the two 1-us means are equal; VLOAD then fell ~2.5 mV/us through the window, and the
~0.8 mW that the output capacitance gave up counted as output (87.9 % read as 89.2-89.3 %; eff case, 3.8 V, 14 MHz,
20 mA, tt).
Fix: the model's window needs 1 mV over the previous us, and VLOAD's cycle mean may move at most 0.5 mV from the
window's first cycle to its last; otherwise the window slides on. The run also prints what the energy balance
leaves over after the output capacitance's change (loss_rest_mw).
