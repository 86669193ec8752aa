# ---------------------------------------------------------------------------
# test_cosim.py: whole logic library through d_cosim in ngspice
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import loop_bench as bench  # noqa: E402
import waveform as wave  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
COSIM = ROOT / "build" / "cosim"
REF_PERIOD = 20e-9
FIRST_EDGE = 10e-9

# ======================================================================= registers
CONTROL, HYSTERESIS, STATUS = 0x00, 0x04, 0x06
X_CODE, CODE, X_ABOVE, X_BELOW, CAL_BAND = 0x07, 0x08, 0x09, 0x0A, 0x0B
ALPHA_16, BETA_16, FLL_16 = 0x18, 0x28, 0x38
RUN, WARM = 0x1, 0x4

RESTART, ACQUIRE, TRACK = 5, 6, 7

#        X  alpha beta  H   K0   F0
LOOP = (200, 224,   8,  8, 12, 500)


def warm_writes(x_above, x_below, band, fll_gain=0):
    """Register writes from reset to a warm start at N = 16, run and warm last."""
    x, alpha, beta, hysteresis, coarse, fine = LOOP
    return [(ALPHA_16, alpha), (BETA_16, beta), (FLL_16, fll_gain), (HYSTERESIS, hysteresis),
            (X_CODE, x), (X_ABOVE, x_above), (X_BELOW, x_below), (CAL_BAND, band),
            (CODE, coarse << 9 | fine), (CONTROL, RUN | WARM)]


# X above and below at 511 on band 20, far from the crossings, so that every
# crossing below must take the common X
COMMON = (511, 511, 20)

# ======================================================================= warm start
# Edges counted from edge 0, which samples the write of run and warm. Mode,
# dco_enable and div_rst after each edge, and the address read after it.
WARM_MODES   = [0, RESTART, RESTART, RESTART, ACQUIRE, ACQUIRE, ACQUIRE, ACQUIRE, TRACK]
WARM_ENABLE  = [0, 0, 0, 0, 1, 1, 1, 1, 1]
WARM_DIV_RST = [1, 1, 1, 1, 0, 0, 0, 0, 0]
READS        = [X_CODE, X_CODE, X_ABOVE, X_BELOW, CAL_BAND, STATUS, ALPHA_16, BETA_16, CODE]
TRACK_EDGE   = 8

# ======================================================================= REF cycles
# Ones in the TDC word for each cycle from the edge that enters tracking
# (error = 16 - ones) and the code (K, F) after that cycle's REF edge,
# worked by hand in 1/256 codes from (12, 500.00). The filter sees no error
# on the first two cycles, then runs in gear, alpha 448 and beta 32:
# delta = 480 e[n] - 448 e[n-1].
#   late 4, late 4     held      (12, 500.00) twice
#   late 4      +1920   (12, 507.50)
#   early 3     -3232   (12, 494.88)   swapped gains carry at once, a flipped sign gives 505
#   zero        +1344   (12, 500.13)
#   late 16     +7680   530.13 carries to (13, 530 - 512 + X = 218.13)
#   late 8      -3328   (13, 205.13), inside X - H = 192, so it holds
#   early 16   -11264   161.13 borrows to (12, 161 + 512 - X = 473.13)
WORDS = [12, 12, 12, 19, 16, 0, 8, 32]
CROSSING = [(12, 500), (12, 500), (12, 507), (12, 494), (12, 500), (13, 218), (13, 205), (12, 473)]

# With band 12 calibrated, X above 180 and X below 190, the carry lands at
# 530 - 512 + 180 = 198.13, the hold is judged against 180 - 8 = 172 and the
# borrow lands at 141 + 512 - 180 = 473.13.
NEAR = (180, 190, 12)
NEAR_CROSSING = [(12, 500), (12, 500), (12, 507), (12, 494), (12, 500), (13, 198), (13, 185), (12, 473)]

# A last cycle late 3 instead of early 16 moves 185.13 by -2144 / 256 to
# 176.75, which holds. With an FLL gain of 256 (one code a step of drift)
# the first pair after the carry, 8 then 3, adds -5 codes: 171.75 borrows to
# (12, 171 + 512 - 180 = 503.75), where a flipped sign would give (13, 181).
# The same gain makes the handover pulse: the first error, late 4, holds the
# code 4 codes up for one cycle.
AIDED_WORDS = [12, 12, 12, 19, 16, 0, 8, 13]
UNAIDED = [(12, 500), (12, 500), (12, 507), (12, 494), (12, 500), (13, 198), (13, 185), (13, 176)]
AIDED = [(12, 504), (12, 500), (12, 507), (12, 494), (12, 500), (13, 198), (13, 185), (12, 503)]


