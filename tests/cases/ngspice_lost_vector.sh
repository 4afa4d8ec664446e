#!/bin/sh
# Test stand-in for ngspice: runs the real one on the deck without its first .save line.
for deck; do :; done
sed -i '0,/^\.save /{/^\.save /d}' "$deck"
exec ngspice "$@"
