#!/usr/bin/env python3
"""Draw the oscillator's tuning curve: each pvt code's acquisition band (acq 0 to 64 at tib 32, tfb 3,
at the logic's amp code) as the osc bench's capacitance model gives it, the measured states as points,
and the 7.8-8.2 GHz range. Reads osc_bands.csv and osc_states.csv that benches/osc.py leaves in its
run folder, and writes docs/osc_tuning_tt.png or the given file (the committed plot is made by this
script).

    python3 tools/plot_osc.py build/signoff/boniq.sim.osc/spec/osc/tt [docs/osc_tuning_tt.png] [run name]
"""

from plotting import folder_args, plt, table


def main():
    folder, out, run = folder_args("docs/osc_tuning_tt.png")
    bands = table(folder, "osc_bands.csv")
    states = table(folder, "osc_states.csv")
    fig, axis = plt.subplots(figsize=(6.4, 3.6), dpi=90)
    axis.vlines(bands[:, 0], bands[:, 3], bands[:, 2], lw=2.2, color="tab:blue",
                label="acq band, acq 0-64 (model)")
    band_states = (states[:, 3] == 32) & (states[:, 4] == 3)
    axis.plot(states[band_states, 1], states[band_states, 6], "o", ms=4, mfc="none", color="k",
              label="measured, tib 32, tfb 3")
    other = ~band_states
    axis.plot(states[other, 1], states[other, 6], "x", ms=5, color="tab:red",
              label="measured, every bank on / off, tib 0 / 64")
    axis.axhspan(7.8, 8.2, color="0.85", zorder=0, label="7.8-8.2 GHz")
    axis.set_xlabel("pvt code")
    axis.set_ylabel("DCO (GHz)")
    axis.set_title(f"BONIQ oscillator at {folder.name}: acq bands by pvt code\n{run}", fontsize=8)
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=7, loc="upper right")
    fig.tight_layout()
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
