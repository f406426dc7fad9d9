"""Block figures of one corner and mismatch sample, simulated through signoff's header and netlist."""

import fcntl
import hashlib
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, replace
from pathlib import Path

import numpy

from suipa.measure import MeasureError, read_wrdata
from suipa.model import loop
from suipa.model.loop import PATHS, Parameters

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
STATE_WINDOW = 2.0e-9
OVERDRIVES = (1e-3, 10e-3, 100e-3)
SEARCH_RANGE = 0.02
SEARCH_STEPS = 10
NOISE_START = 1e3
NOISE_STOP = 100e9

# packet decks, in their own time (the step benches' less 36 ns)
PACKET_STROBE = 13.5e-9
PACKET_DEPARTURE = 16e-9
PACKET_SETTLED = 20e-9
PACKET_FIGURES = ("state_residue", "toggle_residue", "toggle_residue_1mv", "departure_mv")
# capacitance that leaves each virtual ground with a path, over its feedback capacitor (nominal)
LEAVING = {1: (200 + 6) / 1600, 2: (100 + 45) / 450}
# printed beside the parameters, and no parameter
CALIBRATION_REPORT = tuple(
    [f"int{index}_{kind}_{name}" for index in (1, 2) for kind in ("deck", "model", "ratio")
     for name in PACKET_FIGURES]
    + [f"int{index}_{name}" for index in (1, 2)
       for name in ("deck_level_mv", "deck_ground_departure_mv", "model_departure_share1_mv")]
    + ["calibration_ratio_min", "calibration_ratio_max"])

# ngspice prints these for a run that must not be trusted; the kit's OSDI vmax warnings are not among them
LOG_ERRORS = re.compile(r"\berror\b|timestep too small|singular matrix|no such vector|simulation\(s\) aborted|"
                        r"cannot recover", re.IGNORECASE)
FALLBACK = re.compile(r"transient op", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


class BlockError(Exception):
    pass


@dataclass(frozen=True)
class Sample:
    corner: str
    vdd: float
    temp: float
    seed: int
    folder: Path
    header: Path
    netlist: Path


def sample_from(environment=None):
    """The run that signoff set up; a run without mismatch has no seed, and the noise sequence takes 1."""
    environment = os.environ if environment is None else environment
    names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not environment.get(name)]
    if missing:
        raise BlockError(f"{', '.join(missing)} not set; the model bench runs under signoff")
    try:
        sample = Sample(environment["SIGNOFF_CORNER"], float(environment["SIGNOFF_VDD"]),
                        float(environment["SIGNOFF_TEMP"]), int(environment.get("SIGNOFF_SEED") or 1),
                        Path(environment["SIGNOFF_DIR"]), Path(environment["SIGNOFF_HEADER"]),
                        Path(environment["SIGNOFF_NETLIST"]))
    except ValueError as error:
        raise BlockError(f"a signoff setting is not a number: {error}") from None
    for path in (sample.folder, sample.header, sample.netlist):
        if not path.exists():
            raise BlockError(f"{path} is missing")
    return sample


# decks

