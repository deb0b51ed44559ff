import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
EDGE = 1e-9
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


# each block's deck run on a stand-in with known waveforms in place of the block

def pwl(points):
    return "pwl(" + " ".join(f"{time:.12g} {level:.6g}" for time, level in points) + ")"


def edges(start, changes, edge=EDGE):
    """Points of a waveform that starts at start and moves to each (mid-time, level) in turn."""
    points, level = [(0.0, start)], start
    for middle, new in changes:
        points += [(middle - edge / 2, level), (middle + edge / 2, new)]
        level = new
    return points


def run(tmp_path, bench, standin, replace=()):
    text = (ROOT / "benches" / bench).read_text()
    text = re.sub(r"(?m)^\.lib .*$", "", text)
    text = re.sub(r"(?m)^\.include \.\./spice/\S+$", ".include standin.sp", text)
    for pattern, new in replace:
        text = re.sub(pattern, new, text, flags=re.S)
    (tmp_path / "standin.sp").write_text(standin)
    (tmp_path / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, result.stdout + result.stderr


# clock buffer

def clkbuf_standin(en_w_rise=17e-9, en_w_fall=2e-9, second_rise=True):
    # stb is mid-way up at 100.5 ns and 1100.5 ns and down at 150.5 ns and 1150.5 ns, smp down at
    # 50.5 ns and 1050.5 ns. The first strobe's en_w is 10 ns late, so a deck that judges it fails.
    ups, downs, holds = (100.5e-9, 1100.5e-9), (150.5e-9, 1150.5e-9), (50.5e-9, 1050.5e-9)
    en, en_b, en_w, smp_t, smp_c = [], [], [], [], []
    for index, (up, down, hold) in enumerate(zip(ups, downs, holds)):
        late = en_w_rise if index else 10e-9
        en += [(up + 0.4e-9, VDD), (down + 0.3e-9, 0)]
        en_b += [(up + 0.5e-9, 0), (down + 0.5e-9, VDD)]
        if index == 0 or second_rise:
            en_w += [(up + 0.4e-9 + late, VDD), (down + 0.3e-9 + en_w_fall, 0)]
        smp_t += [(hold + 0.25e-9, 0), (hold + 100e-9, VDD)]
        smp_c += [(hold + 0.4e-9, VDD), (hold + 100e-9, 0)]
    lines = [".subckt tiq_clkbuf smp stb smp_t smp_c en en_b en_w vdd vss"]
    for net, start, changes in (("en", 0, en), ("en_b", VDD, en_b), ("en_w", 0, en_w), ("smp_t", VDD, smp_t),
                                ("smp_c", 0, smp_c)):
        lines.append(f"v{net} {net} vss {pwl(edges(start, changes))}")
    return "\n".join(lines + [".ends"]) + "\n"


def test_clkbuf_deck_measures_known_edges(tmp_path):
    figures, _ = run(tmp_path, "clkbuf.sp", clkbuf_standin())
    assert figures["en_w_rise_ns"] == pytest.approx(17.0, abs=0.02)
    assert figures["en_w_fall_ns"] == pytest.approx(2.0, abs=0.02)
    assert figures["en_delay_ns"] == pytest.approx(0.4, abs=0.02)
    assert figures["skew_rise_ns"] == pytest.approx(0.1, abs=0.02)
    assert figures["skew_fall_ns"] == pytest.approx(0.2, abs=0.02)
    assert figures["smp_delay_ns"] == pytest.approx(0.25, abs=0.02)
    assert figures["smp_skew_ns"] == pytest.approx(0.15, abs=0.02)


def test_clkbuf_deck_keeps_rise_and_fall_apart(tmp_path):
    figures, _ = run(tmp_path, "clkbuf.sp", clkbuf_standin(en_w_rise=8e-9, en_w_fall=4e-9))
    assert figures["en_w_rise_ns"] == pytest.approx(8.0, abs=0.02)
    assert figures["en_w_fall_ns"] == pytest.approx(4.0, abs=0.02)


def test_clkbuf_deck_gives_no_delay_without_a_second_write_enable(tmp_path):
    figures, log = run(tmp_path, "clkbuf.sp", clkbuf_standin(second_rise=False))
    assert "en_w_rise_ns" not in figures
    assert "t_en_w_rise" in log


# latch

def latch_standin(writes, drooped=(), stuck=False):
    # en is mid-way up at 100.5 ns, 1000.5 ns, 11000.5 ns and 21000.5 ns; the writes store 0, 1, 0, 1.
    # writes gives the q and qb delays of the last three, drooped the check times where the held
    # output sags to 1.0 V
    starts = [100.5e-9, 1000.5e-9, 11000.5e-9, 21000.5e-9]
    q, qb = [], []
    for index, (start, value) in enumerate(zip(starts[1:], (VDD, 0, VDD))):
        q_delay, qb_delay = writes[index]
        q.append((start + q_delay, value))
        qb.append((start + qb_delay, VDD - value))
    for when in drooped:
        for wave, start in ((q, 0), (qb, VDD)):
            level = next((level for time, level in reversed(wave) if time < when), start)
            if level == VDD:
                wave += [(when - 50e-9, 1.0), (when + 50e-9, VDD)]
        q.sort()
        qb.sort()
    if stuck:
        q, qb = [], []
    lines = [".subckt tiq_latch d db en q qb vdd vss",
             f"vq q vss {pwl(edges(0, q))}",
             f"vqb qb vss {pwl(edges(VDD, qb))}",
             ".ends"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("writes, worst", [
    ([(1.5e-9, 2.5e-9), (3.2e-9, 1.0e-9), (2.0e-9, 1.8e-9)], 3.2),
    ([(3.6e-9, 1.0e-9), (1.0e-9, 2.0e-9), (2.0e-9, 1.8e-9)], 3.6),
    ([(1.0e-9, 1.2e-9), (1.0e-9, 2.0e-9), (2.0e-9, 4.1e-9)], 4.1),
])
def test_latch_deck_takes_the_slowest_write_and_its_later_output(tmp_path, writes, worst):
    figures, _ = run(tmp_path, "latch.sp", latch_standin(writes))
    assert figures["errors"] == 0
    assert figures["write_ns"] == pytest.approx(worst, abs=0.01)


def test_latch_deck_counts_each_output_that_sags_at_a_check(tmp_path):
    writes = [(1.5e-9, 2.5e-9), (3.2e-9, 1.0e-9), (2.0e-9, 1.8e-9)]
    figures, _ = run(tmp_path, "latch.sp", latch_standin(writes, drooped=(10.95e-6, 20.95e-6, 0.2e-6)))
    assert figures["errors"] == 3


def test_latch_deck_counts_a_write_of_the_wrong_value(tmp_path):
    writes = [(1.5e-9, 2.5e-9), (3.2e-9, 1.0e-9), (2.0e-9, 1.8e-9)]
    swapped = latch_standin(writes).replace("vq q vss", "vq qb vss").replace("vqb qb vss", "vqb q vss")
    figures, _ = run(tmp_path, "latch.sp", swapped)
    assert figures["errors"] == 6


def test_latch_deck_gives_no_write_time_when_the_outputs_never_move(tmp_path):
    figures, _ = run(tmp_path, "latch.sp", latch_standin([(1e-9, 1e-9)] * 3, stuck=True))
    assert "write_ns" not in figures


# sample switch

CHECKS = [10e-6, 20e-6, 21e-6, 22e-6, 23e-6, 25e-6]
LEVELS = [0.95, 0.3, 0.95, 0.3, 0.55, 0.55]


def sample_standin(offsets):
    # vh follows a wave through an ideal switch while smp_t is high and holds on 20 pF
    points = [(0.0, 0.3)]
    for when, level, offset in zip(CHECKS, LEVELS, offsets):
        points += [(when - 0.3e-6, level + offset), (when + 0.5e-9, level + offset)]
    lines = [".subckt tiq_sample vin vh smp_t smp_c fast vdd vss",
             f"vwave wave vss {pwl(points)}",
             "sdrive vh wave smp_t vss drive",
             ".model drive sw vt=0.6 vh=0 ron=1 roff=1e12",
             "chold vh vss 20p",
             ".ends"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("offsets, worst", [
    ([-3e-3, 1e-3, 1e-3, 0.5e-3, 1e-3, 1e-3], 3.0),
    ([1e-3, 1e-3, 0.5e-3, 1e-3, 1e-3, 4e-3], 4.0),
    ([0.2e-3, 0.1e-3, -2.2e-3, 0.5e-3, 0.1e-3, 0.2e-3], 2.2),
])
def test_sample_deck_takes_the_largest_gap_of_either_sign(tmp_path, offsets, worst):
    figures, _ = run(tmp_path, "sample.sp", sample_standin(offsets))
    assert figures["track_error_mv"] == pytest.approx(worst, rel=0.02)
    assert figures["hold_pf"] == pytest.approx(20.0, rel=0.01)


def test_sample_deck_gives_nothing_for_a_block_with_the_wrong_ports(tmp_path):
    garbled = sample_standin([0] * 6).replace("smp_t smp_c fast vdd vss", "smp_t smp_c fast vdd")
    figures, _ = run(tmp_path, "sample.sp", garbled)
    assert "track_error_mv" not in figures


# encoder

IDEAL_DRIVER = (r"\.subckt latch_output.*?\.ends latch_output",
                ".subckt latch_output out in vdd vss\nbout out vss v=v(vdd)-v(in)\n.ends latch_output")


def encoder_codes():
    text = (ROOT / "benches" / "encoder.sp").read_text()
    body = text.split("vcode code 0 pwl(", 1)[1].split(")", 1)[0].replace("+", " ")
    words = body.split()
    points = [(float(words[i].rstrip("n")) * 1e-9, int(words[i + 1])) for i in range(0, len(words), 2)]
    return [(points[i][0], points[i + 1][1]) for i in range(1, len(points) - 1, 2)]


def encoder_standin(delays, wrong_step=None):
    # each output moves over 0.1 ns, starting the step's delay after the code step begins
    steps = encoder_codes()
    waves = {f"b{bit}": [] for bit in range(4)}
    previous = 0
    for index, (time, code) in enumerate(steps):
        start = time + delays[index]
        shown = code ^ 1 if index == wrong_step else code
        for bit in range(4):
            old, new = (previous >> bit) & 1, (shown >> bit) & 1
            if old != new:
                waves[f"b{bit}"] += [(start, old * VDD), (start + 0.1e-9, new * VDD)]
        previous = shown
    ports = " ".join([f"q{k}" for k in range(1, 16)] + [f"qb{k}" for k in range(1, 16)])
    lines = [f".subckt tiq_encoder {ports} b0 b1 b2 b3 vdd vss"]
    for net, points in waves.items():
        lines.append(f"v{net} {net} vss {pwl([(0.0, 0.0)] + points)}")
    return "\n".join(lines + [".ends"]) + "\n"


@pytest.mark.parametrize("slow", [0, 30, 63])
def test_encoder_deck_takes_the_slowest_step(tmp_path, slow):
    delays = [0.5e-9] * len(encoder_codes())
    delays[slow] = 1.3e-9
    figures, _ = run(tmp_path, "encoder.sp", encoder_standin(delays), [IDEAL_DRIVER])
    assert figures["settle_ns"] == pytest.approx(1.35, abs=0.06)
    assert figures["code_errors"] == 0


def test_encoder_deck_counts_a_wrong_code_and_its_whole_step(tmp_path):
    delays = [0.5e-9] * len(encoder_codes())
    figures, _ = run(tmp_path, "encoder.sp", encoder_standin(delays, wrong_step=20), [IDEAL_DRIVER])
    assert figures["code_errors"] == 1
    assert figures["settle_ns"] == pytest.approx(5.0, abs=0.1)


def test_encoder_deck_gives_nothing_for_a_block_with_the_wrong_ports(tmp_path):
    garbled = encoder_standin([0.5e-9] * len(encoder_codes())).replace("b0 b1 b2 b3 vdd vss", "b0 b1 b2 vdd vss")
    figures, _ = run(tmp_path, "encoder.sp", garbled, [IDEAL_DRIVER])
    assert "settle_ns" not in figures and "code_errors" not in figures
