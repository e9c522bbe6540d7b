#!/usr/bin/env python3
"""Draw the lock transient of the whole transistor loop: fb minus ref at each reference edge, with the
model's same +10 ps step beside it, and the tib code, against time. Reads phase_error.csv,
model_step.csv and tib_code.csv that benches/loop.py leaves in its run folder (named by its corner),
and writes docs/lock_tt.png or the given file (the committed plots docs/lock_CORNER.png are made by
this script). The dashed line is the first reference edge after the step.

    python3 tools/plot_lock.py build/signoff/boniq.sim.loop/spec/loop/tt [docs/lock_tt.png] [run name]
"""

from plotting import finish, folder_args, phase_and_tib, table


def main():
    folder, out, run = folder_args("docs/lock_tt.png")
    phase = table(folder, "phase_error.csv")
    tib = table(folder, "tib_code.csv")
    fig, top, bottom = phase_and_tib()
    top.plot(phase[:, 0], phase[:, 1], ".-", lw=0.8, ms=3, label="transistors")
    model = table(folder, "model_step.csv")
    top.plot(phase[:len(model), 0], model[:, 1], "-", lw=0.8, color="0.4", label="model, the same step")
    top.legend(fontsize=7)
    top.axhspan(-10, 10, color="0.9", zorder=0)
    top.axvline(phase[-40, 0], color="0.5", lw=0.8, ls="--")
    top.set_title(f"BONIQ whole transistor loop at {folder.name}, 250 MHz reference ({run})", fontsize=8)
    bottom.step(tib[:, 0], tib[:, 1], where="post", lw=0.8)
    bottom.set_xlabel("time (ns)")
    finish(fig, (top, bottom), out)


if __name__ == "__main__":
    main()
