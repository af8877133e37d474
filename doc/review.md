# Review table (findings R1-R13 of the design review of the plan)

Each finding of the review of the plan, the test or run of this project that covers it, and its status. "Run"
names the command that made the figure; figures at tt come from the sign-off run named in the README.

| id | finding (short) | covered by | status |
|---|---|---|---|
| R1 | an off switch conducts at 5.0 V unless its gate sits on its well | regulation rows at 5.0 V (regulation bench: vout_max at amp = 5.0 V, 0.5 mA); driver: off level = w (analog/driver.spice, pull-up MUP on w) | STATUS_R1 |
| R2 | body diode bypasses regulation unless wells follow max(AC, VOUT) in active mode | analog/bridge.spice: self-driven selectors + switch-source tie; passive bench shows the body diodes rectify; regulation at 5.0 V | STATUS_R2 |
| R3 | turn-on delay eats the conduction window | comparator: fixed turn-on lead while off, trim offset only while on; eff prints turnon_lag_ns | STATUS_R3 |
| R4 | turn-off advance must come from the trim, LSB <= 0.7 ns | eff: rev_pct, code_margin, trip_off_ns at 3.8 and 5.0 V | STATUS_R4 |
| R5 | code stepped on its own channel's turn-on | rtl/maprex_trim.sv: code_a on dl_b falling, code_b on dl_a falling | STATUS_R5 |
| R6 | clock re-fires; unsynchronised reset release | comparator off-latch and on-time blanking; eff prints dl_pulses_min/max (must be 1); reset released through two flops per domain | STATUS_R6 |
| R7 | two poles below crossover without type-II compensation | erramp: series Rz-Cc on vcl; loop bench keeps both drivers' replica gate load on vcl | STATUS_R7 |
| R8 | stage gm spread over load | driver current limit from vcl (replica); loop prints gm_ps and fc_loop_hz at each point | STATUS_R8 |
| R9 | hand-over margin at ss -40 C; blocks from 2.1 V | detector thresholds as VREF ratios; passive bench margin_mv; block decks at 2.1 V ss -40 C | STATUS_R9 |
| R10 | CI time | steady-state starts; budgets per bench; CI wall time in the closing note | STATUS_R10 |
| R11 | AC past 5.5 V | every whole-circuit bench prints vac_max | STATUS_R11 |
| R12 | bias start-up timed from 2.1 V | bias_start bench times from the rail at 2.1 V; fault bias_startup_open | STATUS_R12 |
| R13 | gate drive ~6 mW | eff prints pgate_mw | STATUS_R13 |
