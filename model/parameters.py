"""The parameter file of sw_model: one record a line, "name count value ...", and # comment lines."""

COMPARATORS = 15
TRIM_CODES = 32
TRIM_UNTRIMMED = 16

# name and the number of values it holds, None where the VIN table sets it
RECORDS = {
    "vref": 1,
    "source_resistance": 1,
    "decision_delay": 1,
    "output_delay": 1,
    "tap": COMPARATORS,
    "offset": COMPARATORS,
    "trim_shift": TRIM_CODES,
    "trim_current": TRIM_CODES,
    "vin_level": None,
    "vin_current": None,
    "tap_shift": None,
}


class ParameterError(Exception):
    pass


def check(values):
    missing = [name for name in RECORDS if name not in values]
    if missing:
        raise ParameterError(f"parameters lack {', '.join(missing)}")
    for name, count in RECORDS.items():
        if count is not None and len(values[name]) != count:
            raise ParameterError(f"{name} has {len(values[name])} values, not {count}")
    levels = len(values["vin_level"])
    if levels < 2 or len(values["vin_current"]) != levels:
        raise ParameterError("vin_level and vin_current must hold the same two or more levels")
    if len(values["tap_shift"]) != levels * COMPARATORS:
        raise ParameterError(f"tap_shift must hold {COMPARATORS} values for each of {levels} levels")
    if any(after <= before for before, after in zip(values["vin_level"], values["vin_level"][1:])):
        raise ParameterError("vin_level does not rise")


def write(path, values, comments=()):
    check(values)
    with open(path, "w") as handle:
        for line in comments:
            handle.write(f"# {line}\n")
        for name in RECORDS:
            numbers = " ".join(f"{value:.9g}" for value in values[name])
            handle.write(f"{name} {len(values[name])} {numbers}\n")


def read(path):
    values = {}
    try:
        with open(path) as handle:
            words = []
            for line in handle:
                if not line.lstrip().startswith("#"):
                    words.extend(line.split())
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error}") from error
    position = 0
    try:
        while position < len(words):
            name = words[position]
            count = int(words[position + 1])
            numbers = words[position + 2:position + 2 + count]
            if len(numbers) != count:
                raise ParameterError(f"{path}: {name} ends early")
            values[name] = [float(number) for number in numbers]
            position += 2 + count
    except (ValueError, IndexError) as error:
        raise ParameterError(f"{path}: unparsed record near word {position}") from error
    unknown = [name for name in values if name not in RECORDS]
    if unknown:
        raise ParameterError(f"{path}: unknown records {', '.join(unknown)}")
    check(values)
    return values
