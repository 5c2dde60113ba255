#!/usr/bin/env python3
"""Tabulates the 'corner name = value' lines of corners.sh: ./corners.sh DECK | ./table.py"""
import sys

rows, names = {}, []
for line in sys.stdin:
    parts = line.split()
    if len(parts) >= 4 and parts[2] == "=":
        corner, name, value = parts[0], parts[1], parts[3]
        rows.setdefault(corner, {})[name] = value
        if name not in names:
            names.append(name)
    elif line.strip():
        print(line.rstrip())

print("corner " + " ".join(names))
for corner, values in rows.items():
    cells = []
    for name in names:
        try:
            cells.append(f"{float(values[name]):.4g}")
        except (KeyError, ValueError):
            cells.append(values.get(name, "-"))
    print(corner + " " + " ".join(cells))
