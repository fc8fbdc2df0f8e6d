import os
import re
import subprocess
import sys
from pathlib import Path

SOURCES = ("benches/reset_test.sv", "rtl/calctrl.sv")
RESULT = re.compile(r"^unknown_outputs = (\d+)\s*$", re.M)


def run(command, folder):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise SystemExit(f"{command[0]} is not installed")
    if done.returncode != 0:
        raise SystemExit(f"{command[0]} failed with status {done.returncode}:\n{done.stdout}{done.stderr}")
    return done.stdout


def unknown_outputs(folder):
    """Number of calctrl output bits found x or z at the reset test's check points."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = [str(Path(source).resolve()) for source in SOURCES]
    for source in sources:
        if not Path(source).is_file():
            raise SystemExit(f"{source} is missing")

    run(["iverilog", "-g2012", "-o", "reset_test.vvp", *sources], folder)
    log = run(["vvp", "-n", "reset_test.vvp"], folder)
    (folder / "reset_test.log").write_text(log)

    match = RESULT.search(log)
    if not match:
        raise SystemExit(f"the reset test printed no unknown_outputs line (see {folder / 'reset_test.log'})")
    return int(match.group(1))


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "build/reset_test")
    print(f"unknown_outputs = {unknown_outputs(folder)}")
