import itertools
import math
import os
import sys
from dataclasses import dataclass

import numpy as np

RECORD_NS = 200.0
STEP_PS = 10.0
TONE1_HZ = 25e6
TONE2_HZ = 45e6
FLOOR_LOW_HZ = 5e6
FLOOR_HIGH_HZ = 1e9
FLOOR_NEAR_HZ = 100e6  # the products next to DC are also held to the floor up to here
FLOOR_ORDER = 3
FLOOR_NEAR_ORDER = 5  # the circuit's own fifth-order products fill a third of the bins next to DC
BOUND_MARGIN_DB = 20.0  # a product closer than this to the floor only bounds the intercept
TONE_ABOVE_FLOOR_DB = 20.0
TONE_MATCH_DB = 1.0
TINY_VOLTS = 1e-30  # keeps an exactly empty bin finite in dB


class MeasureError(Exception):
    pass


# SETTINGS

class Settings(dict):
    def __init__(self, path, values):
        super().__init__(values)
        self.path = path

    def need(self, key):
        if key not in self:
            raise MeasureError(f"{self.path}: missing setting {key}")
        return self[key]


def read_settings(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read settings ({error.strerror})") from None

    values = {}
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text[0] in "#*":
            continue
        key, sign, value = text.partition("=")
        key = key.strip()
        if not sign or not key or " " in key:
            raise MeasureError(f"{path}:{number}: expected 'key = value', got {line!r}")
        try:
            parsed = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: {key} is not a number: {value.strip()!r}") from None
        if not math.isfinite(parsed):
            raise MeasureError(f"{path}:{number}: {key} is not finite")
        if key in values:
            raise MeasureError(f"{path}:{number}: {key} is set twice")
        values[key] = parsed
    return Settings(path, values)


# WRDATA FILES

class Table:
    def __init__(self, path, columns):
        self.path = path
        self.columns = columns

    def column(self, name):
        name = name.lower()
        for key in (name, f"v({name})"):
            if key in self.columns:
                return self.columns[key]
        raise MeasureError(f"{self.path}: no column {name} (has {', '.join(self.columns)})")

    def differential(self, positive, negative):
        return self.column(positive) - self.column(negative)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read data ({error.strerror})") from None

    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: empty file")
    header_line, names = rows[0]
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path}:{header_line}: no header of vector names (set wr_vecnames)")
    names = [name.lower() for name in names]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}:{header_line}: a column name repeats (set wr_singlescale)")
    if len(rows) < 2:
        raise MeasureError(f"{path}: no data rows")

    # Parse all rows at once, and fall back to a row-by-row pass only to name a bad line.
    width = len(names)
    for number, fields in rows[1:]:
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, the header has {width}")
    try:
        data = np.array([fields for _, fields in rows[1:]], dtype=float)
    except ValueError:
        for number, fields in rows[1:]:
            for field in fields:
                if not _is_number(field):
                    raise MeasureError(f"{path}:{number}: not a number: {field!r}") from None
        raise MeasureError(f"{path}: unreadable numbers") from None
    bad = np.argwhere(~np.isfinite(data))
    if len(bad):
        number = rows[1 + bad[0][0]][0]
        raise MeasureError(f"{path}:{number}: value is not finite")

    return Table(path, {name: data[:, index] for index, name in enumerate(names)})


# COHERENT RECORD

