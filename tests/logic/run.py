#!/usr/bin/env python3
"""Logic bench: rdo_logic against the behavioural model in cocotb, then the reset test, both on
Icarus. Prints failures, open_path_flagged and unknown_outputs, or exits non-zero."""

import os
import pickle
import shutil
import subprocess
import sys
import traceback
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(1, str(HERE))

from figures import FigureError, bench_tests, figures_from_files  # noqa: E402

RTL = [ROOT / "rtl" / name for name in ("rdo_sequencer.sv", "rdo_selftest.sv", "rdo_logic.sv")]
BENCH = HERE / "bench_rdo_logic.py"
RESET_BENCH = HERE / "reset_tb.sv"


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def tail(path, lines=40):
    try:
        return "\n".join(Path(path).read_text(errors="replace").splitlines()[-lines:])
    except OSError:
        return f"(no {path})"


def characterise(workdir):
    import model
    params = model.characterise(workdir=str(workdir / "model"))
    path = workdir / "params.pickle"
    with open(path, "wb") as file:
        pickle.dump(params, file)
    return path


def run_cocotb(workdir, params_path):
    from cocotb_tools.runner import get_runner

    results = workdir / "results.xml"
    record = workdir / "checks.jsonl"
    log = workdir / "cocotb.log"
    for path in (results, record):
        path.unlink(missing_ok=True)
    record.touch()

    runner = get_runner("icarus")
    runner.build(sources=RTL, hdl_toplevel="rdo_logic", build_dir=workdir / "sim_build",
                 always=True, log_file=workdir / "build.log")
    # The runner hands this process's sys.path to the simulator, so the bench imports the same model
    runner.test(test_module=BENCH.stem, hdl_toplevel="rdo_logic", test_dir=HERE,
                build_dir=workdir / "sim_build", results_xml=str(results),
                seed=1, log_file=log,
                extra_env={"LOGIC_PARAMS": str(params_path), "LOGIC_RECORD": str(record)})
    return results, record


def run_reset_test(workdir):
    image = workdir / "reset_tb.vvp"
    log = workdir / "reset.log"
    build = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image),
                            *map(str, RTL), str(RESET_BENCH)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        fail(f"iverilog failed on the reset test\n{build.stdout}{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        fail(f"vvp failed on the reset test (exit {run.returncode})\n{tail(log)}")
    return log


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    workdir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    try:
        params_path = characterise(workdir)
    except Exception:
        fail(f"the model's characterisation failed\n{traceback.format_exc()}")

    try:
        results, record = run_cocotb(workdir, params_path)
    except (RuntimeError, OSError) as error:
        fail(f"cocotb on Icarus failed: {error}\n{tail(workdir / 'cocotb.log')}")
    reset_log = run_reset_test(workdir)

    try:
        figures = figures_from_files(bench_tests(BENCH), results, record, reset_log)
    except FigureError as error:
        fail(f"{error}\n{tail(workdir / 'cocotb.log')}")
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
