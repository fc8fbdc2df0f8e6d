"""Calibration of many draws on the model, each draw its own model instance with its own calctrl, in one deck."""

import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import noise
import schedule

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build/model/sapiq.osdi"
COSIM = ROOT / "build/rtl/calctrl_cosim.so"

CLOCK_S = schedule.CLOCK_S
RESET_S = 0.1e-6
START_S = 0.5e-6
# The auto-zero store's time constant, which a search outside the deck also takes for its noise.
TAU_AZ_S = 0.1e-6
# Past the 40,000 cycles of the specification, so that a slow calibration shows as a count.
STOP_CYCLES = 50000
STOP_S = START_S + STOP_CYCLES * CLOCK_S
OUTPUT_STEP_S = 1e-6
# d_cosim runs the logic only on accepted time points, and with longer steps its own time ran
# ahead of ngspice's ("XSPICE time is behind vtime"), so that calctrl saw too many clock edges
# and cut its waits short (doc/notes/cosim-step.md).
MAX_STEP_S = 25e-9
UNCALIBRATED_AT_S = 0.3e-6

# calctrl_cosim's pins, most significant first
OUTPUTS = ["ti5", "ti4", "ti3", "ti2", "ti1", "ti0", "tq5", "tq4", "tq3", "tq2", "tq1", "tq0",
           "cal", "sel", "az", "blk", "done"]
MODEL_INPUTS = ["ti0", "ti1", "ti2", "ti3", "ti4", "ti5", "tq0", "tq1", "tq2", "tq3", "tq4", "tq5",
                "cal", "sel", "az", "blk"]
MODEL_OUTPUTS = ["sense", "code_i", "code_q", "cycles", "iip2_i", "iip2_q", "peak_i", "peak_q",
                 "shift_i", "shift_q", "gain", "iip3", "null_i", "null_q", "peak_fine_i", "peak_fine_q"]
READ_AT_START = ["iip2_i", "iip2_q", "peak_i", "peak_q", "gain", "iip3", "null_i", "null_q", "peak_fine_i",
                 "peak_fine_q"]
READ_AT_END = ["iip2_i", "iip2_q", "code_i", "code_q", "cycles", "done"]


def model_parameters(coefficients, sense, onset_v=0.0):
    """The corner's coefficients as the model's parameters, with onset_v as the onset's error in both channels."""
    take = {
        "a_rx": "a_rx_v", "gain_low": "gain_low_vv", "k3": "k3_v_per_v3", "blocker": "blocker_v",
        "shift_base": "shift_base_v", "shift_switch_delvto": "shift_switch_delvto_v_per_v",
        "shift_switch_factuo": "shift_switch_factuo_v", "shift_load": "shift_load_v", "cm_step": "cm_step_v",
        "load": "load_ohm", "upper_p": "upper_ohm", "unit_p": "unit_ohm", "upper_n": "upper_n_ohm",
        "unit_n": "unit_n_ohm", "trim_beat_re": "trim_beat_re", "trim_beat_im": "trim_beat_im",
        "load_beat_re": "load_beat_re", "load_beat_im": "load_beat_im", "load_current": "load_current_a",
    }
    parameters = {name: coefficients[key] for name, key in take.items()}
    beats = ["beat_base_v", "beat_switch_delvto_v_per_v", "beat_switch_factuo_v", "beat_load_v"]
    if any(f"{name}_re" in coefficients for name in beats):
        parameters["beat_by_mechanism"] = 1
        for name in beats:
            short = name.rsplit("_v", 1)[0]
            parameters[f"{short}_re"] = coefficients[f"{name}_re"]
            parameters[f"{short}_im"] = coefficients[f"{name}_im"]
    parameters["cm_residual"] = sense["cm_residual"]
    parameters["tau_lpf"] = sense["lpf_tau_s"]
    parameters["preamp_gain"] = sense["preamp_gain"]
    parameters["tau_az"] = TAU_AZ_S
    parameters["onset_i"] = parameters["onset_q"] = onset_v
    return parameters


def draw_parameters(sample):
    """A draw's deviations as the model instance's parameters."""
    parameters = {"sense_offset": sample.sense_offset_v}
    for (mixer, name), deviation in sample.deviations.items():
        channel = {"xmixer_i": "i", "xmixer_q": "q"}[mixer]
        if name.startswith("transconductor"):
            continue  # left out of the model by the cell's symmetry (model/sapiq.va)
        if name.startswith("switch"):
            parameters[f"{channel}_{name}_delvto"] = deviation[0]
            parameters[f"{channel}_{name}_factuo"] = deviation[1]
        else:
            parameters[f"{channel}_{name}"] = deviation[0]
    return parameters


