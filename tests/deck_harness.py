import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DUMMY = ROOT / "tests" / "cases" / "decks" / "dummy_sensor.spice"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s+=\s+(\S+)\s*$")


def run_deck(deck, workdir, temp=37.0, vdd=1.2, params=None):
    """Run a bench deck on the behavioural stand-ins and return its figures."""
    lines = (ROOT / "benches" / deck).read_text().splitlines()
    title, body = lines[0], [line for line in lines[1:] if not line.startswith(".include $ROOT")]
    header = [title, f".temp {temp}", f".param vdd={vdd}", f".include {DUMMY}"]
    header += [f".param {name}={value}" for name, value in (params or {}).items()]
    path = Path(workdir) / deck
    path.write_text("\n".join(header + body) + "\n")
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir, capture_output=True,
                         text=True, timeout=600)
    figures = {}
    for line in run.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures, run.stdout