def coherent_record(time, signals, record_ns=RECORD_NS, step_ps=STEP_PS, source="record", detrend=False):
    """Check that time spans exactly record_ns in uniform steps of step_ps, both ends included,
    and return the signals without their last sample, with their drift taken out if detrend is set."""
    time = np.asarray(time, dtype=float)
    step = step_ps * 1e-12
    record = record_ns * 1e-9
    count = round(record / step)
    if abs(count * step - record) > 1e-6 * step:
        raise MeasureError(f"{source}: {record_ns} ns is not a whole number of {step_ps} ps steps")
    if len(time) != count + 1:
        span = (time[-1] - time[0]) * 1e9 if len(time) > 1 else 0.0
        raise MeasureError(
            f"{source}: {len(time)} samples over {span:.4f} ns, a {record_ns:g} ns record "
            f"in {step_ps:g} ps steps has {count + 1}")

    # Nine printed digits leave about 1e-4 of a step of jitter at a microsecond.
    steps = np.diff(time)
    worst = np.argmax(np.abs(steps - step))
    if abs(steps[worst] - step) > 0.01 * step:
        raise MeasureError(
            f"{source}: non-uniform samples, step {steps[worst] * 1e12:.4f} ps at "
            f"{time[worst] * 1e9:.4f} ns (run linearize)")
    span = time[-1] - time[0]
    if abs(span - record) > 0.01 * step:
        raise MeasureError(f"{source}: record spans {span * 1e9:.6f} ns, not {record_ns:g} ns")

    signals = [np.asarray(signal, dtype=float) for signal in signals]
    if detrend:
        signals = [remove_drift(signal) for signal in signals]
    return [signal[:count] for signal in signals]


def remove_drift(samples):
    """Subtract the straight line through the first and the last sample.

    In periodic steady state the last sample repeats the first, so the line is what is left of a
    slow settling. Left in, the rectangular window spreads it as 1/f, onto the products next to DC
    most of all."""
    samples = np.asarray(samples, dtype=float)
    if len(samples) < 2:
        raise MeasureError("a drift needs at least two samples")
    return samples - (samples[-1] - samples[0]) * np.arange(len(samples)) / (len(samples) - 1)


# SPECTRUM

class Spectrum:
    """Peak-amplitude phasors of a coherent record, rectangular window."""

    def __init__(self, samples, record_s):
        samples = np.asarray(samples, dtype=float)
        n = len(samples)
        if n < 2:
            raise MeasureError("a spectrum needs at least two samples")
        phasors = np.fft.rfft(samples) / n
        phasors[1:] *= 2
        if n % 2 == 0:
            phasors[-1] /= 2
        self.phasors = phasors
        self.resolution_hz = 1.0 / record_s

    @property
    def nyquist_hz(self):
        return (len(self.phasors) - 1) * self.resolution_hz

    def bin(self, freq_hz):
        position = freq_hz / self.resolution_hz
        index = round(position)
        if abs(position - index) > 1e-6:
            raise MeasureError(
                f"{freq_hz / 1e6:g} MHz is not on the {self.resolution_hz / 1e6:g} MHz bin grid")
        if index < 0 or index >= len(self.phasors):
            raise MeasureError(
                f"no bin at {freq_hz / 1e6:g} MHz (Nyquist is {self.nyquist_hz / 1e6:g} MHz)")
        return index

    def phasor(self, freq_hz):
        return complex(self.phasors[self.bin(freq_hz)])

    def amplitude(self, freq_hz):
        return abs(self.phasors[self.bin(freq_hz)])

    def level_db(self, freq_hz):
        return level_db(self.amplitude(freq_hz))

    def levels_db(self):
        return 20 * np.log10(np.maximum(np.abs(self.phasors), TINY_VOLTS))


def coherent_spectrum(samples, record_ns=RECORD_NS):
    return Spectrum(samples, record_ns * 1e-9)


def level_db(amplitude):
    return 20 * math.log10(max(amplitude, TINY_VOLTS))


def read_iq(path, record_ns=RECORD_NS, step_ps=STEP_PS):
    """Spectra of the baseband I and Q outputs in a wrdata file."""
    table = read_wrdata(path)
    i, q = coherent_record(
        table.column("time"),
        [table.differential("bb_ip", "bb_in"), table.differential("bb_qp", "bb_qn")],
        record_ns, step_ps, source=path, detrend=True)
    return coherent_spectrum(i, record_ns), coherent_spectrum(q, record_ns)


# GAIN AND IMAGE REJECTION

def available_peak_volts(pin_dbm, source_ohm):
    return math.sqrt(2 * source_ohm * 10 ** ((pin_dbm - 30) / 10))


