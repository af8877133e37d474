# Model bench: a full-drive point bent the current-limit fit at ff

Cause: the square law was fitted through the switch current at vcl 1.0, 1.3, 1.6 and 1.9 V. At ff 105 C the
on-level reaches full drive below 1.9 V, where the switch with 1.5 V across it carried 313 mA in triode against
112 mA at 1.6 V, and the fit gave k = 183 mA/V2 and vt = 0.69 V (tt: 58 mA/V2, 0.45 V).
Fix: the deck reads seven points from 0.9 to 2.1 V and the fit takes those whose current lies within 10-150 mA,
the range from the efficiency point's peaks to the cold start's, and needs at least three. At tt that is 1.1-1.9 V
(41.7 mA/V2, 0.24 V), whose law stays within 6 % of the transistors there.
