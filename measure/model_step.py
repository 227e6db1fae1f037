# ----------------------------------------------------------------------------
# model_step.py   step recovery of the channel model
# ----------------------------------------------------------------------------
import argparse
import subprocess
import sys
from pathlib import Path

from .step import print_figures, step_recovery
from .waveform import MeasurementError, check_time_axis, read_table

ROOT = Path(__file__).resolve().parent.parent
STEP_S = 0.2
STOP_S = 5.0


def main():
    parser = argparse.ArgumentParser(description="step recovery of the channel model")
    parser.add_argument("--fit", required=True, help="parameter file written by the model bench")
    parser.add_argument("--code", required=True, type=int)
    parser.add_argument("--out", required=True, help="work folder")
    args = parser.parse_args()

    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    if not Path(args.fit).is_file():
        raise MeasurementError(f"{args.fit}: parameter file is missing")
    build = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
             "--top-module", "step_tb", "-Mdir", str(folder / "obj"), "-o", "step_tb",
             str(ROOT / "model/selkie_model.sv"), str(ROOT / "benches/model/step_tb.sv")]
    with open(folder / "build.log", "w") as log:
        if subprocess.run(build, stdout=log, stderr=subprocess.STDOUT).returncode != 0:
            raise MeasurementError(f"model build failed, see {folder / 'build.log'}")
    wave_path = folder / "step.data"
    run = subprocess.run([str(folder / "obj" / "step_tb"), f"+selkie_params={Path(args.fit).resolve()}",
                          f"+code={args.code}", f"+out={wave_path}"], capture_output=True, text=True)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MeasurementError(f"model run failed, see {folder / 'run.log'}")

    wave = read_table(wave_path, names=["time", "v(out)"], min_rows=100)
    check_time_axis(wave["time"], STOP_S * 0.9999, str(wave_path))
    print_figures(step_recovery(wave["time"], wave["v(out)"], STEP_S, direction=1))


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"model step: {error}")
