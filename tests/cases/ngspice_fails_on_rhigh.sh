#!/bin/sh
# Test stand-in for ngspice: fails on every deck that holds rhigh and runs the real one on the rest.
for deck; do :; done
if grep -q ' rhigh ' "$deck"; then
    exit 1
fi
exec ngspice "$@"
