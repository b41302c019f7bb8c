# The configuration less its rows at settings of their own

import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import plain_config  # noqa: E402

TEXT = """include = "signoff/peafly.limits.toml"

[[bench]]
name = "model"
command = "python3 benches/model.py"

[[spec]]
name = "kept"
figure = "model.a"
max = 5

# rows at a crossing
[[spec]]
name = "dropped"
figure = "model.b"
min = 7
corners = ["ff"]
at = { res_scale = 1.2 }

[[fault]]
name = "f"
patch = "p.patch"
fails = "spec:kept"
"""


def test_rows_at_settings_of_their_own_are_left_out():
    data = tomllib.loads(plain_config.plain_text(TEXT))
    assert [s["name"] for s in data["spec"]] == ["kept"]
    assert [b["name"] for b in data["bench"]] == ["model"]
    assert data["fault"][0]["fails"] == "spec:kept"


def test_the_projects_configuration_loses_only_those_rows():
    text = (Path(__file__).resolve().parents[1] / "signoff" / "peafly.toml").read_text()
    full, plain = tomllib.loads(text), tomllib.loads(plain_config.plain_text(text))
    assert [s["name"] for s in plain["spec"]] == [s["name"] for s in full["spec"] if "at" not in s]
    assert plain["bench"] == full["bench"] and plain["fault"] == full["fault"]


def test_a_configuration_without_such_rows_fails():
    with pytest.raises(ValueError):
        plain_config.plain_text(TEXT.replace("at = { res_scale = 1.2 }\n", ""))
