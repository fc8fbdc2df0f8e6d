import math
import os
import re
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

import draws     # noqa: E402
import spectrum  # noqa: E402
import trimsearch  # noqa: E402

# SIGNALS
SOURCE_OHM = 100
RX_HZ = 2.465e9           # receive tone, LO + 25 MHz
BLOCKER_HZ = 2.48e9       # calibration blocker, LO + 40 MHz
BASEBAND_HZ = 25e6
SECOND_BASEBAND_HZ = 45e6
BEAT_HZ = 20e6
TONE_DBM = trimsearch.TONE_DBM
BLOCKER_DBM = -35
BLOCKER_TOLERANCE = 0.01  # transient blocker at the mixer input against its .ac setting

# SHIFT RUNS
# The decision runs' own window, so that the coefficients hold for them.
WINDOW_START_NS = trimsearch.WINDOW_START_NS
STOP_NS = trimsearch.WINDOW_STOP_NS

# TWO-TONE RUN
SETTLE_NS = 50
RECORD_NS = 200           # 5 MHz bins, for IM3 at 5 MHz
SAMPLE_PS = 10            # linearized record
MAX_STEP_PS = 10          # the default step, IM3 stands clear of the floor there (doc/notes/model-iip3.md)

# RECEIVE-MODE BEAT RUNS
# Two tones whose summed peak at the mixer input equals the calibration blocker's, so the IM2 of
# the deviations stands well over the floor, recorded as the trim search's uncalibrated record.
BEAT_SETTLE_NS = trimsearch.RECORD_START_NS
BEAT_MAX_STEP_PS = trimsearch.UNCALIBRATED_STEP_PS
BEAT_TRIM_CODE = 16  # p load, the frame in which the trim's beat is known from the trim deck

# DEVIATIONS
# Each deviated mixer takes one entry (devices, parameter, value), and the reference mixer none.
# No transconductor is deviated: the exchange of p and n maps each one onto itself, so its
# deviation moves the shift only through the layout's own asymmetry. Run once at tt outside CI,
# 5 mV of delvto moved the shift by 1.4 uV and 2 % of factuo by -0.8 uV, which is at the floor of
# these runs and a few percent of a switch's share, so the model leaves them out.
DEVIATIONS = {
    "switch_delvto": (("switch_0p",), "delvto", 5e-3),
    "switch_factuo": (("switch_0p",), "factuo", 0.02),
    "load": (("load_p_upper", "load_p_lower"), "resistance", -0.01),
}

# TRIM CODES
FIT_CODES = (1, 31)
CHECK_CODES = (4, 8, 16)
FULL_SCALE = 31

JOBS = 3  # ngspice runs at once

TROUBLE = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|no matching instance|interrupted|"
                     r"undefined parameter|unknown subckt|no such vector|is not a valid|too (few|many) parameters|"
                     r"^\s*\.?meas\w*\s.*failed|transient op", re.I)


# DECK PARTS

MIXER_ALONE = """
* MIXER ALONE
* One mixer with its own reference, bias, LO, controls and loads, as it sits in the front-end.
.subckt mixer_alone rf_p rf_n bb_p bb_n vdd vdd_mixer calibrate=0 trim_sign=0 trim_magnitude=0
xref iref vdd refsource
xlo lo_p lo_n lo_qp lo_qn 0 quadlo
rlo_qp lo_qp 0 1meg
rlo_qn lo_qn 0 1meg
xcontrols t0 t1 t2 t3 t4 t5 spare0 spare1 spare2 spare3 spare4 spare5
+ cal_en sel_q az clk blk_unused 0 controls sign_i={trim_sign} mag_i={trim_magnitude} cal={calibrate} vlogic={vdd}
xbias iref cal_en vg_lna vg_mix vsw vn vdd 0 bias
xmixer rf_p rf_n lo_p lo_n bb_p bb_n t0 t1 t2 t3 t4 t5 vg_mix vsw vdd_mixer 0 mixer
xcal bb_p bb_n cal_en 0 calcap
xload_p bb_p 0 bbload
xload_n bb_n 0 bbload
xlpf bb_p bb_n lpf_p lpf_n 0 senselpf
.ends mixer_alone
"""

