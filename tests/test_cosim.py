# ---------------------------------------------------------------------------
# test_cosim.py: loop logic library through d_cosim in ngspice
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import loop_bench as bench  # noqa: E402
import waveform as wave  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
COSIM = ROOT / "build" / "cosim"
REF_PERIOD = 20e-9
FIRST_EDGE = 10e-9

# ======================================================================= settings
#            5EED     X  alpha beta  N   K0   F0   H  cross_enable
SETTINGS = [0x5EED, 200, 224,   8, 16, 12, 500,  8]
# FLL gain 0 (no crossing aid), X above and below as X, no calibrated band
LATER    = [0, 200, 200, 31]

# ======================================================================= REF cycles
# Ones in the TDC word for each cycle after reset (error = 16 - ones) and the
# code (K, F) after that cycle's REF edge, worked by hand from
# delta = (alpha + beta) e[n] - alpha e[n-1] in 1/256 codes, starting at
# (12, 500.00):
#   late 4      +928   (12, 503.63)
#   early 3    -1592   (12, 497.41)   swapped gains give 500, a flipped sign 496
#   zero        +672   (12, 500.03)
#   late 16    +3712   514.53 carries to (13, 514 - 512 + X = 202.53)
#   late 8     -1728   (13, 195.78), inside X - H = 192, so it holds
#   early 16   -5504   174.28 borrows to (12, 174 + 512 - X = 486.28)
WORDS = [12, 19, 16, 0, 8, 32]
CROSSING = [(12, 503), (12, 497), (12, 500), (13, 202), (13, 195), (12, 486)]

# With crossings off the fourth cycle saturates at 511.FF and the rest follow
# from there: 511.996 - 6.75 = 505.25, then 505.25 - 21.5 = 483.75.
FROZEN = [(12, 503), (12, 497), (12, 500), (12, 511), (12, 505), (12, 483)]

# With band 12 calibrated, X above 180 and X below 190, the carry lands at
# 514 - 512 + 180 = 182.53, the hold is judged against 180 - 8 = 172 and the
# borrow lands at 154 + 512 - 180 = 486.28.
NEAR = [0, 180, 190, 12]
NEAR_CROSSING = [(12, 503), (12, 497), (12, 500), (13, 182), (13, 175), (12, 486)]

# A sixth cycle late 4 instead of early 16 moves 175.78 by -864 / 256 to
# 172.41, which holds. With an FLL gain of 256 (one code a step of drift)
# the first pair after the carry, 8 then 4, adds -4 codes: 168.41 borrows to
# (12, 168 + 512 - 180 = 500.41). A flipped sign would give (13, 176).
AIDED_WORDS = [12, 19, 16, 0, 8, 12]
UNAIDED = [(12, 503), (12, 497), (12, 500), (13, 182), (13, 175), (13, 172)]
AIDED = [(12, 503), (12, 497), (12, 500), (13, 182), (13, 175), (12, 500)]


def library():
    """Build the loop's own library, build/cosim/cosim_top.so, with make."""
    make = subprocess.run(["make", "-s", "logic"], cwd=ROOT, capture_output=True, text=True)
    assert make.returncode == 0, make.stdout + make.stderr
    headers = COSIM / "cosim_top_obj_dir"
    assert (COSIM / "cosim_top.so").is_file() and (headers / "outputs.h").is_file()
    return COSIM / "cosim_top.so", headers


def thermometer(ones):
    """TDC word, bit 31 first."""
    return ["1s" if i < ones else "0s" for i in range(31, -1, -1)]


def vectors(words):
    """d_source lines for REF, reset and the TDC word.

    REF rises at 10 ns and every 20 ns after. Reset covers the first edge,
    which loads (K0, F0). Each word is put up 2 ns after a rising edge, taken
    on the falling edge and used on the next rising edge."""
    events = {0.0: {"ref": "0s", "rst": "1s", "q": thermometer(16)}}
    cycles = len(words) + 1
    for n in range(cycles + 1):
        rise = FIRST_EDGE + n * REF_PERIOD
        events.setdefault(rise, {})["ref"] = "1s"
        events.setdefault(rise + REF_PERIOD / 2, {})["ref"] = "0s"
    events.setdefault(FIRST_EDGE + 5e-9, {})["rst"] = "0s"
    for n, ones in enumerate(words):
        events.setdefault(FIRST_EDGE + n * REF_PERIOD + 2e-9, {})["q"] = thermometer(ones)

    lines, state = [], {}
    for time in sorted(events):
        state.update(events[time])
        lines.append(f"{time:.4e} {state['ref']} {state['rst']} " + " ".join(state["q"]))
    return lines


