"""Records too long for CI, from the fitted core model in Icarus: droop, retention and a long sleep."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

from tapram import icarus, model

ROOT = Path(__file__).resolve().parents[1]
WRITE_VDD = 1.62
DROOP_TEMPS_C = (0, 25, 70)
RETENTION_TEMPS_C = range(0, 71, 5)


class RecordError(RuntimeError):
    """A model run did not give its record."""


def compile_bench(folder, name, sources, top):
    return icarus.compile_sources(folder / f"{name}.vvp", top, sources)


def run(binary, *plusargs):
    return icarus.simulate(binary, plusargs, timeout=3600)


def droop(folder, parameters, out):
    binary = compile_bench(folder, "droop", [ROOT / "bench/model/droop_tb.sv", ROOT / "rtl/tapram_core_model.sv"],
                           "model_droop_tb")
    for temp in DROOP_TEMPS_C:
        text = run(binary, f"+tapram_model={parameters}", f"+write_vdd={WRITE_VDD}", f"+temp={temp}",
                   "+step_us=10", "+stop_us=5000")
        rows = [line for line in text.splitlines() if re.fullmatch(r"[-0-9.e+]+,[-0-9.e+]+,[-0-9.e+]+", line)]
        if not text.startswith("time_us,v_one,v_zero") or len(rows) < 500:
            raise RecordError(f"the droop run at {temp} C gave {len(rows)} rows")
        (out / f"droop_{temp}C.csv").write_text("time_us,v_one,v_zero\n" + "\n".join(rows) + "\n")


def retention(folder, parameters, out):
    binary = compile_bench(folder, "retention", [ROOT / "bench/model/retention_tb.sv",
                                                 ROOT / "rtl/tapram_core_model.sv"], "model_retention_tb")
    lines = ["temp_c,retention_us"]
    for temp in RETENTION_TEMPS_C:
        found = model.figures(run(binary, f"+tapram_model={parameters}", f"+write_vdd={WRITE_VDD}", f"+temp={temp}"))
        if "retention_model_us" not in found:
            raise RecordError(f"the retention run at {temp} C printed no retention_model_us")
        lines.append(f"{temp},{found['retention_model_us']:.6g}")
    (out / "retention_vs_temp.csv").write_text("\n".join(lines) + "\n")


def sleep_wake(folder, parameters, out):
    sources = [ROOT / "bench/model/sleep_tb.sv", ROOT / "rtl/tapram_macro_model.sv", ROOT / "rtl/tapram_core_model.sv",
               ROOT / "rtl/sequencer.sv"]
    binary = compile_bench(folder, "sleep", sources, "model_sleep_tb")
    text = run(binary, f"+tapram_model={parameters}")
    (out / "sleep_wake.log").write_text(text)
    found = model.figures(text)
    if found.get("bit_errors") != 0 or "bits_checked" not in found:
        raise RecordError(f"the long sleep and wake run failed:\n{text[-2000:]}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the model's droop, retention and sleep records")
    parser.add_argument("parameters", type=Path, help="model_parameters.txt of a model bench run")
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)
    try:
        model.read_parameters(args.parameters)
        args.out.mkdir(parents=True, exist_ok=True)
        droop(args.out, args.parameters.resolve(), args.out)
        retention(args.out, args.parameters.resolve(), args.out)
        sleep_wake(args.out, args.parameters.resolve(), args.out)
    except (OSError, model.FitError, RecordError, icarus.IcarusError, subprocess.TimeoutExpired) as error:
        print(f"model records failed: {error}", file=sys.stderr)
        return 1
    print(f"records in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
