"""Generator of the ngspice binary raw files that tests/test_ngspice.py and tests/test_osc.py read.
The tests call it to write them into a temporary folder (generated inputs: no raw file is stored).
The layout is ngspice 45's, as its `write` gives it (the header lines, a tab-separated variable list,
"Binary:", then every point's values as little-endian doubles, two a value for a complex analysis).

  rc_tran(path)  a transient of a 1 V step (10 ps edge, its middle at 1.005 ns) through 1 kohm into
                 1 pF, every 10 ps to 6 ns: v(out) = 1 - exp(-(t - 1.005 ns) / 1 ns), crossing 0.5 V
                 at 1.005 ns + ln 2 ns (1.6981 ns)
  rlc_ac(path)   the osc bench's .ac form (its vector names): 1 A differential from xtop.tn into xtop.tp
                 across a tank of 1 nH, 0.3 pF and 500 ohm, and a "core" of 0.1 pF and 2 kohm behind
                 the sense sources vscp and vscn of xtop.xdco; 161 points from 5 to 13 GHz. Without the
                 core's conductance the tank's Q is w0 (0.4 pF) (500 ohm) = 10.00 at w0 = 1 / sqrt(1 nH
                 0.4 pF) (7.9577 GHz); with it, 8.00
"""

import math

import numpy as np

KINDS = {"time": "time", "frequency": "frequency"}


def write_raw(path, plotname, names, columns, complex_values=False):
    """An ngspice binary raw file at path: one analysis, names[k] holding columns[k]."""
    columns = [np.asarray(c, dtype=complex if complex_values else float) for c in columns]
    points = len(columns[0])
    head = [f"Title: * {path.name} (tests/cases/raw_cases.py)", "Date: Tue Dec 22 00:00:00  2026",
            "Command: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970", f"Plotname: {plotname}",
            f"Flags: {'complex' if complex_values else 'real'}", f"No. Variables: {len(names)}",
            f"No. Points: {points}", "Variables:"]
    for k, name in enumerate(names):
        kind = KINDS.get(name, "voltage" if name.startswith("v(") else "current")
        head.append(f"\t{k}\t{name}\t{kind}")
    head.append("Binary:")
    if complex_values:
        values = np.stack([np.stack([c.real, c.imag], axis=1) for c in columns], axis=1)   # points, vars, 2
    else:
        values = np.stack(columns, axis=1)
    path.write_bytes(("\n".join(head) + "\n").encode() + values.astype("<f8").tobytes())
    return path


def rc_tran(path):
    t = np.arange(0, 6e-9 + 1e-15, 10e-12)
    v_in = np.clip((t - 1e-9) / 10e-12, 0, 1)
    v_out = np.where(t > 1.005e-9, 1 - np.exp(-(t - 1.005e-9) / 1e-9), 0.0)
    return write_raw(path, "Transient Analysis", ["time", "v(in)", "v(out)"], [t, v_in, v_out])


def rlc_ac(path):
    f = np.linspace(5e9, 13e9, 161)
    w = 2 * math.pi * f
    y_core = 1 / 2000 + 1j * w * 0.1e-12
    y = 1 / 500 + 1j * (w * 0.3e-12 - 1 / (w * 1e-9)) + y_core
    vd = 1 / y
    names = ["frequency", "i(v.xtop.xdco.vscn)", "i(v.xtop.xdco.vscp)", "v(xtop.tn)", "v(xtop.tp)"]
    return write_raw(path, "AC Analysis", names, [f, -y_core * vd, y_core * vd, -vd / 2, vd / 2], complex_values=True)
