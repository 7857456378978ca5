import hashlib
import json
import os
import re
from pathlib import Path

# `.lib FILE SECTION` includes a file; `.lib SECTION` inside a library file only opens a section
INCLUDE = re.compile(r"^\s*\.(?:include|inc)\s+(\S+)|^\s*\.lib\s+(\S+)\s+\S+", re.I)
VERSION_FILE = "ngspice-version.json"


class CacheError(RuntimeError):
    """A cache file that cannot be read, or a deck whose included files cannot be found."""


def included_files(deck_text, seen=None, folder=None):
    """Every file the deck includes (.include, .lib), and every file those include, in order. A
    relative path is taken from the including file's folder, as ngspice takes it (folder None: the
    current one)."""
    seen = [] if seen is None else seen
    for line in deck_text.split("\n"):
        match = INCLUDE.match(line)
        if not match:
            continue
        path = Path((match.group(1) or match.group(2)).strip("\"'"))
        if folder is not None and not path.is_absolute():
            path = Path(folder) / path
        if path in seen:
            continue
        if not path.is_file():
            raise CacheError(f"the deck includes {path}, which is not a file")
        seen.append(path)
        for nested in _nested(path):
            if nested not in seen:
                seen.append(nested)
    return seen


def _nested(path):
    """Files that one included file includes in turn, whole depth, read once a process."""
    memo = (str(path), Path(path).stat().st_mtime_ns)
    if memo not in _NESTED:
        _NESTED[memo] = included_files(Path(path).read_text(errors="replace"), folder=Path(path).parent)
    return _NESTED[memo]


_NESTED = {}


def file_digest(path):
    """sha256 of a file's bytes, read once a process while its size and time stay the same (the model
    files run to megabytes and every deck includes them)."""
    stat = Path(path).stat()
    memo = (str(path), stat.st_size, stat.st_mtime_ns)
    if memo not in _DIGESTS:
        _DIGESTS[memo] = library_digest(path)
    return _DIGESTS[memo]


_DIGESTS = {}


def key(deck_text, request, ngspice_version, sources):
    """sha256 over the deck as loaded, the text of every file it includes, the request (alters and
    measurements, as JSON), the ngspice version and the text of the measuring sources."""
    digest = hashlib.sha256()

    def add(label, text):
        data = text.encode() if isinstance(text, str) else text
        digest.update(f"{label} {len(data)}\n".encode())
        digest.update(data)

    add("deck", deck_text)
    for path in included_files(deck_text):
        add(f"include {path}", file_digest(path))
    add("request", json.dumps(request, sort_keys=True))
    add("ngspice", ngspice_version)
    for path in sources:
        add(f"source {Path(path).name}", file_digest(path))
    return digest.hexdigest()


class Cache:
    """Raw measurements as JSON files under folder, one a key."""

    def __init__(self, folder="build/cache"):
        self.folder = Path(folder)

    def path(self, key):
        if not re.fullmatch(r"[0-9a-f]{64}", key):
            raise CacheError(f"{key!r} is not a sha256 key")
        return self.folder / key[:2] / f"{key}.json"

    def has(self, key):
        return self.get(key) is not None

    def get(self, key):
        """The stored data, or None; a file that does not parse, or holds another key, raises naming it."""
        path = self.path(key)
        if not path.exists():
            return None
        try:
            stored = json.loads(path.read_text())
        except (ValueError, UnicodeDecodeError) as error:
            raise CacheError(f"{path}: garbled cache file ({error})") from error
        if not isinstance(stored, dict) or stored.get("key") != key or not isinstance(stored.get("data"), dict):
            raise CacheError(f"{path}: garbled cache file (no data under its own key)")
        return stored["data"]

    def put(self, key, data):
        path = self.path(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        partial = path.with_name(f"{path.name}.{os.getpid()}.partial")
        partial.write_text(json.dumps({"key": key, "data": data}, separators=(",", ":")))
        os.replace(partial, path)


def library_digest(path):
    digest = hashlib.sha256()
    with open(path, "rb") as f:
        for block in iter(lambda: f.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def version_job(_deck, _params):
    """Runner: this worker's ngspice version."""
    from kerrow import ngspice
    return {"version": ngspice.session().version}


def ngspice_version(folder="build/cache", workers=1, run_root="build/run"):
    """The version string of the libngspice that workers load. It is kept in the cache folder against
    the library file's sha256, so that a run that finds it there starts no ngspice."""
    from kerrow import jobs, ngspice
    library = ngspice.library_path()
    digest = library_digest(library)
    memo = Path(folder) / VERSION_FILE
    if memo.exists():
        try:
            known = json.loads(memo.read_text())
        except ValueError as error:
            raise CacheError(f"{memo}: garbled ({error})") from error
        if known.get("library_sha256") == digest and known.get("version"):
            return known["version"]
    results, failures = jobs.run([jobs.Job("ngspice version", "* no deck", runner="kerrow.cache:version_job")],
                                 workers=1, run_root=str(Path(run_root).resolve()))
    if failures:
        raise CacheError(f"ngspice version: {failures['ngspice version']}")
    version = results["ngspice version"]["version"]
    memo.parent.mkdir(parents=True, exist_ok=True)
    memo.write_text(json.dumps({"library": str(library), "library_sha256": digest, "version": version}) + "\n")
    return version
