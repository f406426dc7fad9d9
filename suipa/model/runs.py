import re

from suipa.model import blocks

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
SEED = re.compile(r"^\.option\s.*\bseed=(\d+)\b", re.MULTILINE)
POINT = re.compile(r"^\* (.+?)(?: sample (\d+))?$")
LOGS = ("command.log", "run.log")
SNDR_NAMES = ("sndr_db", "sndr_lowest_db", "sndr_highest_db")


class RunError(Exception):
    pass


def read_log(folder):
    """The figures of the run's log; any other line, or a name printed twice, fails."""
    logs = [folder / name for name in LOGS if (folder / name).is_file()]
    if not logs:
        raise RunError(f"{folder} holds neither {' nor '.join(LOGS)}")
    figures = {}
    for row, line in enumerate(logs[0].read_text().splitlines(), 1):
        match = FIGURE.match(line.strip())
        if not match:
            raise RunError(f"{logs[0]} line {row} is not 'name = value': {line.strip()!r}")
        name, word = match.groups()
        if name in figures:
            raise RunError(f"{logs[0]} prints {name} twice")
        try:
            figures[name] = float(word)
        except ValueError:
            raise RunError(f"{logs[0]} line {row}: {name} = {word} is not a number") from None
    return figures


def read_point(folder):
    """Corner, sample and seed from the header that signoff wrote for the run.

    signoff hands the model SIGNOFF_SEED only for a mismatch sample, and the model then takes seed 1, as
    the header's .option seed does, so that line holds the seed in both cases.
    """
    header = folder / "header.spice"
    if not header.is_file():
        raise RunError(f"{header} is missing, so the run's seed is unknown")
    text = header.read_text()
    seeds = SEED.findall(text)
    point = POINT.match(text.splitlines()[0]) if text else None
    if len(seeds) != 1 or not point:
        raise RunError(f"{header} does not name one seed and the corner in its first line")
    seed = int(seeds[0])
    corner, sample = point.groups()
    if sample is not None and int(sample) != seed:
        raise RunError(f"{header} is sample {sample} with seed {seed}")
    return corner, sample, seed


def read_run(folder):
    """Parameters rebuilt from the figures that a run of the model bench printed, with its logged SNDR."""
    figures = read_log(folder)

    # a log without the spread is of the one-record bench, whose sndr_db means something else
    for name in SNDR_NAMES:
        if name not in figures:
            raise RunError(f"the log of {folder} holds no {name}")
    logged = figures.pop("sndr_db")
    for name in SNDR_NAMES[1:]:
        figures.pop(name)
    figures.pop("ripple_rejection_db", None)
    for name in blocks.CALIBRATION_REPORT:
        figures.pop(name, None)
    corner, sample, seed = read_point(folder)
    try:
        params = blocks.parameters(figures, seed)
    except KeyError as error:
        raise RunError(f"the log of {folder} holds no {error.args[0]}") from None
    except (blocks.BlockError, ValueError) as error:
        raise RunError(f"the log of {folder}: {error}") from None
    return params, logged, corner, sample, seed
