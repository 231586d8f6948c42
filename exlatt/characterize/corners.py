"""Sign-off corners and the model files that go with them."""

import dataclasses
import os
from pathlib import Path

from exlatt import config as configuration

MODELS = "sky130A/libs.tech/combined"

# parameters_res_* and parameters_cap_* name the typical case nom, the rescap files typical
PARAMETER_CASE = {"typical": "nom", "high": "high", "low": "low"}


class CornerError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typical"
    cap: str = "typical"

    def model_lines(self, pdk_root=None):
        root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / MODELS
        files = [
            f"continuous/parameters_fet_{self.process}.spice",
            f"continuous/parameters_res_{PARAMETER_CASE[self.res]}.spice",
            f"continuous/parameters_cap_{PARAMETER_CASE[self.cap]}.spice",
            *(f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")),
            f"corners/{self.process}.spice",
            f"corners/{self.process}/specialized_cells.spice",
            f"rescap/res_{self.res}__cap_{self.cap}.spice",
            f"rescap/res_{self.res}__cap_{self.cap}__lin.spice",
        ]
        missing = [name for name in files if not (root / name).is_file()]
        if missing:
            raise CornerError(f"corner {self.name}: no model file {root / missing[0]}")
        switches = [f".param {name}=1" if name.endswith("factor") else f".param {name}=0"
                    for name in ("MC_MM_SWITCH", "MC_PR_SWITCH", "corner_factor", "process_mc_factor", "mismatch_factor")]
        return [*switches, *(f".include {root / name}" for name in files), f".temp {self.temp:g}", f".param vdd={self.vdd:g}"]


def corners(config):
    """Corners by name; entries of one name in several files add their keys, and none may change a key."""
    try:
        entries = configuration.read(config).get("corner", [])
    except configuration.ConfigError as error:
        raise CornerError(str(error)) from None
    merged = {}
    for entry in entries:
        name = entry.get("name")
        if name is None:
            raise CornerError(f"{config}: a [[corner]] has no name")
        target = merged.setdefault(name, {})
        for key, value in entry.items():
            if key in target and target[key] != value:
                raise CornerError(f"{config}: corner {name} gives {key} twice")
            target[key] = value
    if not merged:
        raise CornerError(f"{config}: no [[corner]]")
    result = []
    for name, entry in merged.items():
        try:
            corner = Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry.get("res", "typical"), entry.get("cap", "typical"))
        except KeyError as error:
            raise CornerError(f"{config}: corner {name} has no {error.args[0]}") from None
        if corner.res not in PARAMETER_CASE or corner.cap not in PARAMETER_CASE:
            raise CornerError(f"{config}: corner {name}: res and cap are typical, high or low")
        result.append(corner)
    return result