def expand(path, top=True):
    """Lines of a deck with every .include inlined, relative to the file that names it; no title or .end."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if top:
        lines = lines[1:]
    result = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".include":
            result += expand((path.parent / words[1].strip("\"'")).resolve(), top=False)
        elif words and words[0].lower() == ".end":
            continue
        else:
            result.append(line)
    return result


def without_control(lines):
    result = []
    inside = False
    for line in lines:
        word = line.strip().lower()
        if word.startswith(".control"):
            inside = True
        elif word.startswith(".endc"):
            inside = False
        elif not inside:
            result.append(line)
    return result


def replaced(lines, pattern, replacement):
    """The lines with the one line that matches pattern replaced; a bench that has changed must fail."""
    matches = [n for n, line in enumerate(lines) if re.match(pattern, line)]
    if len(matches) != 1:
        raise BlockError(f"{len(matches)} lines match {pattern!r} where one was expected")
    lines = list(lines)
    lines[matches[0]] = replacement
    return lines


def control(*lines):
    return [".control", *lines, ".endc"]


def nominal_header(sample):
    """The sample's header with the kit's mismatch sections swapped for the plain ones of the corner.

    The sampler's eight copies and the comparator's delay would otherwise carry mismatch draws that the
    model takes from the capacitors and the offset search instead (a gain mismatch between the copies
    reads as distortion, and an offset larger than the overdrive reverses a decision). With no draw left,
    the sample's name and seed are dropped too, so every sample of a corner gets the same header.
    """
    lines = [f"* {sample.corner}, no mismatch draw"]
    for line in sample.header.read_text().splitlines()[1:]:
        if line.lower().startswith(".lib"):
            line = re.sub(r"_mismatch\b", "", line)
        if line.lower().startswith(".option"):
            line = re.sub(r"\s+seed=\S+", "", line)
        lines.append(line)
    path = sample.folder / "header_nominal.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def compose(title, sample, *parts, nominal=False):
    header = nominal_header(sample) if nominal else sample.header
    lines = [title, f".include {header}", f".include {sample.netlist}", *control("set num_threads=1")]
    for part in parts:
        lines += part
    return "\n".join(lines + [".end"]) + "\n"


def check_log(text, name, latches=True):
    """A deck with latches must not take its operating point from ngspice's transient fallback."""
    for row, line in enumerate(text.splitlines(), 1):
        if LOG_ERRORS.search(line) or (latches and FALLBACK.search(line)):
            raise BlockError(f"{name}: the ngspice log holds line {row}: {line.strip()}")


def read_figures(text):
    """Every 'name = value' line of a log as name -> list of the words printed, in order."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(match.group(2))
    return figures


def number(figures, name, which=-1):
    if name not in figures:
        raise BlockError(f"{name} was not printed")
    word = figures[name][which]
    try:
        value = float(word)
    except ValueError:
        raise BlockError(f"{name} = {word} is not a number") from None
    if not math.isfinite(value):
        raise BlockError(f"{name} = {word} is not finite")
    return value


def run_deck(sample, name, text, latches=True):
    """Runs one deck in the sample's folder on one thread; returns its figures."""
    deck = sample.folder / f"{name}.sp"
    log = sample.folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=sample.folder, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    if status != 0:
        raise BlockError(f"{name}: ngspice exited with {status}, see {log}")
    check_log(text, name, latches)
    return read_figures(text)


def shared_folder(sample):
    """Where the bench runs of one signoff run keep the decks that take no mismatch draw: beside the benches."""
    return sample.folder.parent.parent / "nominal_decks"


def deck_key(sample, text):
    """A digest of a nominal deck with its header and netlist written out, the same for every sample of a corner.

    Comment lines are left out, since signoff names the bench in the netlist's first line.
    """
    header = sample.folder / "header_nominal.spice"
    body = text.replace(str(header), "HEADER").replace(str(sample.netlist), "NETLIST")
    digest = hashlib.sha256()
    for part in (header.read_text(), sample.netlist.read_text(), body):
        kept = [line for line in part.splitlines() if not line.lstrip().startswith("*")]
        digest.update("\n".join(kept).encode())
        digest.update(b"\0")
    return digest.hexdigest()