AC_PORT = """
* PORT
* 1 V of emf across the pair behind 100 ohm
vs_p emf_p 0 dc 0 ac 0.5
vs_n emf_n 0 dc 0 ac 0.5 180
rs_p emf_p {p} 50
rs_n emf_n {n} 50
"""


def number(value):
    return f"{value:.10g}"


def source_dbm(emf_v):
    """Available power of the rfsource tone whose emf across the pair is emf_v peak."""
    return 10 * math.log10(emf_v ** 2 / (8 * SOURCE_OHM) / 1e-3)


def emf_0dbm():
    return math.sqrt(8 * SOURCE_OHM * 1e-3)


def single_point(frequency):
    return f"ac lin 1 {number(frequency)} {number(frequency)}"


# RUNS

class Runner:
    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = header
        self.netlist = netlist
        self.count = 0
        self.cpu = {}

    def deck(self, name, body, control):
        self.count += 1
        deck = self.folder / f"{self.count:02d}_{name}.sp"
        deck.write_text(f"{name}\n.include {self.header}\n.include {self.netlist}\n"
                        f".include {ROOT}/benches/parts.sp\n{body}\n"
                        f".control\nset num_threads=1\n{control}\n.endc\n.end\n")
        return deck

    def run(self, decks):
        """Run decks, at most JOBS at once, and return their logs by deck. Any trouble stops the bench."""
        waiting, running, logs = list(decks), {}, {}
        try:
            while waiting or running:
                while waiting and len(running) < JOBS:
                    deck = waiting.pop(0)
                    # The log goes to a file, because a pipe that nobody reads fills and stalls the run.
                    with open(deck.with_suffix(".log"), "w") as log:
                        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.folder,
                                                   stdout=log, stderr=subprocess.STDOUT)
                    running[process.pid] = (deck, process)
                pid, status, usage = os.wait4(-1, 0)
                if pid not in running:
                    continue
                deck, process = running.pop(pid)
                process.returncode = os.waitstatus_to_exitcode(status)
                self.cpu[deck.name] = usage.ru_utime + usage.ru_stime
                print(f"coefficients: {deck.name} took {self.cpu[deck.name]:.1f} s of CPU", file=sys.stderr)
                logs[deck] = deck.with_suffix(".log").read_text(errors="replace")
                trouble = [line.strip() for line in logs[deck].splitlines() if TROUBLE.search(line)]
                if process.returncode or trouble:
                    raise SystemExit(f"coefficients: {deck.name} failed: "
                                     f"{(trouble or ['exit code %d' % process.returncode])[0]}")
        finally:
            for deck, process in running.values():
                os.kill(process.pid, signal.SIGTERM)
                process.wait()
        return logs


def figure(deck, log, name):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.M | re.I)
    try:
        value = float(found[-1])
    except (IndexError, ValueError):
        value = math.nan
    if not math.isfinite(value):
        raise SystemExit(f"coefficients: {deck.name} gave no {name}")
    return value


def figures(deck, log, names):
    return {name: figure(deck, log, name) for name in names}


# LNA GAIN

def lna_deck(runner):
    body = f"""
.include {ROOT}/benches/package.sp
.include {ROOT}/cells/sapiq.sp

* SUPPLY, REFERENCE AND CONTROLS
vdd vdd 0 {{vdd}}
xref iref vdd refsource
.param cal=0
xcontrols trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5
+ spare sel_q az clk blk_en 0 controls vlogic={{vdd}}
vcal cal_drive 0 {{cal*vdd}}
rcal cal_drive cal_en 200

* LO PORTS AT REST
rlo_ip lo_ip 0 50
rlo_in lo_in 0 50
rlo_qp lo_qp 0 50
rlo_qn lo_qn 0 50
{AC_PORT.format(p="in_p", n="in_n")}
* FRONT-END
xpackage in_p in_n rf_p rf_n package
{trimsearch.FRONT_END}"""
    control = f"""* receive mode at the tone
{single_point(RX_HZ)}
let lna_rx = mag(v(xdut.lna_p) - v(xdut.lna_n))
print lna_rx

* calibration mode at the blocker
alterparam cal=1
reset
{single_point(BLOCKER_HZ)}
let lna_cal = mag(v(xdut.lna_p) - v(xdut.lna_n))
print lna_cal"""
    return runner.deck("lna_gain", body, control)