def assignments(parameters):
    return " ".join(f"{name}={value:.9e}" for name, value in parameters.items())


@dataclass
class Calibrated:
    seed: int
    iip2_uncal_dbm: dict   # channel -> dBm at code zero
    iip2_cal_dbm: dict     # channel -> dBm at the frozen code
    code: dict             # channel -> frozen signed code
    peak: dict             # channel -> signed code of the model's IIP2 peak
    null: dict             # channel -> fractional signed code of the model's DC null
    peak_fine: dict        # channel -> fractional signed code of the model's IIP2 peak
    cycles: float
    done: bool
    gain_db: float
    iip3_dbm: float
    onset_v: dict = None   # channel -> the onset's error that the run applied

    @property
    def uncalibrated_dbm(self):
        return min(self.iip2_uncal_dbm.values())

    @property
    def calibrated_dbm(self):
        return min(self.iip2_cal_dbm.values())

    @property
    def near_peak(self):
        return all(abs(self.code[c] - self.peak[c]) <= 1 for c in "iq")


# CODES AND TRIMS
# The trim is the load's relative change at a signed code with nominal units, as in the model.
OUT_OF_REACH_CODE = 1000.0


def trim_of_code(code, coefficients):
    """Relative load change of a signed code: a positive code shunts the p load and lowers it."""
    load = coefficients["load_ohm"]
    if code >= 0:
        upper, unit = coefficients["upper_ohm"], coefficients["unit_ohm"]
        return -upper * upper * code / (upper * code + unit) / load
    upper, unit = coefficients["upper_n_ohm"], coefficients["unit_n_ohm"]
    return upper * upper * -code / (upper * -code + unit) / load


def code_of_trim(trim, coefficients):
    """The fractional signed code whose nominal drop gives the trim; +-OUT_OF_REACH_CODE past the upper part."""
    span = abs(trim) * coefficients["load_ohm"]
    if trim <= 0:
        upper, unit, sign = coefficients["upper_ohm"], coefficients["unit_ohm"], 1
    else:
        upper, unit, sign = coefficients["upper_n_ohm"], coefficients["unit_n_ohm"], -1
    if span >= upper:
        return sign * OUT_OF_REACH_CODE
    return sign * span * unit / (upper * (upper - span))