def outputs(text):
    """The files that a deck's wrdata lines write into its folder."""
    return re.findall(r"^\s*wrdata\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)


def shared_deck(sample, name, text, latches, entry):
    """One nominal deck: copied from an earlier run of its corner if one simulated it, else simulated and kept.

    A deck that fails is not kept, so the next run that reaches it simulates it again.
    """
    files = [f"{name}.log", *outputs(text)]
    if (entry / "simulated_in").is_file():
        (sample.folder / f"{name}.sp").write_text(text)
        for file in files:
            shutil.copyfile(entry / file, sample.folder / file)
        (sample.folder / f"{name}.copied_from").write_text((entry / "simulated_in").read_text())
        log = (sample.folder / f"{name}.log").read_text()
        check_log(log, name, latches)
        return read_figures(log)
    figures = run_deck(sample, name, text, latches)
    entry.mkdir(parents=True, exist_ok=True)
    for file in files:
        shutil.copyfile(sample.folder / file, entry / file)
    (entry / "simulated_in").write_text(f"{sample.folder}\n")
    return figures


def run_nominal_decks(sample, decks):
    """Figures of decks that take no mismatch draw, by name; decks maps a name to (text, latches).

    Such a deck gives the same log and waves for every sample of its corner, so the first bench run that
    reaches it simulates it, and the others copy its log and the files that its wrdata lines write. A deck
    that another run is simulating is left until the end, so two runs side by side split the decks between them.
    """
    folder = shared_folder(sample)
    folder.mkdir(parents=True, exist_ok=True)
    results, later = {}, []
    for name, (text, latches) in decks.items():
        key = deck_key(sample, text)
        with open(folder / f"{key}.lock", "w") as lock:
            try:
                fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                later.append((name, text, latches, key))
                continue
            results[name] = shared_deck(sample, name, text, latches, folder / key)
    for name, text, latches, key in later:
        with open(folder / f"{key}.lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            results[name] = shared_deck(sample, name, text, latches, folder / key)
    return results


# reductions

def loop_figures(figures):
    """Loop unity-gain frequency (Hz) and feedback factor of one integrator's loop bench."""
    f_loop = number(figures, "ugf_mhz") * 1e6
    beta = number(figures, "beta")
    if not 0 < beta < 1:
        raise BlockError(f"feedback factor {beta} is outside 0 to 1")
    return f_loop, beta


def supply_to_offset(psrr_db):
    return 10 ** (-psrr_db / 20)


def threshold(decisions, low=-SEARCH_RANGE, high=SEARCH_RANGE):
    """Input difference at which a comparator turns from 0 to 1, from the decisions of its bisection."""
    if not decisions:
        raise BlockError("no decisions")
    for decision in decisions:
        middle = (low + high) / 2
        if decision == 1:
            high = middle
        elif decision == 0:
            low = middle
        else:
            raise BlockError(f"decision {decision!r} is neither 0 nor 1")
    if len(set(decisions)) == 1:
        raise BlockError("every decision was the same, so the threshold lies outside the search range")
    return (low + high) / 2


def comparator_offsets(figures, steps=SEARCH_STEPS):
    """Offsets at x2 in the model's sense: the decision is 1 while x2 - vcm + offset > 0."""
    offsets = []
    for k in range(PATHS):
        words = figures.get(f"decision_{k}", [])
        if len(words) != steps:
            raise BlockError(f"comparator {k} has {len(words)} decisions where {steps} were expected")
        try:
            decisions = [int(word) for word in words]
        except ValueError:
            raise BlockError(f"comparator {k} has a decision that is not 0 or 1: {words}") from None
        offsets.append(-threshold(decisions))
    return tuple(offsets)


def comparator_fit(overdrives, delays):
    """t at 1 mV and tau per e-fold from t = t1 + tau ln(1 mV / overdrive), least squares."""
    overdrives = numpy.asarray(overdrives, dtype=float)
    delays = numpy.asarray(delays, dtype=float)
    if len(overdrives) < 2 or overdrives.shape != delays.shape or numpy.any(overdrives <= 0):
        raise BlockError("the delay fit needs two or more positive overdrives, each with its delay")
    slope, intercept = numpy.polyfit(numpy.log(1e-3 / overdrives), delays, 1)
    return float(intercept), float(slope)


def edge_time(time, wave, level, after, rising):
    """First time after `after` at which wave crosses level in the given direction, interpolated."""
    time = numpy.asarray(time, dtype=float)
    wave = numpy.asarray(wave, dtype=float)
    start = numpy.searchsorted(time, after)
    above = wave[start:] > level
    if rising:
        crossing = numpy.flatnonzero(~above[:-1] & above[1:])
    else:
        crossing = numpy.flatnonzero(above[:-1] & ~above[1:])
    if len(crossing) == 0:
        raise BlockError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} after {after * 1e9:.3g} ns")
    i = start + crossing[0]
    return time[i] + (level - wave[i]) * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i])


def plate_delay(time, phase, plate, edge_after, settled_at, vdd):
    """From the phase source's rising edge at 50 % to 1 - 1/e of the plate's move.

    For a plate that starts at the switch's turn-on and moves with the switch's own time constant, that
    point is the start of an equivalent step, so the switch's RC counts as delay before the loop's own.
    """
    time = numpy.asarray(time, dtype=float)
    plate = numpy.asarray(plate, dtype=float)
    edge = edge_time(time, phase, vdd / 2, edge_after, rising=True)
    before = numpy.interp(edge, time, plate)
    after = numpy.interp(settled_at, time, plate)
    if abs(after - before) < 0.05:
        raise BlockError(f"the plate moved {1e3 * (after - before):.1f} mV, too little to time")
    level = before + (1 - math.exp(-1)) * (after - before)
    return edge_time(time, plate, level, edge, rising=after > before) - edge


