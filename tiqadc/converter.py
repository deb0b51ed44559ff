"""Transient decks of the whole converter: a schedule of conversions and the bench around tiq_adc."""

import dataclasses
import os
import re
import resource
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import measure, post_bank
from .post_bank import CHANNELS
from .spicerun import FALLBACK, ROOT, SimulationError

HOLD_TO_STROBE = 50e-9
STROBE = 50e-9
CAPTURE = 150e-9
EDGE = 1e-9
FIRST_HOLD = 5e-6
INPUT_EDGE = 10e-9
PIN_CAPACITANCE = "1p"
SOURCE_RESISTANCE = "1k"
MAX_STEP = "1u"
# A run with a long wait for the leakage takes 1000 points a millisecond at 1 us, where nothing moves.
GAP_MAX_STEP = "10u"
WARM_UP = 1
# simulated past the last conversion, so that its whole period lies inside the run
TAIL = 0.5e-6
# The latches' write enable switches 11 to 22 ns after the strobe rises. A step of 2 to 3 ns across
# that edge stopped about two runs in five with 'timestep too small', and each stopped run ran through
# with steps of at most 1 ns there. The strobe's source carries a point every STROBE_STEP over
# its first STROBE_STEPPED, which holds ngspice to that step.
STROBE_STEP = 1e-9
STROBE_STEPPED = 30e-9
# judged conversions of one ngspice run. Most stops now come at the first hold or strobe after the
# operating point, whatever the run's length, so each run costs a warm-up and its share of stops.
SEGMENT = 16
# At reltol=1e-3 a kit flip-flop changed state with its clock low at ff, so the converter's
# transients run at 1e-4. A stopped segment runs again with gear integration or tighter,
# never looser.
RETRY_OPTIONS = [f".option reltol={tolerance}{method}\n"
                 for tolerance in ("1e-4", "5e-5", "2e-5", "1e-5") for method in ("", " method=gear")]
# ngspice runs at once in a command bench
JOBS = int(os.environ.get("TIQ_JOBS", str(os.cpu_count() or 4)))

STOP = re.compile(r"time = (?P<time>[-+0-9.eE]+).*?node \"(?P<node>[^\"]+)\"")

BITS = ["b0", "b1", "b2", "b3"]
REGISTERED = ["q0", "q1", "q2", "q3"]
LATCHES = [f"v(xdut.q{k})" for k in range(1, measure.CHANNELS + 1)]


@dataclasses.dataclass(frozen=True)
class Rate:
    """Conversion period, the input's step after each hold, the fast pin and the .tran step limit."""

    period: float
    input_delay: float
    fast: bool
    max_step: str


# The input moves 1 us after the hold at 100 kS/s. At 1 MS/s it moves after the strobe falls and
# before smp rises, so the whole track time is left to settle, and the step limit keeps at least
# eight points in each track phase.
SLOW = Rate(10e-6, 1e-6, False, MAX_STEP)
FAST = Rate(1e-6, 120e-9, True, "100n")
PERIOD = SLOW.period


@dataclasses.dataclass
class Schedule:
    """One input level for each conversion. The first warm_up conversions are not judged.

    gaps adds time with the strobe low before the hold of the conversion that it names.
    """

    levels: list
    rate: Rate = SLOW
    warm_up: int = 0
    gaps: dict = dataclasses.field(default_factory=dict)

    @classmethod
    def warmed(cls, judged, rate=SLOW, gaps=None):
        gaps = {WARM_UP + index: length for index, length in (gaps or {}).items()}
        return cls([judged[0]] * WARM_UP + list(judged), rate, WARM_UP, gaps)

    @property
    def period(self):
        return self.rate.period

    @property
    def judged(self):
        return range(self.warm_up, len(self.levels))

    def hold(self, index):
        waited = sum(length for gap, length in self.gaps.items() if gap <= index)
        return FIRST_HOLD + index * self.period + waited

    def strobe_rise(self, index):
        return self.hold(index) + HOLD_TO_STROBE

    def strobe_fall(self, index):
        return self.strobe_rise(index) + STROBE

    def capture(self, index):
        return self.hold(index) + CAPTURE

    @property
    def stop(self):
        return self.hold(len(self.levels))

    def input_pwl(self):
        points = [(0.0, self.levels[0])]
        for index in range(1, len(self.levels)):
            start = self.hold(index - 1) + self.rate.input_delay
            points += [(start, self.levels[index - 1]), (start + INPUT_EDGE, self.levels[index])]
        return _pwl(points)

    def pulses_pwl(self, idle, active, start, width, step=None, stepped=0.0):
        """A pulse from each conversion's hold plus start, width long between the edges' middles.

        With step, the pulse also has a point every step over its first stepped seconds.
        """
        points = [(0.0, idle)]
        for index in range(len(self.levels)):
            begin = self.hold(index) + start
            inside = np.arange(begin + EDGE + step, begin + min(stepped, width - EDGE), step) if step else []
            points += [(begin, idle), (begin + EDGE, active), *((time, active) for time in inside),
                       (begin + width, active), (begin + width + EDGE, idle)]
        return _pwl(points)


