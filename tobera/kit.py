import os
from pathlib import Path

DEFAULT_KIT = "sky130A"


class KitError(ValueError):
    pass


def kit_root(environment=None):
    """The folder that holds the kit, from PDK_ROOT, which must be set."""
    environment = os.environ if environment is None else environment
    root = environment.get("PDK_ROOT", "").strip()
    if not root:
        raise KitError("PDK_ROOT is not set: export it as the folder that holds the kit")
    return Path(root)


def kit_name(environment=None):
    """The kit's name from PDK, sky130A when it is not set, as in the Makefile."""
    environment = os.environ if environment is None else environment
    return environment.get("PDK", "").strip() or DEFAULT_KIT


def kit_path(*parts, environment=None):
    return kit_root(environment).joinpath(kit_name(environment), *parts)