# MIXER INPUT DRIVE

def drive_deck(runner):
    body = f"""
vdd vdd 0 {{vdd}}
{MIXER_ALONE}{AC_PORT.format(p="rf_p", n="rf_n")}
xunit rf_p rf_n bb_p bb_n vdd vdd mixer_alone calibrate=1
"""
    control = f"""* calibration mode at the blocker
{single_point(BLOCKER_HZ)}
let drive_cal = mag(v(rf_p) - v(rf_n))
print drive_cal"""
    return runner.deck("mixer_drive", body, control)


# SHIFTS

def deviated_alters(devices, unit, deviation):
    names, parameter, value = deviation
    piece = {"delvto": (value, 0.0), "factuo": (0.0, value), "resistance": (value,)}[parameter]
    sample = draws.Draw(0, {("xmixer", name): piece for name in names}, 0.0)
    chosen = [device for device in devices if device.name in names]
    if len(chosen) != len(names):
        raise SystemExit(f"coefficients: the netlist's mixer has no {', '.join(names)}")
    return draws.alter_lines(sample, chosen, unit)


def shift_decks(runner, devices, blocker_emf_v, deviations):
    units = ["base", *deviations]
    blocker_dbm = source_dbm(blocker_emf_v)
    alters = [line for name in deviations for line in deviated_alters(devices, f"x{name}", deviations[name])]

    measures = []
    for unit in units:
        measures += [f"let diff_{unit} = v(bb_p_{unit}) - v(bb_n_{unit})",
                     f"meas tran level_{unit} avg diff_{unit} from={WINDOW_START_NS}n to={STOP_NS}n"]
    measures += ["let common_base = (v(bb_p_base) + v(bb_n_base)) / 2",
                 f"meas tran common_level avg common_base from={WINDOW_START_NS}n to={STOP_NS}n",
                 f"meas tran supply_base avg i(vmixer_base) from={WINDOW_START_NS}n to={STOP_NS}n",
                 *tone_lines("blocker", "v(rf_p_base) - v(rf_n_base)", BLOCKER_HZ, WINDOW_START_NS, STOP_NS - WINDOW_START_NS),
                 "print " + " ".join(f"level_{unit}" for unit in units) + " common_level supply_base"]
    control = "\n".join([*alters, f"tran 10p {STOP_NS}n 0", *measures])

    decks = []
    for run, blocker, phase in (("shift_off", 0, 0), ("shift_on_0", 1, 0), ("shift_on_180", 1, 180)):
        lines = ["vdd vdd 0 {vdd}", f"xblocker blk_en 0 logic level={{{blocker}*vdd}}", MIXER_ALONE,
                 "* CALIBRATION MODE AT CODE ZERO, ONE DEVIATION EACH"]
        for unit in units:
            supply = "vdd_mixer_base" if unit == "base" else "vdd"
            lines += [f"xsource_{unit} rf_p_{unit} rf_n_{unit} blk_en 0 rfsource a1=0 a2=0 "
                      f"pblocker={number(blocker_dbm)} fblocker={number(BLOCKER_HZ)} bphase={phase} vlogic={{vdd}}",
                      f"x{unit} rf_p_{unit} rf_n_{unit} bb_p_{unit} bb_n_{unit} vdd {supply} mixer_alone calibrate=1"]
        lines += ["* the reference mixer's loads draw their current through this meter",
                  "vmixer_base vdd vdd_mixer_base 0",
                  "",
                  ".option method=gear reltol=1e-4",
                  ".save " + " ".join(f"v(bb_p_{unit}) v(bb_n_{unit})" for unit in units)
                  + " v(rf_p_base) v(rf_n_base) i(vmixer_base)"]
        decks.append(runner.deck(run, "\n".join(lines), control))
    return decks, units


