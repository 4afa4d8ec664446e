#!/bin/sh
# Test stand-in for xschem: fails at once and writes nothing.
exit 1
