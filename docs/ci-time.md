# CI time split (design review R6)

CI (`.ci/run`) runs `make test`: the leaf netlists, the behavioural loop, then
`signoff run signoff/boniq.toml`. In that run only the loop bench simulates: the other benches of
the plan are not built yet (pending), and the rows that name them fail at once as "no bench yet".
The loop bench runs once for each corner that a row asks of it (tt for `loop_lock_tt` and `power`;
tt, ss_hot and ff_cold for `loop_lock`, `thin_oxide_loop` and `recovery_slope`), and signoff runs
the three corners side by side, each ngspice single-threaded, two at a time within a corner.

## Measured speed

Every figure is timepoints of the whole top (`spice/boniq.sp`, 1365 kit devices: 863 thin MOS,
75 thick MOS, 64 HBT, 186 rppd, 177 cmim) at the pinned 2.5 ps maximum step, divided by ngspice's
transient analysis time, as `benches/loop.py` prints it in its run log.

SPEED_TABLE

The step is capped, so a run takes about 405 timepoints a nanosecond whatever the corner (3644 in a
9 ns open-loop run, 7268 in 18 ns, 4902 in 12 ns of the closed loop with d_cosim).

## Split

SPLIT_TABLE
