import tomllib
from pathlib import Path

from . import jobs


def tables(path, seen=()):
    # a signoff configuration and the files it includes, each read once, the including file first
    path = Path(path)
    if path in seen:
        raise jobs.UsageError(f"{path} includes itself")
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise jobs.UsageError(f"signoff configuration {path} is not read: {error}") from None
    included = table.get("include", [])
    found = [(path, table)]
    for name in [included] if isinstance(included, str) else included:
        found += tables(jobs.ROOT / name, seen + (path,))
    return found