def packet_waves(folder, integrator, run):
    """Time, decision, measured plate, virtual ground, the departing path's right-plate gate and path 0's
    ph1 source of one run."""
    try:
        time, (strobe, decision, plate, ground, gate) = read_wrdata(folder / f"{integrator}_packet_{run}.txt", 5)
    except MeasureError as error:
        raise BlockError(str(error)) from None
    return time, decision, plate, ground, gate, strobe


def check_decision(time, decision, vdd, decides, name):
    """Comparator 0 must hold 0 up to its measured strobe and then decide as its run asks."""
    before = numpy.interp(PACKET_STROBE - 0.2e-9, time, decision) / vdd
    after = numpy.interp(PACKET_DEPARTURE, time, decision) / vdd
    if before > 0.2:
        raise BlockError(f"{name}: comparator 0 reads {before * vdd:.3f} V before its strobe, not 0")
    if (after > 0.8) != decides or 0.2 < after < 0.8:
        raise BlockError(f"{name}: comparator 0 reads {after * vdd:.3f} V after its strobe, where "
                         f"{'1' if decides else '0'} was asked")


def toggle_plate_delay(time, decision, plate, still_time, still_plate, vdd):
    """From the decision (comparator output at half supply) to 1 - 1/e of the toggle's move at the plate.

    The run without a toggle is taken off first, so that the state packet, whose plate may still be moving
    when the decision lands, does not count.
    """
    time = numpy.asarray(time, dtype=float)
    decided = edge_time(time, decision, vdd / 2, PACKET_STROBE, rising=True)
    move = numpy.asarray(plate, dtype=float) - numpy.interp(time, still_time, still_plate)
    before = numpy.interp(decided, time, move)
    after = numpy.interp(PACKET_SETTLED, time, move)
    if abs(after - before) < 0.05:
        raise BlockError(f"the toggle moved the plate {1e3 * (after - before):.1f} mV, too little to time")
    level = before + (1 - math.exp(-1)) * (after - before)
    return edge_time(time, move, level, decided, rising=after > before) - decided


def departing_ground(time, ground, gate, vdd):
    """Virtual ground when the departing path's right plate opens (its gate at half supply)."""
    opened = edge_time(time, gate, vdd / 2, PACKET_DEPARTURE - 0.5e-9, rising=False)
    return float(numpy.interp(opened, time, ground))


def packet_figures(sample, integrator, result):
    """The packet deck's figures, the toggle's plate timing and the departure that vg alone would give.

    t_dac is the toggle's plate delay after the 1 mV decision, and t_plate the earliest time after the strobe
    at which a DAC move passes the plate's switch, from the 100 mV decision. result holds the figures
    that the packet deck printed.
    """
    index = int(integrator[-1])
    figures = {f"{integrator}_deck_{name}": number(result, name) for name in PACKET_FIGURES}
    figures[f"{integrator}_deck_level_mv"] = number(result, "level_mv")
    waves = {run: packet_waves(sample.folder, integrator, run) for run in (1, 3, 4, 5)}
    for run, decides in ((1, True), (3, False), (4, True), (5, True)):
        check_decision(waves[run][0], waves[run][1], sample.vdd, decides, f"{integrator}_packet run {run}")
    # the 1 mV decision lands after the plate's switch is on, and the 100 mV one before it
    still_time, _, still_plate, *_ = waves[3]
    time, decision, plate, *_ = waves[4]
    figures[f"t_dac{index}"] = toggle_plate_delay(time, decision, plate, still_time, still_plate, sample.vdd)
    time, decision, plate, *_ = waves[5]
    early = toggle_plate_delay(time, decision, plate, still_time, still_plate, sample.vdd)
    strobe = edge_time(time, waves[5][5], sample.vdd / 2, PACKET_STROBE - 1e-9, rising=False)
    decided = edge_time(time, decision, sample.vdd / 2, PACKET_STROBE, rising=True)
    figures[f"t_plate{index}"] = decided + early - strobe - figures[f"t_dac{index}"]
    slow, fast = (departing_ground(waves[run][0], waves[run][3], waves[run][4], sample.vdd) for run in (4, 5))
    ratio = loop.DECK_LEVELS[index].ratio
    figures[f"{integrator}_deck_ground_departure_mv"] = 1e3 * LEAVING[index] * abs(slow - fast) / ratio
    return figures