def shifts(decks, units, logs):
    """Shift of each mixer, the reference's common-mode step, its supply current with the blocker off
    and the blocker's amplitude at its input."""
    names = [f"level_{unit}" for unit in units] + ["common_level", "supply_base", "blocker_peak"]
    off, on_0, on_180 = (figures(deck, logs[deck], names) for deck in decks)
    step = {name: (on_0[name] + on_180[name]) / 2 - off[name] for name in names}
    blocker = (on_0["blocker_peak"] + on_180["blocker_peak"]) / 2
    return {unit: step[f"level_{unit}"] for unit in units}, step["common_level"], off["supply_base"], blocker


def shift_figures(shift, deviations):
    result = {"shift_base_v": shift["base"]}
    for name, (_, parameter, value) in deviations.items():
        suffix = "_per_v" if parameter == "delvto" else ""
        result[f"shift_{name}_v{suffix}"] = (shift[name] - shift["base"]) / value
    return result


# TRIM

def trim_runs():
    """(label, sign, magnitude) of each .ac run of the trim deck."""
    codes = sorted({*FIT_CODES, *CHECK_CODES, FULL_SCALE})
    return [("zero", 0, 0), *((f"p{code}", 0, code) for code in codes), *((f"n{code}", 1, code) for code in codes)]


def trim_deck(runner, devices):
    body = f"""
* SUPPLY AND RF PORTS AT REST
vdd vdd 0 {{vdd}}
rrf_p rf_p 0 50
rrf_n rf_n 0 50
{MIXER_ALONE}
* RECEIVE MODE
.param sign=0 magnitude=0
xunit rf_p rf_n bb_p bb_n vdd vdd mixer_alone calibrate=0 trim_sign={{sign}} trim_magnitude={{magnitude}}

* PROBE
* Equal AC currents into both outputs stand for the transconductors' common-mode IM2 current.
iprobe_p 0 bb_p dc 0 ac 1
iprobe_n 0 bb_n dc 0 ac 1
"""
    # lin 3 ends on the beat, while lin 2 gives a single point (doc/notes/ac-two-points.md)
    sweep = f"ac lin 3 100 {number(BEAT_HZ)}"
    lines = []
    for label, sign, magnitude in trim_runs():
        lines += [f"alterparam sign={sign}", f"alterparam magnitude={magnitude}", "reset", sweep]
        lines += read_outputs(label)

    # the p load skewed as the shift runs skew it, both parts together
    lines += ["alterparam sign=0", "alterparam magnitude=0", "reset",
              *deviated_alters(devices, "xunit", DEVIATIONS["load"]), sweep]
    lines += read_outputs("skew")
    return runner.deck("trim", body, "\n".join(lines))


def read_outputs(label):
    names = [f"{label}_{side}_{point}_{part}" for side in "pn" for point in ("dc", "beat") for part in ("re", "im")]
    lines = []
    for name in names:
        _, side, point, part = name.rsplit("_", 3)
        index = 0 if point == "dc" else 2
        lines.append(f"let {name} = {'real' if part == 're' else 'imag'}(v(bb_{side})[{index}])")
    return lines + ["print " + " ".join(names)]


