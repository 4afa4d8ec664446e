#!/bin/sh
# Test stand-in for xschem: ends with code 0 and writes no netlist.
exit 0
