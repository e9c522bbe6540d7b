#!/usr/bin/env python3
"""qdiv's 4 GHz outputs as the model bench's edge run has them (qdiv on the tank's own voltages, with its
loads as in the IP: div2, the three detectors, 30 fF a phase): ip - in's differential 10-90 % edge and
ip's single-ended swing, by the detector bench's own measurement (benches/detector.py phase_edge), from
EDGE_FROM to the run's end. The detector bench's source is set against these (its STEER).

    python3 tools/qdiv_edge.py build/signoff/boniq/spec/model/tt [more model run folders]
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import detector  # noqa: E402
import ngspice   # noqa: E402

EDGE_FROM = 3.5e-9   # the model bench's: qdiv and div2 settled from their DC start


def main():
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    for folder in map(pathlib.Path, sys.argv[1:]):
        waves = detector.Waves({k: v for k, v in ngspice.read_raw(folder / "edges.raw").items()
                                if k in ("time", "v(ip)", "v(in)")})
        edge, swing = detector.phase_edge(waves, EDGE_FROM, waves.t[-1])
        print(f"{folder}: qdiv_edge_ps = {edge * 1e12:.2f}, qdiv_swing_v = {swing:.4f}")


if __name__ == "__main__":
    main()