def harmonics_dbc(samples):
    """HD2 and HD3 of samples taken at equally spaced phases of one period."""
    samples = numpy.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 7 or not numpy.all(numpy.isfinite(samples)):
        raise BlockError("harmonics need seven or more finite samples of one period")
    spectrum = numpy.abs(numpy.fft.rfft(samples))
    if spectrum[1] <= 0:
        raise BlockError("the samples hold no fundamental")
    return tuple(20 * math.log10(max(spectrum[h], 1e-300) / spectrum[1]) for h in (2, 3))


def noise_power(frequency, density):
    """Integral of a noise density (V per root Hz) over frequency, in V^2."""
    frequency = numpy.asarray(frequency, dtype=float)
    density = numpy.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise BlockError("a noise spectrum needs two or more points with a density each")
    if numpy.any(numpy.diff(frequency) <= 0) or numpy.any(density < 0) or not numpy.all(numpy.isfinite(density)):
        raise BlockError("a noise spectrum must rise in frequency and hold finite, non-negative densities")
    return float(numpy.trapezoid(density ** 2, frequency))


def read_spectrum(path):
    frequency, (density,) = read_wrdata(path, 1)
    return frequency, density


def worst(*values):
    return max(values)


# block runs

def loop_deck(sample, integrator):
    """The loop bench as it is, with the feedback factor and the op-amp offset after it.

    The feedback factor is vg over fb1 (or fb2) with the voltage injection of four branches on, at 20 MHz,
    where the dc holds and the switch resistances are both negligible. The offset is v(vg) - v(vcmi) at the
    operating point of three branches on, out of reset, with x1 held at 0.6 V and x2 at 0.65 V; with every
    phase low the plates float and the operating point would need the transient fallback.
    """
    index = integrator[-1]
    before = control(f"save xint{index}.vg fb{index} vcmi")
    after = control(
        "setplot ac1",
        f"let ratio = mag(v(xint{index}.vg) / (v(x{index}) - 1))",
        "meas ac beta find ratio at=20e6",
        "alter vrst dc=0",
        "op",
        f"let offset = v(xint{index}.vg) - v(vcmi)",
        "echo offset = $&offset")
    return compose(f"model {integrator} loop", sample, before, expand(BENCHES / f"{integrator}_loop.sp"), after)


def noise_deck(sample):
    """Noise across CI1 of path 0 on the virtual ground and of path 4 tracking vin, int1_loop's circuit closed.

    ngspice has no periodic noise analysis, so each phase's network is held in its static state and its
    .noise is integrated over the whole band of that network; the sum estimates the noise of one sample.
    """
    phases = []
    for k in range(PATHS):
        on = k < 4
        phases += [f"alter vph2_{k} dc={'$level' if on else 0}", f"alter vph1_{k} dc={0 if on else '$level'}"]
    steps = control(
        "let supply = @vsup[dc]",
        "set level = $&supply",
        *phases,
        "alter vin ac=1",
        f"noise v(xint1.xb0.left, xint1.xb0.right) vin dec 20 {NOISE_START:g} {NOISE_STOP:g}",
        "setplot noise1",
        "wrdata noise_transfer.txt onoise_spectrum",
        f"noise v(xint1.xb4.left, xint1.xb4.right) vin dec 20 {NOISE_START:g} {NOISE_STOP:g}",
        "setplot noise3",
        "wrdata noise_track.txt onoise_spectrum")
    return compose("model int1 noise", sample, without_control(expand(BENCHES / "int1_loop.sp")), steps)


def comparator_name(overdrive):
    return f"comparator_{overdrive * 1e3:g}mv"


def comparator_deck(sample, overdrive):
    """comparator.sp at the given overdrive."""
    lines = replaced(expand(BENCHES / "comparator.sp"), r"^\.param on=", f".param on={overdrive:g} step=30m")
    return compose(f"model comparator at {overdrive * 1e3:g} mV", sample, lines, nominal=True)


def packet_deck(sample, integrator):
    """The packet deck of one integrator; comparator 0 decides at 1 mV, so it takes no mismatch draw."""
    return compose(f"model {integrator} packet", sample, expand(BENCHES / f"model/{integrator}_packet.sp"),
                   nominal=True)


