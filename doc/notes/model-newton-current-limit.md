# Model: the bridge solution cycled at a switch in current limit

Cause: the AC nodes are solved by Newton's method each step. A switch in current limit carries a current that is flat
in v(AC), so at the limit's corners the Jacobian falls to cac/dt and the step overshoots to the other flat side and
back, for ever; the cold start at 6 MHz stopped at 0.27 us with switch B at its 49 mA limit (tt parameters).
Fix: the node equations are the gradient of a convex function of the two node voltages, so a step that does not
lower the residual is cut back by a line search to where that function stops falling (about ten halvings); the
full step is kept otherwise, which is ~99 % of steps.