def write_deck(folder, corner, coefficients, sense, samples, sigma_v, events=False, onset_v=0.0):
    """The deck, the noise records and a copy of calctrl for each draw.

    With events, every digital node of the logic is written to events.vcd after the run.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not COSIM.exists() or not OSDI.exists():
        raise SystemExit(f"calibration: {COSIM.name} or {OSDI.name} is not built (make model)")

    lines = [f"model calibration of {len(samples)} draws at {corner}",
             f".model sapiq_corner sapiq_model {assignments(model_parameters(coefficients, sense, onset_v))}",
             "",
             "* CLOCK, RESET AND START",
             "* A NAND ring, because d_osc makes its edges only at analog time points and drops cycles",
             "* when the analog steps are long.",
             "vrun run 0 pwl(0 0 10e-9 0 11e-9 1)",
             f"vreset reset 0 pwl(0 0 {RESET_S:.3e} 0 {RESET_S + 1e-9:.3e} 1)",
             f"vstart go 0 pwl(0 0 {START_S:.3e} 0 {START_S + 1e-9:.3e} 1)",
             "acommon [run reset go] [running rst_n start] logic_in",
             "aclock [running clk] clk ring",
             f".model ring d_nand rise_delay={CLOCK_S / 2:.6e} fall_delay={CLOCK_S / 2:.6e}",
             ".model logic_in adc_bridge in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12",
             ".model logic_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1e-9 t_fall=1e-9",
             "* The preamp output is compared with zero, as the latch does.",
             ".model latch adc_bridge in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12",
             ""]
    saves = []
    for index, sample in enumerate(samples, start=1):
        copy = folder / f"calctrl_{index}.so"
        shutil.copyfile(COSIM, copy)
        noise.write(folder / f"noise_{index}.txt", sample.seed, corner, sigma_v, STOP_S)

        def node(name):
            return f"{name}_{index}"

        # Each instance needs its own copy of the library and its own irreversible rank, because
        # instances of one copy share its state and equal ranks crash ngspice.
        lines += [f"* DRAW {sample.seed}",
                  f".model control_{index} d_cosim simulation=\"./{copy.name}\" irreversible={index}",
                  f"acontrol_{index} [clk rst_n start {node('cmp')}] [{' '.join(node(n) for n in OUTPUTS)}] control_{index}",
                  f"abridge_{index} [{' '.join(node(n) for n in OUTPUTS)}] [{' '.join(node('a' + n) for n in OUTPUTS)}] logic_out",
                  f"alatch_{index} [{node('sense')}] [{node('cmp')}] latch",
                  f".model noise_{index} filesource (file=\"noise_{index}.txt\" amploffset=[0] amplscale=[1]"
                  " timeoffset=0 timescale=1 timerelative=false amplstep=false)",
                  f"anoise_{index} %vd([{node('noise')} 0]) noise_{index}",
                  f"nmodel_{index} {' '.join(node('a' + n) for n in MODEL_INPUTS)} {node('noise')}",
                  f"+ {' '.join(node(n) for n in MODEL_OUTPUTS)} sapiq_corner",
                  f"+ {assignments(draw_parameters(sample))}",
                  ""]
        saves += [node(n) for n in READ_AT_START + READ_AT_END if n != "done"] + [node("adone")]

    event_nodes = ["clk", "rst_n", "start"] + [f"{name}_{index}" for index in range(1, len(samples) + 1)
                                                for name in ["cmp"] + OUTPUTS]
    measures = []
    for index in range(1, len(samples) + 1):
        for name in READ_AT_START:
            measures.append(f"meas tran start_{name}_{index} find v({name}_{index}) at={UNCALIBRATED_AT_S:.3e}")
        for name in READ_AT_END:
            vector = f"adone_{index}" if name == "done" else f"{name}_{index}"
            measures.append(f"meas tran end_{name}_{index} find v({vector}) at={STOP_S - OUTPUT_STEP_S:.6e}")
    lines += [".save " + " ".join(f"v({n})" for n in sorted(set(saves))),
              ".options interp",
              ".control",
              f"pre_osdi {OSDI}",
              "set num_threads=1",
              f"tran {OUTPUT_STEP_S:.3e} {STOP_S:.6e} 0 {MAX_STEP_S:.3e}",
              "rusage time",
              *measures,
              *([f"eprvcd {' '.join(event_nodes)} > events.vcd"] if events else []),
              ".endc",
              ".end"]
    deck = folder / "calibration.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def read_log(log, samples, onset_v=0.0):
    values = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.M):
        values[name.lower()] = float(value)
    results = {}
    for index, sample in enumerate(samples, start=1):
        def take(key):
            key = f"{key}_{index}"
            if key not in values:
                raise SystemExit(f"calibration: {key} missing from the model run")
            return values[key]
        results[sample.seed] = Calibrated(
            seed=sample.seed,
            iip2_uncal_dbm={c: take(f"start_iip2_{c}") for c in "iq"},
            iip2_cal_dbm={c: take(f"end_iip2_{c}") for c in "iq"},
            code={c: round(take(f"end_code_{c}")) for c in "iq"},
            peak={c: round(take(f"start_peak_{c}")) for c in "iq"},
            null={c: take(f"start_null_{c}") for c in "iq"},
            peak_fine={c: take(f"start_peak_fine_{c}") for c in "iq"},
            cycles=take("end_cycles"),
            done=take("end_done") > 0.5,
            gain_db=take("start_gain"),
            iip3_dbm=take("start_iip3"),
            onset_v={c: onset_v for c in "iq"})
    return results


def run(folder, corner, coefficients, sense, samples, sigma_v, events=False, onset_v=0.0):
    """Calibrate the draws in one deck and return their figures, by seed."""
    deck = write_deck(folder, corner, coefficients, sense, samples, sigma_v, events, onset_v)
    log_path = deck.with_suffix(".log")
    with open(log_path, "w") as log:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    log = log_path.read_text()
    trouble = [line for line in log.splitlines()
               if re.search(r"^\s*(error|fatal)\b|timestep too small|interrupted|failed", line, re.I)]
    if status or trouble:
        raise SystemExit(f"calibration: {deck.name} failed: {(trouble or ['exit code %d' % status])[0]}")
    return read_log(log, samples, onset_v)


# With the step held at 25 ns a deck costs about 1.1 s a draw at tt up to 50 draws and 1.3 s a
# draw at 100, so the draws run fifty a deck.
DRAWS_PER_DECK = 50
DECKS_AT_ONCE = 4


def run_all(folder, corner, coefficients, sense, samples, sigma_v, onsets=(0.0,)):
    """Calibrate every draw on the model once for each onset error, in decks side by side, and
    return their figures by seed, each channel from the run that left it the lower calibrated IIP2."""
    from concurrent.futures import ThreadPoolExecutor

    groups = [samples[start:start + DRAWS_PER_DECK] for start in range(0, len(samples), DRAWS_PER_DECK)]
    jobs = [(Path(folder) / f"onset_{index}_deck_{number:02d}", group, onset_v)
            for index, onset_v in enumerate(onsets, start=1) for number, group in enumerate(groups, start=1)]
    with ThreadPoolExecutor(DECKS_AT_ONCE) as pool:
        parts = list(pool.map(lambda job: run(job[0], corner, coefficients, sense, job[1], sigma_v, onset_v=job[2]),
                              jobs))
    runs = [{} for _ in onsets]
    for index, part in enumerate(parts):
        runs[index // len(groups)].update(part)
    return {seed: worse_channels([run[seed] for run in runs]) for seed in runs[0]}


def worse_channels(results):
    """One draw's results under several onset errors, each channel taken from the result that
    calibrated it lowest; the cycles are the most of any, and the draw is done if every run was."""
    first = results[0]
    chosen = {c: min(results, key=lambda result: result.iip2_cal_dbm[c]) for c in "iq"}
    return Calibrated(
        seed=first.seed,
        iip2_uncal_dbm=first.iip2_uncal_dbm,
        iip2_cal_dbm={c: chosen[c].iip2_cal_dbm[c] for c in "iq"},
        code={c: chosen[c].code[c] for c in "iq"},
        peak=first.peak,
        null=first.null,
        peak_fine=first.peak_fine,
        cycles=max(result.cycles for result in results),
        done=all(result.done for result in results),
        gain_db=first.gain_db,
        iip3_dbm=first.iip3_dbm,
        onset_v={c: chosen[c].onset_v[c] for c in "iq"})


def write_table(path, results):
    """Every draw's model figures, a line each."""
    with open(path, "w") as out:
        out.write("draw,iip2_uncal_i_dbm,iip2_uncal_q_dbm,iip2_cal_i_dbm,iip2_cal_q_dbm,code_i,code_q,peak_i,peak_q,"
                  "null_i,null_q,peak_fine_i,peak_fine_q,cycles,done\n")
        for seed, result in sorted(results.items()):
            out.write(f"{seed},{result.iip2_uncal_dbm['i']:.3f},{result.iip2_uncal_dbm['q']:.3f},"
                      f"{result.iip2_cal_dbm['i']:.3f},{result.iip2_cal_dbm['q']:.3f},{result.code['i']},"
                      f"{result.code['q']},{result.peak['i']},{result.peak['q']},{result.null['i']:.3f},"
                      f"{result.null['q']:.3f},{result.peak_fine['i']:.3f},{result.peak_fine['q']:.3f},"
                      f"{result.cycles:.0f},{int(result.done)}\n")


