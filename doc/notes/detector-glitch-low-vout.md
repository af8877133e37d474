# Detector: act glitched high at VOUT 1.0-1.4 V

Cause: with the bias half running and no headroom in the comparator, its output drifted high (review case: no
switch may be enabled during a cold start). Fix: a comparator polarity whose starved default is low, a bias-free
sink gated from vref on the 'bias running' signal, a bias-free pull-down on the output, ~0.25 pF on the
'bias running' node. The slow-ramp deck (benches/blocks/detector_ramp.sp) shows act <= 11 mV below the
rising threshold at tt, ss -40 C and ff 105 C.
