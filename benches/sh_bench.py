"""Harness of the command benches: the sign-off environment, trim pins and the S/H transient."""

import concurrent.futures
import dataclasses
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from spicla import kit, measure, shrecord, trim  # noqa: E402
from spicla.kit import trim_sources  # noqa: E402,F401

PERIOD_US = 50.0
FS = 0.5  # full-scale differential peak, V
TRIM_INPUTS = (-0.4, 0.4)
RAMP = [round(-FS + k * 2 * FS / 15, 6) for k in range(16)]
REVERSALS = [-FS, FS, -FS]  # consecutive full-scale reversals after the ramp ends at +FS
WARMUP = 4
SAR_START_US = 11  # the datasheet's start of a conversion after the input is sampled
SETTLE_TOL = 1e-3  # 0.1% of the 1.0 V differential full scale
SH_CELLS = ("spicla_sh",)  # the top's wiring, over the leaves that signoff gives
TRIM_VDD, TRIM_TEMP = 1.8, 27
IREF = "100n"  # nominal reference current into the iref pin (specified 70 to 130 nA)
# transient step bounds: 50 ns where a settling waveform is fitted (the model's block runs);
# 100 ns where one is read (settling time, trajectories), within 0.05 us; 500 ns where only held
# values and the step's peak are read, within 1 uV and 0.01% of the 50 ns run in 40% less CPU
TMAX = "50n"
TMAX_WAVE = "100n"
TMAX_HELD = "500n"
# ngspice runs of one bench at a time, each on one thread: the trim search's eight transients
# are independent, and a fault reruns one corner alone with the other cores idle
WORKERS = 4


# SIGN-OFF ENVIRONMENT

@dataclasses.dataclass(frozen=True)
class Environment:
    header: str  # the corner's models, .temp and .param vdd
    leaves: str  # the five leaf cells as signoff gives them (extracted where drawn)
    run: pathlib.Path
    corner: str
    vdd: float
    temp: float


def environment():
    return Environment(pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text(),
                       pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text(),
                       pathlib.Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_CORNER"],
                       float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))


def with_cells(leaves, names):
    """The leaves' netlists followed by the hand-written levels above them that the deck needs."""
    return leaves + "".join((ROOT / "cells" / f"{name}.spice").read_text() for name in names)


def parallel(function, items):
    """function over items on WORKERS threads (each runs its own ngspice), results in order."""
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(function, items))


# WHOLE S/H TRANSIENT

def stimulus(levels):
    """PWL points of the differential input: each level is held through its sample phase."""
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        change = PERIOD_US * (k - 1) + 0.75 * PERIOD_US  # mid-hold of the previous sample
        points += [(change, levels[k - 1]), (change + 0.01, levels[k])]
    return "\n".join(f"+ {t:g}u {v:g}" for t, v in points)


CLOCK = "Vck ck 0 pulse(0 {vdd} 0 10n 10n 24.99u 50u)"  # high = sample, 20 kHz, from t = 0


def drive(levels, code, iref=IREF, clock=CLOCK):
    """The whole S/H as the benches drive it: supply, reference, trim pins, the clock and the
    differential input through 1 kOhm, 5 pF on each output."""
    return f"""Vdd vdd 0 {{vdd}}
Iref vdd iref {iref}
{trim_sources(code)}{clock}
Rck ck clk 1k
Vd vd 0 pwl(
{stimulus(levels)} )
Vcms cms 0 {{vdd/2}}
Rcm cms vcm 1k
Eip ips 0 vol='V(cms) + V(vd)/2'
Ein ins 0 vol='V(cms) - V(vd)/2'
Rip ips inp 1k
Rin ins inn 1k
Xdut vdd 0 inp inn outp outn vcm iref clk trim0 trim1 trim2 spicla_sh
Clp outp 0 5p
Cln outn 0 5p
"""


def deck(header, cells, levels, code, trim_conditions, title="trimmed bench", tmax=TMAX, iref=IREF):
    conditions = f".temp {TRIM_TEMP}\n.param vdd={TRIM_VDD}\n" if trim_conditions else ""
    stop = PERIOD_US * len(levels) + 1
    return f"""* {title}, code {code}
{header}{conditions}{cells}
{drive(levels, code, iref)}.ic v(xdut.cmfb)=0.55 v(outp)={{vdd/2}} v(outn)={{vdd/2}}
.control
save v(inp) v(inn) v(outp) v(outn) v(xdut.p1a) v(xdut.p2) v(xdut.sump) v(xdut.sumn) v(vcm)
save v(xdut.xota.x1) v(xdut.xota.x2) v(xdut.xota.z)
tran 10n {stop:g}u 0 {tmax}
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let sump = v(xdut.sump) - v(vcm)
let sumn = v(xdut.sumn) - v(vcm)
let outcm = (v(outp) + v(outn))/2 - v(vcm)
let rx = v(xdut.xota.x1) - v(xdut.xota.z)
let ry = v(xdut.xota.x2) - v(xdut.xota.z)
set wr_singlescale
wrdata wave.txt vin vout v(xdut.p1a) v(xdut.p2) sump sumn outcm rx ry
.endc
.end
"""


