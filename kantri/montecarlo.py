# ------------------------------------------------------------------
# montecarlo.py : trip-point Monte Carlo of one decision path
# ------------------------------------------------------------------

import math
import re
import statistics
from dataclasses import dataclass
from pathlib import Path

from kantri import path, spice

BIAS = Path("build/netlist/ec_bias.spice")
VCM = 0.6
IBIAS = 1e-6
CLOAD = 0.5e-12

# ==================================================================
# Timing, in seconds
# ==================================================================
# The operating point is taken with every switch closed, which is the
# auto-zero state. Stage 1 releases at RELEASE and each later edge one
# T1 after the one before, the park switch with stage 3. The input then
# goes to -span, ramps to +span over RAMP and back to -span at the same
# rate, and the trip point is the mean of the up and down crossings, so
# the path's lag cancels.
RELEASE = 100e-9
T1      = 50e-9
EDGE    = 1e-9
SETTLE  = 100e-9
RAMP    = 1e-6
SPAN    = 4e-3
SEED    = 13000
EDGE_SHARE = 0.9

# ngspice prints a vector with six significant digits, so a seed passed
# through one stays below a million to stay exact.
SEED_LIMIT = 999999

# ngspice takes about 0.6 s a sample on one core; a sample that runs
# past a minute has lost its step control
MINUTE = 60

SAMPLE = re.compile(r"^sample\s+(\d+)\s+trip\s+(\S+)\s+lag\s+(\S+)\s*$", re.M)


class MonteCarloError(Exception):
    pass


@dataclass
class Trips:
    corner: str
    quench: tuple
    seeds: list
    trips: list
    lags: list

    @property
    def mean(self):
        return statistics.fmean(self.trips)

    @property
    def sigma(self):
        return statistics.stdev(self.trips)

    @property
    def design(self):
        """|mean| + 3 sigma, the figure of the offset row."""
        return abs(self.mean) + 3 * self.sigma


BENCH = """
* ==================================================================
* Supplies, bias and release edges
* ==================================================================
* The tail load on vbp is that of both paths: 12 units in the path and
* 12 more here.
vsup  vdd   0     {vdd}
iref  vdd   ibias {ibias}
xbias vdd   0     ibias vbp ec_bias
xrest rest  vbp   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=12
vrest rest  0     0.95
{controls}

* ==================================================================
* Stimulus and load
* ==================================================================
vinp  inp   0     pwl(0 {inp_start} {edge} {inp_start} {edge2} {vcm} {ramp_at} {vcm} {bottom} {inp_low} {top} {inp_top}
+                   {stop} {inp_low})
vinn  inn   0     pwl(0 {inn_start} {edge} {inn_start} {edge2} {vcm} {ramp_at} {vcm} {bottom} {inn_low} {top} {inn_top}
+                   {stop} {inn_low})
xpath vdd 0 inp inn az1 az2 az3 azc vbp out ec_path_w8
cload out   0     {cload}
.option reltol=1e-4

* ==================================================================
* Samples: each draws its mismatch afresh under its own seed
* ==================================================================
.control
let index = 0
while index < {samples}
  let draw = {seed} + {first} + index
  setseed $&draw
  reset
  tran 0.5n {stop} 0 2n
  let dif = v(inp) - v(inn)
  meas tran t_up   when v(out)={half} rise=1 from={bottom}
  meas tran t_down when v(out)={half} fall=1 from={top}
  meas tran up     find dif at=t_up
  meas tran down   find dif at=t_down
  let trip = (up + down)/2
  let lag  = (up - down)/2
  let number = {first} + index
  echo "sample $&number trip $&trip lag $&lag"
  let index = index + 1
end
.endc
"""


def control(name, fall, vdd):
    return f"v{name:<4} {name:<5} 0     pwl(0 {vdd:g} {fall:g} {vdd:g} {fall + EDGE:g} 0)"


