"""The probe's configuration carries the corners of the crossings, so that make supply_budget
CORNER=NAME splits the supply shift at the same points that make crossings runs."""

import tomllib


def corners(path):
    with open(path, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def test_probe_corners_are_the_crossings_and_the_corners():
    probe = corners("benches/probe/probe.toml")
    crossings = corners("benches/crossings/crossings.toml")
    for name, corner in crossings.items():
        assert probe.get(name) == corner, name
    assert set(probe) - set(crossings) == {"tt", "slow_cold", "fast_hot"}


def test_probe_runs_the_supply_bench_of_the_sign_off():
    with open("benches/probe/probe.toml", "rb") as handle:
        probe = {bench["name"]: bench for bench in tomllib.load(handle)["bench"]}
    with open("signoff/cedro.toml", "rb") as handle:
        signoff = {bench["name"]: bench for bench in tomllib.load(handle)["bench"]}
    assert probe["supply"] == signoff["supply"]
