# Spiral geometry as drawn

KEYS = ("w_m", "s_m", "d_m", "nr_r")


class DrawnError(ValueError):
    pass


def spiral(role, record):
    """The PCell parameters of one spiral of a sizing record (m and turns), which the netlist
    generators and the layout scripts all draw from, so a drawn spiral and its netlist line agree."""
    try:
        geometry = record["spirals"][role]
        found = {key: float(geometry[key]) for key in KEYS[:3]}
        found["nr_r"] = int(geometry["nr_r"])
    except (KeyError, TypeError, ValueError):
        raise DrawnError(f"the sizing record gives no drawable spirals.{role}") from None
    return found
