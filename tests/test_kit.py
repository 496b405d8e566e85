from pathlib import Path

import pytest

from tobera.kit import KitError, kit_name, kit_path, kit_root


def test_path_follows_pdk_root_and_pdk():
    environment = {"PDK_ROOT": "/tmp/kits", "PDK": "nokit"}
    assert kit_path("libs.ref", "cells.v", environment=environment) == Path("/tmp/kits/nokit/libs.ref/cells.v")
    assert kit_root(environment) == Path("/tmp/kits")
    assert kit_name(environment) == "nokit"


def test_kit_name_defaults_as_in_the_makefile():
    assert kit_path(environment={"PDK_ROOT": "/tmp/kits"}) == Path("/tmp/kits/sky130A")
    assert kit_name({"PDK_ROOT": "/tmp/kits", "PDK": ""}) == "sky130A"


@pytest.mark.parametrize("environment", [{}, {"PDK_ROOT": ""}, {"PDK_ROOT": "  ", "PDK": "sky130A"}])
def test_missing_pdk_root_fails(environment):
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit_path("libs.ref", environment=environment)