def measure_blocks(sample):
    """Every block figure of the sample, by name, in SI units."""
    figures = {}

    # the decks with no mismatch draw first, longest first, shared with the other samples of the corner;
    # the bootstrapped switches of the packet and sampler decks hold floating nodes, so those start from
    # the transient fallback, and comparator 0's decisions in the packet decks are checked in the waves
    nominal = run_nominal_decks(sample, {
        "int1_packet": (packet_deck(sample, "int1"), False),
        "int2_packet": (packet_deck(sample, "int2"), False),
        **{comparator_name(overdrive): (comparator_deck(sample, overdrive), True) for overdrive in OVERDRIVES},
        "sampler": (compose("model sampler", sample, expand(BENCHES / "model/sampler.sp"), nominal=True), False),
    })

    # integrator loops
    for integrator in ("int1", "int2"):
        result = run_deck(sample, f"{integrator}_loop", loop_deck(sample, integrator))
        f_loop, beta = loop_figures(result)
        index = integrator[-1]
        figures[f"f_loop{index}"] = f_loop
        figures[f"beta{index}"] = beta
        figures[f"offset{index}"] = number(result, "offset")
        figures[f"pm{index}_deg"] = number(result, "pm_deg")

    # op-amp gain and supply rejection with int1's load
    result = run_deck(sample, "opamp_ac", compose("model op-amp", sample, expand(BENCHES / "opamp_ac.sp")))
    gain = 10 ** (number(result, "gain_db") / 20)
    figures["gain1"] = gain
    figures["gain2"] = gain
    figures["psrr_db"] = number(result, "psrr_db")
    figures["supply_to_offset"] = supply_to_offset(figures["psrr_db"])

    # comparator offsets
    result = run_deck(sample, "comparators", compose("model comparators", sample,
                                                     expand(BENCHES / "model/comparators.sp")))
    offsets = comparator_offsets(result)
    for k, offset in enumerate(offsets):
        figures[f"comparator_offset{k}"] = offset

    # comparator delays
    delays = []
    for overdrive in OVERDRIVES:
        result = nominal[comparator_name(overdrive)]
        delays.append(number(result, "delay_ns") * 1e-9)
    for overdrive, delay in zip(OVERDRIVES, delays):
        figures[f"comparator_delay_{overdrive * 1e3:g}mv"] = delay
    figures["t_comparator"], figures["tau_comparator"] = comparator_fit(OVERDRIVES, delays)

    # packet switch delays and capacitors
    # with every phase low the plates of a lone branch float and have no dc solution, so these two decks
    # start from the transient fallback; they hold no latch, and only their second cycle is read
    result = run_deck(sample, "branch", compose("model branch", sample, expand(BENCHES / "model/branch.sp")),
                      latches=False)
    time, waves = read_wrdata(sample.folder / "branch_plates.txt", 7)
    phase = waves[0]
    edge_after, settled_at = 29e-9, 31.9e-9
    delay1 = [plate_delay(time, phase, wave, edge_after, settled_at, sample.vdd) for wave in waves[1:3]]
    delay2 = [plate_delay(time, phase, wave, edge_after, settled_at, sample.vdd) for wave in waves[3:7]]
    figures["switch_delay1"] = worst(*delay1)
    figures["switch_delay2"] = worst(*delay2)
    figures["t_state1"] = STATE_WINDOW - figures["switch_delay1"]
    figures["t_state2"] = STATE_WINDOW - figures["switch_delay2"]
    for name in [f"ci1_{k}" for k in range(PATHS)] + ["cf1", "cg1", "ci2", "ci3", "cf2"]:
        figures[name] = number(result, f"capacitance_{name}") * 1e-15

    # kT/C and op-amp noise
    run_deck(sample, "noise", noise_deck(sample))
    transfer = noise_power(*read_spectrum(sample.folder / "noise_transfer.txt"))
    track = noise_power(*read_spectrum(sample.folder / "noise_track.txt"))
    figures["noise_transfer_rms"] = math.sqrt(transfer)
    figures["noise_track_rms"] = math.sqrt(track)
    figures["noise_rms"] = math.sqrt(transfer + track)

    # vin sampler distortion
    result = nominal["sampler"]
    samples = [number(result, f"sample_{j}") for j in range(PATHS)]
    figures["hd2_dbc"], figures["hd3_dbc"] = harmonics_dbc(samples)

    # packets of the step benches' worst sequence, and the toggles' plate delays
    for integrator in ("int1", "int2"):
        figures.update(packet_figures(sample, integrator, nominal[f"{integrator}_packet"]))
    return figures