def trim_figures(deck, log):
    def value(label, side, point):
        return complex(figure(deck, log, f"{label}_{side}_{point}_re"), figure(deck, log, f"{label}_{side}_{point}_im"))

    result = {"load_ohm": value("zero", "p", "dc").real}
    for side, suffix in (("p", ""), ("n", "_n")):
        drop = {code: (value("zero", side, "dc") - value(f"{side}{code}", side, "dc")).real
                for code in sorted({*FIT_CODES, *CHECK_CODES})}
        # dR(n) = upper^2 / (upper + unit/n), so 1/dR is linear in 1/n
        low, high = FIT_CODES
        slope = (1 / drop[low] - 1 / drop[high]) / (1 / low - 1 / high)
        upper = 1 / (1 / drop[high] - slope / high)
        unit = slope * upper ** 2
        result[f"upper{suffix}_ohm"] = upper
        result[f"unit{suffix}_ohm"] = unit
        for code in CHECK_CODES:
            fitted = upper ** 2 / (upper + unit / code)
            result[f"fit{suffix}_error_{code}_pct"] = 100 * (fitted / drop[code] - 1)

    def beat_ratio(label, side):
        step = {point: value(label, side, point) - value("zero", side, point) for point in ("dc", "beat")}
        return step["beat"] / step["dc"]

    trim = beat_ratio(f"p{FULL_SCALE}", "p")
    skew = beat_ratio("skew", "p")
    result |= {"trim_beat_re": trim.real, "trim_beat_im": trim.imag,
               "load_beat_re": skew.real, "load_beat_im": skew.imag}
    return result


# RECEIVE-MODE BEATS

def beat_decks(runner, devices, tone_emf_v, deviations):
    """One receive-mode two-tone run of a mixer alone for the reference, each deviation and the trim."""
    decks = {}
    units = {"base": ([], 0), **{name: (deviations[name], 0) for name in deviations}, "trim": ([], BEAT_TRIM_CODE)}
    for unit, (deviation, magnitude) in units.items():
        alters = deviated_alters(devices, "xunit", deviation) if deviation else []
        body = f"""
vdd vdd 0 {{vdd}}
vblocker blk_en 0 0
{MIXER_ALONE}
* RECEIVE MODE, TWO TONES
xsource rf_p rf_n blk_en 0 rfsource ptone={number(source_dbm(tone_emf_v))} f1={number(RX_HZ)} a1=1 f2={number(RX_HZ + BEAT_HZ)} a2=1 vlogic={{vdd}}
xunit rf_p rf_n bb_p bb_n vdd vdd mixer_alone calibrate=0 trim_sign=0 trim_magnitude={magnitude}

.option method=gear reltol=1e-4
.save v(bb_p) v(bb_n) v(rf_p) v(rf_n)
"""
        waves = "v(bb_p) v(bb_n) v(rf_p) v(rf_n)"
        control = "\n".join([*alters,
                             f"tran {SAMPLE_PS}p {BEAT_SETTLE_NS + RECORD_NS}n {BEAT_SETTLE_NS}n {BEAT_MAX_STEP_PS}p",
                             f"linearize {waves}", "set wr_singlescale", "set wr_vecnames",
                             f"wrdata beat_{unit}.dat {waves}"])
        decks[unit] = runner.deck(f"beat_{unit}", body, control)
    return decks


def beat_record(path):
    """IM2 phasor at the beat, its margin over the floor and the first tone's amplitude at the mixer input."""
    try:
        table = spectrum.read_wrdata(path)
        output, drive = spectrum.coherent_record(
            table.column("time"), [table.differential("bb_p", "bb_n"), table.differential("rf_p", "rf_n")],
            RECORD_NS, SAMPLE_PS, source=path, detrend=True)
        output = spectrum.coherent_spectrum(output, RECORD_NS)
        tones = spectrum.two_tone(output, TONE_DBM, BASEBAND_HZ, SECOND_BASEBAND_HZ, str(path))
        input_v = spectrum.coherent_spectrum(drive, RECORD_NS).amplitude(RX_HZ)
    except spectrum.MeasureError as error:
        raise SystemExit(f"coefficients: {error}") from None
    return output.phasor(BEAT_HZ), tones.iip2.margin_db, input_v


