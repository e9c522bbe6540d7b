#!/usr/bin/env python3
"""Bench `speed`: each bench's own deck for 5 ns, for the CPU table of design review R15 (a signoff
command bench that no row reads).

R15 sizes CI before the benches are written: a bench's simulated time x 405 timepoints a ns (the
pinned 2.5 ps maximum step) / its own deck's timepoints a second x corners x samples. This bench
gives the last of those: at the corner that $SIGNOFF_HEADER sets, it runs, for 5 ns at the pinned
step, the deck of each bench as that bench will simulate it, from ideal sources where the bench
will have them, and prints for each form
    FORM_timepoints, FORM_seconds (ngspice's transient analysis time), FORM_tp_per_s
The forms:
  whole     the whole top (spice/boniq.sp) as it is: the transistor loop without grouping
  grouped   the whole top as the loop bench's closed loop groups it, without the trim loop (loop bench, R15)
  osc       the search top (bias, dco, dco_buf, qdiv) with every bank unit its own instance: the
            oscillator and varpair benches, which run mismatch samples (grouping is exact only
            without mismatch)
  varpair   the tib bank alone (64 pairs, their coupling cmim and gate rppd) from an ideal 8 GHz
            tank, its d and db bits from ideal sources: the varpair bench's capacitance runs
  qdiv      bias, dco_buf, qdiv, both duty detectors, the I-Q detector and three comparators, from
            an ideal 8 GHz tank (2.5 V centre, 0.4 V a side): the qdiv bench's trim run
  detector  both duty detectors, the I-Q detector and three comparators from ideal 4 GHz CML
            phases: the detector bench
  divchain  div2, cml2cmos and div8 from ideal 4 GHz CML phases: the divider-chain bench
  sampler   div8, bbpd and retime from an ideal 2 GHz clock: the sampler bench
  retime    retime alone from ideal ref, fb and bb: the watchdog bench
The loop bench's forms come from its own functions (benches/loop.py), so they are the decks it
runs. Codes at mid range (pvt 32, acq 32, tib 32, tfb 3), comparators clocked at 125 MHz, chop
states held. Runs go two at a time, each ngspice single-threaded. It exits non-zero when a run
fails or its speed cannot be read.
"""

import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).parent))
import ngspice  # noqa: E402
import loop     # noqa: E402  (reads the same $SIGNOFF_* variables)

STOP = 5e-9
TMAX = loop.TMAX
VDD = loop.VDD
FORMS = os.environ.get("BONIQ_SPEED_FORMS", "whole grouped osc varpair qdiv detector divchain sampler retime").split()

# Ideal sources of the blocks' inputs.
BIAS = ["Iiref iref 0 50u",
        "Xbias iref ib_core ib_buf ib_qdiv ib_div2 ib_c2c ib_iq ib_ddi ib_ddq vg vcc vdd 0 bias"]
SUPPLIES = ["Vvcc vcc 0 {vcc}", "Vvdd vdd 0 {vdd}"]
REF = f"Vref ref 0 pulse(0 {{vdd}} 2n 20p 20p {loop.T_REF / 2 - 20e-12:.6e} {loop.T_REF:.6e})"
# a tank-level 8 GHz pair round vcc, 0.4 V a side (the architecture's 0.4-0.5 V single-ended)
TANK = ["Vtp tp 0 sin({vcc} 0.4 8e9 0 0 0)", "Vtn tn 0 sin({vcc} 0.4 8e9 0 0 180)"]
# 4 GHz CML phases, 0.3 V a side below vcc, 20 ps edges, I leading Q by 62.5 ps
CML = [f"V{name} {name} 0 pulse({{vcc}} {{vcc-0.3}} {delay:.4e} 20p 20p 105p 250p)"
       for name, delay in (("ip", 0.0), ("in", 125e-12), ("qp", 62.5e-12), ("qn", 187.5e-12))]
DETECTORS = ["Xddi ip in 0 ddi_p ddi_n ib_ddi vcc vdd 0 duty_det",
             "Xddq qp qn 0 ddq_p ddq_n ib_ddq vcc vdd 0 duty_det",
             "Xiq ip in qp qn 0 iq_p iq_n ib_iq vcc 0 iq_det",
             "Vckc ck_cmp 0 pulse(0 {vdd} 1n 20p 20p 3.98n 8n)",
             "Xcdi ddi_p ddi_n ck_cmp cmp_di vdd 0 cmp",
             "Xcdq ddq_p ddq_n ck_cmp cmp_dq vdd 0 cmp",
             "Xciq iq_p iq_n ck_cmp cmp_iq vdd 0 cmp"]
QDIV = ["* qdiv trim at mid code, as in spice/boniq.sp",
        "Xqdiv ckp ckn ip in qp qn ib_qdiv vcc vdd 0 0 0 vdd 0 0 vdd 0 0 0 0 0 0 0 0 0 0 0 0 qdiv",
        "Cli ip 0 30f", "Clin in 0 30f", "Clq qp 0 30f", "Clqn qn 0 30f"]
DIV8 = ["Ven en 0 pwl(0 0 1n 0 1.02n {vdd})", "Xdiv8 ck2g ref en fb s3 s2 s1 s0 vdd 0 fbb div8", "Cw_fb fb 0 10f",
        "Cw_fbb fbb 0 10f"]
