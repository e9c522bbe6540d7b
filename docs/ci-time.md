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

| corner | open loop, 9 ns (3644 points) | open loop, 48 ns (19358 points) | closed loop, 239 ns (about 96500 points) | run |
|---|---|---|---|---|
| tt | 32-38 a second | 34-35 | 37 (2631 s) | CI run of 3fd6186 |
| ss_hot | 32-35 | 33 | 39 (2469 s) | same |
| ff_cold | 22-25 | 23-24 | 28 (3398 s) | same |

The 5 ns runs of R6 (`BONIQ_LOOP_SPEED=1`, mid codes, the whole top) are in the table below.

| corner | 5 ns run at mid codes | run |
|---|---|---|
| tt | 2032 timepoints in 49.3 s: 41.2 a second | `BONIQ_LOOP_SPEED=1 signoff sim` of the loop bench after the CI run of 3fd6186, three corners side by side |
| ss_hot | 2032 in 48.6 s: 41.8 a second | same |
| ff_cold | 2032 in 74.3 s: 27.4 a second | same |

From these, a closed loop of about 96500 points takes about 39 minutes at tt and ss_hot and about
59 minutes at ff_cold, and each corner's open-loop stage (two pairs of 3644 points and a pair of
19358) about 11 minutes at tt and 17 at ff_cold, with six DC seeds of about 15 s: 51 and 77
minutes, against the 58 and 80 measured in CI (the CI machine ran up to six ngspice at once).

The step is capped, so a run takes about 405 timepoints a nanosecond whatever the corner (3644 in a
9 ns open-loop run, 7268 in 18 ns, 4902 in 12 ns of the closed loop with d_cosim).

## Split

Measured in the CI run of 3fd6186 (`.ci/run` on a clean clone, 8 cores):

| stage | wall time |
|---|---|
| netlists and the behavioural loop (four cases, two at a time) | about 2 minutes |
| loop bench at tt: six open-loop runs in three pairs, six DC seeds, the closed loop | 58 minutes |
| loop bench at ss_hot, side by side with tt | 61 minutes |
| loop bench at ff_cold, side by side | 80 minutes (the bench's slot is 90) |
| whole CI run | 83 minutes |

The split leaves no room for the benches still to come (osc, varpair, qdiv, model): they must take
their corners from the cores the loop leaves idle, and the loop's closed run (about 40 of its 58
minutes at tt) is the first thing to shorten.