def beat_figures(folder, decks, deviations, result):
    """Each mechanism's beat in the model's frame: the trim unit's step fixes the scale and phase in
    which the trim's beat is trim_beat * shift_load * trim, and every other unit is read in it."""
    import calibration

    records = {unit: beat_record(Path(folder) / f"beat_{unit}.dat") for unit in decks}
    # The reference mixer's own beat may sit at the floor, because it is small against every
    # deviation's, so only the deviated and trimmed units must stand clear of it.
    for unit, (_, margin, _) in records.items():
        if unit != "base" and margin < spectrum.BOUND_MARGIN_DB:
            raise SystemExit(f"coefficients: the beat of unit {unit} stands only {margin:.1f} dB over its floor")
    base = records["base"][0]
    trim = calibration.trim_of_code(BEAT_TRIM_CODE, result)
    frame = complex(result["trim_beat_re"], result["trim_beat_im"]) * result["shift_load_v"] * trim
    scale = frame / (records["trim"][0] - base)
    figures = {"beat_base_v": scale * base}
    for name, (_, parameter, value) in deviations.items():
        suffix = "_per_v" if parameter == "delvto" else ""
        figures[f"beat_{name}_v{suffix}"] = scale * (records[name][0] - base) / value
    flat = {}
    for name, value in figures.items():
        flat[f"{name}_re"], flat[f"{name}_im"] = value.real, value.imag
    flat["beat_tone_input_v"] = records["base"][2]
    flat["beat_base_margin_db"] = records["base"][1]
    flat["beat_margin_min_db"] = min(margin for unit, (_, margin, _) in records.items() if unit != "base")
    return flat


# FRONT-END TWO-TONE RUN

def two_tone_deck(runner, max_step_ps=MAX_STEP_PS):
    """Both tones through the package into the whole front-end, receive mode at code zero."""
    body = trimsearch.front_end(((0, 0), (0, 0)), calibrate=False, tones=True, start=True)
    body += ".save v(xdut.lna_p) v(xdut.lna_n)\n"
    waves = "v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(xdut.lna_p) v(xdut.lna_n)"
    control = f"""tran {SAMPLE_PS}p {SETTLE_NS + RECORD_NS}n {SETTLE_NS}n {max_step_ps}p
linearize {waves}
set wr_singlescale
set wr_vecnames
wrdata two_tone.dat {waves}"""
    return runner.deck("two_tone", body, control)


def two_tone_figures(path):
    """IIP3 of I and Q, and the conversion gain of each mixer from its input (lna_p - lna_n) to its
    output, both at the first tone."""
    try:
        channel_i, channel_q = spectrum.read_two_tone(path, TONE_DBM, BASEBAND_HZ, SECOND_BASEBAND_HZ,
                                                      RECORD_NS, SAMPLE_PS)
        table = spectrum.read_wrdata(path)
        (drive,) = spectrum.coherent_record(table.column("time"), [table.differential("xdut.lna_p", "xdut.lna_n")],
                                            RECORD_NS, SAMPLE_PS, source=path)
        input_v = spectrum.coherent_spectrum(drive, RECORD_NS).amplitude(RX_HZ)
    except spectrum.MeasureError as error:
        raise SystemExit(f"coefficients: {error}") from None
    if not input_v > 0:
        raise SystemExit(f"coefficients: no tone at the mixer input in {path}")
    return {
        "input_v": input_v,
        "gain_vv": {"i": 10 ** (channel_i.tone_db / 20) / input_v, "q": 10 ** (channel_q.tone_db / 20) / input_v},
        "iip3": {"i": channel_i.iip3, "q": channel_q.iip3},
        "worse": spectrum.worse_intercept(channel_i.iip3, channel_q.iip3),
    }


def third_order(two_tone, a_rx_v):
    """gain_low_vv and k3_v_per_v3 from the two-tone figures.

    The lower gain of I and Q is taken. k3 puts the intercept, sqrt(gain / k3) at the mixer input,
    on the worse channel's IIP3 referred to the mixer input through a_rx, so that the model's
    IIP3 is the front-end's.
    """
    worse = two_tone["worse"]
    if worse.bound:
        raise SystemExit(f"coefficients: IM3 {worse.channel} stands {worse.margin_db:.1f} dB over the floor, "
                         "so its IIP3 is only a bound")
    gain = min(two_tone["gain_vv"].values())
    intercept_v = a_rx_v * 10 ** (worse.dbm / 20)
    return {"gain_low_vv": gain, "k3_v_per_v3": gain / intercept_v ** 2}


