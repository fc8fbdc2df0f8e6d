import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "crossings"
SEED = 1


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: int
    passives: str


# CROSSINGS OF THE RANGES
CROSSINGS = [
    Crossing("ff_hot_low_bcs", "ff", 1.08, 105, "bcs"),
    Crossing("ff_hot_low_wcs", "ff", 1.08, 105, "wcs"),
    Crossing("ss_cold_low_bcs", "ss", 1.08, -40, "bcs"),
    Crossing("ss_hot_low_bcs", "ss", 1.08, 105, "bcs"),
    Crossing("ff_cold_high_wcs", "ff", 1.32, -40, "wcs"),
    Crossing("ss_cold_high_wcs", "ss", 1.32, -40, "wcs"),
]

# SHORTEST BENCH OF EACH BLOCK
BENCHES = {
    "sparam": ("benches/sparam.sp", None),
    "noise": ("benches/noise.sp", None),
    "trim": ("benches/trim.sp", None),
    "sensepath": ("benches/sensepath.sp", None),
    "rx": ("benches/rx.sp", "python3 benches/spectrum.py rx"),
}

TROUBLE = re.compile(r"^\s*(error|fatal)\b|timestep too small|no matching instance|interrupted"
                     r"|transient op", re.I)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")


def load_config(source):
    config = tomllib.loads((source / "signoff" / "sapiq.toml").read_text())
    limits = tomllib.loads((source / config["include"]).read_text())
    return config, config.get("spec", []) + limits.get("spec", [])


# DECK ASSEMBLY
# The deck is built as signoff builds its own runs: the corner header, the library cells in
# cells.spice, and the bench with every other include written in place.

def header(crossing, source, spice_includes):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    p = crossing.process
    r = crossing.passives
    lines = [
        f"* crossing {crossing.name}: {p}, {crossing.vdd} V, {crossing.temp} C, res {r}, cap {r}, hbt {r}",
        f".lib {models}/cornerMOSlv.lib mos_{p}",
        f".lib {models}/cornerMOShv.lib mos_{p}",
        f".lib {models}/cornerRES.lib res_{r}",
        f".lib {models}/cornerCAP.lib cap_{r}",
        f".lib {models}/cornerHBT.lib hbt_{r}",
        f".lib {models}/cornerDIO.lib dio_{p}",
        f".include {models}/sg13g2_bondpad.lib",
        f".option seed={SEED}",
        f".temp {crossing.temp}",
        f".param vdd={crossing.vdd}",
    ]
    lines += [f'.include "{source / path}"' for path in spice_includes]
    return "\n".join(lines) + "\n"


def spiceinit(source):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {pdk}/{name}.osdi" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]
    lines.append(f"setcs sourcepath = ( $sourcepath '{source}' )")
    return "\n".join(lines) + "\n"


def library_cells(config, source):
    pattern = config["library"]["schematic"]
    return {name: source / pattern.format(cell=name) for name in config["library"]["cells"]}


def inline(path, source, cells, title=True):
    """The deck's text with its includes written in place, library cells left out."""
    lines = []
    for number, line in enumerate(path.read_text().splitlines()):
        if title and number == 0:
            lines.append(line)
            continue
        match = re.match(r"^\s*\.include\s+\"?([^\"\s]+)\"?", line, re.I)
        if match:
            target = (source / match.group(1)).resolve()
            if target in cells:
                continue
            lines.extend(inline(target, source, cells, title=False).splitlines())
            continue
        if re.match(r"^\s*\.end\s*$", line, re.I):
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def write_run(crossing, bench, config, source):
    cells = library_cells(config, source)
    folder = FOLDER / crossing.name / bench
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.iterdir():
        old.unlink()
    (folder / ".spiceinit").write_text(spiceinit(source))
    (folder / "cells.spice").write_text("".join(f"* {name}\n{path.read_text()}\n" for name, path in cells.items()))
    deck, _ = BENCHES[bench]
    body = inline(source / deck, source, {path.resolve() for path in cells.values()})
    title, rest = body.split("\n", 1)
    includes = config.get("spice", {}).get("include", [])
    text = f"{title}\n{header(crossing, source, includes)}.include cells.spice\n{rest}.end\n"
    (folder / "run.sp").write_text(text)
    return folder


# RUNS

