import hashlib
import os
from pathlib import Path

from . import LadderError

SUPPORTED = ("ihp-sg13g2",)


class KitError(LadderError):
    pass


def kit_root(name):
    """The kit's folder under $PDK_ROOT, after checking that it can be used."""
    if name not in SUPPORTED:
        raise KitError(f"kit {name!r} is not supported; ladder_sizer knows {', '.join(SUPPORTED)}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2")
    root = Path(pdk_root) / name
    if not root.is_dir():
        raise KitError(f"kit {name!r} is not installed under PDK_ROOT ({root} is missing)")
    return root


def spiceinit(name):
    path = kit_root(name) / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise KitError(f"the kit has no ngspice set-up at {path}")
    return path


def magicrc(name):
    path = kit_root(name) / "libs.tech" / "magic" / f"{name}.magicrc"
    if not path.is_file():
        raise KitError(f"the kit has no Magic set-up at {path}")
    return path


def mos_library(name):
    path = kit_root(name) / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    if not path.is_file():
        raise KitError(f"the kit has no MOS corner library at {path}")
    return path


def simulation_env(name):
    """Environment for an ngspice run that reads the kit's .spiceinit."""
    env = dict(os.environ)
    env["PDK_ROOT"] = str(kit_root(name).parent)
    env["PDK"] = name
    return env


# model files that the device tables depend on
MOS_MODEL_FILES = ("libs.tech/ngspice/models/cornerMOSlv.lib",
                   "libs.tech/ngspice/models/sg13g2_moslv_mod.lib",
                   "libs.tech/ngspice/models/sg13g2_moslv_parm.lib",
                   "libs.tech/ngspice/models/sg13g2_moslv_stat.lib",
                   "libs.tech/ngspice/osdi/psp103.osdi")


def mos_version(name):
    """The installed MOS models, named by a digest of their files, since the kit carries no version number."""
    root = kit_root(name)
    digest = hashlib.sha256()
    for relative in MOS_MODEL_FILES:
        path = root / relative
        if not path.is_file():
            raise KitError(f"the kit has no {relative}")
        digest.update(relative.encode() + b"\0" + path.read_bytes())
    return f"{name} MOS models sha256:{digest.hexdigest()[:16]}"
