#!/bin/sh
# Test stand-in for ngspice: ends with code 0 and writes no raw file.
exit 0
