# ----------------------------------------------------------------------------
# params.py  Parameters of the real-number model
# ----------------------------------------------------------------------------

import math

# name, and the block run that gives it
PARAMETERS = {
    "t_wordline_ns":       "wordline: CLK at the macro pin to the far word line at half supply",
    "t_wordline_rise_ns":  "wordline: far word line from half supply to 90%, over which the cell current builds",
    "t_replica_ns":        "wordline: far word line to SAE, both at half supply",
    "t_isolation_ns":      "wordline: far word line to the start of the selected SELB's rise, closing the mux",
    "selb_slope_v_per_ns": "wordline: slope of that rise, between 10% and 50% of the supply",
    "i_cell_ua":           "cell: read current of one cell, bitline 0.1 V below supply",
    "c_bitline_ff":        "bitline: one bitline with its cells, wire and the slice, mux closed",
    "c_dataline_ff":       "bitline: what the open mux adds, the data line with the latch",
    "v_mux_swing_mv":      "bitline: final fall of the data line behind a grounded bitline, the square law's",
    "t_mux_half_ns":       "bitline: time that data line takes to fall by half the swing",
    "dl_coupling_pct":     "bitline: fall of the held data line, in percent of the falling one's",
    "v_write_bitline_mv":  "bitline: written bitline 1 ns after WREN, against a cell holding 1",
    "v_write_trip_mv":     "write: bitline voltage at which a stored 1 flips",
    "t_sense_ns":          "wordline: SAE to the first sense output at half supply",
    "t_output_ns":         "wordline: sense output to Q at half supply, 20 fF load",
    "sigma_offset_mv":     "offset: sense offset sigma over fixed-seed mismatch samples",
}


class ParameterError(Exception):
    pass


def read(path):
    """Parameters from a file of 'name value' lines; every one must be there."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error}") from None

    values = {}
    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 2 or fields[0] not in PARAMETERS:
            raise ParameterError(f"{path}:{number}: not a parameter line: {line!r}")
        try:
            value = float(fields[1])
        except ValueError:
            raise ParameterError(f"{path}:{number}: not a number: {fields[1]!r}") from None
        if not math.isfinite(value):
            raise ParameterError(f"{path}:{number}: {fields[0]} is {value}")
        values[fields[0]] = value

    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise ParameterError(f"{path}: missing {', '.join(missing)}")
    return values


def write(path, values, comment=""):
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise ParameterError(f"missing {', '.join(missing)}")
    with open(path, "w") as handle:
        if comment:
            handle.write(f"# {comment}\n")
        for name in PARAMETERS:
            handle.write(f"{name:21s} {values[name]:.6g}\n")


def plusargs(values):
    """vvp plusargs that hand the parameters to the model."""
    return [f"+{name}={values[name]:.6g}" for name in PARAMETERS]
