"""The phase-domain model's reference phase step: the transistor loop's step run, on model/loop.sp.

    step_response(folder, *, f_ref, tib_step_hz, tib_preset, offset_ps, hyst_ps,
                  before=10, after=40, step_ps=10.0, tfb_step_hz=None)
        -> numpy array of before + after values: fb minus ref (ps) at each reference rising edge

The protocol is the transistor loop's: the loop starts at the preset with fb on ref (fb minus ref is
0 at the first edge counted), runs `before` reference cycles, then the reference moves step_ps
later (fb minus ref jumps by -step_ps: fb is early on the moved reference), and runs `after`
cycles. The value at index before is the first edge of the moved reference.

The blocks are the model bench's, with no noise source (every sigma 0):
  DCO      model/dco.va, f = 1 / sqrt(lc0 + lc_tib tib + lc_tfb tfb), fitted so that the integral
           word tib_preset (tib with tfb at its mean 3 + fraction) gives 32 f_ref and df/dword is
           tib_step_hz there. tib_step_hz is signed, df/dtib: the design's tib bits add capacitance
           and lower the frequency (spice/tib_bank.sp; the loop bench at tt, commit eef3632: 8.00256
           GHz at tib 10, 8 GHz at its preset 20.742), and pi_filter raises the code when fb is
           early, so it must be negative; a positive step raises ValueError. The tfb pair is the tib
           pair (the same varpair cell and coupling), so tfb's step is tib's (lc_tfb = lc_tib) unless a
           measured tfb_step_hz (df/dtfb, signed as tib's; the model bench measures it on its own bank)
           is passed; lc_tfb is always set, since dco.va's own default (0) would leave tfb without gain.
  dividers model/dividers.sp, lead = adv + dstep u(t - tstep) (ps; + = fb early), tdiv = tshift = 0
           (the delay sets the lock point only); the step: dstep = step_ps, tstep mid-way between
           the last edge before the step and the first after it.
  sampler  model/sampler.sp, offset = offset_ps (the fb-minus-ref error at which the decisions
           balance: the lock point), kick = hyst_ps (the hysteresis).
  logic    rtl/pi_filter.sv, rtl/mash111.sv and rtl/boniq_cosim.sv through d_cosim (Icarus), with
           TIB_PRESET = floor(tib_preset), FRAC_PRESET = round(frac * 65536) and GEAR_CYCLES 0 (the
           wide gear only), as the loop bench's closed loop compiles them.
Timing: ref rises at tref, 2 tref, ...; the edge at tref gives sampler and retime a decision, and
the logic leaves reset (its integral at the preset) just before the first counted edge, 2 tref, as
the transistor loop's reset rises with its first aligned reference edge. Until the logic's first
clk_log edge after it the codes are the reset's (tib = floor(tib_preset), tfb = 3; 0 for the first
11 ps, before d_cosim's first output), whatever the decisions, so a first run to that edge reads
the DCO's time there and the step run starts it at minus that: fb meets ref at the first counted
edge. A run whose first value is not within FIRST_EDGE_PS of 0 fails.

Files go to folder/model_step/ (made if missing): dco.osdi (openvaf), boniq_cosim.vvp (iverilog),
the decks start.sp (halted at the first counted edge) and step.sp with their logs and raw files
(lead, adv, tib and tfb), and copies of sampler.sp and dividers.sp.
A missing tool, a failed compile or simulation, a raw file short of the last edge, or a step whose
sign or size is not the one asked for raises RuntimeError (never a figure).

Run as a script (python3 benches/model_step.py FOLDER F_REF TIB_STEP_HZ TIB_PRESET OFFSET_PS HYST_PS
[TFB_STEP_HZ])
it prints the trace, one "edge k: value" line a reference edge.
"""

import math
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import ngspice  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
N_DIV = 32                   # DCO / fb
FIXED_TFB = 3                # mash111's zero output is tfb code 3
T_STEP = 1e-9                # the model's maximum step (the model bench's: no carrier)
RTL = ("pi_filter.sv", "mash111.sv", "boniq_cosim.sv")
FIRST_EDGE_PS = 0.001        # fb meets ref at the first counted edge within this
SUB = "model_step"           # the run's files, under the caller's folder
# in_i = {clk_log rst_n bb1 bb0 cnt_mode s3 s2 s1 s0}: bang-bang only, div8's count path idle
INPUTS = "clk_log rst_n bb1 bb0 lowc lowc lowc lowc lowc"
OUTPUTS = " ".join([f"t{k}" for k in reversed(range(64))] + [f"f{k}" for k in reversed(range(8))])