def conversion_gain_db(amplitude, pin_dbm, source_ohm):
    return level_db(amplitude) - level_db(available_peak_volts(pin_dbm, source_ohm))


def image_rejection_db(i_phasor, q_phasor):
    """Image rejection of an I/Q pair at a tone above the LO, where Q leads I by 90 degrees."""
    wanted = abs(i_phasor - 1j * q_phasor)
    image = abs(i_phasor + 1j * q_phasor)
    return level_db(wanted) - level_db(image)


# FLOOR AND TONES

def mixing_products(tones_hz, order=FLOOR_ORDER):
    """Frequencies |sum of c_k f_k| for integer c_k with 1 <= sum |c_k| <= order."""
    products = set()
    for weights in itertools.product(range(-order, order + 1), repeat=len(tones_hz)):
        if 1 <= sum(abs(weight) for weight in weights) <= order:
            products.add(abs(sum(weight * tone for weight, tone in zip(weights, tones_hz))))
    return sorted(products)


def numerical_floor_db(spectrum, tones_hz, order=FLOOR_ORDER, low_hz=FLOOR_LOW_HZ, high_hz=FLOOR_HIGH_HZ):
    """Median power, in dB of amplitude, of the bins from low_hz to high_hz that hold
    neither DC, a tone nor a mixing product of the tones up to the given order."""
    first = max(1, math.ceil(low_hz / spectrum.resolution_hz - 1e-6))
    last = min(len(spectrum.phasors) - 1, math.floor(high_hz / spectrum.resolution_hz + 1e-6))
    keep = np.zeros(len(spectrum.phasors), dtype=bool)
    keep[first:last + 1] = True
    for freq in mixing_products(tones_hz, order):
        position = freq / spectrum.resolution_hz
        if abs(position - round(position)) < 1e-6 and round(position) < len(keep):
            keep[round(position)] = False
    if not keep.any():
        raise MeasureError(
            f"no bins left for the floor between {low_hz / 1e6:g} and {high_hz / 1e6:g} MHz")
    power = np.median(np.abs(spectrum.phasors[keep]) ** 2)
    return 10 * math.log10(max(power, TINY_VOLTS ** 2))


def check_tones(spectrum, tones_hz, floor_db, high_hz=FLOOR_HIGH_HZ, channel=""):
    """The tones must be the strongest bins above DC up to high_hz, and stand clear of the floor."""
    label = f" in {channel}" if channel else ""
    bins = [spectrum.bin(freq) for freq in tones_hz]
    last = min(len(spectrum.phasors) - 1,
               max(max(bins), math.floor(high_hz / spectrum.resolution_hz + 1e-6)))
    amplitudes = np.abs(spectrum.phasors[1:last + 1])
    strongest = set(np.argsort(amplitudes)[::-1][:len(bins)] + 1)
    if strongest != set(bins):
        found = ", ".join(f"{index * spectrum.resolution_hz / 1e6:g}" for index in sorted(strongest))
        wanted = ", ".join(f"{freq / 1e6:g}" for freq in tones_hz)
        raise MeasureError(f"the strongest bins{label} lie at {found} MHz, not at the tones {wanted} MHz")
    for freq in tones_hz:
        if spectrum.level_db(freq) - floor_db < TONE_ABOVE_FLOOR_DB:
            raise MeasureError(
                f"no tone at {freq / 1e6:g} MHz{label}, "
                f"{spectrum.level_db(freq) - floor_db:.1f} dB above the floor")


def tone_gain_db(spectrum, freq_hz, pin_dbm, source_ohm, channel=""):
    """Conversion gain of a single tone, after checking that the tone is there."""
    floor_db = numerical_floor_db(spectrum, [freq_hz])
    check_tones(spectrum, [freq_hz], floor_db, channel=channel)
    return conversion_gain_db(spectrum.amplitude(freq_hz), pin_dbm, source_ohm)


# INTERCEPTS

@dataclass(frozen=True)
class Intercept:
    dbm: float
    bound: bool  # product within BOUND_MARGIN_DB of the floor, so dbm is a lower bound
    margin_db: float  # product above the floor
    channel: str = ""


