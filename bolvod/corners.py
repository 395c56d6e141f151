import dataclasses
import pathlib
import tomllib

LIMITS = pathlib.Path("signoff") / "lvds_tx.limits.toml"


class CornerError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nominal"
    cap: str = "nominal"


def read(path=LIMITS):
    """The corners of a limits file, in its order."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CornerError(f"cannot read the corners: {error}") from None
    try:
        document = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path} is not TOML: {error}") from None
    entries = document.get("corner")
    if not isinstance(entries, list) or not entries:
        raise CornerError(f"{path} lists no [[corner]]")
    corners = []
    for entry in entries:
        try:
            corner = Corner(
                name=str(entry["name"]),
                process=str(entry["process"]),
                vdd=float(entry["vdd"]),
                temp=float(entry["temp"]),
                res=str(entry.get("res", "nominal")),
                cap=str(entry.get("cap", "nominal")),
            )
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{path}: corner {entry.get('name', '?')} lacks or garbles {error}") from None
        corners.append(corner)
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise CornerError(f"{path}: a corner name appears twice")
    return corners


def find(name, path=LIMITS):
    for corner in read(path):
        if corner.name == name:
            return corner
    raise CornerError(f"{path} has no corner {name!r}")


def resolve(corner, path=LIMITS):
    """A corner given as itself or by its name in a limits file."""
    return corner if isinstance(corner, Corner) else find(corner, path)


def name(corner):
    return corner.name if isinstance(corner, Corner) else corner