def fit(f_ref, tib_step_hz, tib_preset, tfb_step_hz=None):
    """dco.va's lc0, lc_tib and lc_tfb (s^2; pvt, acq and their slopes 0) for f(tib_preset) = 32 f_ref
    and df/dtib = tib_step_hz, df/dtfb = tfb_step_hz (tib_step_hz if None) there: with tib = floor(word)
    and tfb at its mean 3 + fraction, f = (lc0 + lc_tib tib + lc_tfb (3 + fraction))^-1/2 and
    df/dcode = -lc f^3 / 2. Returns (fnom, lc0, lc_tib, lc_tfb)."""
    if tfb_step_hz is None:
        tfb_step_hz = tib_step_hz
    for name, value in (("tib_step_hz", tib_step_hz), ("tfb_step_hz", tfb_step_hz)):
        if not value < 0:
            raise ValueError(f"{name} = {value:g}: the step is negative in this design (a bank bit lowers "
                             "the frequency, and pi_filter raises the code when fb is early)")
    if not 0 <= tib_preset <= 64 - 1 / 65536:
        raise ValueError(f"tib_preset = {tib_preset:g} is outside the integral's 0..64")
    fnom = N_DIV * f_ref
    lc_tib = -2 * tib_step_hz / fnom ** 3
    lc_tfb = -2 * tfb_step_hz / fnom ** 3
    whole = math.floor(tib_preset)
    lc0 = fnom ** -2 - lc_tib * whole - lc_tfb * (FIXED_TFB + tib_preset - whole)
    return fnom, lc0, lc_tib, lc_tfb