RETIME = ["Vrst rst_n 0 pwl(0 0 1n 0 1.02n {vdd})",
          "Xret ref fb bb rst_n bb1 bb0 clk_log refok vdd 0 retime"]


def block_deck(name, lines):
    """The models, the cells, supplies and the block's lines; the run's own DC operating point."""
    return [f"* BONIQ speed bench, 5 ns of the {name} form", f".include \"{loop.HEADER}\"",
            f".include \"{loop.NETLIST}\"", *SUPPLIES, *lines]


def forms():
    """{form: deck lines without the analysis}."""
    mid = (32, 32)
    found = {}
    if "whole" in FORMS:
        found["whole"] = [*loop.common(loop.spice_files()), *loop.code_sources(32, 32, 32)]
    if "grouped" in FORMS:
        banks = loop.grouped_banks("speed_grouped", mid, loop.live_window(32), (0, 8))
        found["grouped"] = [*loop.common(loop.spice_files(banks, loop.closed_top("speed_grouped"))),
                            *loop.code_sources(32, 32, 32)]
    if "osc" in FORMS:
        found["osc"] = [*loop.common(loop.spice_files(top=loop.search_top("speed_osc"))), *loop.code_sources(32, 32, 32)]
    if "varpair" in FORMS:
        bits = [f"Vd{k} d{k} 0 {{vdd}}" if k < 32 else f"Vd{k} d{k} 0 0" for k in range(64)]
        bits += [f"Vdb{k} db{k} 0 0" if k < 32 else f"Vdb{k} db{k} 0 {{vdd}}" for k in range(64)]
        ports = " ".join([f"d{k}" for k in range(64)] + [f"db{k}" for k in range(64)])
        found["varpair"] = block_deck("varpair", [*BIAS, *TANK, *bits, f"Xtib vdd 0 tp tn vg {ports} tib_bank",
                                                  f".include \"{loop.ROOT / 'spice' / 'tib_bank.sp'}\""])
    if "qdiv" in FORMS:
        found["qdiv"] = block_deck("qdiv", [*BIAS, *TANK, "Xbuf tp tn ckp ckn ib_buf vcc 0 dco_buf",
                                            "Cw_ckp ckp 0 2f", "Cw_ckn ckn 0 2f", *QDIV, *DETECTORS])
    if "detector" in FORMS:
        found["detector"] = block_deck("detector", [*BIAS, *CML, *DETECTORS])
    if "divchain" in FORMS:
        found["divchain"] = block_deck("divchain", [*BIAS, *CML, REF, "Xdiv2 ip in qp qn d2p d2n ib_div2 vcc 0 div2",
                                                    "Xc2c d2p d2n ck2g ib_c2c vcc vdd 0 cml2cmos", "Cw_ck2g ck2g 0 10f",
                                                    *DIV8])
    if "sampler" in FORMS:
        found["sampler"] = block_deck("sampler", [REF, "Vck ck2g 0 pulse(0 {vdd} 0.1n 25p 25p 225p 500p)", *DIV8,
                                                  "Xbbpd ref fb bb vdd 0 fbb bbpd", *RETIME, "Cw_bb bb 0 2f"])
    if "retime" in FORMS:
        found["retime"] = block_deck("retime", [REF, "Vfb fb 0 pulse(0 {vdd} 2n 40p 40p 1.96n 4n)",
                                                "Vbb bb 0 pulse(0 {vdd} 2.5n 40p 40p 3.96n 8n)", *RETIME])
    unknown = set(FORMS) - set(found)
    if unknown:
        raise RuntimeError(f"no such form: {' '.join(sorted(unknown))}")
    return found


def run(form, body):
    """One 5 ns run: (timepoints, seconds), each from the loop bench's DC seed (a sweep of vdd from 0:
    the divider chain's operating point at ss_hot does not converge from ngspice's own start)."""
    name = f"speed_{form}"
    seed = loop.dc_seed(name, body)
    deck = [*body, *seed, ".options method=trap", ".save v(vdd)",
            f".tran {TMAX:.3e} {STOP:.3e} 0 {TMAX:.3e}",
            ".control", "set num_threads=1", "run", f"write {name}.raw", "rusage tranpoints trantime", ".endc", ".end"]
    text = ngspice.run("\n".join(deck) + "\n", loop.DIR, name)
    points = re.search(r"(?i)transient timepoints\s*=\s*(\d+)", text)
    seconds = re.search(r"(?i)transient analysis time\s*=\s*([\d.]+)", text)
    if not (points and seconds):
        raise RuntimeError(f"{name}: ngspice's log gives no timepoints or analysis time")
    return int(points[1]), float(seconds[1])


def main():
    found = forms()
    results = loop.pool_map(run, list(found.items()))
    for form, (points, seconds) in zip(found, results):
        print(f"{form}_timepoints = {points}")
        print(f"{form}_seconds = {seconds:.2f}")
        print(f"{form}_tp_per_s = {points / max(seconds, 1e-3):.1f}")


if __name__ == "__main__":
    ngspice.bench_main("speed", main)
