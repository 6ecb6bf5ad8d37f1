"""Builds of the sign-off fault entries"""

import shlex
import tomllib
from pathlib import Path

import pytest

from siksize import cli
from siksize.size import flow, search

ROOT = Path(__file__).resolve().parents[1]
VARIANT = "encoder-5v"
SIGNOFF = tomllib.loads((ROOT / "signoff" / f"{VARIANT}.toml").read_text())
CONFIG = tomllib.loads((ROOT / "cfg" / f"{VARIANT}.toml").read_text())

# Options that leave the search's own counts alone
RUN_OPTIONS = {"--cell", "--no-verify", "--workers"}


class BuildError(Exception):
    pass


class Stopped(Exception):
    pass


def fault_entry(name, config=SIGNOFF):
    found = [entry for entry in config.get("fault", []) if entry.get("name") == name]
    if len(found) != 1:
        raise BuildError(f"signoff/{VARIANT}.toml has {len(found)} [[fault]] entries named {name}, not one")
    return found[0]


def size_arguments(build):
    """The arguments after 'siksize size' in a fault's build, refused where they set a count of the search."""
    if not isinstance(build, str) or not build.strip():
        raise BuildError(f"the build {build!r} is empty")
    found = []
    for command in build.split("&&"):
        try:
            words = shlex.split(command)
        except ValueError as error:
            raise BuildError(f"the build can't be split into words: {error}") from None
        for index in range(len(words) - 1):
            if words[index].endswith("siksize") and words[index + 1] == "size":
                found.append(words[index + 2:])
    if len(found) != 1:
        raise BuildError(f"the build runs siksize size {len(found)} times, not once: {build}")
    arguments = found[0]
    options = {word.split("=")[0] for word in arguments if word.startswith("--")}
    own = sorted(options - RUN_OPTIONS)
    if own:
        raise BuildError(f"the build sets {', '.join(own)} of its own, where the configuration's counts belong")
    return arguments


# The entry as committed

def test_best_corner_build_sets_no_count_of_its_own():
    build = fault_entry("best_corner_sizing")["build"]
    print(f"reading the best_corner_sizing build: {build}")
    arguments = size_arguments(build)
    parsed = cli.parser().parse_args(["size", *arguments])
    print(f"parsed: trials {parsed.trials}, cells {parsed.cell}, no Verify {parsed.no_verify}")
    assert parsed.trials is None
    assert parsed.cell == ["level_shifter"]
    assert parsed.no_verify


def test_best_corner_search_runs_the_configured_counts(monkeypatch):
    arguments = size_arguments(fault_entry("best_corner_sizing")["build"])
    seen = {}

    # Stop the search at its first cell, once its counts are known
    def first_cell(cell, rows, settings, evaluate, start, count, earlier=(), round_number=0, progress=print):
        seen.update(cell=cell, trials=count, startup=settings.startup_trials, seed=settings.seed)
        raise Stopped

    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(flow, "build_tables", lambda *args: {})
    monkeypatch.setattr(search, "search_cell", first_cell)
    print(f"running siksize size {' '.join(arguments)} up to its first trial")
    with pytest.raises(Stopped):
        cli.main(["size", *arguments])
    wanted = CONFIG["search"]
    print(f"the search asked for {seen}; the configuration gives {wanted['trials']} trials, "
          f"{wanted['startup_trials']} at random")
    assert seen == {"cell": "level_shifter", "trials": wanted["trials"], "startup": wanted["startup_trials"],
                    "seed": wanted["seed"]}


# The check on made-up builds

def test_build_with_its_own_trial_count_is_refused():
    build = ".venv/bin/python -m siksize size encoder-5v --cell level_shifter --trials 8 --no-verify --workers 2"
    print(f"checking a made-up build that carries its own count: {build}")
    with pytest.raises(BuildError, match="sets --trials of its own"):
        size_arguments(build)


def test_build_with_its_count_after_an_equals_sign_is_refused():
    build = "siksize size encoder-5v --trials=8 --no-verify && siksize draw encoder-5v --cell level_shifter"
    print(f"checking a made-up build with --trials=8: {build}")
    with pytest.raises(BuildError, match="sets --trials of its own"):
        size_arguments(build)


def test_build_without_a_search_is_refused():
    print("checking a made-up build that only draws")
    with pytest.raises(BuildError, match="0 times"):
        size_arguments(".venv/bin/python -m siksize draw encoder-5v --cell level_shifter")


def test_garbled_or_empty_build_is_refused():
    print("checking a build with an open quote and an empty one")
    with pytest.raises(BuildError, match="can't be split"):
        size_arguments("siksize size 'encoder-5v --no-verify")
    with pytest.raises(BuildError, match="empty"):
        size_arguments("  ")


def test_missing_entry_is_refused():
    print("looking up a fault entry that the configuration lacks")
    with pytest.raises(BuildError, match="0 \\[\\[fault\\]\\] entries named nofault"):
        fault_entry("nofault")


def test_sampler_draws_the_configured_start_up_at_random():
    for startup in (3, 10):
        settings = search.read_settings(dict(CONFIG, search=dict(CONFIG["search"], startup_trials=startup)))
        sampler = search.sampler(settings, 0)
        print(f"startup_trials = {startup}: the sampler draws {sampler._n_startup_trials} trials at random")
        assert sampler._n_startup_trials == startup
