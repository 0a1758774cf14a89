import subprocess
import tempfile
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    pass


def run_deck(deck, outputs, workdir=None, name="deck"):
    """Run one ngspice deck in batch mode and return the raw files it must write, read.

    Without workdir the run happens in a temporary folder that is removed afterwards.
    """
    if workdir is None:
        with tempfile.TemporaryDirectory(prefix="channel_") as scratch:
            return run_deck(deck, outputs, scratch, name)

    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    paths = [workdir / output for output in outputs]
    for path in paths:
        path.unlink(missing_ok=True)

    deck_path = workdir / f"{name}.cir"
    deck_path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=workdir,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)

    # ngspice -b can exit 0 after an error, and an aborted run still writes its partial raw file
    aborted = "simulation(s) aborted" in log
    if result.returncode != 0 or aborted or not all(path.exists() for path in paths):
        tail = "\n".join(log.splitlines()[-20:])
        raise SimulationError(f"ngspice failed on {deck_path}:\n{tail}")
    return [read_raw(path) for path in paths]


def read_raw(path):
    """Read a binary ngspice raw file with one plot into {vector name: array}."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"{path} is not a binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()
    complex_data = False
    names = []
    points = variables = 0
    in_variables = False
    for line in header:
        if line.startswith("Flags:"):
            complex_data = "complex" in line
        elif line.startswith("No. Variables:"):
            variables = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            in_variables = True
        elif in_variables and line.strip():
            names.append(line.split()[1].lower())
    if len(names) != variables:
        raise SimulationError(f"{path}: header lists {len(names)} of {variables} vectors")

    width = 2 if complex_data else 1
    values = np.frombuffer(data, dtype="<f8", offset=marker + 8,
                           count=points * variables * width)
    values = values.reshape(points, variables, width)
    if complex_data:
        table = values[:, :, 0] + 1j * values[:, :, 1]
    else:
        table = values[:, :, 0]
    return {name: table[:, index] for index, name in enumerate(names)}
