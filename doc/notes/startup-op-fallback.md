# Startup bench: the preset output lost when the operating point fails

Cause: the startup deck presets VOUT by .ic and solves an operating point; at tt, 3.8 V, 6 MHz the operating
point did not converge, ngspice fell back to its transient op and the run started with VOUT at 0, so act never
rose (sign-off run on 37c3c2f). Starting the transient with uic instead (preset and act low, all else zero, as the
specification words it) stopped at 5 ps ('timestep too small' at the carrier source: the AC nodes start at 0 V
under a 2.3 V output). Open: a consistent start (e.g. the bridge's nodes preset too).