def _pwl(points):
    return " ".join(f"{time:.12g} {level:.6f}" for time, level in points)


def bench(schedule, saves, data_file):
    """The stimulus, loads and analysis around xdut. Kit cells run from their own supply, and the
    static fast pin is tied to that supply's rails."""
    period = schedule.period
    lines = [
        "vdd vdd 0 {vdd}",
        "vbench vdd_bench 0 {vdd}",
        "",
        f"vin vsrc 0 PWL({schedule.input_pwl()})",
        f"rsrc vsrc vin {SOURCE_RESISTANCE}",
        f"cpin vin 0 {PIN_CAPACITANCE}",
        "",
        "vsmp smp_in 0 PWL(" + _levels(schedule.pulses_pwl(1, 0, 0.0, CAPTURE - EDGE)) + ")",
        "vstb stb_in 0 PWL(" + _levels(schedule.pulses_pwl(0, 1, HOLD_TO_STROBE, STROBE, STROBE_STEP, STROBE_STEPPED)) + ")",
        "vclk clk_in 0 PWL(" + _levels(schedule.pulses_pwl(0, 1, CAPTURE, period / 2)) + ")",
        "xbuf_smp smp smp_in vdd_bench 0 sg13g2_buf_1",
        "xbuf_stb stb stb_in vdd_bench 0 sg13g2_buf_1",
        "xbuf_clk clk clk_in vdd_bench 0 sg13g2_buf_1",
        "",
        f"xdut vin smp stb {'vdd_bench' if schedule.rate.fast else '0'} b0 b1 b2 b3 vdd 0 tiq_adc",
        "",
        *(f"xflop{bit} q{bit} clk b{bit} vdd_bench vdd_bench 0 sg13g2_dfrbpq_1" for bit in range(4)),
        "",
        f".tran 1n {schedule.stop + TAIL:.12g} 0 {GAP_MAX_STEP if schedule.gaps else schedule.rate.max_step}",
        "",
        *control(saves, data_file),
    ]
    return "\n".join(lines)


def control(saves, data_file):
    """The end of a transient deck: run it and write the saved vectors to data_file."""
    return [
        ".control",
        "save " + " ".join(saves),
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data_file} " + " ".join(saves),
        ".endc",
        ".end",
        "",
    ]


def _levels(pwl):
    """A pwl of 0 and 1 scaled to the supply."""
    words = pwl.split()
    return " ".join(word if index % 2 == 0 or float(word) == 0 else "{vdd}" for index, word in enumerate(words))


def simulate(setup, name, segments, saves, minutes, gaps=None, rate=SLOW, warmed=True):
    """Run each segment of judged levels as its own transient, several at once.

    Without warmed, the first WARM_UP levels of each segment are its warm-up, and gaps count from
    its first level. Returns the schedule and data of each segment, and how many runs the stopped
    segments added. A segment whose latches are not all on a rail before its first judged strobe
    fails.
    """
    saves = list(saves) + [node for node in LATCHES if node not in saves]

    def one(index):
        if warmed:
            schedule = Schedule.warmed(segments[index], rate, (gaps or {}).get(index))
        else:
            schedule = Schedule(list(segments[index]), rate, WARM_UP, dict((gaps or {}).get(index) or {}))
        data_file = f"{name}{index}.txt"
        deck = setup.supply(bench(schedule, saves, data_file))
        title = setup.preamble(f"* {name}, segment {index}")
        log, stops = run_until_done(setup, f"{name}{index}", title, deck, RETRY_OPTIONS, minutes)
        again = len(stops)
        data = measure.read_wrdata(setup.folder / data_file, ["time", *saves])
        note = warm_up_note(f"{name}{index}", log, schedule, data, setup.vdd)
        return schedule, data, again, "\n".join([note, *(f"#   {name}{index} {stop}" for stop in stops)])

    start = children_cpu()
    with ThreadPoolExecutor(max_workers=max(1, JOBS)) as pool:
        runs = list(pool.map(one, range(len(segments))))
    for *_, note in runs:
        print(note)
    cpu_minutes = (children_cpu() - start) / 60
    plural = "" if len(segments) == 1 else "s"
    print(f"# {name}: {len(segments)} segment{plural}, {JOBS} at a time, {cpu_minutes:.1f} CPU-minutes of ngspice")
    return [(schedule, data) for schedule, data, *_ in runs], sum(again for _, _, again, _ in runs)


