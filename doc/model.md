# Maprex real-number model

The model is Maprex's power path written as its equations and stepped in time. It holds the series coil, the bridge
with its cross-coupled low side, both comparators with their turn-on lag and trimmed turn-off, the drivers' current
limit, the error amplifier with its soft start, the detector and the load. model/maprex_model.sv is this plant, and
model/model_run.sv wires it to the project's trim logic (rtl/maprex_trim.sv) as on the chip, runs one case and
prints its figures. A 60 us cold start at 14 MHz takes about 20 CPU seconds in Icarus, where the whole circuit takes
hours in ngspice, so the model carries the cold start row, the sweeps of the datasheet and the logic's bench.

Every block parameter arrives as a plusarg in SI units, and a missing one stops the run. The model bench extracts
them from the block decks at its own corner. The values in tests/cases/model_params_tt.args are hand estimates at
tt, good for developing the model and for the logic's bench, and they are not the model's sign-off figures.

## Equations

Time advances in fixed steps of 1/400 of a carrier period (0.18 ns at 14 MHz, 0.42 ns at 6 MHz). Each step
solves the coil and the two AC nodes together, then updates the output, the error amplifier, the comparators
and the detector from the new node voltages.

**Coil.** A sine of peak amp at fc drives L = lcoil, C = 1/((2 pi fc)^2 lcoil) and R = 2 pi fc lcoil / qcoil in
series into AC1 and back from AC2, so that L di/dt = v_src - v_C - R i - v(AC1, AC2) and C dv_C/dt = i. The coil is
integrated by the trapezoidal rule, which does not damp it. Backward Euler would take ~5 % of its amplitude a
cycle, as much as the coil's own loss.

**AC nodes.** Each node has cac to ground and is integrated by backward Euler, with
cac dv(AC1)/dt = i - f_A(v(AC1)) and cac dv(AC2)/dt = -i - f_B(v(AC2)), where f is the current that the bridge
draws from the node. A conducting switch clamps its node within ron_p cac (~25 ps), far below the step, so the new
coil current is written as a linear function of the two new node voltages and Newton's method solves the two node
equations each step in a few iterations. The equations are the gradient of a convex function of the two voltages,
so a step that does not lower the residual is shortened by a line search. Without it the iteration cycles at a
switch in current limit, whose current is flat in v.