def simulate(folder, settings, words):
    """Run the library under d_cosim; return ngspice's exit code, its log and the output nodes."""
    so, headers = library()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "loop_settings.hex").write_text("".join(f"{word:04x}\n" for word in settings))
    (folder / "vectors.txt").write_text("\n".join(vectors(words)) + "\n")

    nodes = {"control": ["d_ref", "d_rst"], "tdc_q": [f"d_q{i}" for i in range(31, -1, -1)],
             "pass": [f"d_p{i}" for i in range(29, -1, -1)],
             "code": [f"d_n{i}" for i in range(4, -1, -1)] + [f"d_s{i}" for i in range(14, -1, -1)]
                     + [f"d_f{i}" for i in range(4, -1, -1)]}
    inputs = bench.cosim_nodes(bench.cosim_ports(headers / "inputs.h"), nodes)
    outputs = bench.cosim_nodes(bench.cosim_ports(headers / "outputs.h"), nodes)
    analog = [name[2:] for name in outputs]
    stop = FIRST_EDGE + (len(words) + 1) * REF_PERIOD
    deck = [
        "cosim check",
        f"asource [d_ref d_rst {' '.join(nodes['tdc_q'])}] stimulus",
        f"alogic [{' '.join(inputs)}] [{' '.join(outputs)}] logic",
        f"aout [{' '.join(outputs)}] [{' '.join(analog)}] from_logic",
        ".model stimulus d_source input_file=\"vectors.txt\"",
        ".model from_logic dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p",
        f".model logic d_cosim simulation=\"{so}\" delay=300p",
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"tran 0.1n {stop:.4e}", f"wrdata codes.txt {' '.join(f'v({a})' for a in analog)}",
        ".endc", ".end"]
    (folder / "check.sp").write_text("\n".join(deck) + "\n")
    # A hung ngspice fails the test rather than stalling the suite.
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=600)
    return result.returncode, result.stdout + result.stderr, analog


def run(folder, settings, words):
    """Code (K, F, N) after reset and after each REF cycle, read from the library's outputs."""
    returncode, log, analog = simulate(folder, settings, words)
    assert returncode == 0, log
    assert "d_cosim failed" not in log, log

    data = wave.load(folder / "codes.txt")

    def code_at(when):
        index = int(abs(data["time"] - when).argmin())
        bits = {name: data[f"v({name})"][index] > 0.5 for name in analog}
        passes = [bits[f"p{i}"] for i in range(30)]
        segments = [bits[f"s{j}"] for j in range(15)]
        coarse = passes.count(False)
        assert passes == [True] * (30 - coarse) + [False] * coarse, f"pass word not a thermometer at {when}"
        count = segments.count(True)
        assert segments == [True] * count + [False] * (15 - count), f"segments not a thermometer at {when}"
        fine = 32 * count + sum(2 ** i for i in range(5) if bits[f"f{i}"])
        ratio = sum(2 ** i for i in range(5) if bits[f"n{i}"])
        return coarse, fine, ratio

    # read each code 8 ns after its edge, well past the library delay
    start = code_at(FIRST_EDGE + 8e-9)
    steps = [code_at(FIRST_EDGE + (n + 1) * REF_PERIOD + 8e-9) for n in range(len(words))]
    return start, steps


def test_cycles_through_a_carry_and_a_borrow(tmp_path):
    start, steps = run(tmp_path, SETTINGS + [1] + LATER, WORDS)
    assert start == (12, 500, 16)
    assert steps == [code + (16,) for code in CROSSING]


def test_crossings_off_clamps_the_band(tmp_path):
    start, steps = run(tmp_path, SETTINGS + [0] + LATER, WORDS)
    assert start == (12, 500, 16)
    assert steps == [code + (16,) for code in FROZEN]


def test_calibrated_band_crosses_at_its_own_codes(tmp_path):
    start, steps = run(tmp_path, SETTINGS + [1] + NEAR, WORDS)
    assert start == (12, 500, 16)
    assert steps == [code + (16,) for code in NEAR_CROSSING]


def test_crossing_aid_takes_out_the_first_drift_after_a_carry(tmp_path):
    _, steps = run(tmp_path / "unaided", SETTINGS + [1] + NEAR, AIDED_WORDS)
    assert steps == [code + (16,) for code in UNAIDED]
    _, steps = run(tmp_path / "aided", SETTINGS + [1, 256] + NEAR[1:], AIDED_WORDS)
    assert steps == [code + (16,) for code in AIDED]


@pytest.mark.parametrize("settings, reason", [
    (SETTINGS, "no cross_enable word"),
    (SETTINGS + [2] + LATER, "no cross_enable word"),
    ([0x5EEE] + SETTINGS[1:] + [1] + LATER, "no 5EED header"),
    (SETTINGS + [1], "no FLL gain word"),
    (SETTINGS + [1, 0], "no X above or X below"),
    (SETTINGS + [1, 0, 200, 200], "no calibrated band"),
    (SETTINGS + [1, 0, 200, 200, 32], "no calibrated band"),
])
def test_bad_settings_stop_the_run(tmp_path, settings, reason):
    returncode, log, _ = simulate(tmp_path, settings, WORDS)
    assert returncode != 0
    assert reason in log
