#!/usr/bin/env python3
"""Noise ranking by device"""

import argparse
import re
import sys

import numpy as np


class RankError(Exception):
    pass


def read_ascii_raw(path):
    """Names and values of an ngspice ASCII raw file with one real plot."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise RankError(f"cannot read {path}: {error}") from None
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise RankError(f"{path} has no variable or point count") from None
    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 2:
            raise RankError(f"unparsed variable line in {path}: {line!r}")
        names.append(fields[1])
    if len(names) != count or lines[index + 1 + count].strip() != "Values:":
        raise RankError(f"{path} lists {len(names)} of {count} variables")
    numbers = " ".join(lines[index + 2 + count:]).split()
    try:
        values = np.array([float(word) for word in numbers])
    except ValueError:
        raise RankError(f"unparsed value in {path}") from None
    if values.size != points * (count + 1):
        raise RankError(f"{path} holds {values.size} numbers, not {points * (count + 1)}")
    table = values.reshape(points, count + 1)[:, 1:]
    return names, table


def device_totals(names):
    """Indices of the per-device totals: vectors that no other name extends by a generator."""
    present = set(names)
    totals = {}
    for index, name in enumerate(names):
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        stem, _, _ = name.rpartition("_")
        if stem in present and stem.startswith("onoise_"):
            continue
        totals.setdefault(name, index)
    return totals


def instance(name):
    """Instance path of a device's noise vector (onoise_n.xsab.xm1.nsg13_lv_pmos -> xsab.xm1)."""
    path = name[len("onoise_"):]
    if path.startswith("n."):
        path = path[2:]
    parts = path.split(".")
    return ".".join(parts[:-1]) if len(parts) > 1 else parts[0]


def rank(names, table):
    """Input-referred in-band power of every device, largest first, and the total."""
    try:
        frequency = table[:, names.index("frequency")]
        gain2 = table[:, names.index("inref_gain2")]
    except ValueError as missing:
        raise RankError(f"the raw file has no {missing}") from None
    if np.any(gain2 <= 0) or np.any(np.diff(frequency) <= 0):
        raise RankError("the gain or the frequency grid is not usable")
    powers = {}
    for name, index in device_totals(names).items():
        density2 = table[:, index] ** 2 / gain2
        power = float(np.sum((density2[1:] + density2[:-1]) * np.diff(frequency)) / 2)
        key = instance(name)
        powers[key] = powers.get(key, 0.0) + power
    if not powers:
        raise RankError("the raw file holds no device noise")
    ranking = sorted(powers.items(), key=lambda item: (-item[1], item[0]))
    return ranking, sum(powers.values())


def blocks(ranking, depth=2):
    """Power summed over the first levels of each instance path."""
    sums = {}
    for path, power in ranking:
        key = ".".join(path.split(".")[:depth])
        key = re.sub(r"\.xu\d+$", ".xu*", key)
        sums[key] = sums.get(key, 0.0) + power
    return sorted(sums.items(), key=lambda item: (-item[1], item[0]))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Rank the in-band noise of a .noise run by device")
    parser.add_argument("raw", help="ASCII raw file of the noise1 plot with inref_gain2")
    parser.add_argument("--top", type=int, default=20)
    args = parser.parse_args(argv)
    try:
        ranking, total = rank(*read_ascii_raw(args.raw))
    except RankError as error:
        print(f"noise_rank: {error}", file=sys.stderr)
        return 1
    print(f"noise_rank: total {np.sqrt(total) * 1e6:.2f} uV in band")
    print("noise_rank: by block")
    for key, power in blocks(ranking):
        print(f"  {key:32s} {np.sqrt(power) * 1e6:8.2f} uV {100 * power / total:6.1f} %")
    print("noise_rank: by device")
    for path, power in ranking[:args.top]:
        print(f"  {path:32s} {np.sqrt(power) * 1e6:8.2f} uV {100 * power / total:6.1f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
