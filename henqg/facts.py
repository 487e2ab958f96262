import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "henqg.limits.toml"

# BAND AND CODE
BAND = (57e9, 64e9)
CENTRE = 60e9
CODES = range(16)

# FILTER AND LOOP
N0 = 16  # base leg of the code mirror, in LSB
MIRROR = 3 / 12  # LSB of 3 units against an iref diode of 12
UNIT_COUNT = 8  # separate triode units a branch
STRING_UNITS = 6  # string units across the replica
FEED_OHMS = 70e3  # rhigh common-mode feed of each stage-2 input

VC_HEADROOM = 0.05  # vc ceiling under vdd, for the trim and the sizing

# REFERENCE
# iref as the pin table gives it, sunk from a source of at least 1 Mohm. The benches
# put exactly 1 Mohm to vdd beside the source.
IREF = 10e-6
IREF_TOLERANCE = 0.10
IREF_SOURCE_OHMS = 1e6


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    vcc: float
    temperature: float


def corners():
    """The locked corners, by name, in the order of the limits file."""
    with open(LIMITS, "rb") as handle:
        locked = tomllib.load(handle)
    return {entry["name"]: Corner(entry["name"], float(entry["vdd"]), float(entry["params"]["vcc"]), float(entry["temp"]))
            for entry in locked["corner"]}