def deck(where, samples, first=0, seed=SEED, quench=(), span=SPAN, sizes_path=path.SIZES, preamp=path.PREAMP,
         bias=BIAS, disturb=0.0, az_time=RELEASE):
    """Deck body of samples first .. first + samples - 1 at one corner, for spice.run with mismatch models.

    A disturbed start holds the input at disturb (V, differential) while
    the operating point is taken, so Cin stores it, and steps it back to
    zero as auto-zero begins; stage 1 then releases after az_time.
    """
    if samples < 1:
        raise MonteCarloError(f"{samples} samples asked for")
    if not span > 0:
        raise MonteCarloError(f"ramp span {span:g} V is not positive")
    if not (0 < seed and seed + first + samples - 1 <= SEED_LIMIT):
        raise MonteCarloError(f"seeds {seed + first} to {seed + first + samples - 1} are not all within "
                              f"1 .. {SEED_LIMIT}, which ngspice passes exactly")
    bias = Path(bias)
    if not bias.is_file():
        raise MonteCarloError(f"{bias} is missing; 'make netlist' builds it")
    try:
        text = path.netlist(sizes_path, preamp, quench)
    except path.PathError as error:
        raise MonteCarloError(str(error)) from None
    bias_text = bias.read_text()
    if "bias" in quench:
        bias_text = path.quenched(bias_text)
    if not EDGE * 3 < az_time:
        raise MonteCarloError(f"auto-zero time {az_time:g} s is shorter than the disturbing step")
    releases = {"az1": az_time, "az2": az_time + T1, "az3": az_time + 2 * T1, "azc": az_time + 3 * T1}
    ramp_at = releases["azc"] + SETTLE
    bottom = ramp_at + RAMP / 2
    top, stop = bottom + RAMP, bottom + 2 * RAMP
    return bias_text.rstrip() + "\n" + text + BENCH.format(
        vdd=f"{where.vdd:g}", ibias=f"{IBIAS:g}", vcm=f"{VCM:g}", cload=f"{CLOAD:g}", half=f"{where.vdd / 2:g}",
        controls="\n".join(control(name, fall, where.vdd) for name, fall in releases.items()),
        inp_start=f"{VCM + disturb / 2:.9g}", inn_start=f"{VCM - disturb / 2:.9g}", edge=f"{EDGE:g}",
        edge2=f"{2 * EDGE:g}", ramp_at=f"{ramp_at:.9g}", bottom=f"{bottom:.9g}", top=f"{top:.9g}",
        stop=f"{stop:.9g}", inp_top=f"{VCM + span / 2:.9g}", inn_top=f"{VCM - span / 2:.9g}",
        inp_low=f"{VCM - span / 2:.9g}", inn_low=f"{VCM + span / 2:.9g}", samples=samples, seed=int(seed), first=int(first))


def parse(log, first, samples):
    """(trips, lags) of samples first .. first + samples - 1 from a run's log, in V."""
    found = {}
    for number, trip, lag in SAMPLE.findall(log):
        try:
            found[int(number)] = (float(trip), float(lag))
        except ValueError:
            raise MonteCarloError(f"sample {number}: unparsed trip '{trip}' or lag '{lag}'") from None
    wanted = list(range(first, first + samples))
    missing = [number for number in wanted if number not in found]
    if missing:
        raise MonteCarloError(f"sample {missing[0]} has no trip point in the log ({len(missing)} missing)")
    extra = sorted(set(found) - set(wanted))
    if extra:
        raise MonteCarloError(f"the log holds sample {extra[0]}, which was not asked for")
    for number in wanted:
        if not all(math.isfinite(value) for value in found[number]):
            raise MonteCarloError(f"sample {number}: trip or lag is not finite")
    return [found[number][0] for number in wanted], [found[number][1] for number in wanted]


def run_chunk(where, first, samples, folder, seed=SEED, quench=(), span=SPAN, mismatch=True, **options):
    """Trips and lags of one ngspice process; without mismatch the kit's plain corner is read."""
    body = deck(where, samples, first, seed, quench, span, **options)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    head = (spice.models(where.process, where.passive, mismatch=mismatch)
            + f".temp {where.temp}\n.param vdd={where.vdd}\n")
    written = folder / "deck.sp"
    written.write_text(f"* kantri trip Monte Carlo at {where.name}, samples {first} to {first + samples - 1}\n"
                       f"{head}{body}\n.end\n")
    log = spice.execute(written, timeout=MINUTE * samples + 2 * MINUTE)
    trips, lags = parse(log, first, samples)
    inside(trips, span, where.name)
    return trips, lags


def inside(trips, span, name):
    """Refuse a trip within the last tenth of the ramp, where the crossing is not the ramp's."""
    for trip in trips:
        if abs(trip) > EDGE_SHARE * span:
            raise MonteCarloError(f"{name}: a trip of {trip * 1e3:.3f} mV is at the edge of the "
                                  f"+-{span * 1e3:g} mV ramp, so it is not a crossing of the ramp")


def run(where, samples, folder, jobs=1, seed=SEED, quench=(), span=SPAN, chunk=None, **paths):
    """Trip points of samples 0 .. samples - 1 at one corner.

    All samples loop in one ngspice process unless chunk splits them.
    """
    if samples < 2:
        raise MonteCarloError("a sigma needs at least two samples")
    chunk = chunk or samples
    starts = list(range(0, samples, chunk))
    tasks = {f"{where.name}/{start:04d}": (lambda start=start: run_chunk(
        where, start, min(chunk, samples - start), Path(folder) / f"{start:04d}", seed, quench, span, **paths))
        for start in starts}
    found, failures = spice.parallel(tasks, jobs, "monte carlo", report=lambda *_: None, errors=(MonteCarloError,))
    if failures:
        raise MonteCarloError(f"{len(failures)} of {len(tasks)} runs failed; first: {failures[0]}")
    trips, lags = [], []
    for start in starts:
        chunk_trips, chunk_lags = found[f"{where.name}/{start:04d}"]
        trips += chunk_trips
        lags += chunk_lags
    return Trips(where.name, tuple(quench), [seed + number for number in range(samples)], trips, lags)


def nominal(where, folder, span=SPAN, **options):
    """Trip point of the path without mismatch, V."""
    trips, _ = run_chunk(where, 0, 1, folder, span=span, mismatch=False, **options)
    return trips[0]
