Maprex design review table
==========================

The project's one review table: every finding of the design reviews (R1-R13 on the plan, R14-R19 on the first
cut, R20-R24 on the revised plan, and R36 of the review of the landed work; its R25-R35 and R37 have no row
yet), the four cases of the second review of the plan, and the cold start found by
the project's own runs. Each row gives the failing
case, its severity, the fix, the test or run that covers it and its status. Severity: *critical* = a locked row
cannot be met or measured until it is fixed; *major* = a locked row is at risk at some corner or condition;
*minor* = cost, margin or observability. The figures in the status column come from the sign-off run named in the
README's results section, unless a block deck is named; "open" items are on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 25 18 18

   * - id
     - finding and failing case
     - severity
     - fix
     - covered by
     - status
   * - R1
     - An off switch conducts at 5.0 V if its gate is held at VOUT: AC rises to 5 V and the PMOS conducts once AC >
       VOUT + abs(Vtp); VOUT settles near 5.0 - abs(Vtp).
     - critical
     - Each driver's output stage runs from the switch's well w = max(AC, VOUT): off = gate at w (pull-up MUP, source
       and body on w); on = gate at vgl from the on-level block.
     - regulation_high at 5.0 V, 0.5 mA (locked row); stage.stage_min_ma (project row: the stage's floor with vcl at
       its bottom)
     - met at 5.0 V, 0.5 mA: the off level is the well (MUP); the stage's floor at the bottom of vcl is -0.55 to -0.19
       mA (stage bench, tt) and the 5.0 V regulation runs at 0.5 mA hold 3.299-3.302 V at every corner
   * - R2
     - With the well on VOUT the drain-well diode bypasses the regulation at 5.0 V and pushes VOUT to 3.4-3.6 V.
     - critical
     - Active mode: wells from the self-driven selector max(AC, VOUT) (gated a threshold below VOUT); passive: wells
       tied to VOUT. Junction areas on every power device.
     - regulation rows at 5.0 V; passive bench (threshold_margin) shows the body diodes rectify
     - partly met: passive bench shows the body diodes rectify (threshold_margin 481-530 mV at every corner); regulation
       at 5.0 V met at 7 of 12 conditions (3.297-3.302 V); five 5.0 V, 20 mA runs leave their presets within 50 ns and
       are refused by the start check (signoff/pending, regulation rows; doc/notes/current-mode-5v-whole-circuit.md)
   * - R3
     - Turn-on lag eats the conduction window at 3.8 V, 14 MHz (42 mA at 0 ns lag, 15 mA at 6 ns).
     - major
     - Fixed turn-on lead while off (~70 mV, on s2 while armed); trim offset only while on; input stage at high bias
       from a wake event.
     - turnoff.ton_ns (project rows turnon_lag, turnon_lag_corners); eff prints turnon_lag_ns
     - open: turn-on lag 1.50 ns tt, 1.23 ns ss, 1.78 ns ff on the turnoff bench against 1 / 2 ns (turnon_lag_corners
       met, turnon_lag open in signoff/pending; attempts: doc/notes/turnon-lag-attempts.md)
   * - R4
     - A level-crossing trip cannot advance the turn-off by more than the current's fall unless trip-to-off is short:
       5 % reverse charge is 1.2 ns late per channel.
     - critical
     - Turn-off path of its own (architecture, turn-off path): common-gate pair with a lead capacitor, at most four
       inverting stages, capacitive level shift into the well domain.
     - turnoff.toff_ns_* (project rows turnoff_delay*); reverse_charge, trim_range at both amplitudes (locked)
     - partly met: current-mode decision stage (two topologies tried side by side): every turn-off row met at tt, ss and
       ff on the turnoff bench (0.86 / 1.00 / 0.46 / 1.35 ns at tt); reverse charge 2.2-3.4 % at 3.8 V over the corners
       (met), 66 % at tt 5.0 V (open, doc/notes/current-mode-5v-whole-circuit.md); trim_range met at tt and ff 3.8 V,
       open at ss and 5.0 V
   * - R5
     - code_a stepped on A's own turn-on: the DAC switched as the comparator decided.
     - major
     - code_a steps on dl_b falling and code_b on dl_a falling (rtl/maprex_trim.sv).
     - the logic bench around the model (benches/logic/logic_bench.sv, row logic_bench; fault trim_wrap); trim rows
     - met: every code step checked against a reference on its own clock edge, 0 failures in the bench's four cases
       (``signoff sim signoff/maprex.toml logic``); a dropped end-stop saturation fails it (fault trim_wrap)
   * - R6
     - The logic clock re-fires after an early turn-off; the reset release is not synchronised.
     - major
     - After turn-off the comparator is locked off until AC_x falls below ~1.5 V; reset released through two flops in
       each clock domain.
     - turnoff.dl_pulses_min/max at codes 0, 8, 15 (project rows); eff prints dl_pulses_min/max; the logic bench
       (release after two edges of each code's clock) and the Icarus reset test (row logic_reset)
     - met: one dl pulse a cycle at codes 0, 8 and 15 at tt, ss and ff (turnoff bench, decisions_per_cycle rows);
       the release checked on every reset of the logic bench; no unknown output after reset (reset test)
   * - R7
     - Two poles below crossover (output capacitor, high-impedance vcl with the clamp's gate load): phase margin <=
       0.
     - critical
     - Type-II network on vcl (Rz in series with Cc); the .ac keeps the on-levels' load on vcl.
     - phase_margin at its 8 conditions (locked row), loop bench
     - partly met: phase margin 58-108 deg at 23 of 24 points over the corners (loop bench, vcl held at the regulation
       presets); ff 5.0 V, 14 MHz, 20 mA finds no crossing (signoff/pending: phase_margin)
   * - R8
     - The stage transconductance spreads ~6x over 0.5-20 mA: one crossover fails either phase margin or droop.
     - major
     - The stage is a current limit set by vcl through a replica; the loop bench prints the crossover at each
       condition.
     - loop.fc_loop_hz printed at the 8 conditions; load_step rows
     - open: crossovers 82-619 kHz over the 23 points; load step open at 10 of 12 conditions (98-229 mV; at 5.0 V
       104-176 mV since the comparator change) after three attempts on the 3.8 V droop (doc/notes/load-step-droop-
       attempts.md)
   * - R9
     - Passive output at ss -40 C is ~2.50 V; blocks must act from 2.1 V.
     - major
     - Detector thresholds 2.30 / 2.10 V as ratios of VREF; every block acting at hand-over works from VOUT = 2.1 V
       at ss -40 C.
     - threshold_margin at every corner; the comparator's block deck at VOUT 2.1 V, ss -40 C
     - partly met: detector, bias and erramp from 2.1 V at ss -40 C (block decks); the comparator decides once a cycle
       at VOUT 2.1 V, ss -40 C (turnoff bench at vo=2.1: turn-off 2.8 ns, turn-on 3.7 ns, code 0 at +31 mV);
       handover_time met at every corner; with the on-level's reference freed from w at low w (Vsg ~1.6 V at VOUT
       2.35 V, ss -40 C) no mode change after the hand-over at any corner (handover_chatter met)
   * - R10
     - CI: ~118 whole-circuit transients of 3-7 us, 26-43 min on 8 cores before faults and layout.
     - major
     - Preset starts, simulated time per bench at the definitions' floors, CPU measured per run.
     - doc/runs.md from the sign-off run; CI wall time in the closing note
     - open: see R17 and R23 (doc/runs.md: 211.1 CPU-minutes, wall time 2103 s on 8 cores, with the model, logic and
       flow benches)
   * - R11
     - On mode and well changes AC can pass 5.5 V, the gate rating of the opposite low-side NMOS.
     - major
     - No g5v0d10v5 device above abs(Vgs) 5.5 V; every whole-circuit bench prints vac_max.
     - vac_max in every whole-circuit bench
     - open: AC reaches up to 10.16 V in the 5.0 V whole-circuit runs with the current-mode comparator and 10.37 V in
       the tt 5.0 V, 14 MHz startup run with the on-level's deeper gate at low VOUT; the driver's pull-up and keeper
       see abs(Vgs) up to the well (signoff/pending: r11_well_domain)
   * - R12
     - Bias start-up was timed from a 2.5 V rail while the detector acts from 2.1 V.
     - minor
     - bias_start.start_us timed from 2.1 V; planted fault with the start-up device unconnected.
     - bias_startup (locked row), fault bias_startup_open
     - met: bias_startup 0 us at every corner; the planted fault bias_startup_open is caught
   * - R13
     - Gate drive of two large switches (~15 pF each) is ~6 mW against a 5 mW share.
     - minor
     - Shares moved (gate drive 6 mW, conduction 11 mW); 5 mm switches (8.3 pF).
     - efficiency; eff prints pgate_mw
     - met at 3.8 V: efficiency 83.7-87.6 % at 3.8 V, 14 MHz, 20 mA over the corners, gate drive 2.3-3.9 mW (eff bench);
       at 5.0 V 64.5 % at tt (R4)
   * - R14
     - The first cut's turn-off chain took 4.6-5 ns from threshold to switch off; turn-offs came at the current peak
       or several ns late (+329 mA reverse).
     - critical
     - Turn-off path of its own, two topologies tried side by side (the lean one kept); after its eight passes two
       decision stages side by side, the current-mode one kept (doc/notes/comparator-turnoff-attempts.md).
     - turnoff bench (project rows at every corner); eff, reverse_charge, trim rows
     - partly met: turn-off path rebuilt; after eight passes on the lean stage the topology changed (regenerative and
       current-mode stages side by side, the current-mode one kept): every turn-off row met at every corner; turn-on lag
       and the 5.0 V whole-circuit behaviour open (signoff/pending, doc/notes/comparator-turnoff-attempts.md)
   * - R15
     - A fixed +145 mV under every code exceeded the peak switch voltage: every A turn-off came at the end of
       blanking, the codes railed at 0.
     - critical
     - Code 0 at no advance; DAC of four binary-weighted fingers on the input device's source while on; LSB <= 15 mV;
       range >= 150 mV.
     - turnoff.adv0_mv, adv15_mv, lsb_mv_max (project rows); trim_range, trim_settle, code_margin
     - met on the turnoff bench: code 0 at +0.9 to +3.2 mV, code 15 at 164-184 mV, LSB at most 12.8 mV over the corners;
       in the whole circuit the codes settle inside their range at tt and ff 3.8 V (9 / 9, 6 / 6), at 15 at ss and at
       5.0 V (trim_range open)
   * - R16
     - Entry into active mode at full drive: at 5.0 V the first pulse reached 446 mA and the run stopped at 35 ns.
     - critical
     - en low holds vcl and Cc on a clamp at the on-level's law at ~4 uA (~1.6 V, the stage's need at VOUT ~2.3 V,
       with no full-drive pulse); the loop raises it from there.
     - startup at 5.0 V (project rows handover_peak_5v, handover_overshoot_5v)
     - partly met: the hand-over starts from vcl's hold with no full-drive pulse (handover_time met); the ss 5.0 V,
       14 MHz startup run stops with 'timestep too small' ~0.8 us after the release; the others end their run with
       VLOAD below the window, so the climb rows are not measured (signoff/pending: handover_peak_5v;
       doc/notes/coldstart-handover-low-vout.md)
   * - R17
     - Complete whole-circuit runs took 500-830 CPU-s; ~90 needed, past CI's limit.
     - major
     - Lean comparator (62 transistors against 125), preset starts, windows no longer than defined, a CPU figure
       printed by every deck, doc/runs.md generated from the sign-off run.
     - doc/runs.md; the closing note's CPU total
     - open: 211.1 CPU-minutes of ngspice for make test against 100 (doc/runs.md), 29.5 CPU-s per simulated us in
       active operation, wall time 2103 s on 8 cores; the cold start takes 33 of them and the model bench with its
       fault's rerun 15.5 (signoff/pending: ci_budget)
   * - R18
     - The operating point at ss failed and every ss run began with VOUT at 0.41 V.
     - critical
     - Cause found: the comparators' polarity keeper latch metastable at DC and the d_cosim bridge behind it; presets
       of the latches and AC nodes (benches/whole.spice).
     - measure.py start check (test cases start_fallback, start_latch); every ss figure
     - fixed: cause found (polarity keeper latch metastable at DC, its d_cosim bridge not converging; floating outputs
       and an act preset fighting the detector in the startup bench); every ss run starts from its presets (start
       check); vcl and VOUT preset per corner and condition from settled regulation runs (benches/presets.spice,
       tools/op_presets.py)
   * - R19
     - Light load does not regulate: the stage's minimum current is above the load.
     - critical
     - The on-level block puts vgl on w when vcl is at its bottom (switch truly off); the stage's floor is a project
       row.
     - stage.stage_min_ma (project row), regulation at 0.5 mA
     - met on the stage bench at tt: -0.55 to -0.19 mA at the bottom of vcl, 29.8-48.6 mA at the top; regulation at 0.5
       mA met at both amplitudes, both carriers and every corner (3.299-3.302 V)
   * - R20
     - Dynamic bias from arming is high ~95 % of the period: control current ~470 uA.
     - major
     - High bias from a wake event (AC_x above ~1.5 V) until the polarity sample: ~35 % duty.
     - turnoff.icmp_ua (project row comparator_current); control_current
     - met: comparator 120-128 uA mean at 14 MHz (turnoff bench, current-mode stage, bias awake 32-36 % of the cycle);
       control_current 254-366 uA at tt
   * - R21
     - A turn-off pull-up referenced to VOUT clamps the gate near VOUT at 5.0 V in current limit.
     - critical
     - Pull-up MUP to w (source and body on w), driven through a 6 pF capacitive level shift with a w-domain keeper;
       no device from g to VOUT.
     - regulation_high at 5.0 V, 0.5 mA; turnoff.toff_ns_*_sat on the saturated on-level
     - met for the pull-up (MUP from the well through a capacitive shift, no device from g to VOUT); its R11 side is
       open (see R11)
   * - R22
     - Starting from minimum drive bounds only the first cycles: the error at hand-over winds up Rz and Cc.
     - critical
     - Target follows the divided VOUT while en is low, then relaxes to VREF; vcl ceiling clamp; Cc held with vcl
       while en is low.
     - project rows handover_peak_5v, handover_overshoot_5v (startup at 5.0 V, 6 and 14 MHz)
     - open: target follows the divided VOUT through a switched low-impedance divider while en is low and relaxes to
       VREF (~6 us), ceiling clamp on vcl; the climb after the hand-over ends below the regulation window at every
       corner (see R16), so the 5.0 V hand-over rows are not measured
   * - R23
     - The CPU figure per run had no basis: ~270 simulated us need ~45 CPU-s per us.
     - major
     - Rate measured on the revised circuit; each bench at its floor (regulation 3.2 us, eff 3.0 us, load_step 2.9
       us, startup 6 us).
     - doc/runs.md
     - open: rate measured, 29.5 CPU-s per simulated us in active operation (doc/runs.md); each bench at its definition's floor or where a figure needs more (regulation 4.0 us at
       5.0 V, 14 MHz, 20 mA, 4.2-5.0 us at 3.8 V, 20 mA; startup 5.3 us after the release; coldstart until 3.2 V);
       total 211.1 CPU-minutes (see R17)
   * - R24
     - A checked start alone turns the ss failure into an error; uic leaves latches at 0 V.
     - critical
     - Cause removed (R18); start checked at 0 and 50 ns (VOUT, vcl, gates); no uic in the whole-circuit benches.
     - measure.py start check and its test cases
     - fixed: start checked at 0 and 50 ns (VOUT, vcl, gates) with test cases; no uic in the whole-circuit benches;
       the startup bench runs one transient (d_cosim is inert in a second one)
   * - R36
     - The model bench needs its own transistor eff point at each corner, and a DAC-mirror slip seen by both the
       model's parameters and the transistor run may not move eff_error_pts.
     - minor
     - The model bench's ngspice runs leave run.sp and run.log, so doc/runs.md counts them; the DAC fault (the MSB's
       mirror row at half its fingers) is aimed at the model's own advance at code 15 (project row
       model_advance_range), which the bench prints with the extracted advance per code.
     - faults check (dac_msb_mirror); doc/runs.md
     - met: the fault moves the model's advance at code 15 from 174.6 to 134.4 mV at tt and fails the row; the model
       bench and the fault's rerun cost 15.5 CPU-minutes (sign-off run named in the README). The core is not drawn,
       so the model's parameters come from schematics
   * - case 1
     - Cold start from zero energy at ss -40 C: a gate left low could discharge VOUT into the coil.
     - major
     - Bias-free defaults: act is the AND of the comparison and a bias-running sense; drv low without bias or en;
       gates on their wells through 200 kohm; wells tied to VOUT through a gate that defaults low.
     - benches/blocks/detector_ramp.sp; the whole-chip start from zero energy at each corner (coldstart bench,
       project rows cold_start_transistors, cold_start_chatter)
     - met on the schematic: every corner and both carriers reach 3.2 V from zero energy with no mode change
       (cold_start_transistors, cold_start_chatter)
   * - case 2
     - Turn-on lead and turn-off advance overlap: a second turn-on into reverse current.
     - major
     - Blanking after turn-on (~3 ns delayed copy of drv), lock after turn-off until AC_x < ~1.5 V.
     - turnoff.dl_pulses_min/max
     - met: one dl pulse a cycle at codes 0, 8 and 15 at every corner (turnoff bench)
   * - case 3
     - The selector does not conduct while AC_x is within abs(Vtp) of VOUT; an off switch leaks as AC_x rises.
     - major
     - Selector gated a threshold below VOUT; source tie while on; 4 pF well decap; the turn-off charge from w is
       small against the decap.
     - stage.stage_min_ma; regulation at 0.5 mA, 5.0 V
     - met: stage floor (stage bench) and regulation at 0.5 mA, 5.0 V at every corner (3.299-3.302 V)
   * - case 4
     - The control-current probe misses current entering the comparators through inp, inn and VDDL.
     - minor
     - 0 V probes on both comparators' inp and inn and on the VDDL feed; measure.py sums them into iq_ua.
     - regulation.iq_ua (control_current)
     - met: the probes are summed into iq_ua (control_current 254-366 uA at tt)
   * - cold start
     - From zero energy at ss -40 C the output never regulated: vcl far below the stage's need, Vsg capped near 1.3 V
       at VOUT 2.3 V.
     - critical
     - Precharged hold at the law; reference freed from w at low w; faster soft start.
     - cold_start_transistors, cold_start_chatter
     - met on the schematic at every corner (signoff run named in the README)