def parameters(figures, seed):
    for name, value in figures.items():
        if not isinstance(value, float) or not math.isfinite(value):
            raise BlockError(f"{name} = {value!r} is not a number")
    return Parameters(
        ci1=tuple(figures[f"ci1_{k}"] for k in range(PATHS)), cf1=figures["cf1"], cg1=figures["cg1"],
        ci2=figures["ci2"], ci3=figures["ci3"], cf2=figures["cf2"],
        f_loop1=figures["f_loop1"], f_loop2=figures["f_loop2"], beta1=figures["beta1"], beta2=figures["beta2"],
        t_state1=figures["t_state1"], t_state2=figures["t_state2"],
        t_comparator=figures["t_comparator"], tau_comparator=figures["tau_comparator"],
        t_dac1=figures["t_dac1"], t_dac2=figures["t_dac2"],
        t_plate1=figures["t_plate1"], t_plate2=figures["t_plate2"],
        delay_state1=figures["delay_state1"], delay_state2=figures["delay_state2"],
        delay_toggle1=figures["delay_toggle1"], delay_toggle2=figures["delay_toggle2"],
        departure_share1=figures["departure_share1"], departure_share2=figures["departure_share2"],
        gain1=figures["gain1"], gain2=figures["gain2"], offset1=figures["offset1"], offset2=figures["offset2"],
        comparator_offset=tuple(figures[f"comparator_offset{k}"] for k in range(PATHS)),
        noise_rms=figures["noise_rms"], hd2_dbc=figures["hd2_dbc"], hd3_dbc=figures["hd3_dbc"],
        supply_to_offset=figures["supply_to_offset"], seed=seed).check()


def ratio(model, deck, floor=0.0):
    """model over deck, each taken at floor at least; a deck figure that is not positive fails."""
    if not deck > 0 and floor <= 0:
        raise BlockError(f"a deck figure of {deck!r} can't be a reference")
    return loop.floored_ratio(model, deck, floor)


def calibration(figures, seed):
    """Start delays and departing shares from the packet decks, with the model's figures beside the decks'."""
    start = {**figures, "delay_state1": 0.0, "delay_state2": 0.0, "delay_toggle1": 0.0, "delay_toggle2": 0.0,
             "departure_share1": 1.0, "departure_share2": 1.0}
    params = parameters(start, seed)
    decks = {index: {name: figures[f"int{index}_deck_{name}"] for name in PACKET_FIGURES} for index in (1, 2)}
    result = {}
    try:
        params = loop.calibrate(params, decks)
    except ValueError as error:
        raise BlockError(f"calibration: {error}") from None

    ratios = []
    for index in (1, 2):
        kept = loop.sequence(replace(params, **{f"departure_share{index}": 1.0}), index)["departure_mv"]
        result[f"int{index}_model_departure_share1_mv"] = float(kept)
        model = loop.sequence(params, index)
        for name in PACKET_FIGURES:
            floor = loop.floor_of(name)
            result[f"int{index}_model_{name}"] = float(model[name])
            result[f"int{index}_ratio_{name}"] = ratio(float(model[name]), decks[index][name], floor)
            ratios.append(result[f"int{index}_ratio_{name}"])
        for name in (f"delay_state{index}", f"delay_toggle{index}", f"departure_share{index}"):
            result[name] = float(getattr(params, name))
    result["calibration_ratio_min"] = min(ratios)
    result["calibration_ratio_max"] = max(ratios)
    return result


def measure(sample=None):
    """Parameters of the sample and the block figures they came from."""
    sample = sample_from() if sample is None else sample
    figures = measure_blocks(sample)
    figures.update(calibration(figures, sample.seed))
    return parameters(figures, sample.seed), figures


def print_figures(figures):
    """Every block figure at full precision, since a few ppm move the model's SNDR by a quarter of a dB."""
    for name, value in figures.items():
        print(f"{name} = {value:.17g}")
