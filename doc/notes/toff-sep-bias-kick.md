# Turn-off path "sep": false turn-off at the end of blanking at code 0

Cause: at turn-on the switched nodes (lead sink, bias switch, driver edges) kicked the 5 uA bias diodes: the NMOS
bias dipped 55 mV for ~10 ns, the reference diode's gate rose 40-70 mV, and the input well was pumped 0.25 V
above VOUT (M1's |Vt| up): the threshold sat ~90 mV high for ~10 ns and the channel turned off right after
blanking with +80 mV across the switch (block deck, stiff AC at +80 mV, code 0, tt 27 C).
Fix (partial): 1 pF on each bias node, 160 fF across R2 (the reference gate recovers through M2 alone), a
stronger well bleeder (w=1 l=1). With Iref trimmed for code 0 at zero the channel still turns off after blanking
at +80 mV; the threshold runs start 150 mV above. Tried and dropped: M1's well on its own source (each AC edge
then kicked the gate node by 0.45 V, turn-on lag 7 ns). Open: a reference gate that M1's edges cannot move.
