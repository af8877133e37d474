# Review table (findings R1-R13 of the design review of the plan)

Each finding of the review of the plan, the test or run of this project that covers it, and its status. "Run"
names the command that made the figure; figures at tt come from the sign-off run named in the README.

| id | finding (short) | covered by | status |
|---|---|---|---|
| R1 | an off switch conducts at 5.0 V unless its gate sits on its well | regulation rows at 5.0 V (regulation bench: vout_max at amp = 5.0 V, 0.5 mA); driver: off level = w (analog/driver.spice, pull-up MUP on w) | open: the off level is the well (MUP); the 5.0 V regulation rows stop in the transient at tt (see signoff/pending) |
| R2 | body diode bypasses regulation unless wells follow max(AC, VOUT) in active mode | analog/bridge.spice: self-driven selectors + switch-source tie; passive bench shows the body diodes rectify; regulation at 5.0 V | partly: selectors gated below VOUT and a source tie while on (review case 3); passive bench shows the body diodes rectify (threshold_margin met at every corner); 5.0 V rows open |
| R3 | turn-on delay eats the conduction window | comparator: fixed turn-on lead while off, trim offset only while on; eff prints turnon_lag_ns | open: turn-on lag ~3 ns at tt in the comparator deck (budget 1 ns); eff prints turnon_lag_ns once the run completes |
| R4 | turn-off advance must come from the trim, LSB <= 0.7 ns | eff: rev_pct, code_margin, trip_off_ns at 3.8 and 5.0 V | open: trip-to-off ~4.5-5 ns at tt (benches/blocks/comparator_toff.sp; budget 1.5 ns); the code range is offset by a fixed 40 uA to centre it on that delay |
| R5 | code stepped on its own channel's turn-on | rtl/maprex_trim.sv: code_a on dl_b falling, code_b on dl_a falling | done in rtl/maprex_trim.sv; the logic bench around the model comes with the model issue |
| R6 | clock re-fires; unsynchronised reset release | comparator off-latch and on-time blanking; eff prints dl_pulses_min/max (must be 1); reset released through two flops per domain | done in the comparator (blanking ~3 ns, re-arm below inn - ~0.2 V) and the logic (two-flop release); one dl pulse a cycle at every code in the comparator deck; eff prints dl_pulses_min/max once its run completes |
| R7 | two poles below crossover without type-II compensation | erramp: series Rz-Cc on vcl; loop bench keeps both drivers' replica gate load on vcl | built (erramp: Rz 200 k, Cc 10 pF, zero ~95 kHz); the loop bench (benches/loop.sp) is drafted but not yet run in sign-off: phase_margin pending |
| R8 | stage gm spread over load | driver current limit from vcl (replica); loop prints gm_ps and fc_loop_hz at each point | open: the current limit does not reach the light-load end at 14 MHz (0.5 mA, 3.8 V: output rose to 3.42 V in 4 us); at 6 MHz, 0.5 mA, 3.8 V the output regulated within 3.291-3.321 V at tt |
| R9 | hand-over margin at ss -40 C; blocks from 2.1 V | detector thresholds as VREF ratios; passive bench margin_mv; block decks at 2.1 V ss -40 C | done for detector, bias, erramp (block decks at 2.1 V ss -40 C); open for the comparator (no switching at 2.1 V ss -40 C) |
| R10 | CI time | steady-state starts; budgets per bench; CI wall time in the closing note | open: the off level is the well (MUP); the 5.0 V regulation rows stop in the transient at tt (see signoff/pending)0 |
| R11 | AC past 5.5 V | every whole-circuit bench prints vac_max | open: the off level is the well (MUP); the 5.0 V regulation rows stop in the transient at tt (see signoff/pending)1 |
| R12 | bias start-up timed from 2.1 V | bias_start bench times from the rail at 2.1 V; fault bias_startup_open | open: the off level is the well (MUP); the 5.0 V regulation rows stop in the transient at tt (see signoff/pending)2 |
| R13 | gate drive ~6 mW | eff prints pgate_mw | open: the off level is the well (MUP); the 5.0 V regulation rows stop in the transient at tt (see signoff/pending)3 |
