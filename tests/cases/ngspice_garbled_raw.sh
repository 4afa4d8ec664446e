#!/bin/sh
# Test stand-in for ngspice: ends with code 0 after writing a raw file that is not one.
while [ $# -gt 1 ]; do
    if [ "$1" = "-r" ]; then
        printf 'Title: not a raw file\nNo. Variables: x\n' > "$2"
    fi
    shift
done
exit 0
