import tomllib
from dataclasses import dataclass
from pathlib import Path

from interlockcells.tech.kit import kit_file

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "interlockcells.limits.toml"
CONFIG = ROOT / "signoff" / "interlockcells.toml"
MODEL_LIBRARY = "libs.tech/combined/sky130.lib.spice"


class CornerError(ValueError):
    """A corner or a solver option that cannot be read."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float  # V
    temperature: float  # C

    @property
    def label(self) -> str:
        """Kit-style corner label, e.g. tt_025C_1v80."""
        return corner_label(self.process, self.temperature, self.vdd)


def corner_label(process: str, temperature: float, vdd: float) -> str:
    volts = f"{vdd:.2f}".replace(".", "v")
    degrees = f"n{abs(round(temperature)):02d}" if temperature < 0 else f"{round(temperature):03d}"
    return f"{process}_{degrees}C_{volts}"


def _read_toml(path: Path) -> dict:
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise CornerError(f"{path}: file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from None


def read_corners(path: Path = LIMITS) -> list[Corner]:
    table = _read_toml(path).get("corner")
    if not table:
        raise CornerError(f"{path}: no [[corner]]")
    corners = []
    for entry in table:
        try:
            corner = Corner(str(entry["name"]), str(entry["process"]), float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{path}: corner {entry.get('name', '?')!r} lacks or garbles {error}") from None
        corners.append(corner)
    return corners


def corner(name: str, path: Path = LIMITS) -> Corner:
    for candidate in read_corners(path):
        if candidate.name == name:
            return candidate
    raise CornerError(f"{path}: no corner named {name!r}")


def spice_options(path: Path = CONFIG) -> str:
    """The [spice] options line that signoff applies to every simulation."""
    options = _read_toml(path).get("spice", {}).get("options")
    if not options or "gmin" not in options:
        raise CornerError(f"{path}: [spice] options must set gmin")
    return str(options)


def model_library() -> Path:
    return kit_file(MODEL_LIBRARY)


def deck_header(process: str, temperature: float, options: str) -> str:
    """Model, temperature and solver lines shared by every deck."""
    return "\n".join(
        [
            f'.lib "{model_library()}" {process}',
            f".temp {temperature:g}",
            f".options {options}",
        ]
    )
