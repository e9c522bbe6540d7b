#!/usr/bin/env python3
"""Draw the settling runs of one corner: fb minus ref at each reference edge and the tib code against
the reference cycle, one line a landing, with +-10 ps about each run's lock point (the mean of its last
40 errors). Reads the settle_*_trace.csv tables that benches/settle.py leaves in its run folder.

    python3 tools/plot_settle.py RUN_FOLDER [docs/settle_tt.png] [run name]
"""

import pathlib

from plotting import finish, folder_args, np, phase_and_tib, table


def main():
    folder, out, run = folder_args("docs/settle_tt.png")
    traces = sorted(pathlib.Path(folder).glob("settle_*_trace.csv"))
    if not traces:
        raise SystemExit(f"{folder}: no settle_*_trace.csv")
    fig, top, bottom = phase_and_tib()
    for path in traces:
        data = table(folder, path.name)
        label = path.name.removeprefix("settle_").removesuffix("_trace.csv")
        cycle = np.arange(len(data))
        line, = top.plot(cycle, data[:, 1], lw=0.8, label=f"landing {label.replace('m', '-').replace('p', '+')} ps")
        lock = float(np.mean(data[-40:, 1]))
        top.axhspan(lock - 10, lock + 10, color=line.get_color(), alpha=0.15, zorder=0)
        bottom.step(cycle, data[:, 2], where="post", lw=0.8, color=line.get_color())
    top.set_title(f"BONIQ settling run, behavioural DCO and dividers, transistor bbpd and retime\n{run}", fontsize=8)
    top.legend(fontsize=7)
    bottom.set_xlabel("reference cycle after fb's first edge")
    finish(fig, (top, bottom), out)


if __name__ == "__main__":
    main()
