"""Every device in cells/ carries the W and L that sizing/size.py gives it, and every device of
the sizing plan is in cells/."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))

KIT = re.compile(r"sky130_fd_pr__(nfet_01v8|pfet_01v8|cap_mim_m3_1)$")


def netlist_devices():
    """{(subckt, name): (model, {param: text})} of every instance in cells/, and each subckt's defaults."""
    found, defaults = {}, {}
    for path in sorted((ROOT / "cells").glob("*.spice")):
        text = re.sub(r"\n\+", " ", path.read_text())
        cell = None
        for line in text.split("\n"):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                cell = words[1]
                defaults[cell] = dict(word.split("=", 1) for word in words[2:] if "=" in word)
            elif words[0].lower().startswith(".ends"):
                cell = None
            elif cell and words[0][0] in "xX":
                plain = [word for word in words if "=" not in word]
                params = dict(word.split("=", 1) for word in words if "=" in word)
                found[(cell, words[0])] = (plain[-1], params)
    return found, defaults


def number(text, scope):
    text = text.strip("{}'")
    return float(eval(text, {"sqrt": __import__("math").sqrt}, {k: float(v) for k, v in scope.items()}))


@pytest.fixture(scope="module")
def sizes():
    import size
    return size.widths()


def test_every_netlist_device_is_sized_as_the_plan_says(sizes):
    devices, defaults = netlist_devices()
    misses = []
    for (cell, name), (model, params) in devices.items():
        if KIT.match(model):
            key = (cell, name)
            if key not in sizes:
                misses.append(f"{cell}/{name}: no entry in sizing/plan.py")
                continue
            want_w, want_l = sizes[key]
            got_w = params.get("w", "")
            if isinstance(want_w, str):
                if got_w.strip("{}").replace(" ", "") != want_w.replace(" ", ""):
                    misses.append(f"{cell}/{name}: W = {got_w}, the plan says {want_w}")
                continue
            scope = defaults.get(cell, {})
            if abs(number(got_w, scope) - want_w) > 0.006:
                misses.append(f"{cell}/{name}: W = {got_w}, the plan says {want_w}")
            if "mim" in model:
                if abs(number(params.get("l", "0"), scope) - want_w) > 0.006:
                    misses.append(f"{cell}/{name}: a MIM side L = {params.get('l')}, the plan says {want_w}")
            elif abs(number(params.get("l", "0"), scope) - want_l) > 1e-6:
                misses.append(f"{cell}/{name}: L = {params.get('l')}, the plan says {want_l}")
        else:
            for param, value in params.items():
                key = (cell, f"{name}:{param}")
                if key in sizes and abs(number(value, {}) - sizes[key][0]) > 0.006:
                    misses.append(f"{cell}/{name}: {param} = {value}, the plan says {sizes[key][0]}")
    assert not misses, "\n".join(misses)


def test_every_plan_entry_names_a_device_in_cells(sizes):
    devices, _ = netlist_devices()
    stale = []
    for cell, name in sizes:
        instance, _, param = name.partition(":")
        if (cell, instance) not in devices or param and param not in devices[(cell, instance)][1]:
            stale.append(f"{cell}/{name}")
    assert not stale, "plan entries with no device: " + ", ".join(stale)
