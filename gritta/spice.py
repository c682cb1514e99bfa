"""Batch ngspice runs for the project's own tables and helpers."""

import os
import subprocess

from . import kit


class SpiceError(RuntimeError):
    pass


SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


def run_deck(body, folder, corner="tt", temp=None, vdd=None, header=None, timeout=600):
    """Run one ngspice deck in batch mode in folder; return what it printed.

    The models come from header, a file such as the sign-off's header of the
    corner and sample, or else from the kit at corner. The body holds the
    circuit and a .control block, and may write files into folder. An error
    line, a non-zero exit or a time-out raises SpiceError.
    """
    if header:
        with open(header) as handle:
            models = handle.read()
    else:
        models = kit.header(corner, temp=temp, vdd=vdd)
    deck = "* gritta helper run\n" + models + "\n" + body
    if not deck.rstrip().endswith(".end"):
        deck += "\n.end\n"
    return run_whole(deck, folder, timeout=timeout)


def run_whole(deck, folder, raw=None, timeout=600):
    """Run a complete deck (title, models and all) in batch mode in folder.

    raw names a raw file for the deck's own analyses, as ngspice -r writes it.
    """
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    command = ["ngspice", "-b"] + (["-r", raw] if raw else []) + [path]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"ngspice timed out after {timeout} s") from error
    text = done.stdout + done.stderr
    bad = [line for line in text.splitlines()
           if line.lower().startswith("error") or "fatal" in line.lower()]
    if done.returncode != 0 or bad:
        raise SpiceError("ngspice failed:\n" + "\n".join(bad or text.splitlines()[-20:]))
    # A failed operating point becomes a transient one without an error, and its
    # state is not the circuit's.
    if "transient op started" in text.lower():
        raise SpiceError(f"ngspice found no operating point for {path}")
    return text


def read_columns(path, names):
    """Read an ngspice wrdata file into a dict of equal-length lists.

    wrdata writes an x column before every vector; only the first x is kept.
    """
    if not os.path.exists(path):
        raise SpiceError(f"missing data file {path}")
    columns = {name: [] for name in ["x"] + list(names)}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            parts = line.split()
            if not parts:
                continue
            if len(parts) != 2 * len(names):
                raise SpiceError(f"{path}:{number}: expected {2 * len(names)} columns")
            try:
                values = [float(part) for part in parts]
            except ValueError:
                raise SpiceError(f"{path}:{number}: unreadable number") from None
            columns["x"].append(values[0])
            for index, name in enumerate(names):
                columns[name].append(values[2 * index + 1])
    if not columns["x"]:
        raise SpiceError(f"{path} holds no data")
    return columns
