# Detector: hysteresis switch in the wrong place

Cause: the act-controlled switch that changes the divider ratio was in series with the bottom resistor, so the tap
floated to vout with act high. Fix: the switch shorts across that resistor.
