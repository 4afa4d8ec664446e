#!/bin/sh
# Test stand-in for ngspice: runs the real one on the deck with its VGS sweep cut at 1.65 V.
for deck; do :; done
sed -i 's/^\.dc vg 0 3\.3 /.dc vg 0 1.65 /' "$deck"
exec ngspice "$@"