def library():
    """Build the loop's own library, build/cosim/cosim_top.so, with make."""
    make = subprocess.run(["make", "-s", "logic"], cwd=ROOT, capture_output=True, text=True)
    assert make.returncode == 0, make.stdout + make.stderr
    headers = COSIM / "cosim_top_obj_dir"
    assert (COSIM / "cosim_top.so").is_file() and (headers / "outputs.h").is_file()
    return COSIM / "cosim_top.so", headers


def ones(value, width):
    """Node levels of a word, most significant bit first."""
    return ["1s" if value >> i & 1 else "0s" for i in range(width - 1, -1, -1)]


def thermometer(count):
    return ones((1 << count) - 1, 32)


def rise(edge):
    return FIRST_EDGE + edge * REF_PERIOD


def vectors(writes, words):
    """d_source lines for the control word and the TDC word.

    REF rises at 10 ns and every 20 ns after. Reset covers edge 0. Every
    input but REF changes 2 ns after a rising edge: write k is sampled by
    edge k + 1, and each TDC word is taken on the falling edge and used on
    the next rising edge. The TDC reads zero error until tracking starts.
    fb, replica fb and the arbiter stay low."""
    run_edge = len(writes)
    track = run_edge + TRACK_EDGE
    stop = track + len(words) + 1
    events = {0.0: {"ref": 0, "rst": 1, "write": 0, "address": 0, "data": 0, "q": 16}}
    for n in range(stop + 1):
        events.setdefault(rise(n), {})["ref"] = 1
        events.setdefault(rise(n) + REF_PERIOD / 2, {})["ref"] = 0
    events.setdefault(rise(0) + 5e-9, {})["rst"] = 0
    for k, (address, data) in enumerate(writes):
        events.setdefault(rise(k) + 2e-9, {}).update(write=1, address=address, data=data)
    for n, address in enumerate(READS):
        events.setdefault(rise(run_edge + n) + 2e-9, {}).update(write=0, address=address, data=0)
    for n, count in enumerate(words):
        events.setdefault(rise(track + n) + 2e-9, {})["q"] = count

    lines, state = [], {}
    for time in sorted(events):
        state.update(events[time])
        control = (state["ref"] << 27 | state["rst"] << 26 | state["write"] << 22
                   | state["address"] << 16 | state["data"])
        lines.append(f"{time:.4e} " + " ".join(ones(control, 28) + thermometer(state["q"])))
    return lines, run_edge, stop


def port_nodes():
    """Digital nodes of every cosim port, most significant bit first."""
    bits = lambda prefix, width: [f"d_{prefix}{i}" for i in range(width - 1, -1, -1)]  # noqa: E731
    return {
        "control": ["d_ref", "d_rst", "d_fb", "d_rfb", "d_leads", "d_we"] + bits("a", 6) + bits("w", 16),
        "tdc_q": bits("q", 32),
        "pass": bits("p", 30),
        "code": bits("n", 5) + bits("s", 15) + bits("f", 5),
        "path": ["d_en", "d_drst", "d_hold", "d_ren", "d_rdrst", "d_aclr", "d_lock", "d_fail"]
                + bits("m", 4) + bits("ds", 5),
        "replica_pass": bits("rp", 30),
        "replica_code": bits("rs", 15) + bits("rf", 5),
        "read_data": bits("r", 16),
    }


def simulate(folder, writes, words):
    """Run the library under d_cosim; return ngspice's exit code, its log, the run edge and the nodes read."""
    so, headers = library()
    folder.mkdir(parents=True, exist_ok=True)
    lines, run_edge, stop = vectors(writes, words)
    (folder / "vectors.txt").write_text("\n".join(lines) + "\n")

    nodes = port_nodes()
    inputs = bench.cosim_nodes(bench.cosim_ports(headers / "inputs.h"), nodes)
    outputs = bench.cosim_nodes(bench.cosim_ports(headers / "outputs.h"), nodes)
    read = [node for port in ("pass", "code", "path", "read_data") for node in nodes[port]]
    analog = [name[2:] for name in read]
    deck = [
        "cosim check",
        f"asource [{' '.join(nodes['control'] + nodes['tdc_q'])}] stimulus",
        f"alogic [{' '.join(inputs)}] [{' '.join(outputs)}] logic",
        f"aout [{' '.join(read)}] [{' '.join(analog)}] from_logic",
        ".model stimulus d_source input_file=\"vectors.txt\"",
        ".model from_logic dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p",
        f".model logic d_cosim simulation=\"{so}\" delay=300p",
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"tran 0.1n {rise(stop):.4e}", f"wrdata codes.txt {' '.join(f'v({a})' for a in analog)}",
        ".endc", ".end"]
    (folder / "check.sp").write_text("\n".join(deck) + "\n")
    # A hung ngspice fails the test rather than stalling the suite.
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=600)
    return result.returncode, result.stdout + result.stderr, run_edge, analog