def figures_in(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def run(crossing, bench, config, source):
    folder = write_run(crossing, bench, config, source)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (folder / "run.log").write_text(result.stdout)
    trouble = [line for line in result.stdout.splitlines() if TROUBLE.search(line)]
    if result.returncode or trouble:
        return {}, (trouble or [f"ngspice exit code {result.returncode}"])[0].strip()
    figures = figures_in(result.stdout)
    _, post = BENCHES[bench]
    if post:
        environment = dict(os.environ, SIGNOFF_DIR=str(folder))
        result = subprocess.run(post.split(), cwd=source, env=environment, text=True,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        (folder / "post.log").write_text(result.stdout)
        if result.returncode:
            return figures, f"post failed: {result.stdout.strip().splitlines()[-1:]}"
        for name, values in figures_in(result.stdout).items():
            figures.setdefault(name, []).extend(values)
    return figures, None


# JUDGEMENT

def judge(bench, figures, rows):
    lines = []
    for row in rows:
        figure_bench, _, name = row["figure"].partition(".")
        if figure_bench != bench or row.get("samples") or row.get("stretch"):
            continue
        values = figures.get(name)
        limit = " and ".join(f"{word} {row[key]}" for key, word in (("min", "at least"), ("max", "at most"))
                             if key in row)
        if not values:
            lines.append((row["name"], name, None, limit, row.get("unit", ""), "FAIL (no figure)"))
            continue
        worst = min(values) if "min" in row else max(values)
        met = ("min" not in row or worst >= row["min"]) and ("max" not in row or worst <= row["max"])
        verdict = "pass" if met else "FAIL"
        if row.get("corners") and "tt" in row["corners"] and len(row["corners"]) == 1:
            verdict += " (row holds at tt only)"
        lines.append((row["name"], name, worst, limit, row.get("unit", ""), verdict))
    return lines


def git(*words):
    result = subprocess.run(["git", *words], cwd=ROOT, text=True, stdout=subprocess.PIPE, stderr=subprocess.PIPE)
    if result.returncode:
        raise SystemExit(f"crossings: git {' '.join(words)} failed: {result.stderr.strip()}")
    return result.stdout.strip()


def checkout(revision):
    """The sources of one commit, unpacked under build/crossings, so that edits in the tree don't reach the runs."""
    commit = git("rev-parse", "--short", f"{revision}^{{commit}}")
    source = FOLDER / "source" / commit
    if not source.is_dir():
        unpacking = source.with_name(commit + ".part")
        shutil.rmtree(unpacking, ignore_errors=True)
        unpacking.mkdir(parents=True)
        archive = subprocess.run(["git", "archive", commit], cwd=ROOT, stdout=subprocess.PIPE, check=True).stdout
        subprocess.run(["tar", "-x", "-C", str(unpacking)], input=archive, check=True)
        unpacking.rename(source)
    return commit, source


def main():
    parser = argparse.ArgumentParser(description="Shortest bench of every block at the crossings of the ranges")
    parser.add_argument("--crossing", action="append", choices=[c.name for c in CROSSINGS])
    parser.add_argument("--bench", action="append", choices=list(BENCHES))
    parser.add_argument("--jobs", type=int, default=2, choices=[1, 2])
    parser.add_argument("--commit", default="HEAD", help="revision whose cells, benches and rows are run")
    options = parser.parse_args()

    commit, source = checkout(options.commit)
    config, rows = load_config(source)
    crossings = [c for c in CROSSINGS if not options.crossing or c.name in options.crossing]
    benches = [b for b in BENCHES if not options.bench or b in options.bench]
    jobs = [(c, b) for c in crossings for b in benches]

    # longest runs first, so two slots stay busy
    order = sorted(jobs, key=lambda job: ["rx", "sensepath", "trim", "noise", "sparam"].index(job[1]))
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = {job: pool.submit(run, *job, config, source) for job in order}
        results = {job: futures[job].result() for job in jobs}

    report = [f"commit {commit}, schematic, seed {SEED}"]
    failed = False
    for crossing in crossings:
        report.append(f"\n{crossing.name}: {crossing.process}, {crossing.vdd} V, {crossing.temp} C, "
                      f"{crossing.passives} passives")
        for bench in benches:
            figures, error = results[(crossing, bench)]
            if error:
                failed = True
                report.append(f"  {bench}: run failed: {error}")
                continue
            for row, name, value, limit, unit, verdict in judge(bench, figures, rows):
                failed |= verdict.startswith("FAIL")
                shown = "none" if value is None else f"{value:.4g}"
                report.append(f"  {bench}.{name} = {shown} {unit} ({row}: {limit}) {verdict}")
            judged = {row["figure"] for row in rows}
            extra = {name: values[-1] for name, values in figures.items() if f"{bench}.{name}" not in judged}
            if extra:
                report.append(f"  {bench} also: " + ", ".join(f"{name}={value:.4g}" for name, value in extra.items()))
    text = "\n".join(report) + "\n"
    (FOLDER / "report.txt").write_text(text)
    print(text, end="")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