@dataclass(frozen=True)
class TwoTone:
    iip2: Intercept
    iip3: Intercept
    tone_db: float
    floor_db: float


def intercept(pin_dbm, tone_db, product_db, floor_db, order, channel=""):
    margin = product_db - floor_db
    bound = margin < BOUND_MARGIN_DB
    used = floor_db + BOUND_MARGIN_DB if bound else product_db
    return Intercept(pin_dbm + (tone_db - used) / (order - 1), bound, margin, channel)


def two_tone(spectrum, pin_dbm, f1_hz=TONE1_HZ, f2_hz=TONE2_HZ, channel=""):
    """IIP2 from the f2 - f1 product and IIP3 from the 2 f1 - f2 product, both against the f1 tone."""
    label = f" in {channel}" if channel else ""
    if f1_hz <= 0 or f2_hz <= f1_hz:
        raise MeasureError(
            f"tones swapped or misplaced: f1 = {f1_hz / 1e6:g} MHz must lie above DC "
            f"and below f2 = {f2_hz / 1e6:g} MHz")
    im2_hz = f2_hz - f1_hz
    im3_hz = 2 * f1_hz - f2_hz
    if im3_hz <= 0:
        raise MeasureError(f"the 2 f1 - f2 product falls at {im3_hz / 1e6:g} MHz, at or below DC")
    for freq in (f1_hz, f2_hz, im2_hz, im3_hz):
        spectrum.bin(freq)

    # Settling left in the record and the simulator's step errors both pile up next to DC, where
    # IM2 and IM3 lie, so the median over the whole band alone would read them as clearer than they are.
    # Next to DC the circuit's own products up to fifth order are left out, because they are real
    # and fall on bins of their own.
    floor_db = max(numerical_floor_db(spectrum, [f1_hz, f2_hz]),
                   numerical_floor_db(spectrum, [f1_hz, f2_hz], order=FLOOR_NEAR_ORDER, high_hz=FLOOR_NEAR_HZ))
    check_tones(spectrum, [f1_hz, f2_hz], floor_db, channel=channel)
    tone_db = spectrum.level_db(f1_hz)
    mismatch = spectrum.level_db(f2_hz) - tone_db
    if abs(mismatch) > TONE_MATCH_DB:
        raise MeasureError(
            f"tones{label} differ by {mismatch:.2f} dB, more than {TONE_MATCH_DB:g} dB")

    iip2 = intercept(pin_dbm, tone_db, spectrum.level_db(im2_hz), floor_db, 2, channel)
    iip3 = intercept(pin_dbm, tone_db, spectrum.level_db(im3_hz), floor_db, 3, channel)
    return TwoTone(iip2, iip3, tone_db, floor_db)


def worse_intercept(first, second):
    """The lower intercept; on a tie the exact value wins over a bound."""
    if first.dbm != second.dbm:
        return first if first.dbm < second.dbm else second
    return second if first.bound and not second.bound else first


def read_two_tone(path, pin_dbm, f1_hz=TONE1_HZ, f2_hz=TONE2_HZ, record_ns=RECORD_NS, step_ps=STEP_PS):
    i, q = read_iq(path, record_ns, step_ps)
    return (two_tone(i, pin_dbm, f1_hz, f2_hz, f"I of {path}"),
            two_tone(q, pin_dbm, f1_hz, f2_hz, f"Q of {path}"))


@dataclass(frozen=True)
class Beat:
    phasor: complex   # peak-amplitude IM2 phasor at f2 - f1, phase against the record's start
    bound: bool       # within BOUND_MARGIN_DB of the floor, so the phasor is no figure
    margin_db: float


def read_beats(path, pin_dbm, f1_hz=TONE1_HZ, f2_hz=TONE2_HZ, record_ns=RECORD_NS, step_ps=STEP_PS):
    """The IM2 phasor at the beat of I and of Q, with the same checks of the tones and floor as read_two_tone."""
    beats = []
    for channel, spectrum in zip("IQ", read_iq(path, record_ns, step_ps)):
        figures = two_tone(spectrum, pin_dbm, f1_hz, f2_hz, f"{channel} of {path}")
        beats.append(Beat(spectrum.phasor(f2_hz - f1_hz), figures.iip2.bound, figures.iip2.margin_db))
    return tuple(beats)


