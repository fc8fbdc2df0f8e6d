import math
import os
import re
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# DECKS AND THEIR FIGURES
# The swing deck is the long one, so it starts first and the .noise decks run beside it.
FIGURES = {
    "calswing": ["swing_se_pp_v", "swing_se_peak_v", "swing_diff_i_peak_v", "swing_diff_q_peak_v",
                 "swing_diff_i_early_v", "bb_level_v"],
    "calnoise": ["lna_noise_v_rthz", "lna_gain_db", "nf_cal_db"],
    "mixernoise": ["mixer_noise_v_rthz", "mixer_noise_10k_v_rthz", "mixer_noise_band_v_rthz",
                   "mixer_noise_rest_v_rthz", "mixer_output_ohm", "poly_noise_rppd_ratio",
                   "poly_noise_rhigh_ratio"],
    "sensechain": ["enbw_hz", "enbw_az_hz", "lpf_tau_s", "stage1_gain", "stage12_gain",
                   "preamp_noise_v_rthz", "preamp_noise_10k_v_rthz", "preamp_integrated_v",
                   "sampled_cin_v", "sampled_cc2_v", "sampled_cc3_v", "preamp_sampled_v",
                   "preamp_gain", "cm_input_diff_v", "cm_residual"],
}
PARALLEL = 2
CONVERSION_GAIN = 3.0  # V/V, until a measured gain is passed in

# A transient fallback of the operating point counts as trouble, because .noise would then
# linearise whatever state the fallback left.
TROUBLE = re.compile(r"^\s*(error|fatal|pperror)\b|mif-error|timestep too small|no matching instance"
                     r"|interrupted|transient op|singular matrix|not available|no such (variable|vector)",
                     re.I)
INCLUDE = re.compile(r"^(\.include\s+)((?:benches|cells)/\S+)\s*$", re.I)


class SenseChainError(Exception):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"sensechain: {name} is not set")
    return value


# DECK TEXT

def deck_text(name, header, netlist):
    """A bench deck with the corner's models and cells included and its own includes made absolute."""
    lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    if not lines or lines[0].startswith((".", "*")):
        raise SenseChainError(f"benches/{name}.sp has no title line")
    body = [INCLUDE.sub(lambda match: f"{match.group(1)}{ROOT / match.group(2)}", line) for line in lines[1:]]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


# LOGS

def read_figures(log, names, deck="deck"):
    """The last value printed as `name = value` for each name; a missing or garbled one fails."""
    found = {}
    for name in names:
        values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.M)
        if not values:
            raise SenseChainError(f"{deck}: {name} missing")
        try:
            value = float(values[-1])
        except ValueError:
            raise SenseChainError(f"{deck}: {name} = {values[-1]} is not a number") from None
        if not math.isfinite(value):
            raise SenseChainError(f"{deck}: {name} = {values[-1]}")
        found[name] = value
    return found


def trouble(log):
    return [line for line in log.splitlines() if TROUBLE.search(line)]


# RUNS

def run_jobs(folder, jobs, parallel=PARALLEL):
    """Run decks side by side, at most `parallel` at once, and return each one's figures and CPU time.

    jobs is a list of (name, deck text, figure names). A deck's CPU time is its own ngspice's user
    and system time, from the rusage of its exit.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    queue = list(jobs)
    running = {}
    finished = {}
    try:
        while queue or running:
            while queue and len(running) < parallel:
                name, text, _ = queue.pop(0)
                deck = folder / f"{name}.sp"
                deck.write_text(text)
                # The log goes to a file, because a pipe that nobody reads stalls a long run.
                with open(deck.with_suffix(".log"), "w") as log:
                    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder,
                                               stdout=log, stderr=subprocess.STDOUT)
                running[process.pid] = (name, process)
            # Each run is reaped by its own pid, so that a caller's other children are left alone.
            for pid in list(running):
                done, status, usage = os.wait4(pid, os.WNOHANG)
                if done:
                    name, process = running.pop(pid)
                    process.returncode = os.waitstatus_to_exitcode(status)
                    finished[name] = (process.returncode, usage.ru_utime + usage.ru_stime)
            if running:
                time.sleep(0.2)
    finally:
        for _, process in running.values():
            process.kill()
            process.wait()

    results = {}
    for name, _, names in jobs:
        code, cpu = finished[name]
        log = (folder / f"{name}.log").read_text()
        lines = trouble(log)
        if code or lines:
            raise SenseChainError(f"{name}: {(lines or ['exit code %d' % code])[0].strip()}")
        results[name] = (read_figures(log, names, name), cpu)
    return results


def run_decks(folder, header, netlist, names=None, parallel=PARALLEL):
    """Run the named decks of benches/ and return their figures and CPU times in one mapping."""
    names = list(names or FIGURES)
    jobs = [(name, deck_text(name, header, netlist), FIGURES[name]) for name in names]
    figures = {}
    for name, (found, cpu) in run_jobs(folder, jobs, parallel).items():
        figures.update(found)
        figures[f"cpu_{name}_s"] = cpu
    return figures


# SENSE NOISE ESTIMATE

def sample_sigma_v(figures, conversion_gain):
    """Sense noise of one sample in volts, input-referred at the mixer output.

    The LNA's noise reaches baseband from both sidebands, so its density counts twice in power.
    The mixer's share is its noise with every switch half on. With the switches held, nearly all
    of the output noise is the transconductors' low-frequency noise, which a switching LO moves to
    the LO frequency; with them half on it splits equally between the outputs and leaves the
    loads and the switches, whose noise the half-on state overstates (doc/notes/sense-noise.md).
    """
    needed = ("lna_noise_v_rthz", "mixer_noise_rest_v_rthz", "enbw_hz", "preamp_integrated_v", "preamp_sampled_v")
    for name in needed:
        value = figures.get(name)
        if value is None or not math.isfinite(value) or value < 0:
            raise SenseChainError(f"{name} = {value} is no figure for the sense noise")
    if not (math.isfinite(conversion_gain) and conversion_gain > 0):
        raise SenseChainError(f"conversion gain {conversion_gain} is not a positive number")
    density = 2 * conversion_gain ** 2 * figures["lna_noise_v_rthz"] ** 2 + figures["mixer_noise_rest_v_rthz"] ** 2
    preamp = figures["preamp_integrated_v"] ** 2 + figures["preamp_sampled_v"] ** 2
    return math.sqrt(density * figures["enbw_hz"] + preamp)


def comparison_sigma_v(figures, conversion_gain):
    """A comparison differences two levels, each with the noise of one sample."""
    return math.sqrt(2) * sample_sigma_v(figures, conversion_gain)


def main():
    header = setting("SIGNOFF_HEADER")
    netlist = setting("SIGNOFF_NETLIST")
    folder = setting("SIGNOFF_DIR")
    try:
        figures = run_decks(folder, header, netlist)
        sample = sample_sigma_v(figures, CONVERSION_GAIN)
        comparison = comparison_sigma_v(figures, CONVERSION_GAIN)
    except SenseChainError as error:
        raise SystemExit(f"sensechain: {error}")
    print("The sense noise is an estimate from .noise runs, because ngspice has no periodic noise analysis.")
    print(f"The conversion gain is taken as {CONVERSION_GAIN:g} V/V, not measured.")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"conversion_gain = {CONVERSION_GAIN:g}")
    print(f"sample_sigma_v = {sample:.6g}")
    print(f"comparison_sigma_v = {comparison:.6g}")


if __name__ == "__main__":
    main()