def run(folder, writes, words):
    """Outputs after every edge from the run edge on, and the code (K, F, N) of each tracking cycle."""
    returncode, log, run_edge, analog = simulate(folder, writes, words)
    assert returncode == 0, log
    assert "d_cosim failed" not in log, log

    data = wave.load(folder / "codes.txt")

    def word(bits, prefix, width):
        return sum(2 ** i for i in range(width) if bits[f"{prefix}{i}"])

    # read each output 8 ns after its edge, well past the library delay
    def outputs_after(edge):
        index = int(abs(data["time"] - rise(edge) - 8e-9).argmin())
        bits = {name: data[f"v({name})"][index] > 0.5 for name in analog}
        passes = [bits[f"p{i}"] for i in range(30)]
        segments = [bits[f"s{j}"] for j in range(15)]
        coarse = passes.count(False)
        assert passes == [True] * (30 - coarse) + [False] * coarse, f"pass word not a thermometer at edge {edge}"
        count = segments.count(True)
        assert segments == [True] * count + [False] * (15 - count), f"segments not a thermometer at edge {edge}"
        return {"code": (coarse, 32 * count + word(bits, "f", 5), word(bits, "n", 5)),
                "mode": word(bits, "m", 4), "dco_enable": int(bits["en"]), "div_rst": int(bits["drst"]),
                "tdc_hold": int(bits["hold"]), "cal_fail": int(bits["fail"]),
                "read_data": word(bits, "r", 16)}

    warm = [outputs_after(run_edge + n) for n in range(len(READS))]
    track = run_edge + TRACK_EDGE
    steps = [outputs_after(track + n + 1)["code"] for n in range(len(words))]
    return warm, steps


# ======================================================================= cases
def test_warm_start_restores_and_restarts(tmp_path):
    warm, steps = run(tmp_path, warm_writes(*NEAR), WORDS)
    assert [edge["mode"] for edge in warm] == WARM_MODES
    assert [edge["dco_enable"] for edge in warm] == WARM_ENABLE
    assert [edge["div_rst"] for edge in warm] == WARM_DIV_RST
    assert [edge["tdc_hold"] for edge in warm] == WARM_DIV_RST
    assert all(edge["cal_fail"] == 0 for edge in warm)
    assert all(edge["code"] == (12, 500, 16) for edge in warm[2:])

    # live results and gains, one address after each edge
    reads = [edge["read_data"] for edge in warm]
    assert reads[0] == 511
    assert reads[1:6] == [200, 180, 190, 12, ACQUIRE << 4 | 0b100]
    assert reads[6:8] == [224, 8]
    assert reads[8] == 12 << 9 | 500


def test_cycles_through_a_carry_and_a_borrow(tmp_path):
    warm, steps = run(tmp_path, warm_writes(*COMMON), WORDS)
    assert [edge["mode"] for edge in warm] == WARM_MODES
    assert warm[-1]["code"] == (12, 500, 16)
    assert steps == [code + (16,) for code in CROSSING]


def test_calibrated_band_crosses_at_its_own_codes(tmp_path):
    warm, steps = run(tmp_path, warm_writes(*NEAR), WORDS)
    assert warm[-1]["code"] == (12, 500, 16)
    assert steps == [code + (16,) for code in NEAR_CROSSING]


def test_crossing_aid_takes_out_the_first_drift_after_a_carry(tmp_path):
    _, steps = run(tmp_path / "unaided", warm_writes(*NEAR), AIDED_WORDS)
    assert steps == [code + (16,) for code in UNAIDED]
    _, steps = run(tmp_path / "aided", warm_writes(*NEAR, fll_gain=256), AIDED_WORDS)
    assert steps == [code + (16,) for code in AIDED]
