"""Column model bench."""

import os
import subprocess
import sys
import time
from pathlib import Path

from mullion.calibration import CalibrationError

from . import array_model, array_model_post, model_params, model_post
from .bench import print_figures

DRAWS = 200
NOISE_SEED = 1
SPICE_MINUTES = 20
MODEL_MINUTES = 5
SOURCES = ("rtl/sequencer.sv", "model/parameter_words.sv", "model/column_model.sv", "model/column_model_tb.sv")
MOVED_WALK = "* walk the moved die"


class BenchError(RuntimeError):
    """A step of the bench that did not run to its end."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; the bench runs under signoff")
    return value


def compose_deck(root, header, netlist):
    """The sweep deck with the calibration-point noise after it, on this corner's netlist."""
    sweep = (root / "tb" / "sweep.sp").read_text().splitlines()
    noise = (root / "tb" / "calnoise.sp").read_text()
    if not sweep or sweep[-1].strip().lower() != ".end":
        raise BenchError("tb/sweep.sp must end with .end")
    # The model needs the calibration's own temperature and supply, so the walk of the moved die
    # is left out.
    moved = [k for k, line in enumerate(sweep) if line.startswith(MOVED_WALK)]
    if len(moved) != 1:
        raise BenchError(f"tb/sweep.sp must hold one line starting {MOVED_WALK!r}")
    body = "\n".join(sweep[1:moved[0]] + [".endc"])
    return "\n".join([
        "* Column model bench: sweep and calibration-point noise",
        f".include {header}",
        f".include {netlist}",
        body,
        noise,
        ".end",
        "",
    ])


def run(command, log, minutes, folder, root=None):
    print("model_bench: running", " ".join(map(str, command)), flush=True)
    start = time.monotonic()

    # The included bench files name the project's root as $ROOT, which ngspice reads from the environment.
    variables = dict(os.environ, ROOT=str(root)) if root else None
    with open(log, "w") as stream:
        try:
            result = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                    timeout=60 * minutes, env=variables)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{command[0]} ran past {minutes} minutes (log {log})") from None
    print(f"model_bench: {command[0]} took {time.monotonic() - start:.0f} s", flush=True)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode} (log {log})")
    return Path(log).read_text()


def simulate_blocks(root, folder):
    deck = folder / "model.sp"
    deck.write_text(compose_deck(root, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")))
    log = run(["ngspice", "-b", str(deck)], folder / "model_spice.log", SPICE_MINUTES, folder, root)
    errors = [line for line in log.splitlines()
              if line.lstrip().lower().startswith(("error", "fatal")) or "aborted" in line]
    if errors:
        raise BenchError(f"ngspice: {errors[0].strip()}")


def run_model(root, folder):
    image = folder / "column_model.vvp"
    run(["iverilog", "-g2012", "-Wall", "-o", str(image), *[str(root / source) for source in SOURCES]],
        folder / "model_build.log", MODEL_MINUTES, folder)
    log = run(["vvp", "-n", str(image), f"+params={folder / 'model_params.txt'}", f"+out={folder}",
               f"+seed={NOISE_SEED}"], folder / "model_run.log", MODEL_MINUTES, folder)
    if "model finished with 0 errors" not in log:
        raise BenchError(f"the model did not finish cleanly (log {folder / 'model_run.log'})")


def run_arrays(root, folder):
    """Figures of the array model at every slice count that this corner runs."""
    slice_counts = array_model.corner_slices(array_model.environment_corner())
    groups = array_model.run_generators(root, folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                                        max(slice_counts), run)
    column_text = (folder / "model_params.txt").read_text()
    figures = {}
    for slices in slice_counts:
        work = folder / f"array{slices}"
        array_model.write_parameters(work, column_text, groups, slices)
        array_model.run_array(root, work, slices, NOISE_SEED, run, array_model.stripe_frames(slices))
        figures.update(array_model_post.array_figures(work, slices, DRAWS, groups[0] if slices == 4 else None,
                                                      stripes=slices == 4))
    return figures


def main(argv):
    root = Path.cwd()
    folder = Path(environment("SIGNOFF_DIR"))

    # simulate the sweep and the calibration-point noise
    simulate_blocks(root, folder)

    # set the model from them
    setting = model_params.build(folder)
    print("model_bench: parameters written to", folder / "model_params.txt")

    # calibrate sixteen rows with the sequencer and read every scene
    run_model(root, folder)
    figures = model_post.model_figures(folder, DRAWS)

    # run the array on the generators of the cross calibration deck
    if argv == ["--array"]:
        figures.update(run_arrays(root, folder))
    elif argv:
        raise BenchError(f"unknown arguments {' '.join(argv)}; the one option is --array")
    print_figures({**setting, **figures})


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, CalibrationError, OSError) as error:
        print(f"model_bench: error: {error}", file=sys.stderr)
        sys.exit(1)
