import os
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(RuntimeError):
    pass


def check_name(name):
    if name != KIT:
        raise KitError(f"kit {name!r} is not supported, only {KIT!r} is")


def root():
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise KitError("PDK_ROOT is not set")
    path = Path(value) / KIT
    if not path.is_dir():
        raise KitError(f"no {KIT} under PDK_ROOT ({value})")
    return path


def magicrc():
    path = root() / "libs.tech" / "magic" / f"{KIT}.magicrc"
    if not path.is_file():
        raise KitError(f"the kit has no magicrc at {path}")
    return path


def spiceinit():
    path = root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise KitError(f"the kit has no .spiceinit at {path}")
    return path


def models():
    return root() / "libs.tech" / "ngspice" / "models"


def environment():
    env = dict(os.environ)
    env["PDK"] = KIT
    env["PDK_ROOT"] = str(root().parent)
    return env
