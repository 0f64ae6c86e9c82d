"""sigma(dVt) = 1.2 mV um / sqrt(Weff L), Weff = nfin x 70 nm, drawn for every transistor; each
subcircuit instance gets a private copy of its definition so that no two devices share a draw."""

import math
import re
import resource
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import spicerun
import pfdcp
import pfdcp_measure as pm

SEEDS = tuple(range(1, 7))
CASE = ((12,), 0.58)
AVT = 1.2e-3 * 1e-6
FIN_WIDTH = 70e-9
KIT_PREFIXES = ("invx1_asap7", "pm_invx1_asap7")

_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def value(text):
    """A SPICE number with an optional scale suffix, or an expression in braces kept as text."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        return "(" + text[1:-1] + ")"
    hit = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not hit:
        raise ValueError(f"not a number: {text!r}")
    return float(hit.group(1)) * _SUFFIX.get(hit.group(2), 1.0)


def sigma(nfin, length):
    """Threshold sigma in volts for numeric nfin and length (m)."""
    if nfin <= 0 or length <= 0:
        raise ValueError("nfin and l must be positive")
    return AVT / math.sqrt(nfin * FIN_WIDTH * length)


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def _parse(text):
    """Subcircuit definitions in file order: name -> (header, body lines)."""
    subckts, order, current = {}, [], None
    for line in _logical_lines(text):
        head = line.split(";")[0].strip()
        low = head.lower()
        if low.startswith(".subckt"):
            if current is not None:
                raise ValueError(f"nested .subckt in {current}")
            current = head.split()[1].lower()
            subckts[current] = (head, [])
            order.append(current)
        elif low.startswith(".ends"):
            if current is None:
                raise ValueError(".ends without .subckt")
            current = None
        elif current is not None and head and not head.startswith("*"):
            subckts[current][1].append(head)
    if current is not None:
        raise ValueError(f".subckt {current} has no .ends")
    if not subckts:
        raise ValueError("no subcircuits in the netlist")
    return subckts, order


def _instance_target(tokens, subckts):
    names = [t for t in tokens[1:] if "=" not in t]
    if not names or names[-1].lower() not in subckts:
        raise ValueError(f"instance of an unknown subcircuit: {' '.join(tokens)}")
    return names[-1].lower(), tokens.index(names[-1])


def device_with_offset(line, rng):
    """A transistor line with a seeded delvtrand of its stated sigma, and the normal draw."""
    tokens = line.split()
    params = {t.split("=", 1)[0].lower(): t.split("=", 1)[1] for t in tokens if "=" in t}
    if "nfin" not in params or "l" not in params:
        raise ValueError(f"transistor without nfin and l: {line}")
    if "delvtrand" in params:
        raise ValueError(f"transistor already carries delvtrand: {line}")
    nfin, length = value(params["nfin"]), value(params["l"])
    z = rng.standard_normal()
    if isinstance(nfin, float) and isinstance(length, float):
        return f"{line} delvtrand={z * sigma(nfin, length):.6e}", z
    return f"{line} delvtrand={{{z:.6f}*{AVT:.3e}/sqrt({nfin}*{FIN_WIDTH:.3e}*{length})}}", z


def mismatch_netlist(text, seed):
    """The netlist with a seeded delvtrand on every transistor of the project's subcircuits and a
    private copy of each subcircuit for every instance; returns (netlist, number of devices)."""
    subckts, order = _parse(text)
    rng = np.random.default_rng(seed)
    out, count = [], 0

    def emit(name, new_name):
        nonlocal count
        header, body = subckts[name]
        parts = header.split()
        parts[1] = new_name
        lines = [" ".join(parts)]
        kit = name.startswith(KIT_PREFIXES)
        for line in body:
            first = line[0].lower()
            if first == "x":
                tokens = line.split()
                child, at = _instance_target(tokens, subckts)
                if kit:
                    lines.append(line)
                    continue
                copy = f"{child}__{new_name}__{tokens[0].lower()}"
                emit(child, copy)
                tokens[at] = copy
                lines.append(" ".join(tokens))
            elif first == "n" and not kit:
                line, _ = device_with_offset(line, rng)
                count += 1
                lines.append(line)
            else:
                lines.append(line)
        lines.append(f".ends {new_name}")
        out.append("\n".join(lines))

    for name in order:
        emit(name, name)
    return "\n\n".join(out) + "\n", count


def run_seed(c, seed):
    folder = c["dir"] / f"seed{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    text, count = mismatch_netlist(c["netlist"].read_text(), seed)
    netlist = folder / "cells_mismatch.spice"
    netlist.write_text(text)
    seeded = dict(c, dir=folder, netlist=netlist)
    codes, fraction = CASE
    w = pfdcp.run_phase(seeded, codes, fraction)
    results, iu = pfdcp.analyse(seeded, codes, fraction, w)
    spe = results[0][1]
    print(f"seed {seed}: {count} devices, spe {spe * 1e12:.3g} ps, Iu {iu * 1e6:.4g} uA", file=sys.stderr)
    return spe, iu


def spread_pct(values):
    """Largest minus smallest as a share of the mean, in percent."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("need two or more positive finite values for a spread")
    return float(100.0 * (values.max() - values.min()) / values.mean())


def main():
    c = spicerun.corner()
    begun = clock.time()
    with ThreadPoolExecutor(max_workers=spicerun.workers(2)) as pool:
        results = list(pool.map(lambda s: run_seed(c, s), SEEDS))
    errors = np.array([r[0] for r in results])
    ius = np.array([r[1] for r in results])
    print(f"{len(SEEDS)} seeds: spe mean {errors.mean() * 1e12:.3g} ps, sigma {errors.std(ddof=1) * 1e12:.3g} ps; "
          f"Iu mean {ius.mean() * 1e6:.4g} uA, sigma {100 * ius.std(ddof=1) / ius.mean():.3g} %", file=sys.stderr)
    spicerun.figure("spe_ps", 1e12 * pm.worst_magnitude(errors))
    spicerun.figure("seeds", len(SEEDS))
    spicerun.figure("iu_spread_pct", spread_pct(ius))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"elapsed {clock.time() - begun:.0f} s, ngspice cpu {cpu.ru_utime + cpu.ru_stime:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, pm.MeasureError, ValueError) as exc:
        print(f"pfdcp_mismatch: {exc}", file=sys.stderr)
        sys.exit(1)
