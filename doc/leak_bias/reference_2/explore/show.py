#!/usr/bin/env python3
"""Prints lines matching a pattern from every corner's log of a deck."""
import sys
sys.path.insert(0, __import__("os").path.dirname(__file__) + "/..")
import runpar
deck, pattern = sys.argv[1], sys.argv[2]
if len(sys.argv) < 4:
    runpar.run([(deck, c) for c in runpar.CORNERS])
for c in runpar.CORNERS:
    print("==", c)
    for line in runpar.log(deck, c).splitlines():
        if pattern in line or "rror" in line:
            print(line)
