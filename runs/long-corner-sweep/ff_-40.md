| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output in steady state, lowest point over the window | at least 3.201 |  | V |  |  |  | not measured |
| Output in steady state, highest point over the window | at most 3.399 |  | V |  |  |  | not measured |
| Efficiency at 20 mA, 3.8 V, 14 MHz | at least 60 |  | % |  |  |  | not measured |
| Efficiency at 20 mA, 3.8 V, 14 MHz, typical (stretch) | at least 75 |  | % |  |  |  | not measured (stretch) |
| Reverse charge per cycle over forward charge, after trim, 14 MHz | at most 5 |  | % |  |  |  | not measured |
| Reverse charge per cycle over forward charge (stretch) | at most 2 |  | % |  |  |  | not measured (stretch) |
| Carrier cycles from reset until both codes have settled | at most 32 |  | cycles |  |  |  | not measured |
| Distance of each settled code from its end stops (0 and 15) | at least 1 |  | codes |  |  |  | not measured |
| Droop after a 1 to 20 mA step in 10 ns | at most 100 |  | mV |  |  |  | not measured |
| Time after the step until the output is back within 3.3 V +-3 % for good | at most 2 |  | us |  |  |  | not measured |
| Phase margin from .ac, power stage as its averaged transconductance from transient | at least 45 |  | deg |  |  |  | not measured |
| Output preset just above the rising threshold at 10 mA: time to active mode | at most 2 | 0.18817 | us | ff amp=3.8 fc=6000000.0 iload=0.01 temp=-40.0 | 0.15304 | 0.18817 | met on the schematic |
| Mode changes after the first hand-over | at most 0 | 0 | toggles | ff amp=3.8 fc=6000000.0 iload=0.01 temp=-40.0 | 0 | 0 | met on the schematic |
| Body-diode output at 3.8 V and 10 mA, less the detector's rising threshold | at least 0 | 542.11 | mV | ff amp=3.8 fc=14000000.0 iload=0.01 temp=-40.0 | 542.11 | 560.99 | met on the schematic |
| Bias within 10 % of its operating current after a slow rail ramp from zero | at most 5 | 0 | us | ff temp=-40.0 | 0 | 0 | met on the schematic |
| Current of bias, comparators, error amplifier and detector, 14 MHz, 0.5 mA | at most 450 | 333.98 | uA | ff amp=5.0 fc=14000000.0 iload=0.0005 temp=-40.0 | 272.65 | 333.98 | met on the schematic |
| Model: zero stored energy to 3.2 V at 10 mA and 3.8 V | at most 40 |  | us |  |  |  | not measured |
| Model against transistors: efficiency at 14 MHz, 20 mA, 3.8 V | at most 3 |  | points |  |  |  | not measured |
| Turn-off path: threshold crossing at 100 mV/ns to the gate at w - \|Vtp\|, triode on-level | at most 1.5 | 0.80959 | ns | ff temp=-40.0 | 0.80959 | 0.80959 | met on the schematic |
| Turn-off path at ss and ff, 100 mV/ns, triode on-level | at most 2 | 0.80959 | ns | ff temp=-40.0 | 0.80959 | 0.80959 | met on the schematic |
| Turn-off path at 20 mV/ns, triode on-level | at most 1.5 | 1.2583 | ns | ff temp=-40.0 | 1.2583 | 1.2583 | met on the schematic |
| Turn-off path at 100 mV/ns, saturated on-level (5.0 V, w above VOUT) | at most 1.5 | 1.1686 | ns | ff temp=-40.0 | 1.1686 | 1.1686 | met on the schematic |
| Turn-off path at 20 mV/ns, saturated on-level | at most 1.5 | 1.6697 | ns | ff temp=-40.0 | 1.6697 | 1.6697 | missed on the schematic |
| Turn-off path at ss and ff, 20 mV/ns, triode on-level | at most 2 | 1.2583 | ns | ff temp=-40.0 | 1.2583 | 1.2583 | met on the schematic |
| Turn-off path at ss and ff, 100 mV/ns, saturated on-level | at most 2 | 1.1686 | ns | ff temp=-40.0 | 1.1686 | 1.1686 | met on the schematic |
| Turn-off path at ss and ff, 20 mV/ns, saturated on-level | at most 2 | 1.6697 | ns | ff temp=-40.0 | 1.6697 | 1.6697 | met on the schematic |
| Turn-on lag: AC_x crossing VOUT at ~1 V/ns to the switch on | at most 1 | 1.21 | ns | ff temp=-40.0 | 1.21 | 1.21 | missed on the schematic |
| Turn-on lag at ss and ff | at most 2 | 1.21 | ns | ff temp=-40.0 | 1.21 | 1.21 | met on the schematic |
| Turn-off threshold at code 0 above VOUT (no fixed advance, R15) | at least -10, at most 10 | -0.751 | mV | ff temp=-40.0 | -0.751 | -0.751 | met on the schematic |
| Turn-off threshold at code 15 above VOUT (range, R15) | at least 150 | 145.08 | mV | ff temp=-40.0 | 145.08 | 145.08 | missed on the schematic |
| Largest step of the turn-off threshold per code (R15) | at most 15 | 10.104 | mV | ff temp=-40.0 | 10.104 | 10.104 | met on the schematic |
| dl pulses per carrier cycle at codes 0, 8 and 15, fewest (R6) | at least 1 | 1 | pulses | ff temp=-40.0 | 1 | 1 | met on the schematic |
| dl pulses per carrier cycle at codes 0, 8 and 15, most (R6) | at most 1 | 1 | pulses | ff temp=-40.0 | 1 | 1 | met on the schematic |
| Mean current of one comparator at 14 MHz, the worse of 3.8 and 5.0 V (architecture, section 3) | at most 150 | 136.66 | uA | ff temp=-40.0 | 136.66 | 136.66 | met on the schematic |
| Largest switch gate drive (w - g) with the comparator's bias input open, on the 100 mV/ns triode and 20 mV/ns saturated ramps: the switch stays off | at most 0.2 | 1.346 | V | ff temp=-40.0 | 1.346 | 1.346 | missed on the schematic |
| Hand-over at 5.0 V: largest switch current of the climb over the regulated peak (R16, R22) | at most 2 |  | x |  |  |  | not measured |
| Hand-over at 5.0 V: highest output after act rises, inside the regulation window (R22) | at most 3.399 |  | V |  |  |  | not measured |
| Start from zero stored energy on transistors at 3.8 V, 10 mA: time to 3.2 V (1000: not by 40 us) | at most 40 | 28.468 | us | ff amp=3.8 fc=6000000.0 iload=0.01 temp=-40.0 | 13.306 | 28.468 | met on the schematic |
| Start from zero stored energy on transistors: mode changes after act first rises, until 3.2 V | at most 0 | 0 | toggles | ff amp=3.8 fc=6000000.0 iload=0.01 temp=-40.0 | 0 | 0 | met on the schematic |
| Model: turn-off advance at code 15 from the extracted offset and advance per code (R15) | at least 150 |  | mV |  |  |  | not measured |
