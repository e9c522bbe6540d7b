"""The planted measurement bugs (design review R24): each patch in tests/planted/ is a deliberate test
bug, applied to a copy of the project's files (build/ and .git left out) in a temporary folder; the
measurement tests are then run on that copy and must fail, where the same copy without the patch passes
them. Prints each patch's verdict and the tests that caught it; exits 1 if a patch does not apply, its
bug passes the tests unseen or the unpatched copy fails, and 2 if there is no patch to run."""

import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "planted").glob("*.patch"))


def copy_project(to):
    """The project's files without build/ and .git, into the folder to."""
    shutil.copytree(ROOT, to, ignore=lambda folder, names: [n for n in names if n in ("build", ".git")]
                    if pathlib.Path(folder) == ROOT else [], dirs_exist_ok=True)


def run_tests(folder):
    """(return code, summary line, failed tests) of the measurement tests in folder."""
    run = subprocess.run([sys.executable, "-m", "unittest", "discover", "-s", "tests"], cwd=folder,
                         capture_output=True, text=True, timeout=900)
    failed = sorted(set(re.findall(r"^(?:FAIL|ERROR): \S+ \((\S+)\)", run.stderr, re.M)))
    summary = run.stderr.strip().splitlines()[-1] if run.stderr.strip() else "no output"
    return run.returncode, summary, failed


def caught(patch, control):
    """(caught, text): apply patch to a copy and run the tests there; control is the unpatched
    copy's return code. None where the verdict cannot be had."""
    with tempfile.TemporaryDirectory(prefix="boniq-planted-") as tmp:
        copy_project(tmp)
        applied = subprocess.run(["patch", "-p1", "--forward", "--fuzz=0", "-i", str(patch)], cwd=tmp,
                                 capture_output=True, text=True)
        if applied.returncode:
            return None, f"does not apply: {(applied.stdout + applied.stderr).strip()}"
        code, summary, failed = run_tests(tmp)
    if control:
        return None, "the unpatched copy fails the tests, so the patch's failures say nothing"
    if code == 0:
        return False, f"the tests pass on it ({summary})"
    if not failed:
        return None, f"the tests did not run ({summary})"
    return True, f"{summary}: " + ", ".join(failed)


def main():
    if not PATCHES:
        print("planted: no patch in tests/planted/")
        return 2
    with tempfile.TemporaryDirectory(prefix="boniq-planted-") as tmp:
        copy_project(tmp)
        control, summary, failed = run_tests(tmp)
    print(f"planted: the unpatched copy: {'passes' if control == 0 else 'FAILS'} ({summary})"
          + (": " + ", ".join(failed) if failed else ""))
    bad = 0
    for patch in PATCHES:
        verdict, text = caught(patch, control)
        word = {True: "caught", False: "NOT CAUGHT", None: "CANNOT RUN"}[verdict]
        print(f"planted {patch.name}: {word}: {text}")
        bad += verdict is not True
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