**High side.** While switch x is on, i = (v(AC_x) - VOUT)/ron_p up to the current limit
I_lim = ilim_k (vcl - ilim_vt)^2 (zero below ilim_vt), and i = I_lim above it. There the node rises on the coil's
current until the bridge drops the extra voltage, which is the linear regulation. In passive mode the passive path
(drain-well junction, well selector and the well's tie to VOUT) conducts from AC_x to VOUT with
i = dio_is (exp(v/(dio_n kT/q)) - 1) at temp. In active mode each well follows max(AC_x, VOUT) and the tie is off,
so an off switch conducts nothing and its node rises on cac alone until the coil's current turns.

**Low side.** The cross-coupled NMOS follows the symmetric square law i = beta/2 ((vg - vtn)^2 - (vg - v - vtn)^2),
each bracket taken as zero when negative, with its gate vg on the other AC node and beta = 1/(ron_n (3.3 V - vtn)),
so that it has ron_n at Vgs = 3.3 V. The gate takes the other node's voltage from the step before. Below ground
the substrate path conducts by a law of its own, i = sub_is (exp(-v/(sub_n kT/q)) - 1).

**Output.** VOUT and VLOAD are one node of cdec + cload. Both high sides charge it, and the load 3.3 V / iload, iq
in active mode and qg_p at each turn-off of a switch (its gate charge, which the driver's pull-up takes from VOUT)
discharge it. One node holds while the bond wire and the decap ring far above the carrier (159 MHz for 1 nH and
1 nF). At the rectified 28 MHz the bond wire's 0.18 ohm is small beside a switch's 1.36 ohm, so each pulse's charge
reaches the load capacitor and the energy balance is that of the two nodes. What one node loses is the ripple on
VOUT itself. The model stops if the ring falls below four times the carrier.

**Comparators and drivers.** In active mode switch x turns on t_on after AC_x crosses VOUT rising. After a 3 ns
blanking the comparator trips once v(AC_x) - VOUT has fallen to cmp_off0 + code cmp_lsb, and the switch turns off
t_off later. It trips only while v(AC_x) - VOUT falls or holds, because the transistor comparator reads
v + tau dv/dt and a current that is still rising never looks like its zero. After a turn-off the switch stays off
until AC_x falls below half of VOUT, where the comparator's lock lets go. pol is a latch that reads late while the
switch is on, turns early once AC_x rises above VOUT inside the 3 ns after turn-off, and is handed to the logic at
the end of that window. dl_x is high while switch x is on. Crossing and trip times are interpolated inside the
step, and each event takes effect on the step nearest to it.

**Error amplifier.** The target starts at div VOUT when act rises and relaxes to vref with the time constant
ea_tss. A transconductance ea_gm (target - div VOUT) drives vcl, which has ea_rout and ea_cvcl to ground and the
series ea_rz and ea_cc, and vcl is clamped at vcl_max. While act is low, vcl and Cc sit at vcl_hold and the target
follows div VOUT.

**Detector.** act rises when VOUT passes det_rise and falls below det_fall. act18 is act, the trim logic's reset.

The 3 ns blanking, the 3 ns polarity window and the re-arm at half of VOUT belong to the comparator's structure
and are fixed in the model.

## Parameters

| Plusarg | Unit | Meaning | tt test input | Estimated from |
|---|---|---|---|---|
| fc, amp, iload | Hz, V, A | carrier, open-circuit peak of the coil, load (R = 3.3 V / iload) | per case | |
| lcoil, qcoil | H, 1 | coil and its Q | 20e-9, 30 | specification, section 3 |
| lbond | H | bond wire (checks the one-node output) | 1e-9 | specification, section 1 |
| cload, cdec | F | load capacitor, on-chip decap | 100e-9, 1e-9 | specification; analog/maprex.spice |
| vref, temp | V, C | reference, temperature of the diode law | 1.2, 27 | |
| tstop | s | length limit of the run (of each point of a sweep) | 60e-6 | |
| ron_p | ohm | high side at Vsg 3.3 V | 1.36 | 5 mm PMOS, 50 mV across, tt |
| ron_n | ohm | low side at Vgs 3.3 V | 0.44 | 5 mm NMOS, 50 mV across, tt |
| vtn | V | low-side threshold | 0.62 | the NMOS's conductance extrapolated from Vgs 1.5 and 2.0 V |
| dio_is, dio_n | A, 1 | passive path's law (passive mode) | 4.2e-14, 1.38 | drain-well junction of the 5 mm PMOS, 0.45 to 0.6 V |
| sub_is, sub_n | A, 1 | low side's substrate path below ground | 4.2e-14, 1.38 | as dio_is, dio_n |
| cac | F | one AC node to ground | 18e-12 | bridge in active mode, .ac at 0.3 to 3.3 V (13 to 32 pF) |
| qg_p | C | gate charge per switch and cycle, from VOUT | 27e-12 | Cg ~8.3 pF at 3.3 V |
| ilim_k, ilim_vt | A/V^2, V | current limit | 0.072, 0.49 | benches/blocks/onlevel_dc.sp, w at 3.3 V, vcl 1.0 to 2.4 V |
| t_on | s | AC crossing VOUT to switch on | 1.5e-9 | turn-on lag at tt, turnoff bench |
| t_off | s | trip to switch off | 1.0e-9 | turnoff bench, 0.86 to 1.0 ns at tt |
| cmp_off0, cmp_lsb | V | trip threshold at code 0, step per code | 0, 12e-3 | turnoff bench (code 0 within 3.2 mV, 11.4 to 12.8 mV a code) |
| div | 1 | VOUT divider | 0.3636 | 4/11 in analog/erramp.spice |
| ea_gm, ea_rout | S, ohm | transconductance at the divided input, output resistance | 70.7e-6, 114e6 | benches/blocks/erramp_ac.sp (gm_vs 70.7 uA/V, 78.1 dB) |
| ea_cc, ea_rz | F, ohm | type-II network | 20e-12, 270e3 | analog/erramp.spice |
| ea_cvcl | F | vcl's own capacitance | 0.2e-12 | two on-levels' inputs and the clamp |
| ea_tss | s | soft start of the target | 3.6e-6 | 3 Mohm and 1.2 pF in analog/erramp.spice |
| vcl_hold, vcl_max | V | vcl with act low, vcl's ceiling | 1.665, 2.69 | erramp_ac.sp (vcl_en_low, vclmax) |
| det_rise, det_fall | V | detector thresholds on VOUT | 2.30, 2.10 | architecture, section 2 |
| iq | A | control current in active mode | 300e-6 | 254 to 366 uA at tt (regulation bench) |

The device figures (ron_p, ron_n, vtn, the diode law, cac) come from by-hand DC and .ac runs of the bridge's
devices at tt, which are not kept. onlevel_dc.sp and erramp_ac.sp were run as they stand. The diode law is the
junction's, fitted below 1 mA. Above that the kit's junction has ~40 ohm in series, and the bridge's passive path
(the well selector and the switch's channel with its gate on VOUT) carries the current instead. That path drops
1.0 V at 48 to 51 mA with VOUT at 2.3 to 2.8 V, and the fitted law drops 1.0 V at 55 mA.

## Running it

    mkdir -p build/model
    iverilog -g2012 -o build/model/model_run.vvp rtl/maprex_trim.sv model/maprex_model.sv model/model_run.sv
    vvp -n build/model/model_run.vvp +case=eff +fc=14e6 +amp=3.8 +iload=20e-3 $(cat tests/cases/model_params_tt.args)

A plusarg given before the file's wins (Icarus takes the first match), so `+tstop=20e-6` on the command line
shortens a run. The cases are these.

| +case | Start | Prints |
|---|---|---|
| coldstart | all state at zero, carrier at full amplitude from t = 0 | coldstart_us (time to VLOAD = 3.2 V), chatter, act_rise_us, vac_max, then the eff figures of the first settled window |
| eff | VOUT and VLOAD preset to 3.3 V, everything else at rest, trim reset | the eff figures below |
| sweep | as eff, for each point | one line per point and the table +csv=FILE, with codes 0 to 15 held, then amplitude 3.8 to 5.0 V and load 0.5 to 20 mA with the trim running |

A cold start that does not reach 3.2 V prints the run's length as coldstart_us, with a line saying so. The eff
figures come from a settled window of 20 whole carrier cycles. The window opens once both codes have stayed within
one step of their most frequent value for 16 cycles and the 1-us mean of VLOAD has moved less than 1 mV over the
previous us. It is kept only if no code leaves one step of its final value and VLOAD's cycle mean moves less than
0.5 mV across it, because a window that drifts lets the output capacitance's energy count as output (1 mV over
the window is ~0.3 mW at 20 mA).

| Figure | Meaning |
|---|---|
| eff_pct | 100 mean(VLOAD i(R)) / mean(v(AC1, AC2) i(coil)) over the window |
| rev_pct | 100 x the largest reverse over forward charge of one switch in one cycle, over the settled cycles |
| code_a, code_b, code_margin, settle_cycles | as the specification defines them (section 3), cycles counted from act18's rise |
| vout_min, vout_max, vout_mean | VLOAD over the window |
| qf_pc, qr_pc | mean forward and reverse charge of a switch per cycle; a switch's cycle runs from one turn-on of the other switch to the next |
| pin_mw, pout_mw | power into the AC terminals and into the load |
| loss_channel_mw, loss_body_mw, loss_low_mw, loss_gate_mw, loss_iq_mw | losses in the high-side channels (Ron and the regulation drop), body diodes, low side with its diodes, gate charge, control |
| loss_rest_mw | what the energy balance leaves after the change of stored energy, the integration's own loss |

+wave=FILE writes the last two carrier cycles of an eff run (AC nodes, VOUT, coil and switch currents, vcl), and
tools/model_plots.py draws the figures below from the sweep tables.

## Results at the tt test inputs

Each case ran alone on one thread of this machine, with CPU seconds from /usr/bin/time.

| Case | Figures | CPU s |
|---|---|---|
| coldstart, 6 MHz, 3.8 V, 10 mA | coldstart_us 7.72, act at 0.23 us, no mode change; settled at 85.5 %, codes 1 / 1 | 4.6 |
| coldstart, 14 MHz, 3.8 V, 10 mA | coldstart_us 7.92, act at 0.38 us, no mode change; settled at 82.1 %, codes 2 / 2 | 9.0 |
| coldstart, 14 MHz, 3.3 V, 10 mA (never gets there) | coldstart_us 60.0, VLOAD 2.19 V at 60 us, act never rises | 22.2 |
| eff, 14 MHz, 3.8 V, 20 mA | eff 87.93 %, rev 0.31 %, codes 3 / 3, margin 3, settled in 11 cycles, VLOAD 3.2991 to 3.3044 V | 6.5 |
| eff, 14 MHz, 5.0 V, 20 mA | eff 70.68 %, rev 0.85 %, codes 2 / 2, margin 2, settled in 104 cycles, VLOAD 3.3000 to 3.3041 V | 7.7 |
| eff, 6 MHz, 3.8 V, 20 mA | eff 88.36 %, rev 0.52 %, codes 2 / 2, margin 1 | 4.2 |
| eff, 6 MHz, 5.0 V, 20 mA | eff 72.12 %, rev 0.61 %, codes 2 / 2, margin 1 | 4.8 |
| sweep, 14 MHz, 3.8 V, 20 mA (30 points) | the figures below | 170.5 |
| sweep, 6 MHz, 3.8 V, 20 mA (30 points) | the figures below | 120.9 |

The cold start is fast because the coil is at full amplitude from the first cycle. With VOUT near zero the series
tank is nearly a short at fc, so the bridge passes amperes for a few cycles and VOUT passes det_rise within half a
microsecond. The rest is the soft start. Its target reaches 3.2 V ea_tss ln 10 = 8.3 us after act rises, and VOUT
runs ~25 mV ahead of it through the climb.

At 5.0 V the switches run in current limit and drop ~1.1 V on average while they conduct, which is why the
efficiency falls to 71 %. The transistors' 64.5 % there comes with the switch's collapse in current limit and 66 %
reverse charge, which the model does not have. At 6 MHz and light load (0.5 to 5 mA in the sweep) the codes
settle at 0, the lower end stop.

The step is small enough. At 3.8 V, 14 MHz and 20 mA, 200, 400 and 800 steps a period give 87.88, 87.93 and
88.12 % and leave 0.36, 0.22 and 0.18 mW in loss_rest.

The figures below come from +case=sweep at +fc=14e6 and +fc=6e6 with +amp=3.8 +iload=20e-3 +tstop=40e-6, and the
waveform from the 14 MHz, 3.8 V, 20 mA eff case with +wave=, all with the parameters that the model bench extracted
at tt in the sign-off run on commit 7c92602 (its build/signoff/maprex/spec/model/tt/model_params.args), drawn by

    .venv/bin/python tools/model_plots.py --out doc/figures --inputs "tt, extracted" --skip-unsettled \
        build/model_plots/sweep40_14e6.csv build/model_plots/sweep40_6e6.csv \
        --wave build/model_plots/wave_14.csv --raw <that run>/spec/eff/tt_amp_3.8_fc_14000000.0_iload_0.02/eff.raw

At 6 MHz every point settled. At 14 MHz six did not within 40 us and are left out of the plots: the held codes 11,
12, 14 and 15, and 4.0 and 4.2 V in the amplitude sweep, where one channel's code stays at 15 while the other
settles (codes 6 / 15 after 40 us at 4.0 V). The 14 MHz load curve also dips at 2 mA (22.9 % against 35.7 % at
1 mA). Neither has been run down yet. The table in the previous section is from the hand-estimated inputs.

![Efficiency against load](figures/model_eff_load.png)

![Efficiency against amplitude](figures/model_eff_amp.png)

![Charge per cycle and efficiency against a held code](figures/model_charge_code.png)

## Against the transistors

With the parameters that the model bench extracts at tt (`signoff sim signoff/maprex.toml model --corner tt`,
93 s wall, 40 CPU s of block decks, 91 CPU s of the transistors' eff run), the model reads 85.98 % against the
transistors' 84.96 %, 1.02 points apart, and starts from zero stored energy to 3.2 V in 10.7 us (the worse of 6
and 14 MHz). The extracted passive path is no junction (n of about 15, doc/notes/model-passive-path-not-a-diode.md),
and the first cut let it conduct in active mode too, where it took 11 mW and the efficiency fell to 69 %. The wells
leave no such path in active mode, so the model now drops it there, and the low side's substrate path below ground
has its own law (sub_is, sub_n). In the sign-off run on commit 7c92602 the same figures were 10.7 / 12.5 / 8.8 us
and 1.02 / 1.69 / 1.01 points at tt / ss / ff. The power split below was made with the hand-estimated inputs before
that change, which moved their 14 MHz, 3.8 V efficiency from 87.93 to 87.93 % (no other case was rerun). The
figure below it is drawn with the extracted tt inputs, as the ones above.

At 3.8 V, 14 MHz, 20 mA and tt the eff bench reads 84.96 % on the whole circuit, with codes 9 / 9 and 3.18 %
reverse charge (`signoff sim signoff/maprex.toml eff --corner tt --at amp=3.8 --at fc=14e6 --at iload=20e-3
--samples 0 --out build/signoff/model_ref_eff`, 93 CPU s). The model reads 87.93 % with the hand-estimated
inputs, 2.97 points higher and at the edge of the specification's 3. The same runs' waveforms split the power as
follows.

| Power (mW) | Transistors | Model |
|---|---|---|
| into the AC terminals | 77.56 | 75.13 |
| into the load | 65.96 | 66.06 |
| high-side switches (Ron, regulation drop, body diodes) | 4.83 | 4.88 |
| the rest of the bridge (low side, diodes, selectors) | 1.21 | 0.59 + 0.22 (loss_rest) |
| gate drive (drivers' and on-levels' feeds) | 2.92 | 2.50 |
| control current | 1.08 | 0.99 |
| other draw from VOUT | 1.56 | none |

The switches' own loss agrees. The model misses ~1.6 mW that leaves VOUT by paths the eff bench does not probe one
by one (among them the wells' selectors and the decap's 0.3 ohm strap), and 0.4 mW of gate drive beyond the gate's
own charge, from the drivers' tapered stages and the on-levels' currents. Neither has a parameter in the model, so
the model reads high by about that much. The model bench's qg_p, if it is extracted as the driver and on-level's
whole charge per cycle, carries the second part. The waveforms agree in shape. The model turns on ~0.3 ns earlier
(t_on 1.5 ns against the 1.84 ns lag measured in the whole circuit) and regulates at a 74.7 mA current limit,
while the transistors reach 96 mA at full drive (vcl 2.33 V) over a shorter pulse.

![One carrier cycle, model and transistors](figures/model_vs_transistors.png)

The settled codes differ too, 3 / 3 in the model against 9 / 9 on transistors, with 0.3 % against 3.2 % reverse
charge. The model's polarity latch reads the current's sign at turn-off exactly, and its trip compares
v(AC) - VOUT with no ripple on VOUT. On transistors VOUT carries 72 mV peak to peak (6 mV at VLOAD), and the
comparator has offsets of its own.

## What the model leaves out

- The bond wire and decap as two nodes. VOUT is VLOAD, so the comparators see no ripple on VOUT.
- The gate's passage through saturation at each turn-on and turn-off, and Ron's rise with a lower Vsg while VOUT
  is below 3.3 V in a cold start. ron_p holds at every VOUT.
- Draw from VOUT other than qg_p per cycle and iq, such as the drivers' and on-levels' static currents, the wells'
  selectors and the bridge's level shifters.
- The comparator's delay against slope and overdrive, its lead term as such, mismatch and noise. t_on and t_off
  are fixed.
- The error amplifier's slew limit (~7.5 uA into Cc), the hold's precharge time and the clamp's softness.
- The bias start-up and the detector's delay. act follows VOUT at once.
- The wells' own capacitance and the gate's, which an off switch's node charges while it flies above VOUT in
  active mode. cac counts the bridge's AC node alone, so AC flies higher in the model (vac_max ~10-11 V at the first
  code-15 cycles at tt).
- Temperature enters only the diode law. Every other parameter is taken at the run's corner.
