import json
import re
import shutil
from pathlib import Path

import pytest

from kerrow import cache
from kerrow.variation import montecarlo

PACKAGE = Path(montecarlo.__file__).resolve().parent.parent
MEASURING = ("ngspice.py", "characterise/delay.py", "characterise/capacitance.py", "characterise/leakage.py",
             "characterise/power.py", "variation/montecarlo.py")
NOT_MEASURING = ("variation/sigma.py", "variation/lvf.py", "liberty/writer.py")
VERSION = "ngspice-45"
REQUEST = {"alters": ["@va[pwl] = [ 0 0 1n 0 1.1n 1.8 ]", "cload_y = 0.01p"],
           "measurements": ["cell_rise", "rise_transition"]}


@pytest.fixture
def deck(tmp_path):
    """A deck that includes a model file, which includes a second file."""
    second = tmp_path / "second.spice"
    second.write_text(".param vth_shift=0.01\n")
    model = tmp_path / "model.spice"
    model.write_text(f"* model cards\n.include {second}\n.param mismatch_factor=1\n")
    text = f"* inv sample\n.option seed=1\n.include {model}\nR1 a 0 1k\n.end\n"
    return text, model, second


@pytest.fixture
def package_copy(tmp_path, monkeypatch):
    """A copy of the deck templates and of every module named here, with measuring_sources() pointed at it."""
    root = tmp_path / "kerrow"
    shutil.copytree(PACKAGE / "decks", root / "decks")
    for name in MEASURING + NOT_MEASURING:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(PACKAGE / name, root / name)
    monkeypatch.setattr(montecarlo, "DECKS", root / "decks")
    return root


def test_included_files_follow_nested_includes(deck):
    text, model, second = deck
    assert cache.included_files(text) == [model, second]


def test_changed_model_file_misses(deck):
    text, model, second = deck
    before = cache.key(text, REQUEST, VERSION, [])
    model.write_text(model.read_text().replace("mismatch_factor=1", "mismatch_factor=2"))
    after_model = cache.key(text, REQUEST, VERSION, [])
    second.write_text(".param vth_shift=0.02\n")
    after_second = cache.key(text, REQUEST, VERSION, [])
    assert len({before, after_model, after_second}) == 3


def test_changed_deck_seed_request_or_version_misses(deck):
    text, _, _ = deck
    before = cache.key(text, REQUEST, VERSION, [])
    assert cache.key(text, REQUEST, VERSION, []) == before
    assert cache.key(text.replace("R1 a 0 1k", "R1 a 0 2k"), REQUEST, VERSION, []) != before
    assert cache.key(text.replace(".option seed=1", ".option seed=2"), REQUEST, VERSION, []) != before
    altered = dict(REQUEST, alters=[REQUEST["alters"][0], "cload_y = 0.02p"])
    assert cache.key(text, altered, VERSION, []) != before
    assert cache.key(text, REQUEST, "ngspice-44", []) != before


def test_measuring_sources_hold_decks_and_measuring_modules():
    sources = montecarlo.measuring_sources()
    names = {p.relative_to(PACKAGE).as_posix() for p in sources}
    decks = {f"decks/{p.name}" for p in (PACKAGE / "decks").glob("*.sp")}
    assert "decks/mc_sample.sp" in decks and decks <= names
    assert set(MEASURING) <= names
    assert not names & set(NOT_MEASURING)
    assert all(p.is_file() for p in sources)


def test_changed_measuring_source_misses_and_sigma_or_writer_does_not(deck, package_copy):
    text, _, _ = deck
    sources = montecarlo.measuring_sources()
    assert all(package_copy in p.parents for p in sources)
    before = cache.key(text, REQUEST, VERSION, sources)

    # sigma tables and the writer are rebuilt from cached samples
    for name in NOT_MEASURING:
        with open(package_copy / name, "a") as f:
            f.write("\n# edited\n")
    assert cache.key(text, REQUEST, VERSION, montecarlo.measuring_sources()) == before

    with open(package_copy / "characterise/delay.py", "a") as f:
        f.write("\n# edited\n")
    after_delay = cache.key(text, REQUEST, VERSION, montecarlo.measuring_sources())
    assert after_delay != before

    deck_template = package_copy / "decks" / "mc_sample.sp"
    with open(deck_template, "a") as f:
        f.write("* edited\n")
    assert cache.key(text, REQUEST, VERSION, montecarlo.measuring_sources()) not in (before, after_delay)


def test_missing_included_file_raises(deck, tmp_path):
    text, _, _ = deck
    gone = tmp_path / "gone.spice"
    with pytest.raises(cache.CacheError, match="gone.spice"):
        cache.key(text + f".include {gone}\n", REQUEST, VERSION, [])

    # a model file whose own include is missing
    model = tmp_path / "model_without_second.spice"
    model.write_text(f".include {tmp_path / 'missing_second.spice'}\n")
    with pytest.raises(cache.CacheError, match="missing_second.spice"):
        cache.key(f"* inv sample\n.include {model}\n.end\n", REQUEST, VERSION, [])


def test_put_get_round_trip(tmp_path):
    store = cache.Cache(tmp_path / "cache")
    key = "ab" + "0" * 62
    data = {"delvto_v": [-0.0418, -0.0132], "values": [{"cell_rise": 0.0321}, {"error": "no crossing"}]}
    assert store.get(key) is None and not store.has(key)
    store.put(key, data)
    assert store.get(key) == data and store.has(key)
    assert store.path(key) == tmp_path / "cache" / "ab" / f"{key}.json"
    with pytest.raises(cache.CacheError):
        store.path("AB" + "0" * 62)


def test_garbled_cache_file_raises_naming_it(tmp_path):
    store = cache.Cache(tmp_path / "cache")
    key, other = "cd" + "1" * 62, "cd" + "2" * 62
    path = store.path(key)
    path.parent.mkdir(parents=True)

    path.write_text('{"key": "cd11')
    with pytest.raises(cache.CacheError, match=re.escape(str(path))):
        store.get(key)

    path.write_text(json.dumps({"key": other, "data": {"values": [1.0]}}))
    with pytest.raises(cache.CacheError, match=re.escape(str(path))):
        store.get(key)

    path.write_text(json.dumps({"key": key, "data": [1.0]}))
    with pytest.raises(cache.CacheError, match=re.escape(str(path))):
        store.get(key)


def test_a_nested_relative_include_is_taken_from_the_including_file_s_folder(tmp_path, monkeypatch):
    folder = tmp_path / "models"
    folder.mkdir()
    (folder / "second.spice").write_text(".param b=2\n")
    (folder / "model.spice").write_text(".include second.spice\n")
    monkeypatch.chdir(tmp_path)
    assert cache.included_files(f"* t\n.include {folder / 'model.spice'}\n") == \
        [folder / "model.spice", folder / "second.spice"]


def test_a_lib_line_includes_its_file_and_a_section_header_includes_nothing(tmp_path):
    library = tmp_path / "models.lib"
    library.write_text(".lib tt\n.param a=1\n.endl\n")
    assert cache.included_files(f"* t\n.lib {library} tt\n") == [library]
