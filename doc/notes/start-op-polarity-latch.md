# Start: the operating point failed at ss -40 C (review findings R18, R24)

Cause: each comparator's polarity keeper latch (px/pol, VDDL domain) has no preferred state at DC; at ss -40 C,
with leakage too small to tip it, Newton settled on its metastable point, the d_cosim input bridge behind pol
flipped between its states on every iteration ("convergence problems at node xlogic.d_dla/d_dlb"), gmin and
source stepping failed and ngspice fell back to a transient operating point that began with VOUT at 0.4 V. Found by
taking blocks out of an operating-point probe of the whole circuit: with the trim logic replaced by resistors the
point converged at once. The AC nodes, which have no DC path through the coil's series capacitor, also leave the
cross-coupled low side free to take either state.
Fix: every whole-circuit bench presets the polarity latches (.nodeset, benches/whole.spice) and the AC nodes
(.ic, both low at the carrier's zero crossing); tools/measure.py refuses a run whose VOUT, vcl or gates at 0 and
50 ns are off their presets. The operating point now converges by dynamic gmin stepping at tt, ss -40 C and ff 105 C.
In the startup bench two more causes stopped the operating point at tt as well: the unused outputs of the
threshold copy's bias block were floating drains (now each held by 1 Mohm to its rail), and an .ic holding act low
fought the detector's output stage (act is now left to the operating point, where it is low at 2.0 V, and checked at
the release).