# BENCHES

def _tone_settings(settings):
    f1 = settings.get("f1_mhz", TONE1_HZ / 1e6) * 1e6
    f2 = settings.get("f2_mhz", TONE2_HZ / 1e6) * 1e6
    return f1, f2


def measure_rx(folder):
    settings = read_settings(os.path.join(folder, "rx.set"))
    pin = settings.need("pin_dbm")
    source_ohm = settings.need("source_ohm")
    record_ns = settings.need("record_ns")
    tone, _ = _tone_settings(settings)

    path = os.path.join(folder, "rx.dat")
    i, q = read_iq(path, record_ns)
    gain_i = tone_gain_db(i, tone, pin, source_ohm, f"I of {path}")
    gain_q = tone_gain_db(q, tone, pin, source_ohm, f"Q of {path}")

    return {
        "gain_i_db": gain_i,
        "gain_q_db": gain_q,
        "gain_db": min(gain_i, gain_q),
        "irr_db": image_rejection_db(i.phasor(tone), q.phasor(tone)),
    }


def measure_twotone(folder):
    settings = read_settings(os.path.join(folder, "twotone.set"))
    pin = settings.need("pin_dbm")
    pin_high = settings.need("pin_high_dbm")
    source_ohm = settings.need("source_ohm")
    record_ns = settings.need("record_ns")
    f1, f2 = _tone_settings(settings)

    two_path = os.path.join(folder, "twotone.dat")
    two_i, two_q = read_iq(two_path, record_ns)
    high_path = os.path.join(folder, "compress.dat")
    high_i, high_q = read_iq(high_path, record_ns)

    result_i = two_tone(two_i, pin, f1, f2, f"I of {two_path}")
    result_q = two_tone(two_q, pin, f1, f2, f"Q of {two_path}")
    iip2 = worse_intercept(result_i.iip2, result_q.iip2)
    iip3 = worse_intercept(result_i.iip3, result_q.iip3)

    # Each gain is referred to the available power of its own run.
    compression_i = (conversion_gain_db(two_i.amplitude(f1), pin, source_ohm)
                     - tone_gain_db(high_i, f1, pin_high, source_ohm, f"I of {high_path}"))
    compression_q = (conversion_gain_db(two_q.amplitude(f1), pin, source_ohm)
                     - tone_gain_db(high_q, f1, pin_high, source_ohm, f"Q of {high_path}"))

    return {
        "iip2_i_dbm": result_i.iip2.dbm,
        "iip2_q_dbm": result_q.iip2.dbm,
        "iip2_dbm": iip2.dbm,
        "iip2_bound": int(iip2.bound),
        "iip3_i_dbm": result_i.iip3.dbm,
        "iip3_q_dbm": result_q.iip3.dbm,
        "iip3_dbm": iip3.dbm,
        "iip3_bound": int(iip3.bound),
        "floor_i_db": result_i.floor_db,
        "floor_q_db": result_q.floor_db,
        "floor_db": max(result_i.floor_db, result_q.floor_db),
        "im2_above_floor_db": iip2.margin_db,
        "im3_above_floor_db": iip3.margin_db,
        "compression_i_db": compression_i,
        "compression_q_db": compression_q,
        "compression_db": max(compression_i, compression_q),
    }


BENCHES = {"rx": measure_rx, "twotone": measure_twotone}


def format_figures(figures):
    lines = []
    for name, value in figures.items():
        if isinstance(value, int):
            lines.append(f"{name} = {value}")
        elif not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        else:
            lines.append(f"{name} = {value:.4f}")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: spectrum.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        text = format_figures(BENCHES[argv[0]](folder))
    except MeasureError as error:
        print(f"spectrum.py {argv[0]}: error: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
