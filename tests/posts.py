"""Running a post script the way signoff does."""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_module(module, folder, vdd, **files):
    """Run regfile.MODULE in the project root with signoff's variables and the given case files."""
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd), SIGNOFF_CORNER="tt",
               SIGNOFF_TEMP="27", SIGNOFF_SEED="1", **{name: str(path) for name, path in files.items()})
    return subprocess.run([sys.executable, "-m", f"regfile.{module}"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines() if " = " in line)}


def fails(result, reason):
    """A post that stops with one line on stderr matching reason and prints no figure."""
    import re
    assert result.returncode == 1
    assert result.stdout == "" or " = " not in result.stdout
    assert len(result.stderr.splitlines()) == 1
    assert re.search(reason, result.stderr), result.stderr


def write_rows(path, header, rows):
    """A CSV case file with a header line."""
    path.write_text(header + "\n" + "".join(row + "\n" for row in rows))
    return path


def write_wave(path, wave):
    """A wave file in the format that ngspice's wrdata writes."""
    with open(path, "w") as stream:
        stream.write(" " + " ".join(wave.names) + "\n")
        for row in wave.data:
            stream.write(" " + " ".join(f"{value: .9e}" for value in row) + "\n")
