#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bsc import logic  # noqa: E402
from bsc.measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PARAMS = {"tt": "tests/cases/model_tt.params", "ff": "tests/cases/model_ff.params"}

# Each case: name, parameter set, and the figures it prints with the names they are reported under
CASES = [
    ("lock_n12", "tt", {"lock_us": "lock_us_n12"}),
    ("lock_n24", "tt", {"lock_us": "lock_us_n24"}),
    ("feedback_stopped", "tt", {}),
    ("code_low_end", "tt", {}),
    ("code_high_end", "tt", {}),
    ("target_between_bands", "tt", {}),
    ("unreachable_target", "tt", {}),
    ("gain_repeat", "tt", {}),
    ("count_plus_one", "tt", {}),
    ("count_minus_one", "tt", {}),
    ("ring_held_slow", "tt", {}),
    ("ratio_12_to_24", "tt", {"relock_us": "relock_us_n24"}),
    ("ratio_out_of_range", "tt", {}),
    ("pd_bypass_every_state", "tt", {}),
    ("lock_loss_relock", "tt", {}),
    ("pd_order", "tt", {"pd_gap_ns": "pd_gap_ns"}),
    ("bypass", "tt", {}),
    ("idle", "tt", {}),
    ("reset", "tt", {"reset_pd_gap_ns": "reset_pd_gap_ns"}),
    ("ref_stuck_high", "tt", {"ref_lost_edges": "ref_lost_edges_high"}),
    ("ref_stuck_low", "tt", {"ref_lost_edges": "ref_lost_edges_low"}),
    ("ff_output_limits", "ff", {"shortest_period_ns": "ff_shortest_period_ns",
                                "shortest_pulse_ns": "ff_shortest_pulse_ns"}),
]
CASE_LIMIT_S = 900
SHOWN_MISSES = 10


def compile_bench(folder, top, sources, output):
    command = ["iverilog", "-g2012", "-o", str(folder / output), "-s", top] + [str(path) for path in sources]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / (output + ".log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"iverilog for {top} failed:\n{result.stderr}")


def simulate(folder, image, arguments, log_name):
    command = ["vvp", "-n", str(folder / image)] + arguments
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=CASE_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{log_name}: no end within {CASE_LIMIT_S} s") from None
    text = result.stdout + result.stderr
    (folder / log_name).write_text(text)
    if result.returncode != 0:
        raise MeasureError(f"{log_name}: vvp exited with {result.returncode}")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="Logic bench around the model, and the reset test.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    arguments = parser.parse_args(argv)
    if not arguments.dir:
        parser.error("give --dir outside the sign-off tool")
    folder = Path(arguments.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    model = sorted((ROOT / "model").glob("*.sv"))
    if not rtl or not model:
        raise MeasureError("rtl/*.sv or model/*.sv missing")

    # RESET TEST
    compile_bench(folder, "bsc_reset_tb", [ROOT / "benches/logic/bsc_reset_tb.sv"] + rtl, "reset_tb.vvp")
    text = simulate(folder, "reset_tb.vvp", [], "reset.log")
    if not logic.finished(text, "reset test finished"):
        raise MeasureError("reset test did not finish")
    unknown = logic.figure(text, "unknown_outputs")
    for line in text.splitlines():
        if line.startswith("unknown output:"):
            print(line)

    # CASES AROUND THE MODEL
    compile_bench(folder, "bsc_logic_tb", [ROOT / "benches/logic/bsc_logic_tb.sv"] + rtl + model, "logic_tb.vvp")
    chosen = [case for case in CASES if not arguments.case or case[0] in arguments.case]
    if arguments.case and len(chosen) != len(arguments.case):
        parser.error("unknown case name")
    failures = 0
    figures = []
    for name, corner, printed in chosen:
        text = simulate(folder, "logic_tb.vvp", [f"+case={name}", f"+params={ROOT / PARAMS[corner]}"],
                        f"case_{name}.log")
        passed = logic.case_result(text, name)
        failures += 0 if passed else 1
        print(f"case {name}: {'pass' if passed else 'fail'}")
        if not passed:
            misses = [line for line in text.splitlines() if line.startswith("check failed")]
            for line in misses[:SHOWN_MISSES]:
                print(f"  {line}")
            if len(misses) > SHOWN_MISSES:
                print(f"  and {len(misses) - SHOWN_MISSES} more in case_{name}.log")
        for printed_name, reported_name in printed.items():
            # A failed case may stop before it prints its figure.
            try:
                figures.append((reported_name, logic.figure(text, printed_name)))
            except MeasureError:
                if passed:
                    raise
    for name, value in figures:
        print(f"{name} = {value:g}")
    print(f"unknown_outputs = {unknown:g}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
