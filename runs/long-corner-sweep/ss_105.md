| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output in steady state, lowest point over the window | at least 3.201 |  | V |  |  |  | not measured |
| Output in steady state, highest point over the window | at most 3.399 |  | V |  |  |  | not measured |
| Efficiency at 20 mA, 3.8 V, 14 MHz | at least 60 | 86.485 | % | ss amp=3.8 fc=14000000.0 iload=0.02 temp=105.0 | 86.485 | 86.485 | met on the schematic |
| Efficiency at 20 mA, 3.8 V, 14 MHz, typical (stretch) | at least 75 | 86.485 | % | ss amp=3.8 fc=14000000.0 iload=0.02 temp=105.0 | 86.485 | 86.485 | met on the schematic (stretch) |
| Reverse charge per cycle over forward charge, after trim, 14 MHz | at most 5 | 157.54 | % | ss amp=5.0 fc=14000000.0 iload=0.02 temp=105.0 | 2.4893 | 157.54 | missed on the schematic |
| Reverse charge per cycle over forward charge (stretch) | at most 2 | 157.54 | % | ss amp=5.0 fc=14000000.0 iload=0.02 temp=105.0 | 2.4893 | 157.54 | missed on the schematic (stretch) |
| Carrier cycles from reset until both codes have settled | at most 32 | 9 | cycles | ss amp=3.8 fc=14000000.0 iload=0.02 temp=105.0 | 0 | 9 | met on the schematic |
| Distance of each settled code from its end stops (0 and 15) | at least 1 | 0 | codes | ss amp=5.0 fc=14000000.0 iload=0.02 temp=105.0 | 0 | 6 | missed on the schematic |
| Droop after a 1 to 20 mA step in 10 ns | at most 100 | 180.19 | mV | ss amp=5.0 fc=6000000.0 temp=105.0 | 108.7 | 180.19 | missed on the schematic |
| Time after the step until the output is back within 3.3 V +-3 % for good | at most 2 | 2.5002 | us | ss amp=5.0 fc=6000000.0 temp=105.0 | 1.7997 | 2.5002 | missed on the schematic |
| Phase margin from .ac, power stage as its averaged transconductance from transient | at least 45 |  | deg |  |  |  | not measured |
| Output preset just above the rising threshold at 10 mA: time to active mode | at most 2 | 0.26946 | us | ss amp=3.8 fc=6000000.0 iload=0.01 temp=105.0 | 0.15591 | 0.26946 | met on the schematic |
| Mode changes after the first hand-over | at most 0 | 0 | toggles | ss amp=3.8 fc=6000000.0 iload=0.01 temp=105.0 | 0 | 0 | met on the schematic |
| Body-diode output at 3.8 V and 10 mA, less the detector's rising threshold | at least 0 | 453.85 | mV | ss amp=3.8 fc=14000000.0 iload=0.01 temp=105.0 | 453.85 | 476.55 | met on the schematic |
| Bias within 10 % of its operating current after a slow rail ramp from zero | at most 5 | 0 | us | ss temp=105.0 | 0 | 0 | met on the schematic |
| Current of bias, comparators, error amplifier and detector, 14 MHz, 0.5 mA | at most 450 | 385.65 | uA | ss amp=5.0 fc=14000000.0 iload=0.0005 temp=105.0 | 321.41 | 385.65 | met on the schematic |
| Model: zero stored energy to 3.2 V at 10 mA and 3.8 V | at most 40 | 13.954 | us | ss temp=105.0 | 13.954 | 13.954 | met on the schematic |
| Model against transistors: efficiency at 14 MHz, 20 mA, 3.8 V | at most 3 | 1.5884 | points | ss temp=105.0 | 1.5884 | 1.5884 | met on the schematic |
| Turn-off path: threshold crossing at 100 mV/ns to the gate at w - \|Vtp\|, triode on-level | at most 1.5 | 1.1315 | ns | ss temp=105.0 | 1.1315 | 1.1315 | met on the schematic |
| Turn-off path at ss and ff, 100 mV/ns, triode on-level | at most 2 | 1.1315 | ns | ss temp=105.0 | 1.1315 | 1.1315 | met on the schematic |
| Turn-off path at 20 mV/ns, triode on-level | at most 1.5 | 1.1676 | ns | ss temp=105.0 | 1.1676 | 1.1676 | met on the schematic |
| Turn-off path at 100 mV/ns, saturated on-level (5.0 V, w above VOUT) | at most 1.5 | -0.71533 | ns | ss temp=105.0 | -0.71533 | -0.71533 | met on the schematic |
| Turn-off path at 20 mV/ns, saturated on-level | at most 1.5 | 0.8844 | ns | ss temp=105.0 | 0.8844 | 0.8844 | met on the schematic |
| Turn-off path at ss and ff, 20 mV/ns, triode on-level | at most 2 | 1.1676 | ns | ss temp=105.0 | 1.1676 | 1.1676 | met on the schematic |
| Turn-off path at ss and ff, 100 mV/ns, saturated on-level | at most 2 | -0.71533 | ns | ss temp=105.0 | -0.71533 | -0.71533 | met on the schematic |
| Turn-off path at ss and ff, 20 mV/ns, saturated on-level | at most 2 | 0.8844 | ns | ss temp=105.0 | 0.8844 | 0.8844 | met on the schematic |
| Turn-on lag: AC_x crossing VOUT at ~1 V/ns to the switch on | at most 1 | 1.8894 | ns | ss temp=105.0 | 1.8894 | 1.8894 | missed on the schematic |
| Turn-on lag at ss and ff | at most 2 | 1.8894 | ns | ss temp=105.0 | 1.8894 | 1.8894 | met on the schematic |
| Turn-off threshold at code 0 above VOUT (no fixed advance, R15) | at least -10, at most 10 | 4.918 | mV | ss temp=105.0 | 4.918 | 4.918 | met on the schematic |
| Turn-off threshold at code 15 above VOUT (range, R15) | at least 150 | 207.85 | mV | ss temp=105.0 | 207.85 | 207.85 | met on the schematic |
| Largest step of the turn-off threshold per code (R15) | at most 15 | 14.342 | mV | ss temp=105.0 | 14.342 | 14.342 | met on the schematic |
| dl pulses per carrier cycle at codes 0, 8 and 15, fewest (R6) | at least 1 | 1 | pulses | ss temp=105.0 | 1 | 1 | met on the schematic |
| dl pulses per carrier cycle at codes 0, 8 and 15, most (R6) | at most 1 | 1 | pulses | ss temp=105.0 | 1 | 1 | met on the schematic |
| Mean current of one comparator at 14 MHz, the worse of 3.8 and 5.0 V (architecture, section 3) | at most 150 | 114.65 | uA | ss temp=105.0 | 114.65 | 114.65 | met on the schematic |
| Largest switch gate drive (w - g) with the comparator's bias input open, on the 100 mV/ns triode and 20 mV/ns saturated ramps: the switch stays off | at most 0.2 | 0.022662 | V | ss temp=105.0 | 0.022662 | 0.022662 | met on the schematic |
| Hand-over at 5.0 V: largest switch current of the climb over the regulated peak (R16, R22) | at most 2 |  | x |  |  |  | not measured |
| Hand-over at 5.0 V: highest output after act rises, inside the regulation window (R22) | at most 3.399 |  | V |  |  |  | not measured |
| Start from zero stored energy on transistors at 3.8 V, 10 mA: time to 3.2 V (1000: not by 40 us) | at most 40 | 35.133 | us | ss amp=3.8 fc=6000000.0 iload=0.01 temp=105.0 | 20.38 | 35.133 | met on the schematic |
| Start from zero stored energy on transistors: mode changes after act first rises, until 3.2 V | at most 0 | 0 | toggles | ss amp=3.8 fc=6000000.0 iload=0.01 temp=105.0 | 0 | 0 | met on the schematic |
| Model: turn-off advance at code 15 from the extracted offset and advance per code (R15) | at least 150 | 207.85 | mV | ss temp=105.0 | 207.85 | 207.85 | met on the schematic |
