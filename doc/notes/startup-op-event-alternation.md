# Startup bench at ss -40 C: no transient solution ("too many analog/event-driven solution alternations")

Seen: `signoff sim signoff/maprex.toml startup --corner ss --at amp=3.8 --at fc=14e6` on 7d450d7 (the current-mode
comparator and the on-level's start-up mode merged): every operating-point method failed, the transient op
"finished" 14 times, and the transient stopped at its first step with "Too many analog/event-driven solution
alternations" at the logic bridge's inputs dl_a and dl_b; no data. The same run passed with the comparator alone
(branch h_toffB) and with the on-level change alone (branch h_onlvl). In a copy of the failing run.sp, the previous
on-level (4954524) in place of the new one converged; the new error amplifier did not matter.
Cause, as far as it was run down: the new nodes of the on-level's start-up flag (stn, st: a 2 M pull-up against
XST, then an inverter) start from an all-zero guess at VOUT 2.0 V, -40 C; a .nodeset of those four nodes alone made
the same run.sp converge, so Newton lost its way there, and while the analog side wandered the comparators' dl
outputs crossed the bridge's threshold and the event-driven side re-solved. Which second solution it visited was
not looked at.
Fix: a .nodeset of st = 0 and stn high for both on-levels (their state whenever vcl is far below VOUT) made the run
converge and complete (ss, 3.8 V, 14 MHz: handover 0.19 us, 2 mode changes, 238 CPU-s; working tree of 7d450d7 with
the .nodeset). The start-up mode itself was then not kept (it gave nothing beside the error amplifier's change with
this comparator; note "On-level and error amplifier at VOUT 2.1-2.5 V"), so neither the flag nor its .nodeset is in
the project.
