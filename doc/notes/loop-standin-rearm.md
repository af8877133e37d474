# Stage benches: behavioural comparator re-armed in the off-time ring

Cause: the stand-in comparator re-armed 4.6 ns after turn-off and turned off on the coil current, not its switch's;
a late turn-off rang the AC nodes above VOUT, the other channel turned on into reverse current and the run stopped
with 1.1 A of shoot-through at full drive (benches/blocks/onlevel_stage.sp, 3.8 V, 14 MHz).
Fix: re-arm held for 0.4 carrier periods, turn-off on the channel's own switch current with a 1.2 ns lead term
(isw + tau d(isw)/dt < 0), as the trimmed turn-off advance settles to.
