#!/bin/sh
# Test stand-in for ngspice: fails at once and writes nothing.
exit 1
