# Detector: thresholds shifted by the comparator's delay

Cause: on the slow ramp the comparator's delay moved both thresholds by ~20 mV. Fix: smaller input-pair and load
devices; ~6 mV remain on a 33 mV/us ramp.
