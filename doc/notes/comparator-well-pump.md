# Comparator: input well pumped above inn

Cause: the input devices' well selector only charges, so the well sat ~0.3 V above inn and the body effect gave
an offset. Fix: a bleeder to inn and 400 fF; ~70 mV of drift after the input rises remains.