def run_until_done(setup, run, preamble, deck, settings, minutes):
    """Run a deck at each setting in turn until one runs through. Returns its log and the stops.

    ngspice now and then stops with 'timestep too small' just after a strobe edge, in a state that a
    change of integration method or tolerance avoids. A stop at the last setting fails the bench.
    """
    stops = []
    for options in settings:
        try:
            return setup.run(run, preamble + options + deck, minutes), stops
        except SimulationError as error:
            if "timestep too small" not in str(error).lower():
                raise
            stops.append(stop_note(options, str(error)))
    raise SimulationError(f"{run} {'; '.join(stops)}")


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def stop_note(options, error):
    """One line on a stopped run, without '=', which signoff reads as a figure."""
    setting = re.sub(r"\.option\s+", "", options.strip()).replace("method=", "").replace("=", " ")
    found = STOP.search(error)
    where = f"at {float(found['time']) * 1e6:.3f} us on node {found['node']}" if found else "(see its log)"
    return f"stopped at {setting}: timestep too small {where}"


def warm_up_note(run, log, schedule, data, vdd):
    """How the run started, once every latch is shown on a rail before the first judged strobe.

    ngspice falls back to a transient operating point when gmin and source stepping fail, and
    that point can leave the latches at mid-supply.
    """
    fallback = bool(FALLBACK.search(log))
    when = schedule.strobe_rise(schedule.warm_up) - 1e-9
    stored = [measure.rail(at(data["time"], data[node], when), vdd) for node in LATCHES]
    off = [k for k, level in enumerate(stored, 1) if level is None]
    if off:
        raise SimulationError(f"{run}: latches {off} are off their rails before the first judged strobe")
    start = "transient operating point" if fallback else "operating point"
    plural = "" if schedule.warm_up == 1 else "s"
    return f"# {run}: {start}, every latch on a rail after {schedule.warm_up} warm-up conversion{plural}"


def segments(levels, size=SEGMENT):
    return [levels[start:start + size] for start in range(0, len(levels), size)]


def at(time, trace, when):
    return float(np.interp(when, time, trace))


def registered_code(data, schedule, index, vdd):
    """The code in the kit flip-flops, half a period after the capture edge."""
    when = schedule.capture(index) + schedule.period / 2
    return measure.code_from_bits([at(data["time"], data[f"v({name})"], when) for name in REGISTERED], vdd)


def deck_body(name):
    """A deck of benches/ without its title, models, cells, supply value and options."""
    lines = (ROOT / "benches" / name).read_text().splitlines()[1:]
    return "\n".join(line for line in lines if not re.match(r"(?i)\.(lib|include|option|end\b|param\s+vdd\b)", line))


def dc_thresholds(setup, minutes=10):
    """The bank's DC thresholds: a DC sweep with the strobe held on, with this corner's header and cells.

    A DC sweep of the whole converter failed to converge at ss, where a latch and the kit
    flip-flops fold at a threshold, so the sweep runs on the bank alone, unless the converter is
    one extracted netlist. Then it runs on the converter, whose channel outputs are its own nets.
    The sweep holds the vdd pin at the supply: through the grid's resistance the sweep stopped at
    the first threshold with 'timestep too small' on vdd, and the grid acts in the transients.
    """
    if setup.whole:
        channels = [f"v(xdut.{name[2:-1]})" for name in CHANNELS]
        deck = whole_sweep(channels, "bank.txt")
    else:
        deck, channels = deck_body("bank.sp") + "\n.end\n", CHANNELS
    log = setup.run("bank", setup.preamble("* bank sweep for the thresholds") + deck, minutes)
    data = measure.read_wrdata(setup.folder / "bank.txt", ["v-sweep", *channels])
    data.update({name: data[channel] for name, channel in zip(CHANNELS, channels)})
    print(post_bank.start_note(log, data, setup.vdd))
    return measure.thresholds(data["v-sweep"], [data[name] for name in CHANNELS], setup.vdd)


def whole_sweep(channels, data_file):
    """The bank deck's sweep on the whole converter: track and strobe held on, the input through its source."""
    return "\n".join([
        "vdd vdd 0 {vdd}",
        "vbench vdd_bench 0 {vdd}",
        "vsmp smp_in 0 {vdd}",
        "vstb stb_in 0 {vdd}",
        "xbuf_smp smp smp_in vdd_bench 0 sg13g2_buf_1",
        "xbuf_stb stb stb_in vdd_bench 0 sg13g2_buf_1",
        "vin vsrc 0 0",
        f"rsrc vsrc vin {SOURCE_RESISTANCE}",
        f"cpin vin 0 {PIN_CAPACITANCE}",
        "xdut vin smp stb 0 b0 b1 b2 b3 vdd 0 tiq_adc",
        ".dc vin 0 {0.9*vdd} 0.5m",
        *control(channels, data_file),
    ])