def compile_blocks(run, preset, frac):
    """dco.va (openvaf) and the logic (iverilog, its presets) into run, with the block files."""
    for tool in ("openvaf", "iverilog", "ngspice"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on PATH")
    run.mkdir(parents=True, exist_ok=True)
    for item in ("dco.osdi", "boniq_cosim.vvp", "start.raw", "step.raw"):
        (run / item).unlink(missing_ok=True)
    done = subprocess.run(["openvaf", str(ROOT / "model" / "dco.va"), "-o", str(run / "dco.osdi")],
                          capture_output=True, text=True)
    if done.returncode or not (run / "dco.osdi").is_file():
        raise RuntimeError(f"openvaf failed: {(done.stderr or done.stdout).strip()[:400]}")
    done = subprocess.run(["iverilog", "-g2012", "-o", str(run / "boniq_cosim.vvp"),
                           f"-Pboniq_cosim.TIB_PRESET={preset}", f"-Pboniq_cosim.FRAC_PRESET={frac}",
                           "-Pboniq_cosim.GEAR_CYCLES=0", "-s", "boniq_cosim",
                           *[str(ROOT / "rtl" / name) for name in RTL]], capture_output=True, text=True)
    if done.returncode or not (run / "boniq_cosim.vvp").is_file():
        raise RuntimeError(f"iverilog failed: {(done.stderr or done.stdout).strip()[:400]}")
    for name in ("sampler.sp", "dividers.sp"):
        shutil.copy(ROOT / "model" / name, run / name)


def set_param(text, name, value):
    """loop.sp's .param name set to value (the whole of its right-hand side, up to a comment)."""
    text, count = re.subn(rf"^\.param {name}\s*=[^;\n]*", f".param {name} = {value:.12g}", text, flags=re.M)
    if count != 1:
        raise RuntimeError(f"model/loop.sp has no single .param {name}")
    return text


def run_deck(run, name, params, adv0, stop, need, halt=None):
    """model/loop.sp with params, the DCO's time starting at adv0 (ps), run to stop in run (or halted
    at halt, on the same time steps as the whole run up to there): its wave, which must reach need."""
    deck = (ROOT / "model" / "loop.sp").read_text()
    for key, value in params.items():
        deck = set_param(deck, key, value)
    deck, count = re.subn(r"^\.ic v\(adv\)=0\s*$", f".ic v(adv)={adv0:.12g}", deck, flags=re.M)
    if count != 1:
        raise RuntimeError("model/loop.sp has no single .ic v(adv)=0 line")
    instance = ("* the logic: pi_filter, mash111 and boniq_cosim (wide gear only) through d_cosim\n"
                ".model logic d_cosim simulation=\"ivlng\" sim_args=[\"./boniq_cosim.vvp\"] delay=10p\n"
                f"Alogic [{INPUTS}]\n+ [{OUTPUTS}] logic")
    tran = f"tran {T_STEP:.3e} {stop:.9e} 0 {T_STEP:.3e} uic\nwrite {name}.raw v(lead) v(adv) v(ntib) v(ntfb)"
    if halt is not None:
        tran = f"stop when time > {halt:.9e}\n" + tran
    # the step run has no reference-rate disturbance (DISTURBANCE 0, bit_step at its 0 default): the
    # recovery slope is the loop's response, and the disturbance is below 1 fs (model bench, spurs)
    for key, value in (("LOGIC_INSTANCE", instance), ("TRAN_LINES", tran), ("RUN_SEED", "1"), ("DISTURBANCE", "0")):
        if key not in deck:
            raise RuntimeError(f"model/loop.sp has no {key} to fill")
        deck = deck.replace(key, value)
    ngspice.run(deck, run, name)
    wave = ngspice.read_raw(run / f"{name}.raw")
    if wave["time"][-1] < need:
        raise RuntimeError(f"the {name} run ended at {wave['time'][-1] * 1e9:.3f} ns, before {need * 1e9:.3f} ns")
    return wave


def step_response(folder, *, f_ref, tib_step_hz, tib_preset, offset_ps, hyst_ps, before=10, after=40, step_ps=10.0,
                  tfb_step_hz=None):
    """fb minus ref (ps) at each of before + after reference rising edges: the loop from the preset
    with fb on ref, and the reference step_ps later from edge index before on (module docstring)."""
    if before < 2 or after < 1:
        raise ValueError(f"before = {before}, after = {after}: the step needs two edges before it and one after")
    fnom, lc0, lc_tib, lc_tfb = fit(f_ref, tib_step_hz, tib_preset, tfb_step_hz)
    preset = int(math.floor(tib_preset))
    frac = int(round((tib_preset - preset) * 65536))
    if frac == 65536:
        preset, frac = preset + 1, 0
    run = pathlib.Path(folder) / SUB
    compile_blocks(run, preset, frac)
    tref = 1 / f_ref
    first = 2 * tref                                   # the first counted edge
    edges = first + tref * np.arange(before + after)
    params = {"fnom": fnom, "tref": tref, "lc0": lc0, "lc_pvt": 0.0, "lc_acq": 0.0, "lc_tib": lc_tib,
              "lc_tfb": lc_tfb, "pvt": 0.0, "acq": 0.0, "tdiv": 0.0, "offset": offset_ps, "kick": hyst_ps,
              "sig_f": 0.0, "sig_ap": 0.0, "sig_div": 0.0, "trst": first - tref / 8,
              "tstep": first + (before - 0.5) * tref, "dstep": step_ps}
    # Until the logic's first clk_log edge after reset (tref + 1 ns after `first`) the codes are the
    # reset's whatever the decisions, so the DCO's time at `first` does not depend on the loop: a
    # first run to `first` reads it, and the step run starts the DCO's time at minus it.
    stop = edges[-1] + tref / 4
    start = run_deck(run, "start", params, 0.0, stop, first, halt=first + tref / 4)
    adv0 = -float(np.interp(first, start["time"], start["v(adv)"]))
    wave = run_deck(run, "step", params, adv0, stop, edges[-1])
    t = wave["time"]
    errors = -np.interp(edges, t, wave["v(lead)"])      # fb minus ref = -lead
    if not np.all(np.isfinite(errors)):
        raise RuntimeError("the step run's lead is not finite")
    if abs(errors[0]) > FIRST_EDGE_PS:
        raise RuntimeError(f"fb minus ref is {errors[0]:+.4f} ps at the first edge, not 0: the start is not the protocol's")
    # The step's sign and size: the reference moved step_ps later, so fb minus ref falls by step_ps
    # between the last edge before it and the first after it, give or take what the loop moves fb in
    # one cycle (at most the largest change of the cycles before the step, and 1 ps).
    jump = errors[before] - errors[before - 1]
    moved = max(float(np.max(abs(np.diff(errors[:before])))), 1.0)
    if abs(jump + step_ps) > moved:
        raise RuntimeError(f"fb minus ref moved {jump:+.3f} ps across the step, not {-step_ps:+.3f} ps "
                           f"(within {moved:.3f} ps): the reference's step did not act as asked")
    codes = np.interp(edges, t, wave["v(ntib)"])
    if np.any(codes <= 0.5) or np.any(codes >= 63.5):
        raise RuntimeError(f"tib reached {codes.min():.0f}..{codes.max():.0f}: the loop ran to a code's end")
    return errors


def main(argv):
    if len(argv) not in (7, 8):
        sys.exit("usage: model_step.py FOLDER F_REF TIB_STEP_HZ TIB_PRESET OFFSET_PS HYST_PS [TFB_STEP_HZ]")
    folder, *values = argv[1:]
    f_ref, tib_step_hz, tib_preset, offset_ps, hyst_ps = map(float, values[:5])
    tfb_step_hz = float(values[5]) if len(values) == 6 else None
    errors = step_response(folder, f_ref=f_ref, tib_step_hz=tib_step_hz, tib_preset=tib_preset,
                           offset_ps=offset_ps, hyst_ps=hyst_ps, tfb_step_hz=tfb_step_hz)
    for k, value in enumerate(errors):
        print(f"edge {k}: {value:+.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (RuntimeError, ValueError) as error:
        sys.exit(f"model_step: {error}")