def code_step_v(coefficients):
    """The shift that one code makes next to code zero, the smaller of the two loads' first codes."""
    return abs(coefficients["shift_load_v"]) * min(abs(trim_of_code(1, coefficients)), abs(trim_of_code(-1, coefficients)))


def corner_model(folder, header, netlist, corner, seeds, swing=False):
    """Coefficients and sense figures from transistor runs at this corner, then every draw calibrated on the model.

    With swing, the blocker's swing at the mixer outputs is measured too, and with it the error
    that the blocker's onset leaves in the sense path (model/onset.py). Each draw is then
    calibrated with the onset's lowest and with its highest error, and each channel keeps the
    result that calibrated it lower. Returns the coefficients, the sense figures (the onset's among
    them), the sense noise of one sample and the results by seed.
    """
    import coefficients
    import draws
    import onset
    import sensechain

    folder = Path(folder)
    figures = coefficients.measure(folder / "coefficients", header, netlist)
    decks = [name for name in sensechain.FIGURES if swing or name != "calswing"]
    sense = sensechain.run_decks(folder / "sense", header, netlist, names=decks)
    onsets = (0.0,)
    if swing:
        beat = max(sense["swing_diff_i_peak_v"], sense["swing_diff_q_peak_v"])
        try:
            sense |= onset.measure(folder / "onset", header, netlist, beat, code_step_v(figures))
        except onset.OnsetError as error:
            for name, value in error.figures.items():
                print(f"sense_{name} = {value:.6g}")
            raise SystemExit(f"calibration: onset: {error}")
        onsets = (sense["onset_low_v"], sense["onset_high_v"])
    # The sense band lies far under the calibration-mode pole, so the conversion gain at the
    # 25 MHz tone stands for the gain there as well.
    sigma = sensechain.sample_sigma_v(sense, figures["gain_low_vv"])
    devices = draws.mixer_devices(draws.read_netlist(netlist))
    mixers = draws.instances_of(draws.read_netlist(ROOT / "cells/sapiq.sp"), "sapiq", "mixer")
    samples = [draws.draw(seed, mixers, devices) for seed in seeds]
    results = run_all(folder / "calibration", corner, figures, sense, samples, sigma, onsets)
    return figures, sense, sigma, results
