# ------------------------------------------------------------------------------
# config.py   Method and accuracy settings
# ------------------------------------------------------------------------------

import tomllib
from functools import cache

from jigsaw import ROOT


@cache
def method():
    with open(ROOT / "spec" / "method.toml", "rb") as handle:
        return tomllib.load(handle)


@cache
def accuracy():
    with open(ROOT / "spec" / "accuracy.toml", "rb") as handle:
        return tomllib.load(handle)
