"""Level checks on measured read decks"""

ARC_KINDS = ("access", "access_slew", "release", "release_slew")
STAGE_KINDS = ("word_line", "sense_enable", "sense_to_dout")

# A bit that reads 0 stays below this share of the supply
LOW_SHARE = 0.1


class MeasureError(Exception):
    pass


def check_levels(values, measures, vdd):
    """Fail on a read-back bit that differs from its stored level, or on a 0 bit that rose."""
    for measure in measures:
        if measure.kind not in ("readback", "low"):
            continue
        name = measure.name.lower()
        if name not in values:
            raise MeasureError(f"no sample {measure.name}")
        value = values[name]
        where = f"dout{measure.port}[{measure.bit}]"
        if measure.kind == "low" and value > LOW_SHARE * vdd:
            raise MeasureError(f"{where} rose to {value:.3f} V in cycle {measure.cycle}, where it must read 0")
        if measure.kind == "readback" and int(value > vdd / 2) != measure.expected:
            raise MeasureError(f"{where} read back {value:.3f} V where the stored word holds {measure.expected}")