def tone_lines(name, wave, frequency, start_ns, length_ns):
    """Lines that print name_peak, the peak amplitude of one tone of wave, by a DFT over the whole
    periods of the tone that fit in the window."""
    span = math.floor(frequency * length_ns * 1e-9 + 1e-6) / frequency
    window = f"from={start_ns}n to={number(start_ns * 1e-9 + span)}"
    return [f"let {name} = {wave}",
            f"let {name}_cos = {name} * cos(2 * pi * {number(frequency)} * time)",
            f"let {name}_sin = {name} * sin(2 * pi * {number(frequency)} * time)",
            f"meas tran {name}_cos_integral integ {name}_cos {window}",
            f"meas tran {name}_sin_integral integ {name}_sin {window}",
            f"let {name}_peak = 2 / {number(span)} * sqrt({name}_cos_integral^2 + {name}_sin_integral^2)",
            f"print {name}_peak"]


# WHOLE SET

def measure(folder, header, netlist, beats=False):
    runner = Runner(folder, header, netlist)
    devices = draws.mixer_devices(draws.read_netlist(netlist))
    result = {}

    # LNA gain and the mixer's drive from the source
    lna, drive = lna_deck(runner), drive_deck(runner)
    logs = runner.run([lna, drive])
    result["a_rx_v"] = figure(lna, logs[lna], "lna_rx") * emf_0dbm()
    result["a_cal_v"] = figure(lna, logs[lna], "lna_cal") * emf_0dbm()
    result["blocker_v"] = result["a_cal_v"] * 10 ** (BLOCKER_DBM / 20)
    drive_cal = figure(drive, logs[drive], "drive_cal")

    # two tones, shifts and trim, the longest run first
    two_tone = two_tone_deck(runner)
    decks, units = shift_decks(runner, devices, result["blocker_v"] / drive_cal, DEVIATIONS)
    trim = trim_deck(runner, devices)
    beat = beat_decks(runner, devices, result["blocker_v"] / drive_cal / 2, DEVIATIONS) if beats else {}
    logs = runner.run([two_tone, *beat.values(), *decks, trim])

    shift, common, supply, blocker = shifts(decks, units, logs)
    if abs(blocker / result["blocker_v"] - 1) > BLOCKER_TOLERANCE:
        raise SystemExit(f"coefficients: the blocker reached the mixer at {blocker:.5g} V, not {result['blocker_v']:.5g} V")
    result["blocker_input_v"] = blocker
    result |= shift_figures(shift, DEVIATIONS)
    result["cm_step_v"] = common
    result |= trim_figures(trim, logs[trim])
    if beats:
        result |= beat_figures(runner.folder, beat, DEVIATIONS, result)
        result["cpu_beat_runs_s"] = sum(runner.cpu[deck.name] for deck in beat.values())
    # the meter carries both loads of the reference mixer
    result["load_current_a"] = supply / 2
    tones = two_tone_figures(runner.folder / "two_tone.dat")
    result |= third_order(tones, result["a_rx_v"])
    print(f"coefficients: IIP3 {tones['iip3']['i'].dbm:.2f} dBm in I and {tones['iip3']['q'].dbm:.2f} dBm in Q, "
          f"IM3 {tones['worse'].margin_db:.1f} dB over the floor", file=sys.stderr)
    print(f"coefficients: {sum(runner.cpu.values()):.1f} s of CPU in all", file=sys.stderr)
    return result


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"coefficients: {name} is not set")
    return value


def main():
    result = measure(setting("SIGNOFF_DIR"), setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST"))
    for name, value in result.items():
        print(f"{name} = {value:.8g}")


if __name__ == "__main__":
    main()
