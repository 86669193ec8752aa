#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_params.py: loop model parameters, read, completed and written
# ---------------------------------------------------------------------------
"""Parameters of the real-number loop model at one corner.

A parameter file holds the figures typed from the block benches, one
``name = value`` a line and ``band K = P0 P511`` for each band measured.
``resolve`` completes the band table and gives the figures that the
SystemVerilog model reads, and ``write_model_file`` writes them in the
plain form of ``model/dco_model.sv`` and ``model/tdc_model.sv``.
"""
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

BANDS       = 31
FINE_MAX    = 511
SEGMENT     = 32
REF_PS      = 20000.0
HEADER      = "vertile_model_parameters 1"
DELAY_STEPS = 31
TRIMS       = 4

NUMBERS = {
    "f_min_mhz", "f_max_mhz", "fine_step_ps", "fine_step_band", "fine_step_code",
    "tdc_lsb_ps", "tdc_offset_ps", "tdc_code_min_ps", "tdc_code_max_ps",
    "divider_latency_ps", "divider_n_min", "divider_n_max",
    "enable_gate_ps", "delay_step_ps", "replica_offset_ps", "x_schematic", "code_take_ps",
}
WORDS = {"corner"}


class ParameterError(Exception):
    pass


@dataclass
class Parameters:
    corner: str
    bands: dict
    values: dict
    measured: set = field(default_factory=set)
    segment_excess: float = 0.0

    def __getattr__(self, name):
        values = self.__dict__.get("values", {})
        if name in values:
            return values[name]
        raise AttributeError(name)

    # ------------------------------------------------------------- DCO law
    def weight(self, fine):
        """Fine units of code F, each segment carrying its excess."""
        return fine + self.segment_excess * (fine // SEGMENT)

    def period(self, coarse, fine):
        if not 0 <= coarse < BANDS or not 0 <= fine <= FINE_MAX:
            raise ParameterError(f"code ({coarse}, {fine}) out of range")
        slow, fast = self.bands[coarse]
        return slow - (slow - fast) * self.weight(fine) / self.weight(FINE_MAX)

    def compensation(self, coarse):
        """Smallest X with P(K + 1, X) at most P(K, 511), or None."""
        limit = self.period(coarse, FINE_MAX)
        for code in range(FINE_MAX + 1):
            if self.period(coarse + 1, code) <= limit:
                return code
        return None

    def lock_code(self, period, x_code):
        """(K, F) whose period is nearest the target within the bands of X."""
        best = None
        for coarse in range(BANDS):
            low = x_code if coarse > 0 else 0
            for fine in range(low, FINE_MAX + 1):
                miss = abs(self.period(coarse, fine) - period)
                if best is None or miss < best[0]:
                    best = (miss, coarse, fine)
        return best[1], best[2]


# ======================================================================= reading
LINE = re.compile(r"^\s*(band\s+(\d+)|\w+)\s*=\s*(.*?)\s*$")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ParameterError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ParameterError(f"{where}: '{text}' is not finite")
    return value


def read(path):
    """Parameters from a parameter file; every figure must be present once."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such parameter file")
    corner, bands, values = None, {}, {}
    for index, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        where = f"{path.name}:{index}"
        match = LINE.match(line)
        if not match:
            raise ParameterError(f"{where}: unreadable line '{raw.strip()}'")
        name, band, text = match.groups()
        if band is not None:
            coarse = int(band)
            words = text.split()
            if not 0 <= coarse < BANDS or len(words) != 2 or coarse in bands:
                raise ParameterError(f"{where}: bad band line '{raw.strip()}'")
            slow, fast = (number(word, where) for word in words)
            if not 0 < fast < slow:
                raise ParameterError(f"{where}: band {coarse} must be faster at F = 511")
            bands[coarse] = (slow, fast)
        elif name in WORDS:
            if corner is not None:
                raise ParameterError(f"{where}: corner given twice")
            corner = text
        elif name in NUMBERS:
            if name in values:
                raise ParameterError(f"{where}: {name} given twice")
            values[name] = number(text, where)
        else:
            raise ParameterError(f"{where}: unknown parameter '{name}'")
    missing = sorted(NUMBERS - set(values)) + ([] if corner else ["corner"])
    if missing:
        raise ParameterError(f"{path}: missing {', '.join(missing)}")
    if not bands:
        raise ParameterError(f"{path}: no band measured")
    return resolve(Parameters(corner=corner, bands=bands, values=values))


# ======================================================================= completion
def resolve(parameters):
    """Complete the band table and set the segment excess.

    Bands below the lowest one measured are filled in straight between band
    0 at F = 0 (from f_min) and that band, each with its fine range. Bands
    above it must all be measured.
    """
    measured = dict(parameters.bands)
    lowest = min(measured)
    missing = [coarse for coarse in range(lowest, BANDS) if coarse not in measured]
    if missing:
        raise ParameterError(f"bands {missing} are missing above band {lowest}")
    slowest = 1e6 / parameters.f_min_mhz
    low_slow, low_fast = measured[lowest]
    if lowest > 0:
        if slowest <= low_slow:
            raise ParameterError("f_min is not below the lowest band measured")
        for coarse in range(lowest):
            slow = slowest + (low_slow - slowest) * coarse / lowest
            measured[coarse] = (slow, slow - (low_slow - low_fast))
    elif abs(low_slow - slowest) > 0.01 * slowest:
        raise ParameterError("f_min does not match band 0 at F = 0")
    if abs(1e6 / measured[BANDS - 1][1] - parameters.f_max_mhz) > 0.01 * parameters.f_max_mhz:
        raise ParameterError("f_max does not match band 30 at F = 511")

    parameters.bands = measured
    parameters.measured = set(parameters.bands) - set(range(lowest))
    parameters.segment_excess = segment_excess(parameters)

    if not 0 < parameters.tdc_code_min_ps <= parameters.tdc_lsb_ps <= parameters.tdc_code_max_ps:
        raise ParameterError("TDC code widths must bracket the step")
    if not 1 <= parameters.divider_n_min <= parameters.divider_n_max:
        raise ParameterError("divider range is empty")
    return parameters


def segment_excess(parameters):
    """Extra units a segment carries over 32 binary units.

    Set so that the step into a segment, in the band of the largest fine
    step, equals that step: range (1 + e) / (511 + 15 e) = step.
    """
    band = int(parameters.fine_step_band)
    code = int(parameters.fine_step_code)
    if band not in parameters.bands or (code + 1) % SEGMENT:
        raise ParameterError("the largest fine step must lie at a segment edge of a band")
    slow, fast = parameters.bands[band]
    span = slow - fast
    step = parameters.fine_step_ps
    segments = FINE_MAX // SEGMENT
    if not span / FINE_MAX <= step < span / segments:
        raise ParameterError("largest fine step is out of reach of the band's range")
    return (step * FINE_MAX - span) / (span - segments * step)


# ======================================================================= relock settings
def relock_setting(parameters, ratio):
    """Delay select and trim that put the first fb nearest zero lead.

    The ring gives its first edge the enable gate plus half a period after
    the delay line. The counter ends its first count N - trim edges later,
    and the retime flop passes fb on at the edge after that, with the
    divider latency. Returns (select, trim, residue in ps), the residue
    being the first fb's lead over the next REF edge.
    """
    period = REF_PS / ratio
    best = None
    for trim in range(TRIMS):
        wanted = (REF_PS - parameters.enable_gate_ps - period / 2 - (ratio - trim) * period
                  - parameters.divider_latency_ps)
        select = round(wanted / parameters.delay_step_ps)
        if not 0 <= select < DELAY_STEPS:
            continue
        residue = wanted - select * parameters.delay_step_ps
        if best is None or abs(residue) < abs(best[2]):
            best = (select, trim, residue)
    if best is None:
        raise ParameterError(f"no delay select reaches N = {ratio}")
    return best


# ======================================================================= register settings
LOOP_GAIN     = 0.21
BETA_OVER_ALPHA = 128 / 3680
RATIOS        = range(8, 17)


def fine_gain(parameters, ratio):
    """Mean fine step (ps a code) of the band that holds the ratio's period."""
    coarse, _ = parameters.lock_code(REF_PS / ratio, int(parameters.x_schematic))
    slow, fast = parameters.bands[coarse]
    return (slow - fast) / FINE_MAX


def gains(parameters, ratio):
    """alpha, beta and FLL words at the design loop gain, 1/256 code a TDC step."""
    codes_per_step = parameters.tdc_lsb_ps / (ratio * fine_gain(parameters, ratio))
    alpha = round(256 * LOOP_GAIN * codes_per_step)
    return alpha, max(1, round(alpha * BETA_OVER_ALPHA)), round(256 * codes_per_step)


def register_writes(parameters):
    """(address, word) pairs of the gain table."""
    writes = []
    for ratio in RATIOS:
        alpha, beta, fll = gains(parameters, ratio)
        for base, word in ((0x10, alpha), (0x20, beta), (0x30, fll)):
            if not 0 < word < 4096:
                raise ParameterError(f"gain word {word} at N = {ratio} does not fit 12 bits")
            writes.append((base + ratio - 8, word))
    return writes


def relock_words(parameters):
    """RELOCK register word for each ratio from 8 to 16."""
    words = []
    for ratio in RATIOS:
        select, trim, _ = relock_setting(parameters, ratio)
        words.append(trim << 8 | select)
    return words


def worst_relock_ratio(parameters):
    """Ratio whose best delay select leaves the largest residue."""
    return max(RATIOS, key=lambda ratio: (abs(relock_setting(parameters, ratio)[2]), ratio))


def write_register_file(writes, path):
    """One hexadecimal word a line, address in bits 21:16."""
    Path(path).write_text("".join(f"{address << 16 | word:06x}\n" for address, word in writes))


def write_relock_file(words, path):
    Path(path).write_text("".join(f"{word:04x}\n" for word in words))


# ======================================================================= model file
def write_model_file(parameters, path):
    lines = [HEADER, f"corner {parameters.corner}"]
    for coarse in range(BANDS):
        slow, fast = parameters.bands[coarse]
        lines.append(f"band {coarse} {slow:.4f} {fast:.4f}")
    lines += [
        f"segment_excess {parameters.segment_excess:.6f}",
        f"tdc_offset_ps {parameters.tdc_offset_ps:.4f}",
        f"tdc_code_min_ps {parameters.tdc_code_min_ps:.4f}",
        f"tdc_code_max_ps {parameters.tdc_code_max_ps:.4f}",
        f"tdc_lsb_ps {parameters.tdc_lsb_ps:.4f}",
        f"divider_latency_ps {parameters.divider_latency_ps:.4f}",
        f"enable_gate_ps {parameters.enable_gate_ps:.4f}",
        f"code_take_ps {parameters.code_take_ps:.4f}",
        f"delay_step_ps {parameters.delay_step_ps:.4f}",
        f"replica_offset_ps {parameters.replica_offset_ps:.4f}",
        "end",
    ]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv):
    if len(argv) != 3:
        print("usage: model_params.py PARAMETER_FILE MODEL_FILE", file=sys.stderr)
        return 2
    try:
        parameters = read(argv[1])
        write_model_file(parameters, argv[2])
    except ParameterError as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
