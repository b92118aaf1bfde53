#-------------------------------------------------------------------------------
# bench.py  shared set-up of the benches' post scripts
#-------------------------------------------------------------------------------
"""Locate a bench's raw file and report figures as 'name = number'."""

import os
import sys

from . import raw


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set: run this as a bench's post script")
    return folder


def supply():
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        sys.exit("SIGNOFF_VDD is not set: run this as a bench's post script")
    return float(text)


def load(name):
    path = os.path.join(run_folder(), name)
    if not os.path.exists(path):
        sys.exit(f"{path} is missing: the deck did not write it")
    return raw.read_one(path)


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
