import os
import re
import shutil
from dataclasses import dataclass

from . import jobs, tools

LEFTOVER = re.compile(r"\.(.+)\.(new|old|gone)")


class PublishError(tools.RunError):
    pass


@dataclass(frozen=True)
class Tree:
    # one kind of published output under build/NAME, with its own staging folder
    name: str

    def place(self, *parts):
        return jobs.BUILD.joinpath(self.name, *parts)

    def staging(self, *parts):
        return jobs.BUILD.joinpath("staging", self.name, *parts)

    def repair(self, *parts):
        repair(self.place(*parts))

    def replace(self, parts, entry, files):
        replace_folder(self.place(*parts, entry), files)

    def withdraw(self, parts, entry):
        return withdraw(self.place(*parts, entry))

    def reconcile(self, parts, built):
        # entries of this place that are not in the built set leave; other trees are not looked at
        place, gone = self.place(*parts), []
        for entry in sorted(place.iterdir()) if place.is_dir() else []:
            if entry.is_dir() and not LEFTOVER.fullmatch(entry.name) and entry.name not in built:
                withdraw(entry)
                gone.append(entry.name)
        return gone


# wire models under build/models/KIT/CORNER/WIRE, and the Liberty of a kit and corner under build/liberty/KIT/CORNER
MODELS = Tree("models")
LIBERTY = Tree("liberty")


def repair(place):
    # after a publication cut short, the old copy comes back unless the new one is in place
    if not place.is_dir():
        return
    for entry in sorted(place.iterdir()):
        match = LEFTOVER.fullmatch(entry.name)
        if not match:
            continue
        if match.group(2) == "old" and not (place / match.group(1)).exists():
            os.rename(entry, place / match.group(1))
        else:
            shutil.rmtree(entry)


def replace_folder(target, files):
    # two renames with the signals held, so that an interrupt leaves the old or the new copy whole
    fresh = target.with_name(f".{target.name}.new")
    old = target.with_name(f".{target.name}.old")
    for leftover in (fresh, old):
        if leftover.exists():
            shutil.rmtree(leftover)
    fresh.mkdir(parents=True)
    for source, digest in files:
        copy = fresh / source.name
        shutil.copy(source, copy)
        if jobs.file_hash(copy) != digest:
            shutil.rmtree(fresh)
            shown = source.relative_to(jobs.ROOT) if source.is_relative_to(jobs.ROOT) else source
            raise PublishError(f"{shown} changed after it was proved; run again")
    with tools.signals_held():
        if target.exists():
            os.rename(target, old)
        os.rename(fresh, target)
    if old.exists():
        shutil.rmtree(old)


def withdraw(target):
    if not target.exists():
        return False
    gone = target.with_name(f".{target.name}.gone")
    with tools.signals_held():
        os.rename(target, gone)
    shutil.rmtree(gone)
    return True