class Record:
    def __init__(self, work, vdd):
        wave, self.samples = shrecord.read(work / "wave.txt", vdd)
        self.t = wave.scale
        self.vout = wave.values[:, 1]
        self.summing = wave.values[:, 4:6]  # summing nodes less vcm
        self.out_cm = wave.values[:, 6]  # output common mode less vcm
        self.lcmfb = wave.values[:, 7:9]  # across R1 (X less Z) and R2 (Y less Z) in the OTA

    def summing_excursion(self, after):
        """Largest excursion of either summing node from vcm after time `after`."""
        keep = self.t >= after
        return float(abs(self.summing[keep]).max())

    def lcmfb_swing(self, sample):
        """Largest voltage across R1 or R2 during the hold of sample: R I_id / 2, the class AB
        swing of X and Y that M4 answers."""
        keep = (self.t >= sample.t_hold) & (self.t <= sample.t_end)
        return float(abs(self.lcmfb[keep]).max())

    def out_cm_extreme(self, times):
        """The output common mode less vcm at each of times, the one furthest from 0 (V)."""
        values = shrecord.values_at(self.t, self.out_cm, times)
        return float(values[abs(values).argmax()])

    def judged(self, levels):
        got = self.samples[WARMUP:]
        if len(got) != len(levels) - WARMUP:
            raise RuntimeError(f"{len(got)} samples after warm-up, {len(levels) - WARMUP} expected")
        return got

    def hold(self, sample):
        return shrecord.hold_record(self.t, self.vout, sample)


def simulate(header, cells, levels, code, trim_conditions, work, title="trimmed bench", tmax=TMAX,
             iref=IREF, vdd=None):
    """The S/H transient; vdd is the supply that the header sets (default: the corner's), by which
    the clock phases are read."""
    kit.run_deck(deck(header, cells, levels, code, trim_conditions, title, tmax, iref), work)
    if trim_conditions:
        vdd = TRIM_VDD
    elif vdd is None:
        vdd = float(os.environ["SIGNOFF_VDD"])
    return Record(work, vdd)


def step_overshoot(record, sample):
    t, v = record.hold(sample)
    return measure.overshoot_pct(t, v, t[0], v_start=v[0], final=sample.held)


def settle_time(record, sample):
    """From the start of the hold phase (p2 rising) to within 0.1% FS of the held value."""
    t, v = record.hold(sample)
    return measure.settle_time(t, v, t[0], SETTLE_TOL, final=sample.held) + (t[0] - sample.t_hold)


def reset_recovery(record, previous, sample):
    """From the end of the previous hold (the reset phase starts) until the output stays within
    SETTLE_TOL of its level when p1a falls."""
    keep = (record.t >= previous.t_end) & (record.t <= sample.t_sample)
    t, v = record.t[keep], record.vout[keep]
    return measure.settle_time(t, v, t[0], SETTLE_TOL)


class Tester:
    """The trim procedure's tester: one transient per code at 1.8 V and 27 C, run on first use.
    The input changes in the middle of a hold, and the held value moves with it (feedthrough),
    so each input is read on a hold during which it stays: the first on the warm-up's last hold
    but one, the second on its first of two. The two warm-up holds before that reading give
    the bench's resolution of a reading, and the last warm-up hold the feedthrough."""

    LEVELS = [TRIM_INPUTS[0]] * WARMUP + [TRIM_INPUTS[1], TRIM_INPUTS[1], FS, -FS]
    READ = {TRIM_INPUTS[0]: WARMUP - 2, TRIM_INPUTS[1]: WARMUP}  # among all samples
    STEPS = WARMUP + 2  # samples from here on are the full-scale steps

    def __init__(self, header, cells, run):
        self.header, self.cells, self.run, self.records = header, cells, run, {}

    def _samples(self, code):
        """Every sample of the code's transient, warm-up included."""
        if code not in self.records:
            record = simulate(self.header, self.cells, self.LEVELS, code, True, self.run / f"trim{code}",
                              tmax=TMAX_HELD)
            record.judged(self.LEVELS)  # the count of samples
            self.records[code] = record
        return self.records[code].samples

    def prefetch(self, codes):
        """Simulate the codes side by side; the search then reads them in its own order."""
        parallel(self._samples, codes)

    def held(self, code, vin):
        return self._samples(code)[self.READ[vin]].held

    def repeatability(self, code):
        """|difference| of two consecutive holds of the first input, nothing changing (V)."""
        before, read = self._samples(code)[self.READ[TRIM_INPUTS[0]] - 1:self.READ[TRIM_INPUTS[0]] + 1]
        return abs(read.held - before.held)

    def feedthrough(self, code):
        """Change of a held value when the input steps during its hold, per volt of the step."""
        read, moved = self._samples(code)[self.READ[TRIM_INPUTS[0]]:self.READ[TRIM_INPUTS[0]] + 2]
        return abs(moved.held - read.held) / abs(TRIM_INPUTS[1] - TRIM_INPUTS[0])

    def overshoot(self, code):
        steps = self._samples(code)[self.STEPS:]
        return max(step_overshoot(self.records[code], sample) for sample in steps)


def trim_search(env, cells):
    """The trim procedure on simulated readings at 1.8 V and 27 C on the corner's process, with
    its tester (for the readings' resolution and memory)."""
    tester = Tester(env.header, cells, env.run)
    tester.prefetch(trim.CODES)
    return trim.search(tester, inputs=TRIM_INPUTS), tester
